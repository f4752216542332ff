# step PA

The step PA is a 2.44 GHz transmit power amplifier for a duty-cycled
sensor-node radio, built from SKY130 1.8 V devices. A switched-cascode
driver steps the gain through six modes, a stacked class-AB power stage
delivers 8 dBm into 50 ohm, and a switched mirror bias generator wakes the
amplifier from its enable pin and sleeps at well under a microamp. A small
decoder in SystemVerilog turns the enable and the three gain bits into
segment and bias controls.

The switched-cascode gain control follows the thesis on a 2.4 GHz power
amplifier with digital gain control in 0.13 um CMOS (chapter 3). Its
segments are weighted 1, 2 and 3 instead of 1, 2 and 4, and every segment
that is switched off parks its cascode gate and its cascode source at
`vpark` and takes its own gate bias to ground.

## 1. Block diagram

The signal path and its controls are shown below.

```
 rf_in -> input_match -> driver_array -> interstage_match -> power_stage -> output_match -> rf_out
                          ^  seg_on[2:0], pb_drv, vpark         ^ vb_ps       ^ en (stack gate)
           iref -> bias_gen <- en, en_b <- gain_ctrl <- enable, gain[2:0]
```

| Block | Source | Contents |
|---|---|---|
| gain_ctrl | `rtl/gain_ctrl.sv` | decoder, synthesised to sky130_fd_sc_hd cells |
| bias_gen | `xschem/bias_gen.sch` | reference switch, nmos and pmos mirrors, power stage replica, vpark, sleep switches |
| input_match | `xschem/input_match.sch` | series coil, shunt MIM capacitor, 200 ohm shunt |
| driver_array | `xschem/driver_array.sch`, drawn in `layout/driver_array.tcl` | six unit cascode pairs in segments of 1, 2 and 3, with per-segment coupling, switched bias branch, two-finger replica, cascode gate inverter and source park clamp |
| interstage_match | `xschem/interstage_match.sch` | load coil, damping resistor, 6.4 pF coupling MIM capacitor, 2 kohm gate feed from vb_ps with a 2 pF decoupling capacitor |
| power_stage | `xschem/power_stage.sch` | 960 um common-source device (2 x 480 um) under a 1920 um cascode (4 x 480 um), stack gate resistor and 1.8 pF capacitor |
| output_match | `xschem/output_match.sch` | choke, series MIM capacitor and shunt coil, an L section from 50 ohm to 27.7 ohm at the drain |
| step_pa | `spice/step_pa.spice` | top level, with weak pull-downs on the logic pins |

Only driver_array is drawn. It is laid out by one Magic script, and its
extracted netlist (capacitance only) replaces its schematic in every
bench. The other blocks are simulated from their schematics with
estimated wire loads. Coils lie off the drawn core and are modelled as an
inductor with a series resistor for a Q of 10 at 2.44 GHz.

## 2. Pins

The pins of `step_pa` are listed below. Every supply is at the corner's vdd.

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm |
| rf_out | output | RF output, 50 ohm load |
| vdd | supply | bias, logic and gate drive |
| vdd_drv | supply | driver current, through the interstage coil |
| vdd_pa | supply | power stage current, through the output choke |
| vss | ground | substrate and every block |
| iref | input | 20 uA reference current, sourced into the pin |
| enable | input | high to operate, low to sleep (weak pull-down) |
| gain0, gain1, gain2 | input | gain code, weighing 1, 2 and 3 units (weak pull-downs) |

The gain code selects the mode as follows. Code 000 mutes the output while
the bias and the power stage stay up.

| Code | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|
| Mode | 1 | 2 | 3 | 3 | 4 | 5 | 6 |

## 3. Results

The table below gives each row of the specification at each corner. Every
figure comes from the schematic (no block is drawn yet), from the whole
circuit on transistors in ngspice, in the run `signoff run
signoff/step_pa.toml` of 2026-12-21 on this revision. The corners are tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_hot
(1.98 V, 85 C) and ff_cold (1.98 V, -40 C).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| S21 top mode (dB) | >= 12 | 21.89 | 20.32 | 22.16 | 21.36 | 23.42 |
| Gain span (dB) | >= 8 | 15.38 | 15.33 | 15.35 | 15.42 | 15.42 |
| Least mode step (dB) | >= 0.1 | 1.497 | 1.490 | 1.498 | 1.494 | 1.497 |
| Least step, 10 mismatch samples (dB) | >= 0.1 | 1.462 | | | | |
| Rollett mu, 0.1 to 10 GHz | > 1 | 1.051 | 1.045 | 1.047 | 1.056 | 1.060 |
| Wake-up (ns) | <= 500 | 78.5 | 97.3 | 108.4 | 63.4 | 65.1 |
| Standby current (uA) | <= 2 | | | | 0.295 | |
| Supply current at 8 dBm (mA) | <= 30 | 18.97 | | | | |
| Output power, -3 dBm in (dBm) | >= 8 | 12.41 | 10.76 | 11.81 | 12.71 | 13.40 |
| Device peak at 8 dBm (V) | <= 1.98 | | | | 1.578 | 1.506 |
| S11 worst mode (dB), stretch | <= -8 | -19.66 | -24.28 | -23.21 | -14.64 | -14.12 |
| Peak PAE (%), stretch | >= 20 | 33.0 | | | | |
| Output 1-dB compression (dBm) | >= 8 at ss_hot, model | pending | | | | |
| Model S21 error (dB) | <= 1 | pending | | | | |

The power bench at tt also gives a small-signal gain of 21.8 dB and an
output 1-dB point of 7.9 dBm on transistors, with a driver drain swing of
0.33 V peak at that point. The same sweep at ss_hot (`make
record-power-ss_hot`, `doc/records/power_ss_hot.txt`, schematic) gives a
1-dB point of 6.6 dBm, so the compression row is expected to miss once the
model is fitted. In modes 6 and 5 every device
stays within 1.98 V up to the highest swept input of -3 dBm at every
corner (drive bench, `pav_rated_dbm`).

## 4. Use

Two commands do the whole set-up on a fresh machine.

```
make          # netlists, synthesis and every bench at the typical corner
make check    # unit tests and the whole sign-off
```

`make` writes the netlists to `build/netlist/` and each bench's figures at
tt to `build/typical/`. `make check` runs `signoff run` on
`signoff/step_pa.toml`, prints `signoff/pending` and fails on SIGNOFF FAIL
or ERROR.

`make crossings` runs the gain, wake and power benches at every corner of `mk/crossings.toml`, writes `doc/records/crossings.txt` and then fails if any run failed.

`make mismatch-ss_cold` runs the gain bench at ss_cold over 100 mismatch samples and writes `doc/records/mismatch_ss_cold.txt`.

The project needs the sign-off command `signoff`, ngspice 45, xschem,
Yosys, Python 3 with NumPy and the SKY130 PDK under `$PDK_ROOT`. The last
line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`
with its reason. The real-number model, the logic bench and flow, and the
drawn driver array are not built yet, and their rows stand there.

## 5. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | review findings of the plan, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
| `doc/records/` | results of sweeps too long for CI |
