* whole.sp    Idle currents and S21 of the whole step PA in every gain code
.include ../../spice/step_pa.spice
.include ../../build/netlist/gain_ctrl.spice
.include ../fixture.spice

* Gain code and ports
.param code=7
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 {vdd*(code-2*floor(code/2))}
Vg1    gain1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg2    gain2_drive 0 {vdd*floor(code/4)}
V1     rf_in  0 dc 0 ac 1 portnum 1 z0 50
V2     rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdrv) i(vpa) i(viref)
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let idd  = -i(vdd) + i(viref)
  let idrv = -i(vdrv)
  let ipa  = -i(vpa)
  wrdata whole_op_code{$code}.dat idd idrv ipa
  sp lin 1 2.44e9 2.44e9
  let s21r = real(s_2_1)
  let s21i = imag(s_2_1)
  wrdata whole_code{$code}.dat s21r s21i
end
.endc
.end
