* standby_float.sp    Every pin's current with the gain pins driven or floating
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include fixture.spice

* Logic pins
* Each gain pin is driven from share times vdd through ropen. An open pin
* is a 1e15 ohm feed from mid supply, which leaves the pin floating in every
* other way and puts it where a CMOS input draws most. The enable stays low,
* or rises at 10 ns when enable is 1.
.param share=0 ropen=100 enable=0
Ven    en_drive    0 pwl(0 0 10n 0 11n {vdd*enable})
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
+ v(xdut.seg_on0) v(xdut.seg_on1) v(xdut.seg_on2)

* Runs 0, 1 and 2 hold the gain pins low, high and open in standby, and
* runs 3, 4 and 5 the same with the enable high
foreach run 0 1 2 3 4 5
  if $run = 0 or $run = 3
    alterparam share = 0
    alterparam ropen = 100
  end
  if $run = 1 or $run = 4
    alterparam share = 1
    alterparam ropen = 100
  end
  if $run = 2 or $run = 5
    alterparam share = 0.5
    alterparam ropen = 1e15
  end
  if $run < 3
    alterparam enable = 0
  else
    alterparam enable = 1
  end
  reset
  if $run < 3
    tran 0.1n 100n 0 0.5n
  else
    tran 0.1n 400n 0 0.5n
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
  let vgain0  = v(gain0)
  let seg_on0 = v(xdut.seg_on0)
  let seg_on1 = v(xdut.seg_on1)
  let seg_on2 = v(xdut.seg_on2)
  wrdata standby_run{$run}.dat idd idrv ipa iref ienable igain0 igain1 igain2 irf_in irf_out vgain0 seg_on0 seg_on1 seg_on2
end
.endc
.end
