* power_stage.sp    Voltage gain of the power stage alone at 2.44 GHz
.include ../build/netlist/power_stage.spice

* Supply, and the stack gate held on through its resistor
Vdd    vdd      0 {vdd}
Von    stack_on 0 {vdd}

* Bias
* A copy of bias_gen's power finger replica, fed the 80 uA that its
* mirror gives at tt, sets the gate through a resistor as the interstage
* does, so the stage idles near its 10.7 mA.
Ib     vdd vb 80u
XMb    vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
Rb     vb p 10k

* Source and load
* The gate is driven straight from an ideal source through a large
* coupling capacitor. The drain sees the 27.7 ohm load line that the
* output network presents at 2.44 GHz, beside an ideal choke to vdd.
Vs     src 0 dc 0 ac 1
Cc     src p 100p
Lch    vdd out 1u
Cl     out load 100p
Rl     load 0 27.7

Xdut   p stack_on out 0 power_stage

.control
set num_threads=1
op
let idle_ma = -1000 * i(vdd)
echo "idle_ma = $&idle_ma"
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(out) / v(p))
echo "gain_db = $&gain_db"
.endc
.end
