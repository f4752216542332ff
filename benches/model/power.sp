* power.sp    Power stage and output network driven through the interstage
.include ../supplies.spice

* Bias and signal path from the driver's drain onward
* Vsense carries the power stage's own gate current, so the deck gives the
* stage's input impedance at p without the interstage's gate feed.
Ven    en   0 {vdd}
Ven_b  en_b 0 0
Xbias  iref en en_b pb_drv vb_ps vpark vdd 0 bias_gen
Xis    d feed vdd_drv vb_ps 0 interstage_match
Vsense feed p 0
Xps    p en out 0 power_stage
Xout   out rf_out vdd_pa 0 output_match
Rload  rf_out 0 50

* Drive at the driver's drain
* A current source stands in for the cascode driver array, so the drain
* sees a high source impedance at the harmonics as in the whole circuit.
* With a 200 ohm source the stage read up to 0.07 dB more gain near its
* 1-dB point than in the whole circuit at ff_hot.
.param idrive=1m
Idrive 0 d dc 0 ac 1 sin(0 {idrive} 2.44e9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(rf_out) i(vpa) i(vsense)

* Idle current, gain from gate to rf_out and input impedance at p
op
let ipa = -i(vpa)
wrdata power_op.dat ipa
ac lin 1 2.44e9 2.44e9
let gate_r = real(v(p))
let gate_i = imag(v(p))
let out_r  = real(v(rf_out))
let out_i  = imag(v(rf_out))
let zin    = v(p) / i(vsense)
let zin_r  = real(zin)
let zin_i  = imag(zin)
wrdata power_ac.dat gate_r gate_i out_r out_i zin_r zin_i

* Drive sweep, from near small signal to past the driver's saturation,
* densest through the knee
foreach idrive 0.8m 2m 3m 3.5m 4m 4.5m 5m 5.5m 6m 7m 8m 10m 13m 17m 24m
  alterparam idrive = $idrive
  reset
  tran 4p 30n 22n 4p
  let gate   = v(p)
  let rf_out = v(rf_out)
  let ipa    = -i(vpa)
  wrdata power_drive{$idrive}.dat gate rf_out ipa
end
.endc
.end
