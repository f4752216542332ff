# step PA

The step PA is a 2.44 GHz transmit power amplifier for a duty-cycled
sensor-node radio, built from SKY130 1.8 V devices. A switched-cascode
driver steps the gain through six modes, a stacked class-AB power stage
delivers 8 dBm into 50 ohm with both its second and third harmonics at
-30 dBc or less, and a switched mirror bias generator wakes the
amplifier from its enable pin and sleeps at well under a microamp. A small
decoder in SystemVerilog turns the enable and the three gain bits into
segment and bias controls. The power stage and the output network return
to a ground pin of their own, vss_pa, so the amplifier stays stable on a
package's ground bonds.

The datasheet is [`doc/datasheet.rst`](doc/datasheet.rst).

The switched-cascode gain control follows the thesis on a 2.4 GHz power
amplifier with digital gain control in 0.13 um CMOS (chapter 3). Its
segments are weighted 1, 2 and 3 instead of 1, 2 and 4, and every segment
that is switched off parks its cascode gate and its cascode source at
`vpark` and takes its own gate bias to ground.

## 1. Block diagram

The signal path and its controls are shown below.

```
 rf_in -> input_match -> driver_array -> interstage_match -> power_stage -> output_match -> rf_out
                         [drawn, Magic]                      [drawn, Magic]
                          ^  seg_on[2:0], pb_drv, vpark         ^ vb_ps       ^ en (stack gate)
           iref -> bias_gen <- en, en_b <- gain_ctrl <- enable, gain[2:0]

 vss:    input_match, driver_array, interstage_match, bias_gen, gain_ctrl
 vss_pa: power_stage, output_match
```

| Block | Source | Contents | Drawn |
|---|---|---|---|
| gain_ctrl | `rtl/gain_ctrl.sv` | decoder, synthesised to sky130_fd_sc_hd cells | routed by the OpenROAD flow for timing only |
| bias_gen | `xschem/bias_gen.sch` | reference switch, nmos and pmos mirrors, power stage replica, vpark, sleep switches, 19 pF vdd decoupling | no |
| input_match | `xschem/input_match.sch` | series coil, shunt MIM capacitor, 200 ohm shunt | no, coil off core |
| driver_array | `xschem/driver_array.sch`, drawn in `layout/driver_array.tcl` | six unit cascode pairs in segments of 1, 2 and 3, with per-segment coupling, switched bias branch, replica of two unit fingers in the row between dummy slots, cascode gate inverter and source park clamp | yes, Magic |
| interstage_match | `xschem/interstage_match.sch` | load coil, damping resistor, 6.4 pF coupling MIM capacitor, 2 kohm gate feed from vb_ps with a 2 pF decoupling capacitor, 52 pF and 1 ohm from vdd_drv to vss | no, coil off core |
| power_stage | `xschem/power_stage.sch`, drawn in `layout/power_stage.tcl` | 960 um common-source device (four rows of 120 fingers of 2 um) under a 1920 um cascode (four rows of 120 fingers of 4 um), stack gate resistor and 1.8 pF capacitor, substrate ring as vss_pa's guard ring | yes, Magic |
| output_match | `xschem/output_match.sch` | choke, 4.8 GHz trap at the drain, 10 pF DC block, low-pass section of a series coil and a shunt MIM capacitor from 50 ohm to 28 ohm at the drain, shunt coil as the DC path of rf_out, 19 pF and 3 ohm from vdd_pa to vss_pa | no, coils off core |
| step_pa | `spice/step_pa.spice` | top level, with a weak pull-down on the enable | no |

driver_array and power_stage are drawn, each by one Magic script. The
array's extracted netlist (capacitance only) replaces its schematic in
every bench, and so does the power stage's, with the fingers of each row
merged into one device and every capacitance kept (`make extracted`,
`scripts/merge_fingers.py`), since its 960 fingers as single devices slow
the transient benches several times. The other blocks are simulated from
their schematics with estimated wire loads. Coils lie off the drawn core and are modelled as an
inductor with a series resistor for a Q of 10 at 2.44 GHz, and the output
trap's coil for a Q of 10 at 4.88 GHz.

