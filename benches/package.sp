* package.sp    S-parameters of the die in its package and bare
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

* Every code, code 000 too: the bare die and the package at 2.44 GHz, and
* the package from 0.1 to 10 GHz with the tie at its value and at a third.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  foreach pkg 0 1
    alterparam pkg = $pkg
    reset
    sp lin 1 2.44e9 2.44e9
    let s21r = real(s_2_1)
    let s21i = imag(s_2_1)
    let s11r = real(s_1_1)
    let s11i = imag(s_1_1)
    wrdata package_pkg{$pkg}_code{$code}.dat s21r s21i s11r s11i
  end
  foreach div 1 3
    alterparam tie_div = $div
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
    wrdata package_tie{$div}_code{$code}.dat s11r s11i s12r s12i s21r s21i s22r s22i
  end
  alterparam tie_div = 1
end
.endc
.end
