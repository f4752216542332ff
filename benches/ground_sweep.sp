* ground_sweep.sp    mu of the packaged die against its ground inductance
.include ../spice/step_pa.spice
.include ../build/netlist/gain_ctrl.spice
.include package.spice

* Gain code and ports
.param code=7
Ven    en_drive    0 {vdd}
Vg0    gain0_drive 0 {vdd*(code-2*floor(code/2))}
Vg1    gain1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg2    gain2_drive 0 {vdd*floor(code/4)}
V1     rf_in  0 dc 0 ac 1 portnum 1 z0 50
V2     rf_out 0 dc 0 ac 0 portnum 2 z0 50

* Each sweep takes one ground term from 0 to 1 nH with the rest of the
* package as stated: both ground pins together (both), vss_pa's alone
* (pa) and the pad's shared term (pad). Inductances are in pH.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach sweep 1 2 3
  foreach l 0 50 100 150 200 250 300 400 500 600 800 1000
    alterparam lvss = 200p
    alterparam lvss_pa = 200p
    alterparam lpad = 50p
    if $sweep = 1
      set term = both
      alterparam lvss = {$l}p
      alterparam lvss_pa = {$l}p
    end
    if $sweep = 2
      set term = pa
      alterparam lvss_pa = {$l}p
    end
    if $sweep = 3
      set term = pad
      alterparam lpad = {$l}p
    end
    foreach code 0 1 2 3 4 5 6 7
      alterparam code = $code
      reset
      sp dec 40 1e8 1e10
      let s11r = real(s_1_1)
      let s11i = imag(s_1_1)
      let s12r = real(s_1_2)
      let s12i = imag(s_1_2)
      let s21r = real(s_2_1)
      let s21i = imag(s_2_1)
      let s22r = real(s_2_2)
      let s22i = imag(s_2_2)
      wrdata ground_{$term}_{$l}ph_code{$code}.dat s11r s11i s12r s12i s21r s21i s22r s22i
    end
  end
end
.endc
.end
