# ----------------------------------------------------------------------------
# xschemrc    Netlist settings of the leaf schematics
# ----------------------------------------------------------------------------

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Leaf cells are netlisted as subcircuits for the hand-written top level
set top_is_subckt 1

# Several netlists may start in the same second
set undo_type memory

# No waveform viewer connects to a batch netlist, and parallel runs fought
# over the kit's fixed listening port
set bespice_listen_port {}
