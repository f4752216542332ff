* drive.sp    Large-signal drive and device voltages in modes 6 and 5
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins held static
* The enable and gain edges are exercised in the wake bench, and an RF
* transient that started asleep would spend most of its steps waking up.
.param code=7 pav=-3
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 {vdd*(code-2*floor(code/2))}
Vg1    gain1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg2    gain2_drive 0 {vdd*floor(code/4)}

* 50 ohm source at the available power pav (dBm) and 50 ohm load
Vsrc   src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10,pav/10))} 2.44e9)
Rsrc   src rf_in 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdrv) i(vpa) v(src) v(rf_in) v(rf_out) v(xdut.g) v(xdut.d) v(xdut.p) v(xdut.out)
+ v(xdut.xdrv.g0) v(xdut.xdrv.g1) v(xdut.xdrv.g2) v(xdut.xdrv.x0) v(xdut.xdrv.x1) v(xdut.xdrv.x2)
+ v(xdut.xdrv.cg0) v(xdut.xdrv.cg1) v(xdut.xdrv.cg2) v(xdut.xps.mid) v(xdut.xps.sg)
foreach code 7 6
  foreach pav -21 -18 -15 -12 -9 -6 -3
    alterparam code = $code
    alterparam pav = $pav
    reset
    tran 4p 30n 22n 4p
    let rf_out = v(rf_out)
    let d = v(xdut.d)
    let p = v(xdut.p)
    let out = v(xdut.out)
    let mid = v(xdut.xps.mid)
    let sg = v(xdut.xps.sg)
    let g0 = v(xdut.xdrv.g0)
    let g1 = v(xdut.xdrv.g1)
    let g2 = v(xdut.xdrv.g2)
    let x0 = v(xdut.xdrv.x0)
    let x1 = v(xdut.xdrv.x1)
    let x2 = v(xdut.xdrv.x2)
    let cg0 = v(xdut.xdrv.cg0)
    let cg1 = v(xdut.xdrv.cg1)
    let cg2 = v(xdut.xdrv.cg2)
    * vdd_drv feeds only the driver's coil and damping resistor, so its
    * current is the array's DC current into d
    let idrv = -i(vdrv)
    * vdd_pa feeds only the output network's choke, so its current is the
    * power stage's DC current into out
    let ipa = -i(vpa)
    wrdata drive_code{$code}_pav{$pav}.dat rf_out d p out mid sg g0 g1 g2 x0 x1 x2 cg0 cg1 cg2 idrv ipa
  end
end
.endc
.end