Sign-off extracts capacitance only, so the wiring that carries bias or
supply current is sized by hand, with its current, width, vias and drop in
a comment beside it in the layout script. `make record-rc` runs the
drawn blocks with their resistance extracted as well, which gives the
expected silicon figures (section 3).

## 2. Pins

The pins of `step_pa` are listed below. Every supply is at the corner's vdd.

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm |
| rf_out | output | RF output, 50 ohm load |
| vdd | supply | bias, logic and gate drive |
| vdd_drv | supply | driver current, through the interstage coil |
| vdd_pa | supply | power stage current, through the output choke |
| vss | ground | substrate, bias, logic, driver, input and interstage networks |
| vss_pa | ground | power stage and the output network's shunt elements |
| iref | input | 20 uA reference current, sourced into the pin |
| enable | input | high to operate, low to sleep (weak pull-down) |
| gain0, gain1, gain2 | input | gain code, weighing 1, 2 and 3 units, no pull-down |

The gain code selects the mode as follows. Code 000 mutes the output while
the bias and the power stage stay up.

| Code | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|
| Mode | 1 | 2 | 3 | 3 | 4 | 5 | 6 |

## 3. Results

The table below gives each row of the specification, and the project's
own rows, at each corner. Every figure comes from the whole circuit on
transistors in ngspice, with driver_array and power_stage simulated from
their Magic extractions (capacitance only) and the other blocks from their
schematics.
The specification's rows are judged on the bare die, with both ground pins
on the ports' reference and each supply pin on its source; the package
rows are judged in the stated package of datasheet section 5.7. The runs
are those of `signoff run signoff/step_pa.toml` (part of `make check`) on
this revision, one for each bench and corner with mismatch off. The corners
are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C),
ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistors and
capacitors at the slow corners and low at the fast ones. The crossing
ss_lowrc_hot (slow transistors with low resistors and capacitors, 1.62 V,
85 C) is kept as a corner of the configuration, so every row runs there
too.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|---|---|
| S21 top mode (dB) | >= 12 | 21.19 | 18.87 | 20.72 | 21.13 | 23.76 | 16.19 |
| S21 top mode at the crossing (dB) | >= 15 | | | | | | 16.19 |
| Gain span (dB) | >= 8 | 15.36 | 15.34 | 15.34 | 15.38 | 15.36 | 15.52 |
| Least mode step (dB) | >= 0.1 | 1.477 | 1.481 | 1.482 | 1.470 | 1.469 | 1.489 |
| S21 in code 000 (dB) | <= -40 | -51.00 | -52.50 | -51.24 | -51.82 | -48.98 | -54.25 |
| Rollett mu, 0.1 to 10 GHz | > 1 | 1.0011 | 1.0008 | 1.0008 | 1.0016 | 1.0017 | 1.0014 |
| Wake-up (ns) | <= 500 | 198 | 248 | 289 | 158 | 165 | 193 |
| Standby current, every pin (uA) | <= 2 | | | | 0.299 | | |
| Supply current at 8 dBm (mA) | <= 30 | 26.2 | | | | | |
| Output power, -3 dBm in (dBm) | >= 8 | 15.06 | 13.16 | 14.26 | 15.48 | 16.37 | 11.95 |
| Device peak at 8 dBm (V) | <= 1.98 | | | | 1.513 | 1.441 | |
| Output 1-dB point, transistors (dBm) | >= 8 | 13.93 | 12.36 | 13.65 | 13.68 | 13.01 | 11.63 |
| Power sweep reference error (dB) | <= 0.05 | 0.002 | 0.002 | 0.002 | 0.003 | 0.004 | 0.003 |
| S11 worst mode (dB), stretch | <= -8 | -21.27 | -18.48 | -18.21 | -16.37 | -15.53 | -16.28 |
| Second harmonic at 8 dBm out (dBc) | <= -30 | -44.1 | -39.3 | -39.1 | -43.5 | -43.8 | -41.8 |
| Third harmonic at 8 dBm out (dBc) | <= -30 | -49.0 | -49.0 | -49.1 | -48.5 | -46.5 | -43.1 |
| Peak PAE (%), stretch | >= 20 | 33.2 | | | | | |
| Output 1-dB compression, model (dBm) | >= 8 at ss_hot | 14.06 | 12.47 | 13.71 | 13.86 | 12.87 | 11.87 |
| Model S21 error, six modes (dB) | <= 1 | 0.065 | 0.058 | 0.062 | 0.077 | 0.072 | 0.085 |
| Model 1-dB point less transistors (dB) | <= 0.5 | 0.137 | 0.107 | 0.059 | 0.173 | 0.141 | 0.231 |
| Package: least mu, tie 166 ohm | > 1 | 1.0279 | 1.0293 | 1.0258 | 1.0302 | 1.0264 | 1.0334 |
| Package: least mu, tie 55 ohm | > 1 | 1.0397 | 1.0404 | 1.0370 | 1.0425 | 1.0390 | 1.0456 |
| Package: worst S11 (dB) | <= -8 | -12.88 | -12.80 | -11.91 | -12.74 | -11.69 | -13.91 |
| Package: S21 lost in the top mode (dB) | <= 1 | 0.38 | 0.21 | 0.10 | 0.71 | 0.67 | 0.65 |

