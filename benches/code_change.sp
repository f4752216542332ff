* code_change.sp    Gain code change 011 to 100 with skewed bits, carrier on
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins
* The code starts at 011 and changes at 60 ns. With high_first=0 the low
* bits fall 1 ns before gain2 rises, so the pins read 000 for the skew, and
* with high_first=1 they read 111. Edges take 0.2 ns.
.param high_first=0 change=60n skew=1n edge=0.2n
.param tlow={change+skew*high_first} thigh={change+skew*(1-high_first)}
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 pwl(0 {vdd} {tlow} {vdd} {tlow+edge} 0)
Vg1    gain1_drive 0 pwl(0 {vdd} {tlow} {vdd} {tlow+edge} 0)
Vg2    gain2_drive 0 pwl(0 0 {thigh} 0 {thigh+edge} {vdd})

* 50 ohm source at -10 dBm available and 50 ohm load
.param pav=-10
Vsrc   src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10,pav/10))} 2.44e9)
Rsrc   src rf_in 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(xdut.en) v(xdut.vb_ps) v(xdut.pb_drv)
foreach high_first 0 1
  alterparam high_first = $high_first
  reset
  tran 4p 200n 0 4p
  let rf_out = v(rf_out)
  let en = v(xdut.en)
  let vb_ps = v(xdut.vb_ps)
  let pb_drv = v(xdut.pb_drv)
  wrdata code_change_high_first{$high_first}.dat rf_out en vb_ps pb_drv
end
.endc
.end
