# ----------------------------------------------------------------------------
# Makefile    Views, typical run, tests and sign-off of the step PA
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# One job a core unless -j is given. A sub-make inherits the parent's
# jobserver, and the record targets below force their own -j2 or -j3.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc 2>/dev/null || echo 1)
endif

CELLS    = bias_gen input_match driver_array interstage_match power_stage output_match
NETLISTS = $(CELLS:%=build/netlist/%.spice)
BENCHES  = gain stability package wake drive power model logic flow
CONFIG   = signoff/step_pa.toml
TYPICAL  = $(BENCHES:%=build/typical/%.txt)

CROSSING_BENCHES = power gain wake
CROSSING_CONFIG  = build/crossings/crossings.toml

MODEL_CORNERS    = tt ss_hot ss_cold ff_hot ff_cold ss_lowrc_hot
GROUND_CORNERS   = tt ss_hot ff_cold

RECORD_CONFIG    = mk/records.toml
CODE_CHANGE_RUN  = build/code_change/spec/code_change/ss_cold
PLOT_LANES       = plots-tt plots-ss

.PHONY: all views layout extracted layout-png typical test check signoff record-power-ss_hot \
	record-stability-extracted record-harmonic-network record-power-stage-drawn record-drawn-schematic record-drawn-drawn crossings $(CROSSING_BENCHES:%=crossings-%) mismatch-ss_cold \
	record-standby-float record-ground $(GROUND_CORNERS:%=record-ground-%) record-rc record-rc-c record-rc-rc record-code-change record-model $(MODEL_CORNERS:%=record-model-%) plots $(PLOT_LANES) clean
.DELETE_ON_ERROR:

all: views layout extracted typical

# ============================================================================
# Views
# ============================================================================

views: $(NETLISTS) build/netlist/gain_ctrl.spice

# xschem keeps its settings in HOME, which is empty in CI. Several runs at
# once must keep their undo buffers in memory, away from that shared folder.
# Each run also gets its own temporary folder, since runs started together
# have collided on the folder that xschem makes under /tmp, and one of them
# aborted. xschem takes the folder from XSCHEM_TMP_DIR, not TMPDIR.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p $(dir $@) $(HOME)/.xschem build/tmp/xschem/$*
	xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory; set XSCHEM_TMP_DIR $(abspath build/tmp/xschem/$*)' \
		-o $(abspath $(dir $@)) -N $*.spice $<
	grep -q '^\.subckt $* ' $@

include mk/gain_ctrl.mk

# ============================================================================
# Layout
# ============================================================================

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN   = driver_array power_stage
LAYOUTS = $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)

layout: $(LAYOUTS)

# The drawn blocks' extractions that the amplifier simulates. A planted
# layout fault is built with 'make layout' alone, since this extraction
# refuses a layout that does not match its schematic.
extracted: build/layout/power_stage/power_stage_merged.spice

# Each block is drawn in its own folder. Magic writes every cell it
# generated beside the top cell, so the folder is emptied first to drop
# cells of an older revision. Magic exits with 0 when the script stops on
# an error, so its log is read as well.
define magic_layout
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
		< /dev/null > magic.log 2>&1 || { cat $(dir $@)magic.log; exit 1; }
	@if grep -q '^Error' $(dir $@)magic.log; then cat $(dir $@)magic.log; exit 1; fi
	test -s $(@:.gds=.mag)
	test -s $@
endef

build/layout/driver_array/driver_array.gds: layout/driver_array.tcl
	$(magic_layout)

build/layout/power_stage/power_stage.gds: layout/power_stage.tcl
	$(magic_layout)

