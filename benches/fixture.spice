* ----------------------------------------------------------------------------
* fixture.spice    Supplies, logic drivers and the device under test
* ----------------------------------------------------------------------------

.include supplies.spice

* Logic pins, driven through 100 ohm
Ren    en_drive   enable 100
Rg0    gain0_drive gain0 100
Rg1    gain1_drive gain1 100
Rg2    gain2_drive gain2 100

Xdut   rf_in rf_out vdd vdd_drv vdd_pa 0 iref enable gain0 gain1 gain2 step_pa
