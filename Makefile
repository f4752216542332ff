# ----------------------------------------------------------------------------
# Makefile    Views, typical run, tests and sign-off of the step PA
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS    = bias_gen input_match driver_array interstage_match power_stage output_match
NETLISTS = $(CELLS:%=build/netlist/%.spice)
BENCHES  = gain stability wake drive power
CONFIG   = signoff/step_pa.toml

.PHONY: all views typical test check signoff clean
.DELETE_ON_ERROR:

all: views typical

# ============================================================================
# Views
# ============================================================================

views: $(NETLISTS) build/netlist/gain_ctrl.spice

# xschem keeps its settings in HOME, which is empty in CI
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(dir $@)) -N $*.spice $<
	grep -q '^\.subckt $* ' $@

include mk/gain_ctrl.mk

# ============================================================================
# Typical corner
# ============================================================================

typical: views
	mkdir -p build/typical
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical/$$bench.txt 2>&1 \
			|| { cat build/typical/$$bench.txt; exit 1; }; \
		grep -v '^Not a sign-off' build/typical/$$bench.txt; \
	done

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	python3 -m unittest discover -s tests -p 'test_*.py'

check: views test signoff

# The verdict is the last line; OPEN means every failure is on the pending list
signoff: views
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "== signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)$$'

clean:
	rm -rf build
