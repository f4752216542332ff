* power.sp    Power stage and output network driven through the interstage
.include ../supplies.spice

* Bias and signal path from the driver's drain onward
Ven    en   0 {vdd}
Ven_b  en_b 0 0
Xbias  iref en en_b pb_drv vb_ps vpark vdd 0 bias_gen
Xis    d p vdd_drv vb_ps 0 interstage_match
Xps    p en out 0 power_stage
Xout   out rf_out vdd_pa 0 output_match
Rload  rf_out 0 50

* Drive at the driver's drain
* A resistive source in place of the driver array, at the drain's DC level
* so that no current flows in it. Only the ratio of rf_out to the gate is
* fitted, and that does not depend on the source.
.param vdrive=0.1
Vdrive src 0 dc {vdd} ac 1 sin({vdd} {vdrive} 2.44e9)
Rdrive src d 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(rf_out) i(vpa)

ac lin 1 2.44e9 2.44e9
let gate_r = real(v(p))
let gate_i = imag(v(p))
let out_r  = real(v(rf_out))
let out_i  = imag(v(rf_out))
wrdata power_ac.dat gate_r gate_i out_r out_i

foreach vdrive 0.2 0.8 1.4 2 2.6 3.2 4
  alterparam vdrive = $vdrive
  reset
  tran 4p 30n 22n 4p
  let gate   = v(p)
  let rf_out = v(rf_out)
  let ipa    = -i(vpa)
  wrdata power_vd{$vdrive}.dat gate rf_out ipa
end
.endc
.end
