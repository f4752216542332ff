* standby_float.sp    Standby over every pin with the gain pins floating
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins
* The enable is held low. Each gain pin is driven from share times vdd
* through ropen. An open pin is a 1e15 ohm feed from mid supply, which leaves the
* pin floating in every other way and puts it where a CMOS input draws most.
.param share=0 ropen=100
Ven    en_drive    0 0
Vg0    gain0_feed  0 {vdd*share}
Vg1    gain1_feed  0 {vdd*share}
Vg2    gain2_feed  0 {vdd*share}
Rf0    gain0_feed  gain0_drive {ropen}
Rf1    gain1_feed  gain1_drive {ropen}
Rf2    gain2_feed  gain2_drive {ropen}

* Quiet input and output
Rsrc   rf_in  0 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdrv) i(vpa) i(viref) i(ven) i(vg0) i(vg1) i(vg2) v(rf_in) v(rf_out) v(gain0) v(gain1) v(gain2)
* Runs 0, 1 and 2 hold the gain pins low, high and open
foreach run 0 1 2
  if $run = 0
    alterparam share = 0
    alterparam ropen = 100
  end
  if $run = 1
    alterparam share = 1
    alterparam ropen = 100
  end
  if $run = 2
    alterparam share = 0.5
    alterparam ropen = 1e15
  end
  reset
  tran 0.1n 100n 0 0.5n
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
  let vgain0  = v(gain0)
  wrdata standby_run{$run}.dat idd idrv ipa iref ienable igain0 igain1 igain2 irf_in irf_out vgain0
end
.endc
.end
