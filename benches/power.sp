* power.sp    Input power sweep in the top mode
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins held static, top mode
.param pav=-20
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 {vdd}
Vg1    gain1_drive 0 {vdd}
Vg2    gain2_drive 0 {vdd}

* 50 ohm source at the available power pav (dBm) and 50 ohm load
Vsrc   src 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*pwr(10,pav/10))} 2.44e9)
Rsrc   src rf_in 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_in) v(rf_out) v(xdut.d) i(vdd) i(vdrv) i(vpa) i(viref)

* Small-signal S21 at the same bias, against the reference drive
ac lin 1 2.44e9 2.44e9
let outr = real(v(rf_out))
let outi = imag(v(rf_out))
wrdata power_ac.dat outr outi

* The first level is the reference gain, far below compression
foreach pav -40 -20 -18 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1
  alterparam pav = $pav
  reset
  tran 4p 30n 22n 4p
  let src = v(src)
  let rf_in = v(rf_in)
  let rf_out = v(rf_out)
  let d = v(xdut.d)
  let idd = -i(vdd) - i(vdrv) - i(vpa) + i(viref)
  wrdata power_pav{$pav}.dat src rf_in rf_out d idd
end
.endc
.end
