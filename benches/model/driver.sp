* driver.sp    Input network, driver array and interstage into the power stage
.include ../supplies.spice

* Bias and segment controls
.param code=7
Ven    en     0 {vdd}
Ven_b  en_b   0 0
Vs0    seg_on0 0 {vdd*(code-2*floor(code/2))}
Vs1    seg_on1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs2    seg_on2 0 {vdd*floor(code/4)}
Xbias  iref en en_b pb_drv vb_ps vpark vdd 0 bias_gen

* Signal path up to the power stage gate
Xin    rf_in g 0 input_match
Xdrv   g d pb_drv vpark seg_on0 seg_on1 seg_on2 vdd 0 driver_array
Xis    d p vdd_drv vb_ps 0 interstage_match

* Power stage input
* load_r and load_c are the series form of the power stage's input
* impedance at 2.44 GHz, which scripts/model_fit.py takes from power.sp at
* the same corner and sets before this deck runs. They load the driver in
* the small-signal runs. The drive sweep is loaded by the power stage
* itself with its output network, since its input changes with drive:
* into the fixed load the model read the 1-dB point of the drawn stage
* 0.31 to 0.53 dB low (tt to ff_cold). stage selects the load, and the
* other one hangs on 1 Tohm.
.param stage=0
Rgate  p pl {load_r + stage*1e12}
Cgate  pl 0 {load_c}
Rtie   p pst {1e-3 + (1-stage)*1e12}
Xps    pst en out 0 power_stage
Xout   out rf_out vdd_pa 0 output_match
Rload  rf_out 0 50

* 50 ohm source at the available power pav (dBm)
* The source's open-circuit amplitude is twice the incident wave.
.param pav=-20
Vsrc   src 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*pwr(10,pav/10))} 2.44e9)
Rsrc   src rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(p)

* Small-signal gain to the power stage gate in every code
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 1 2.44e9 2.44e9
  let gate_r = real(v(p))
  let gate_i = imag(v(p))
  wrdata driver_ac_code{$code}.dat gate_r gate_i
end

* Drive sweep in the top mode, into the power stage
alterparam code = 7
alterparam stage = 1
foreach pav -20 -15 -12 -9 -6 -3 0
  alterparam pav = $pav
  reset
  tran 4p 30n 22n 4p
  let src  = v(src)
  let gate = v(p)
  wrdata driver_pav{$pav}.dat src gate
end
.endc
.end