The model's 1-dB point at corners other than ss_hot comes from `make
record-model` of this revision (`doc/records/model_vs_transistors.txt`),
since the sign-off judges it at ss_hot only. The least mode step over 10
mismatch samples at tt is 1.441 dB (sample 7 of `signoff sim
signoff/step_pa.toml gain --corner tt --samples 10`, limit 0.1 dB). Standby sums the current of every pin (vdd, vdd_drv, vdd_pa,
iref, enable, the three gain pins and both RF pins, each by its magnitude)
with the enable low and the gain code held at 111 and at 000 through sleep,
and reports the larger. Open gain pins add 0.04 nA to it at ff_hot. With
the enable high, open gain pins read as code 111 and add 45 uA to the
20.33 mA of code 111 driven (`make record-standby-float`, ff_hot, blocks
extracted). With the driver array drawn alone, `signoff run
signoff/driver_array.toml` finds no DRC error in Magic's full rules or the
kit's KLayout deck, matches LVS, and gives an array gain of 12.82 dB at
tt, 11.27 dB at ss_hot and 14.45 dB at ff_cold (limit 9 dB). With the
power stage drawn alone, `signoff run signoff/power_stage.toml` finds no DRC
error in either deck, matches LVS, catches its planted layout fault (one
bottom row's p strap left out, `tests/faults/power_stage_gate_strap_open.patch`)
and gives a stage gain of 9.87 dB at tt, 7.41 dB at ss_hot and 13.14 dB at
ff_cold (limit 5.5 dB). In the whole amplifier at tt the drawn stage costs
0.58 dB of S21 against its schematic (21.21 against 21.79 dB) and raises
the 1-dB point by 0.67 dB (13.93 against 13.26 dBm), and the power bench
took 235 s of wall time on it against 228 s on the schematic (`make
record-power-stage-drawn`, `doc/records/power_stage_drawn.txt`). The S21
cost misses the 0.5 dB allowed and stands in `signoff/pending`, with the
attempts in `doc/records/power_stage_attempts.txt` (design note 34).
Stability on the extracted blocks at tt is recorded in
`doc/records/stability_extracted.txt`.

The drive bench keeps every device within 1.98 V up to its highest input
of -3 dBm in modes 6 and 5 at every corner but ff_cold, where the power
stage's top device reaches 2.03 V across drain and source at -3 dBm and
every device stays within 1.98 V up to -6 dBm (`pav_rated_dbm`, sweep
steps of 3 dB). It also prints the array's DC current at -3 dBm in the top
mode, 6.43 mA at tt and 7.20 mA at ff_cold (`drv_idc_ma`), at which the
array's strips and vias are sized, and the power stage's, 45.5 mA at tt and
50.9 mA at ff_cold (`ps_idc_ma`), at which the stage's straps and vias are
sized. The power bench at tt gives 21.2 dB of small-signal gain and a
driver drain swing of 0.62 V peak at the 1-dB
point. The compression row itself is judged on the
real-number model at ss_hot (section 4), and the model's 1-dB point is
recorded beside the power bench's at every corner in
`doc/records/model_vs_transistors.txt` (`make record-model`).

The corner crossings, each block's shortest bench once at six crossings,
are in `doc/records/crossings.txt` (`make crossings`), and the gain bench
at ss_cold over 100 mismatch samples is in `doc/records/mismatch_ss_cold.txt`
(`make mismatch-ss_cold`). The output network's harmonic rejection at
each capacitor corner and its cost at tt are in
`doc/records/harmonic_network.txt` (`make record-harmonic-network`), run
before the power stage was drawn. Each record names its own run and says
which blocks were extracted.

The table above is the sign-off, with capacitance only. `make record-rc`
runs the array bench at tt, ss_hot and ff_cold, the stage bench at the same
three corners, and the gain bench at tt and ss_lowrc_hot once more with the
drawn blocks extracted with their resistance as well, and writes both sets
of figures to `doc/records/rc_extraction.txt`. The figures with resistance
are the expected silicon figures, given below from that record. The power
bench with resistance is listed there as not run: its transients on the
power stage's resistance network did not finish the first of 19 drive
levels in 20 minutes, so the bench would take at least 6 hours.

| Figure (bench, corner) | Sign-off, C only | Expected silicon, with R | Allowed difference |
|---|---|---|---|
| Array gain (array, tt), dB | 12.82 | 11.65 | 0.3 |
| Array gain (array, ss_hot), dB | 11.27 | 10.27 | 0.3 |
| Array gain (array, ff_cold), dB | 14.45 | 13.08 | 0.3 |
| Stage gain (stage, tt), dB | 9.87 | 8.81 | 0.5 |
| Stage gain (stage, ss_hot), dB | 7.41 | 6.36 | 0.5 |
| Stage gain (stage, ff_cold), dB | 13.14 | 11.96 | 0.5 |
| S21 top mode (gain, tt), dB | 21.21 | 18.45 | 0.5 |
| S21 top mode (gain, ss_lowrc_hot), dB | 16.21 | 13.15 | 0.5 |
| Output 1-dB point (power, tt), dBm | 13.93 | not run | 0.5 |
| S21 in code 000 (gain, tt), dB | -50.97 | -51.01 | |

Most of the loss is the kit's contact resistance of 185 ohm for each cut on
n diffusion, not the wiring: every input strip of the array already
carries the six cuts that fit, and every strip of the power stage the
cuts that the kit's generator draws along it, so silicon will show it
(section 5.5 of the datasheet, design note 37). Every gain figure misses
its allowance, and those misses stay in the record and in
`signoff/pending`. With resistance the top mode keeps 13.15 dB at
ss_lowrc_hot, above the specification's 12 dB but under the 15 dB of the
project's crossing row.

## 4. Real-number model

`model/step_pa_model.sv` models the amplifier for chip simulations: the
gain of each mode and the feedthrough of code 000, compression as a Rapp
curve for the driver followed by a table of the power stage's gain against
drive, the supply currents against mode and output power, and each stage's
wake-up envelope. It contains the decoder's RTL. Its parameters for each
corner are in `model/params/CORNER/step_pa_model_params.svh`, and a
simulation picks a corner by its include path (`iverilog -g2012 -I
model/params/tt ...`).

The model bench (`signoff sim signoff/step_pa.toml model --corner C`)
simulates the blocks at the corner through the corner's models and cells
(`benches/model/*.sp`). The power stage with its output network gives its
gain table and its input impedance at the gate, and the driver with its
input and interstage networks is then simulated into a fixed resistor and
capacitor equal to that impedance for the gain of every mode, and into the
power stage with its output network for the drive sweep. `scripts/model_fit.py` fits the
parameters, runs the model in Icarus (`benches/model/model_sweep.sv`) and
runs the power bench's own deck and measurement (`benches/power.sp`,
`benches/measure.py`) at the same corner. It prints `ocp1db_dbm`, the
model's output 1-dB point, `p1db_error_db`, its difference from the
transistors' 1-dB point, and `s21_error_db`, its largest S21 difference
from a separate simulation of the whole circuit over the six modes. The
project row `model_p1db_error` holds the difference to 0.5 dB at every
corner. The bench took 299 s at tt and at ff_cold, each run beside three
other benches, since the driver's drive sweep runs into the power stage
itself (design note 38). It fails when a simulation or a fit fails.
The planted fault `tests/faults/output_choke_loss.patch` enters the output
choke's loss as 39.9 ohm instead of 3.99 ohm, and the compression row must
fail on it. The model's equations, parameters and limits are in section 7
of the datasheet.

## 5. Logic checks

gain_ctrl is checked by two command benches of `signoff/step_pa.toml`.
Both run once, at tt, because no transistor corner bears on a digital
simulation, and the flow times its own Liberty corners. They are run as
shown below, each printing its figures and the rows they meet.

```
signoff sim signoff/step_pa.toml logic --corner tt
signoff sim signoff/step_pa.toml flow --corner tt
```

The benches, their scripts and their figures are listed below.

| Bench | Script | Prints | Rows |
|---|---|---|---|
| logic | `benches/logic/run.sh` | each failed check, then `failures = N`, and each unknown output, then `unknown_outputs = N` | logic_bench, logic_reset |
| flow | `flow/gain_ctrl/run.sh` | `worst_slack_ns` and `route_violations` | logic_slack, logic_route |

The logic bench (`benches/logic/logic_bench.sv`) drives the real-number
model, which contains gain_ctrl, in Icarus. It checks the segments and the
mode of every code with the enable high, every ordered code change (56
pairs) with its changing bits flipped 1 ns apart in every order (120
changes), and the rise and fall of the enable at every code. en and
en_b must not move during any code change. While asleep, seg_on must be
000 whatever the code, and the model must be muted at its standby current.
The small-signal gain read from rf_out over rf_in must rise strictly with
the mode, from the feedthrough of code 000. With no carrier, the model's
current from vdd, vdd_drv and vdd_pa in every code must lie within 5% of
the idle currents fitted from the whole circuit (`I_BIAS` and `I_SEG` for
each segment that is on, the mode's `I_DRV_Mn` and `I_PS_Q`). The reset test (`benches/logic/reset_test.sv`) holds the enable
low while the gain bits are x, then z, then every mix of 0, 1, x and z,
and counts outputs of gain_ctrl that are unknown. A testbench that stops
before its end prints no count, so the run fails.

The flow script runs the kit's OpenROAD flow from `$FLOW_HOME` on
platform sky130hd with `flow/gain_ctrl/config.mk` and
`flow/gain_ctrl/constraint.sdc`. Every work folder lies in the run's own
folder. The constraints are a virtual clock of 5 ns with zero input and
output delays, which bounds every path from an input to an output at
5 ns, and a derate of 5% (0.95 early, 1.05 late). The slow corner is
`sky130_fd_sc_hd__ss_100C_1v60` and the fast one
`sky130_fd_sc_hd__ff_n40C_1v95`. `scripts/flow_figures.py` reads the
worst setup and hold slack over both corners from the flow's
`6_report.json` and the detailed router's violation count from
`5_2_route.json`. It fails if a value is missing or unparsed, or if the
final timing did not read the Liberty of both corners. The flow's own LVS
target is not used.

The figures of this revision are given below.

| Row | Limit | tt |
|---|---|---|
| Failed checks of the logic bench | 0 | 0 |
| Unknown outputs with the enable low | 0 | 0 |
| Worst slack of gain_ctrl (ns) | >= 0 | 0.190 |
| Routing violations of gain_ctrl | 0 | 0 |

The worst slack is the hold check of enable to en at the fast corner. The
worst setup slack is 4.07 ns, from enable to seg_on[0] at the slow
corner. The planted fault `tests/faults/gain_ctrl_en_gated.patch` gates
en and en_b by the gain code (review finding R3), and the logic bench
must fail on it.

## 6. Use

Two commands do the whole set-up on a fresh machine.

```
make          # netlists, synthesis, the drawn blocks and every bench at tt
make check    # unit tests, documents and the whole sign-off
```

`make` writes the netlists to `build/netlist/`, each drawn block's Magic
views, GDS and extraction to `build/layout/BLOCK/`, and each bench's figures at tt to
`build/typical/BENCH.txt`. Every bench at tt is a target of its own, and
make runs one job a core (from `nproc`) unless `-j` is given, so the nine
benches run side by side and the model bench sets the pace. `time make` on a
fresh clone of revision 548ae22 took 7 min 50 s on 8 cores. `make test` runs the unit tests and renders every document under
`doc/` with docutils, failing on any warning. `make check` runs `signoff
run` on every configuration in `signoff/` (`step_pa.toml`, the amplifier,
and `driver_array.toml` and `power_stage.toml`, each drawn block's DRC,
LVS, own row and planted layout fault), prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR of any of them.

The targets below run sweeps that are too long for CI and write their
results to `doc/records/`, failures included.

| Target | Run | Record |
|---|---|---|
| `make crossings` | gain, wake and power benches at every crossing of `mk/crossings.toml` | `crossings.txt` |
| `make mismatch-ss_cold` | gain bench at ss_cold over 100 mismatch samples | `mismatch_ss_cold.txt` |
| `make record-power-ss_hot` | power bench at ss_hot | `power_ss_hot.txt` |
| `make record-stability-extracted` | stability bench at tt on the extracted array | `stability_extracted.txt` |
| `make layout-png` | pictures of the drawn blocks | `doc/driver_array_layout.png`, `doc/power_stage_layout.png` |
| `make record-rc` | array, stage, gain and power benches with the drawn blocks extracted with capacitance only and with resistance as well (expected silicon) | `rc_extraction.txt` |
| `make record-power-stage-drawn` | gain and power benches at tt with the power stage from its schematic and drawn, and the power bench's wall time in each | `power_stage_drawn.txt` |
| `make record-ground` | package bench's mu with each ground term from 0 to 1 nH at tt, ss_hot and ff_cold | `ground_inductance.txt` |
| `make record-standby-float` | every pin's current at ff_hot with the gain pins low, high and open, the enable low and then high | `standby_float.txt` |
| `make record-model` | model bench, with its transistor power sweep, at every corner, and each corner's fitted model parameters into `model/params/` | `model_vs_transistors.txt` |
| `make record-harmonic-network` | linear deck of the output network at tt, ss_hot and ff_cold (capacitors typical, high and low) against the previous network, and the power bench at tt | `harmonic_network.txt` |
| `make record-code-change` | code change 011 to 100 with 1 ns of skew at ss_cold, both orders | `code_change_ss_cold.txt` |
| `make plots` | S21 sweep at tt, power and model benches at tt and ss_hot, wake bench at tt and ss_cold | PNG plots in `doc/` |

The code change, S21 sweep, harmonic network, open gain pin and ground sweep benches are configured in
`mk/records.toml`, which includes `signoff/step_pa.toml`, so they run
only through these targets and never in `signoff run`.

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Yosys, Magic, Netgen, KLayout with its Python module, Icarus Verilog,
OpenROAD with its flow under `$FLOW_HOME`, Python 3 with NumPy and
docutils (and Matplotlib for `make plots`) and the SKY130 PDK under
`$PDK_ROOT`. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`
with its reason.

## 7. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, modes, figures at every corner, curves, the model and its use |
| `doc/design_review.rst` | review findings of the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
| `doc/records/` | results of sweeps too long for CI, and the compression and drawn power stage attempts |
| `doc/driver_array_layout.png` | the drawn driver array |
| `doc/power_stage_layout.png` | the drawn power stage |
| `doc/s21_modes_tt.png` | S21 of every gain code from 1 to 4 GHz at tt |
| `doc/power_sweep_tt.png`, `doc/power_sweep_ss_hot.png` | output power, gain, supply current and PAE against input power in the top mode, transistors and model |
| `doc/wake_up.png` | driver and power stage currents after the enable edge at tt and ss_cold |
