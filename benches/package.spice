* ----------------------------------------------------------------------------
* package.spice    Die in its stated package on the bench
* ----------------------------------------------------------------------------

.include drivers.spice

* Package
* Each ground pin reaches a shared pad through its own downbond, and the
* pad reaches the bench ground through the exposed pad's common term.
* Each supply pin is fed from its source, decoupled at the pin, through
* 1 nH and 0.1 ohm. The RF ports stay on the bench ground. pkg = 0 takes
* every package element out (bare die) in the same deck.
.param pkg     = 1
.param lvss    = 0.2n
.param lvss_pa = 0.2n
.param lpad    = 0.05n
.param lsup    = 1n
.param rtie    = 166
.param tie_div = 1

Xdut   rf_in rf_out vdd_die vdd_drv_die vdd_pa_die vss_die vss_pa_die iref enable
+      gain0 gain1 gain2 step_pa

* Grounds
Lvss   vss_die    vss_bond    {pkg*lvss}
Rvss   vss_bond   pad         {pkg ? 0.05 : 1u}
Lvpa   vss_pa_die vss_pa_bond {pkg*lvss_pa}
Rvpa   vss_pa_bond pad        {pkg ? 0.05 : 1u}
Lpad   pad        0           {pkg*lpad}

* Substrate between the power stage's ring and the nearest vss tap, 166 ohm
* across the 15 um keep-out of layout/power_stage.tcl
Rtie   vss_die    vss_pa_die  {rtie/tie_div}

* Supplies
Ldd    vdd        vdd_bond     {pkg*lsup}
Rdd    vdd_bond   vdd_die      {pkg ? 0.1 : 1u}
Ldrv   vdd_drv    vdd_drv_bond {pkg*lsup}
Rdrv   vdd_drv_bond vdd_drv_die {pkg ? 0.1 : 1u}
Lpa    vdd_pa     vdd_pa_bond  {pkg*lsup}
Rpa    vdd_pa_bond vdd_pa_die  {pkg ? 0.1 : 1u}
