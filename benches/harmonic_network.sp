* harmonic_network.sp    Drain current to rf_out at f0, 2f0 and 3f0
.include ../build/netlist/output_match.spice

* Drain model
* An AC of power_stage alone at tt, biased as in the amplifier, gives its
* drain 1.137, 1.091 and 1.036 pF beside 2.98, 6.72 and 11.59 mS at f0, 2f0
* and 3f0. The loss rises with frequency, so the drain is 0.64 pF and
* 526 ohm beside 0.5 pF in series with 18.3 ohm, which gives 1.130, 1.104
* and 1.065 pF beside 2.96, 5.89 and 10.12 mS.
* Both networks get the same drain, driven by 1 A, so v(rf_*) is the
* transimpedance in ohm.
.subckt drain d
Cpar   d  0 0.64p
Rpar   d  0 526
Cser   d  m 0.5p
Rser   m  0 18.3
.ends drain
Vpa    vdd_pa  0 0

* Output network of this revision
Inew   0       out_new dc 0 ac 1
Xdnew  out_new drain
Xnew   out_new rf_new vdd_pa 0 output_match
Rlnew  rf_new  0 50

* Previous network, for reference
* High-pass L section: 2.6 nH choke, 2.64 pF series MIM from the drain,
* 3.9 nH shunt coil at rf_out, each coil with Q = 10 at 2.44 GHz.
Iold   0       out_old dc 0 ac 1
Xdold  out_old drain
Lcold  out_old n1_old 2.6n
Rcold  n1_old  vdd_pa 3.99
Cwold1 out_old 0 60f
XCold  out_old rf_old sky130_fd_pr__cap_mim_m3_1 W=36.3 L=36.3 MF=1 m=1
Cwold2 rf_old  0 20f
Lsold  rf_old  n2_old 3.9n
Rsold  n2_old  0 5.98
Rlold  rf_old  0 50

.control
set num_threads=1
ac lin 3 2.44e9 7.32e9

* Transimpedance in dB ohm at 2.44, 4.88 and 7.32 GHz
let znew = db(v(rf_new))
let zold = db(v(rf_old))
let f0_loss_db = zold[0] - znew[0]
let h2_rejection_db = zold[1] - znew[1]
let h3_rejection_db = zold[2] - znew[2]

* Change of each harmonic against the carrier, in dBc
let h2_dbc_change_db = f0_loss_db - h2_rejection_db
let h3_dbc_change_db = f0_loss_db - h3_rejection_db

* Load that the drain sees at 2.44 GHz, the network beside the drain model
* less its 526 ohm
let zdrain = 1 / (1 / v(out_new) - 1 / 526)
let load_r_ohm = real(zdrain[0])
let load_x_ohm = imag(zdrain[0])

echo "f0_loss_db = $&f0_loss_db"
echo "h2_rejection_db = $&h2_rejection_db"
echo "h3_rejection_db = $&h3_rejection_db"
echo "h2_dbc_change_db = $&h2_dbc_change_db"
echo "h3_dbc_change_db = $&h3_dbc_change_db"
echo "load_r_ohm = $&load_r_ohm"
echo "load_x_ohm = $&load_x_ohm"
.endc
.end
