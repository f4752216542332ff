* driver_array.sp    Voltage gain of the driver array alone at 2.44 GHz, top mode
.include ../build/netlist/driver_array.spice

* Supplies
Vdd    vdd     0 {vdd}
Vdrv   vdd_drv 0 {vdd}

* Bias
* A copy of the pb_drv diode and the vpark branch of bias_gen, fed the
* same 20 uA that its mirror draws from the diode.
Ipb    pb_drv 0 20u
XMpb   pb_drv pb_drv vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvp   vpark  pb_drv vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvn   vpark  vpark  0   0   sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Top mode, every segment on
Von0   seg_on0 0 {vdd}
Von1   seg_on1 0 {vdd}
Von2   seg_on2 0 {vdd}

* Source and load
* At 2.44 GHz and tt the interstage with the power stage behind it looks
* like 94 ohm in parallel with -1.0 mS from d. The susceptance is inductive,
* so the load is 94 ohm beside a 65 nH choke, both to vdd_drv, and the
* choke also carries the array's current.
Vs     src     0 dc 0 ac 1
Rs     src     g 50
Rload  d       vdd_drv 94
Lload  d       vdd_drv 65n

Xdut   g d pb_drv vpark seg_on0 seg_on1 seg_on2 vdd 0 driver_array

* Gain from the source's available voltage (half its open-circuit value)
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(d) / 0.5)
echo "gain_db = $&gain_db"
.endc
.end
