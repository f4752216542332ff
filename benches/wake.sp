* wake.sp    Enable edge with no carrier, and standby over every pin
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

* Every pin's current is written as the current into the pin. Code 000
* runs only through the standby window, since no segment wakes in it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdrv) i(vpa) i(viref) i(ven) i(vg0) i(vg1) i(vg2) v(rf_in) v(rf_out)
foreach code 7 1 0
  alterparam code = $code
  reset
  if $code = 0
    tran 0.1n 100n 0 0.5n
  else
    tran 0.1n 1.2u 0 0.5n
  end
  let idd     = -i(vdd)
  let idrv    = -i(vdrv)
  let ipa     = -i(vpa)
  let iref    = i(viref)
  let ienable = -i(ven)
  let igain0  = -i(vg0)
  let igain1  = -i(vg1)
  let igain2  = -i(vg2)
  let irf_in  = -v(rf_in) / 50
  let irf_out = -v(rf_out) / 50
  wrdata wake_code{$code}.dat idd idrv ipa iref ienable igain0 igain1 igain2 irf_in irf_out
end
.endc
.end
