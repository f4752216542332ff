* ----------------------------------------------------------------------------
* step_pa.spice    Top level of the 2.44 GHz step PA
* ----------------------------------------------------------------------------

.subckt step_pa rf_in rf_out vdd vdd_drv vdd_pa vss vss_pa iref enable gain0 gain1 gain2

* Control and bias
Xctl   enable gain0 gain1 gain2 seg_on0 seg_on1 seg_on2 en en_b vdd vss gain_ctrl
Xbias  iref en en_b pb_drv vb_ps vpark vdd vss bias_gen

* Signal path
* The power stage and the output network's shunts return to vss_pa, so
* their current never flows in the ground that the driver's input sees.
Xin    rf_in g vss input_match
Xdrv   g d pb_drv vpark seg_on0 seg_on1 seg_on2 vdd vss driver_array
Xis    d p vdd_drv vb_ps vss interstage_match
Xps    p en out vss_pa power_stage
Xout   out rf_out vdd_pa vss_pa output_match

* Enable pull-down
* Long and narrow, so a driven enable costs only a few microamps and a
* floating one reads as sleep. The gain pins have none, because a gain code
* held through sleep would draw through it, and the decoder gates the code
* with the enable.
XMpd0  enable vdd vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends step_pa
