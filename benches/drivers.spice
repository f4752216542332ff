* ----------------------------------------------------------------------------
* drivers.spice    Supplies, reference and logic drivers of the benches
* ----------------------------------------------------------------------------

.include supplies.spice

* Logic pins, driven through 100 ohm
Ren    en_drive   enable 100
Rg0    gain0_drive gain0 100
Rg1    gain1_drive gain1 100
Rg2    gain2_drive gain2 100
