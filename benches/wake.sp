* wake.sp    Enable edge with no carrier, top and bottom mode
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins
* The gain pins settle at 10 ns while the PA sleeps, and the enable rises
* at 100 ns with a 1 ns edge. Standby is read from 60 to 95 ns.
.param code=7
Ven    en_drive    0 pwl(0 0 100n 0 101n {vdd})
Vg0    gain0_drive 0 pwl(0 0 10n 0 11n {vdd*(code-2*floor(code/2))})
Vg1    gain1_drive 0 pwl(0 0 10n 0 11n {vdd*(floor(code/2)-2*floor(code/4))})
Vg2    gain2_drive 0 pwl(0 0 10n 0 11n {vdd*floor(code/4)})

* Quiet input and output
Rsrc   rf_in  0 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdrv) i(vpa) i(viref)
foreach code 7 1
  alterparam code = $code
  reset
  tran 0.1n 1.2u 0 0.5n
  let idd  = -i(vdd)
  let idrv = -i(vdrv)
  let ipa  = -i(vpa)
  let iref = i(viref)
  wrdata wake_code{$code}.dat idd idrv ipa iref
end
.endc
.end
