* driver.sp    Input network and driver array into the interstage and power stage
.include ../../spice/step_pa.spice
.include ../../build/netlist/gain_ctrl.spice
.include ../fixture.spice

* Gain code and drive
* The 50 ohm source's open-circuit amplitude is twice the incident wave.
.param code=7
.param pav=-20
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 {vdd*(code-2*floor(code/2))}
Vg1    gain1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg2    gain2_drive 0 {vdd*floor(code/4)}
Vsrc   src 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*pwr(10,pav/10))} 2.44e9)
Rsrc   src rf_in 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) v(xdut.p) i(vdd) i(vdrv) i(vpa) i(viref)

* Quiescent currents and small-signal gain to the power stage gate
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let idd  = -i(vdd) + i(viref)
  let idrv = -i(vdrv)
  let ipa  = -i(vpa)
  wrdata driver_op_code{$code}.dat idd idrv ipa
  ac lin 1 2.44e9 2.44e9
  let gate_r = real(v(xdut.p))
  let gate_i = imag(v(xdut.p))
  wrdata driver_ac_code{$code}.dat gate_r gate_i
end

* Drive sweep in the top mode
alterparam code = 7
foreach pav -20 -15 -12 -9 -6 -3 0
  alterparam pav = $pav
  reset
  tran 4p 30n 22n 4p
  let src  = v(src)
  let gate = v(xdut.p)
  let idrv = -i(vdrv)
  wrdata driver_pav{$pav}.dat src gate idrv
end
.endc
.end
