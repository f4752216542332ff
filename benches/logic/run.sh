#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Logic bench and reset test of gain_ctrl in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

# Compile
iverilog -g2012 -o "$work/logic_bench.vvp" -I model/params/tt \
    rtl/gain_ctrl.sv model/step_pa_model.sv benches/logic/logic_bench.sv
iverilog -g2012 -o "$work/reset_test.vvp" \
    rtl/gain_ctrl.sv benches/logic/reset_test.sv

# Run
# A bench prints its count only at its end, so a run that stops early or
# prints no count fails here instead of passing as zero.
run_bench() {
    local name=$1 figure=$2 status=0
    (cd "$work" && vvp -n "$name.vvp") > "$work/$name.log" 2>&1 || status=$?
    cat "$work/$name.log"
    if [ "$status" -ne 0 ]; then
        echo "logic: $name stopped with status $status" >&2
        exit 1
    fi
    if [ "$(grep -cE "^$figure = [0-9]+\$" "$work/$name.log")" -ne 1 ]; then
        echo "logic: $name printed no single $figure line" >&2
        exit 1
    fi
}

run_bench logic_bench failures
run_bench reset_test unknown_outputs
