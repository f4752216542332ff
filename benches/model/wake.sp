* wake.sp    Stage currents after the enable edge in the top mode
.include ../../spice/step_pa.spice
.include ../../build/netlist/gain_ctrl.spice
.include ../fixture.spice

* Logic pins
* The gain pins settle while the PA sleeps, and the enable rises at 100 ns
* with a 1 ns edge. Standby is read from 60 to 95 ns.
Ven    en_drive    0 pwl(0 0 100n 0 101n {vdd})
Vg0    gain0_drive 0 pwl(0 0 10n 0 11n {vdd})
Vg1    gain1_drive 0 pwl(0 0 10n 0 11n {vdd})
Vg2    gain2_drive 0 pwl(0 0 10n 0 11n {vdd})
Rsrc   rf_in  0 50
Rload  rf_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdrv) i(vpa) i(viref)
tran 0.1n 800n 0 0.5n
let idd  = -i(vdd) - i(vdrv) - i(vpa) + i(viref)
let idrv = -i(vdrv)
let ipa  = -i(vpa)
wrdata model_wake.dat idd idrv ipa
.endc
.end
