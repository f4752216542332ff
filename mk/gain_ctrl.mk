# ----------------------------------------------------------------------------
# gain_ctrl.mk    Build rules of the gain decoder netlist
# ----------------------------------------------------------------------------

GAIN_CTRL_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
GAIN_CTRL_KIT  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GAIN_CTRL_JSON = build/gain_ctrl/gain_ctrl.json
GAIN_CTRL_NET  = build/netlist/gain_ctrl.spice

.PHONY: gain_ctrl
gain_ctrl: $(GAIN_CTRL_NET)

# Synthesis
$(GAIN_CTRL_JSON): rtl/gain_ctrl.sv scripts/synth_gain_ctrl.tcl $(GAIN_CTRL_LIB)
	mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(dir $@)yosys.log -c scripts/synth_gain_ctrl.tcl

# SPICE netlist
$(GAIN_CTRL_NET): $(GAIN_CTRL_JSON) scripts/netlist_cells.py $(GAIN_CTRL_KIT)
	mkdir -p $(dir $@)
	python3 scripts/netlist_cells.py --json $(GAIN_CTRL_JSON) --kit $(GAIN_CTRL_KIT) \
		--top gain_ctrl --out $@
