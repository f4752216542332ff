#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    OpenROAD flow of gain_ctrl and its figures
# ----------------------------------------------------------------------------
set -euo pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
flow="${FLOW_HOME:?FLOW_HOME is not set}"
config="$(pwd)/flow/gain_ctrl/config.mk"
logs="$work/orfs/logs/sky130hd/gain_ctrl/base"

# Flow
# make starts in the work folder and WORK_HOME holds every folder of the
# run, so nothing is written under FLOW_HOME. The flow's make drops the
# flags of any make that called it, because it stops on a missing
# floorplan rule when it inherits a parallel job count.
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$flow/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work/orfs" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the OpenROAD flow of gain_ctrl failed, see $work/flow.log" >&2
    exit 1
fi

# Figures
python3 scripts/flow_figures.py --logs "$logs" --corners slow fast
