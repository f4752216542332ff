* ----------------------------------------------------------------------------
* fixture.spice    Bare die on the bench's supplies and logic drivers
* ----------------------------------------------------------------------------

.include drivers.spice

* Both grounds on the ports' reference
Xdut   rf_in rf_out vdd vdd_drv vdd_pa 0 0 iref enable gain0 gain1 gain2 step_pa
