* ----------------------------------------------------------------------------
* supplies.spice    Supplies and reference source of the benches
* ----------------------------------------------------------------------------

* Supplies
Vdd    vdd     0 {vdd}
Vdrv   vdd_drv 0 {vdd}
Vpa    vdd_pa  0 {vdd}

* Reference
* A pfet mirror from its own bench supply sources 20 uA into the iref pin,
* so the IP current is vdd, vdd_drv and vdd_pa plus Viref, and an open
* reference switch really stops it at the source's compliance.
Vrsup  vdd_ref 0 {vdd}
Iset   ref_gate 0 20u
XMr0   ref_gate ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
XMr1   ref_out  ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35
Viref  ref_out iref 0