# The amplifier simulates the power stage from Magic's extraction with the
# fingers of each row merged into one device and every capacitance kept,
# since its 960 fingers as single devices slow a transient several times.
build/layout/power_stage/power_stage_merged.spice: build/layout/power_stage/power_stage.gds \
		build/netlist/power_stage.spice scripts/merge_fingers.py signoff/power_stage.toml
	signoff extract signoff/power_stage.toml power_stage > $(dir $@)extract.log 2>&1 \
		|| { cat $(dir $@)extract.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/power_stage.spice $@ --fingers 120 \
		--reference build/netlist/power_stage.spice

layout-png: $(LAYOUTS) scripts/layout_png.py
	@for cell in $(DRAWN); do \
		python3 scripts/layout_png.py build/layout/$$cell/$$cell.gds doc/$${cell}_layout.png \
			--note "Made by scripts/layout_png.py (make layout-png) from build/layout/$$cell/$$cell.gds" || exit 1; \
	done

# ============================================================================
# Typical corner
# ============================================================================

typical: $(TYPICAL)

# Each bench runs in its own folder, so the benches run side by side. The
# log is printed whole on a failure and without its banner otherwise.
$(TYPICAL): build/typical/%.txt: views layout extracted
	@mkdir -p $(dir $@)
	@echo "== $* at tt"
	@signoff sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out build/typical/$* > $@.log 2>&1 \
		|| { cat $@.log; exit 1; }
	@grep -v '^Not a sign-off' $@.log > $@
	@sed 's/^/$*: /' $@

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	python3 -m unittest discover -s tests -p 'test_*.py'

check: views layout extracted test signoff

# Every configuration in signoff/ runs whole. The verdict is each run's last
# line, and OPEN means that every failure is on the pending list.
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: views layout extracted
	mkdir -p build
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		signoff run $$config 2>&1 | tee build/signoff.$$name.log; \
		tail -n 1 build/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ============================================================================
# Records
# ============================================================================

# One signoff sim run of BENCH at CORNER with mismatch off, in folder OUT,
# with its log and exit status kept beside it as OUT.log and OUT.status
# (arguments CONFIG, BENCH, CORNER, OUT). A failed run does not stop the
# recipe, so that its record can name the failure.
define sim_run
echo "== $(2) at $(3)"; \
signoff sim $(1) $(2) --corner $(3) --samples 0 -j 1 --out $(4) > $(4).log 2>&1; \
echo $$? > $(4).status
endef

# Transistor power sweep at ss_hot, too long for CI
record-power-ss_hot: views layout extracted
	mkdir -p build/records doc/records
	signoff sim $(CONFIG) power --corner ss_hot --samples 0 > build/records/power_ss_hot.txt 2>&1
	{ echo "# Generated by 'make record-power-ss_hot' from the power bench at ss_hot (driver_array and power_stage extracted, other blocks schematic)."; \
	  grep -E '^(idd_ma|p1db_dbm|drv_swing_p1db_v|pae_peak_pct|gain_ss_db) = ' build/signoff/step_pa.sim.power/spec/power/ss_hot/post.log; \
	} > doc/records/power_ss_hot.txt
	test $$(grep -c ' = ' doc/records/power_ss_hot.txt) -eq 5

# Shortest bench of each block at every crossing of mk/crossings.toml. Two
# jobs are enough because the power bench outlasts gain and wake together.
crossings: views layout extracted
	rm -rf build/crossings
	mkdir -p build/crossings doc/records
	python3 scripts/crossings.py config mk/crossings.toml --base $(CONFIG) --out $(CROSSING_CONFIG)
	$(MAKE) --no-print-directory -j2 $(CROSSING_BENCHES:%=crossings-%)
	python3 scripts/crossings.py record mk/crossings.toml --config $(CROSSING_CONFIG) \
		--runs build/crossings --out doc/records/crossings.txt

# A bench's corners run in turn, and a failed run is left for the record
$(CROSSING_BENCHES:%=crossings-%): crossings-%:
	@for corner in $$(python3 scripts/crossings.py names mk/crossings.toml); do \
		$(call sim_run,$(CROSSING_CONFIG),$*,$$corner,build/crossings/$*.$$corner); \
	done

# Gain bench at ss_cold over 100 seeded mismatch samples. Exit status 1
# means that a row missed, which must not stop the record. A crashed sample
# leaves no figures, so the summary fails on it.
mismatch-ss_cold: views layout extracted
	rm -rf build/mismatch_ss_cold build/mismatch_ss_cold.log
	mkdir -p build doc/records
	signoff sim $(CONFIG) gain --corner ss_cold --samples 100 -j 2 \
		--out build/mismatch_ss_cold > build/mismatch_ss_cold.log 2>&1; \
		test $$? -le 1 || { cat build/mismatch_ss_cold.log; exit 1; }
	python3 scripts/mismatch.py build/mismatch_ss_cold/spec/gain --corner ss_cold \
		--samples 100 --out doc/records/mismatch_ss_cold.txt

# Stability bench at tt with the drawn blocks taken from their extractions
record-stability-extracted: views layout extracted
	mkdir -p build/records doc/records
	signoff sim $(CONFIG) stability --corner tt --samples 0 > build/records/stability_extracted.txt 2>&1
	{ echo "# Generated by 'make record-stability-extracted': signoff sim $(CONFIG) stability --corner tt --samples 0, driver_array and power_stage extracted (capacitance only), tt."; \
	  grep -E '^(mu_code[1-7]|mu_min) = ' build/signoff/step_pa.sim.stability/spec/stability/tt/post.log; \
	} > doc/records/stability_extracted.txt
	test $$(grep -c ' = ' doc/records/stability_extracted.txt) -eq 8

# Every pin's current at ff_hot with the gain pins low, high and open, with
# the enable low and then high. The record is written whatever the run gave,
# and an open pin that adds more than 0.1 uA in standby then fails the target.
record-standby-float: views layout extracted
	rm -rf build/standby_float
	mkdir -p build doc/records
	$(call sim_run,$(RECORD_CONFIG),standby_float,ff_hot,build/standby_float)
	{ echo "# Generated by 'make record-standby-float': signoff sim $(RECORD_CONFIG) standby_float --corner ff_hot --samples 0 (exit status $$(cat build/standby_float.status)), driver_array and power_stage extracted (capacitance only), other blocks schematic."; \
	  echo "# Every pin's current counted by its magnitude. low and high drive the gain pins to vss and vdd through 100 ohm, open feeds them from mid supply through 1e15 ohm."; \
	  echo "# standby_*: enable low, mean over 60 to 95 ns. open_extra_ua is open less low, and may be at most 0.1 uA."; \
	  echo "# operating_*: enable high from 10 ns, mean over 300 to 395 ns. operating_open_code is the code that seg_on holds with the pins open, and operating_open_extra_ua is open less the driven run of that code."; \
	  grep -E '^(standby_(low|high|open)_ua|open_pin_v|open_extra_ua|operating_(low|high|open)_ma|operating_open_(pin_v|code|extra_ua)) = ' build/standby_float/spec/standby_float/ff_hot/post.log; \
	  if [ $$(cat build/standby_float.status) -ne 0 ]; then sed 's/^/# /' build/standby_float.log; fi; \
	} > doc/records/standby_float.txt
	test $$(grep -cE '^[a-z0-9_]+ = ' doc/records/standby_float.txt) -eq 11
	python3 scripts/record_limit.py doc/records/standby_float.txt open_extra_ua --max 0.1

# Drawn blocks extracted with resistance against capacitance only, at
# the runs that scripts/rc_record.py lists for each extraction (it names
# those not made, with the reason). The two lanes run side by side.
# A failed run is left for the record, which names it and fails the target.
record-rc: views layout extracted
	rm -rf build/rc
	mkdir -p build/rc/c build/rc/rc doc/records
	@for config in $(SIGNOFF_CONFIGS); do \
		python3 scripts/rc_record.py config $$config build/rc/$$(basename $$config) || exit 1; \
	done
	$(MAKE) --no-print-directory -j2 record-rc-c record-rc-rc
	python3 scripts/rc_record.py record --runs build/rc --out doc/records/rc_extraction.txt

record-rc-c record-rc-rc: record-rc-%:
	@for run in $$(python3 scripts/rc_record.py runs --extraction $*); do \
		config=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; corner=$${rest#*:}; \
		if [ $* = c ]; then file=signoff/$$config.toml; else file=build/rc/$$config.toml; fi; \
		$(call sim_run,$$file,$$bench,$$corner,build/rc/$*/$$bench.$$corner); \
	done

# The drawn power stage against its schematic in the whole amplifier, at
# the runs that scripts/drawn_record.py lists, with each run's wall time.
# The two lanes run side by side.
record-power-stage-drawn: views layout extracted
	rm -rf build/drawn
	mkdir -p build/drawn/schematic build/drawn/drawn doc/records
	python3 scripts/drawn_record.py config $(CONFIG) build/drawn/step_pa.toml --cell power_stage
	$(MAKE) --no-print-directory -j2 record-drawn-schematic record-drawn-drawn
	python3 scripts/drawn_record.py record --runs build/drawn --cell power_stage \
		--out doc/records/power_stage_drawn.txt \
		--header "# Generated by 'make record-power-stage-drawn' with scripts/drawn_record.py: signoff sim of each bench below at its corner, --samples 0 -j 1, once with a copy of $(CONFIG) in which power_stage is simulated from its schematic (no wire loads) and once with $(CONFIG), in which it is simulated from its extraction with the fingers of each row merged (capacitance only). driver_array is extracted (capacitance only) in both, other blocks are schematics." \
		--header "# Cost is the schematic's figure less the drawn one, so a loss is positive. The attempts at the drawing are in doc/records/power_stage_attempts.txt."

record-drawn-schematic record-drawn-drawn: record-drawn-%:
	@for run in $$(python3 scripts/drawn_record.py runs); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		if [ $* = drawn ]; then file=$(CONFIG); else file=build/drawn/step_pa.toml; fi; \
		start=$$(date +%s); \
		$(call sim_run,$$file,$$bench,$$corner,build/drawn/$*/$$bench.$$corner); \
		echo $$(( $$(date +%s) - start )) > build/drawn/$*/$$bench.$$corner.seconds; \
	done

# Code change 011 -> 100 at ss_cold with the carrier on, both skew orders.
# The record is written whatever the run gave, and a failed run then fails
# the target after the record names its error.
record-code-change: views layout extracted
	rm -rf build/code_change build/code_change.log
	mkdir -p build doc/records
	@start=$$(date +%s); \
	signoff sim $(RECORD_CONFIG) code_change --corner ss_cold --samples 0 -j 1 \
		--out build/code_change > build/code_change.log 2>&1; \
	status=$$?; \
	echo "== code_change at ss_cold: exit status $$status, $$(( $$(date +%s) - start )) s"; \
	{ echo "# Generated by 'make record-code-change': signoff sim $(RECORD_CONFIG) code_change --corner ss_cold --samples 0 -j 1 --out build/code_change (exit status $$status), driver_array and power_stage extracted (capacitance only), other blocks schematic."; \
	  echo "# Code 011 -> 100 at 60 ns in mode 3, -10 dBm available at 2.44 GHz. via000: gain0 and gain1 fall 1 ns before gain2 rises. via111: gain2 rises 1 ns first."; \
	  echo "# dip_db is the deepest envelope dip below the steady level, below_1db_ns the time from the first to the last cycle more than 1 dB low, *_move_mv the largest move of a bias node's cycle mean."; \
	  grep -E '^via(000|111)_[a-z0-9_]+ = ' $(CODE_CHANGE_RUN)/post.log; \
	  if [ $$status -ne 0 ]; then sed 's/^/# /' build/code_change.log; fi; \
	} > doc/records/code_change_ss_cold.txt; \
	test $$status -eq 0
	test $$(grep -cE '^via(000|111)_' doc/records/code_change_ss_cold.txt) -eq 18

# Output harmonic network: the linear deck at a typical, a high and a low
# capacitor corner, and the power bench at tt beside the previous network's
# figures. A failed run is left for the record, which names it and then
# fails the target.
HARMONIC_CORNERS = tt ss_hot ff_cold

record-harmonic-network: views layout extracted
	rm -rf build/harmonic
	mkdir -p build/harmonic doc/records
	@for corner in $(HARMONIC_CORNERS); do \
		$(call sim_run,$(RECORD_CONFIG),harmonic_network,$$corner,build/harmonic/harmonic_network.$$corner); \
	done
	@$(call sim_run,$(CONFIG),power,tt,build/harmonic/power.tt)
	python3 scripts/harmonic_record.py --config $(RECORD_CONFIG) --runs build/harmonic \
		--before mk/harmonic_before.toml --out doc/records/harmonic_network.txt $(HARMONIC_CORNERS)

# mu of the packaged die with each ground term swept from 0 to 1 nH, at the
# three corners side by side. A failed run is left for the record, which
# names it and then fails the target.

record-ground: views layout extracted
	rm -rf build/ground
	mkdir -p build/ground doc/records
	$(MAKE) --no-print-directory -j3 $(GROUND_CORNERS:%=record-ground-%)
	python3 scripts/ground_record.py --config $(RECORD_CONFIG) --runs build/ground \
		--out doc/records/ground_inductance.txt $(GROUND_CORNERS)

$(GROUND_CORNERS:%=record-ground-%): record-ground-%:
	@$(call sim_run,$(RECORD_CONFIG),ground_sweep,$*,build/ground/ground_sweep.$*)

# Model bench at every corner of the configuration, three corners at a time.
# It runs the transistor power sweep itself. A failed run is left for the
# record, which names it and then fails the target. Each corner's fitted
# parameters are kept in model/params.
record-model: views layout extracted
	rm -rf build/record_model
	mkdir -p build/record_model doc/records
	$(MAKE) --no-print-directory -j3 $(MODEL_CORNERS:%=record-model-%)
	@for corner in $(MODEL_CORNERS); do \
		fitted=build/record_model/model.$$corner/spec/model/$$corner/step_pa_model_params.svh; \
		if [ -s $$fitted ]; then \
			mkdir -p model/params/$$corner; \
			{ head -n 1 $$fitted; echo "// Kept by 'make record-model' from signoff sim $(CONFIG) model --corner $$corner --samples 0"; \
			  tail -n +2 $$fitted; } > model/params/$$corner/step_pa_model_params.svh; \
		fi; \
	done
	python3 scripts/model_record.py --config $(CONFIG) --runs build/record_model \
		--out doc/records/model_vs_transistors.txt $(MODEL_CORNERS)

$(MODEL_CORNERS:%=record-model-%): record-model-%:
	@$(call sim_run,$(CONFIG),model,$*,build/record_model/model.$*)

# Datasheet plots. The two lanes hold one power run each. A failed run is
# left for its plot to find, and the power plots come last because they
# need the model bench's model_sweep.dat.
plots: views layout extracted
	rm -rf build/plots
	mkdir -p build/plots doc
	$(MAKE) --no-print-directory -j2 $(PLOT_LANES)
	python3 scripts/plots.py s21 --run $(call plot_run_dir,s21_sweep,tt) --out doc/s21_modes_tt.png \
		--note "Made by scripts/plots.py (make plots) from signoff sim $(RECORD_CONFIG) s21_sweep --corner tt --samples 0, driver_array and power_stage extracted"
	python3 scripts/plots.py wake --run tt=$(call plot_run_dir,wake,tt) \
		--run ss_cold=$(call plot_run_dir,wake,ss_cold) --out doc/wake_up.png \
		--note "Made by scripts/plots.py (make plots) from signoff sim $(CONFIG) wake --corner tt and --corner ss_cold --samples 0, driver_array and power_stage extracted"
	@for corner in tt ss_hot; do \
		echo "== power plot at $$corner"; \
		python3 scripts/plots.py power --config $(CONFIG) --corner $$corner \
			--run build/plots/power_$$corner/spec/power/$$corner \
			--model build/plots/model_$$corner/spec/model/$$corner/model_sweep.dat \
			--out doc/power_sweep_$$corner.png \
			--note "Made by scripts/plots.py (make plots) from signoff sim $(CONFIG) power and model --corner $$corner --samples 0, driver_array and power_stage extracted" \
			|| exit 1; \
	done

plot_run_dir = build/plots/$(1)_$(2)/spec/$(1)/$(2)

plot_run = $(call sim_run,$(1),$(2),$(3),build/plots/$(2)_$(3))

plots-tt:
	@$(call plot_run,$(CONFIG),power,tt)
	@$(call plot_run,$(CONFIG),model,tt)
	@$(call plot_run,$(RECORD_CONFIG),s21_sweep,tt)
	@$(call plot_run,$(CONFIG),wake,tt)

plots-ss:
	@$(call plot_run,$(CONFIG),power,ss_hot)
	@$(call plot_run,$(CONFIG),model,ss_hot)
	@$(call plot_run,$(CONFIG),wake,ss_cold)

clean:
	rm -rf build
