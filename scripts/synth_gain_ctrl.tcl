# ----------------------------------------------------------------------------
# synth_gain_ctrl.tcl    Map the gain decoder to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
# Run from the project root as: yosys -c scripts/synth_gain_ctrl.tcl

# ============================================================================
# Paths
# ============================================================================
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source   rtl/gain_ctrl.sv
set out_dir  build/gain_ctrl

foreach path [list $liberty $source] {
    if {![file exists $path]} {
        error "missing input $path"
    }
}
file mkdir $out_dir

# ============================================================================
# Read and map
# ============================================================================
yosys read_liberty -lib $liberty
yosys read_slang $source
yosys synth -flatten -top gain_ctrl

# Every output drives switch gates in the PA, so the weak drive strengths
# (_0, _1) are kept out. Clock-tree, low-power and probe cells are kept out
# because they carry extra supply pins or are meant for other uses.
yosys abc -liberty $liberty \
    -dont_use *_0 -dont_use *_1 -dont_use *clk* \
    -dont_use *lpflow* -dont_use *probe*

# Constants
# The netlister rejects the unused output of conb_1, so a constant that
# survives to this point stops the flow instead of leaving a floating pin.
yosys hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO

# An output that equals an input (en = enable) is left as a bare wire by abc.
# Give it a buffer so the analog side sees a driven net.
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# ============================================================================
# Checks and output
# ============================================================================
yosys hierarchy -top gain_ctrl -purge_lib
yosys rename -enumerate -pattern u% t:sky130_fd_sc_hd__*
yosys check -assert
yosys stat -liberty $liberty

yosys write_json $out_dir/gain_ctrl.json
yosys write_verilog -noattr $out_dir/gain_ctrl.v
