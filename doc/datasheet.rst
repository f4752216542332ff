.. ---------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the step PA
.. ---------------------------------------------------------------------------

======================================================
Step PA: 2.44 GHz transmit amplifier with stepped gain
======================================================

1. Description
==============

The step PA is a two-stage transmit power amplifier for 2.44 GHz, built
from SKY130 1.8 V devices for a duty-cycled sensor-node radio. A
switched-cascode driver steps the gain through six modes from a 3-bit code,
and a stacked class-AB power stage delivers more than 8 dBm at its 1-dB
point into 50 ohm, through an output network whose trap at the second
harmonic and low-pass section hold both the second and the third harmonic
at 8 dBm out to -30 dBc or less. A switched mirror bias generator wakes both stages within
300 ns of the enable edge at every corner and draws well under a microamp
with the enable low. The decoder is a small block of standard cells, and a
real-number SystemVerilog model with parameters fitted at each corner
stands in for the amplifier in chip simulations.

The gain code switches the driver's three segments, weighted 1, 2 and 3
units, so the driver's width and current step from one to six units. The
bias and the power stage follow the enable alone, so a code change never
passes through sleep. Code 000 mutes the output with the bias up.

The power stage and the output network's shunt elements return to a ground
pin of their own, vss_pa, and every supply is decoupled on the die to its
own stage's ground, so the amplifier stays stable on a package's ground
bonds (section 5.7).

Every figure in this datasheet comes from ngspice on the whole circuit at
transistor level, with the driver array and the power stage taken from
their Magic extractions (capacitance only, the power stage's fingers merged
by row) and the other blocks from their xschem schematics, unless it is
marked as the model's. Each figure names the run that made it. The
specification's rows are judged on the bare die, with vss and vss_pa on the
ports' reference and ideal supplies, and section 5.7 gives the figures in
a stated package.

2. Block diagram
================

The signal runs from left to right through five blocks, and the controls
come from below.

.. code-block:: text

    rf_in -> input_match -> driver_array -> interstage_match -> power_stage -> output_match -> rf_out
                            [drawn, Magic]                      [drawn, Magic]
                             ^ seg_on[2:0], pb_drv, vpark        ^ vb_ps       ^ en (stack gate)
              iref -> bias_gen <- en, en_b <- gain_ctrl <- enable, gain[2:0]

    vss:    input_match, driver_array, interstage_match, bias_gen, gain_ctrl
    vss_pa: power_stage, output_match

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Contents
     - View
   * - input_match
     - series coil, shunt MIM capacitor and 200 ohm shunt to 50 ohm
     - schematic, coil off core
   * - driver_array
     - six unit cascode pairs in segments of 1, 2 and 3 units, each segment
       with its own coupling capacitor, switched bias branch, replica,
       cascode gate inverter and park clamp, and a dummy slot on each side
       of the replicas
     - schematic and Magic layout, extracted
   * - interstage_match
     - 3.1 nH load coil, 140 ohm damping, 6.4 pF coupling capacitor,
       2 kohm gate feed from vb_ps with a 2 pF decoupling capacitor, 52 pF
       from vdd_drv to vss in series with 1 ohm of metal1
     - schematic, coil off core
   * - power_stage
     - 960 um common-source device (four rows of 120 fingers of 2 um) under
       a 1920 um cascode (four rows of 120 fingers of 4 um), each bottom row
       meeting its top row strip to strip, stack gate on 4.4 kohm and
       1.8 pF, substrate ring as the guard ring of its own ground vss_pa
     - schematic and Magic layout, extracted
   * - output_match
     - 2.6 nH choke, a 4.8 GHz trap of 0.87 nH and 1.28 pF at the drain, a
       10 pF DC block, and a low-pass section of a 2.9 nH series coil and a
       2.0 pF shunt MIM capacitor that takes 50 ohm to 28 ohm at the drain,
       with an 8.8 nH shunt coil as the DC path of rf_out, 19 pF from
       vdd_pa to vss_pa in series with 3 ohm of metal1
     - schematic, coils off core
   * - bias_gen
     - reference switch, nmos and pmos mirrors, power stage replica, vpark
       and sleep switches, 19 pF from vdd to vss
     - schematic
   * - gain_ctrl
     - decoder in SystemVerilog, synthesised to sky130_fd_sc_hd cells
     - RTL, cell netlist, OpenROAD flow for timing

Coils are modelled as an inductor with a series resistor for a Q of 10 at
2.44 GHz, and the trap's coil for a Q of 10 at 4.88 GHz, since they lie off
the drawn core.

3. Pins
=======

The pins of ``step_pa`` are listed below. Every supply is at the same
voltage, 1.62 to 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm
   * - rf_out
     - output
     - RF output into a 50 ohm load
   * - vdd
     - supply
     - bias, logic and cascode gate drive
   * - vdd_drv
     - supply
     - driver current, through the interstage coil
   * - vdd_pa
     - supply
     - power stage current, through the output choke
   * - vss
     - ground
     - substrate, bias, logic, driver, input and interstage networks
   * - vss_pa
     - ground
     - power stage and the output network's shunt elements
   * - iref
     - input
     - 20 uA reference current, sourced into the pin
   * - enable
     - input
     - high to operate, low to sleep, weak pull-down
   * - gain0, gain1, gain2
     - input
     - gain code weighing 1, 2 and 3 units, no pull-down

A floating enable reads as sleep. With the enable low, every device gate and
the reference are pulled off whatever the gain pins hold. The gain pins have
no pull-down, so a code held through sleep draws only leakage, and a gain
pin must not be left open while the amplifier is enabled (section 5.3).

vss and vss_pa must reach the package on bonds of their own and meet only
at the package's pad (section 5.7). On the die, no vss tap may stand within
15 um of the power stage's substrate ring, whose substrate is marked as
vss_pa's in the layout.

4. Modes
========

The gain code selects the mode below. The S21 and the idle currents are at
tt from the model bench (``signoff sim signoff/step_pa.toml model --corner
tt --samples 0``): S21 from its whole-circuit sweep, and the currents from
its operating points of the whole circuit with no carrier.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - Code
     - Mode
     - S21 at tt (dB)
     - vdd (mA)
     - vdd_drv (mA)
     - vdd_pa (mA)
     - Total (mA)
   * - 000
     - muted
     - -51.00
     - 0.13
     - 0.00
     - 10.91
     - 11.04
   * - 001
     - 1
     - 5.82
     - 0.35
     - 0.83
     - 10.91
     - 12.09
   * - 010
     - 2
     - 11.92
     - 0.35
     - 1.66
     - 10.91
     - 12.92
   * - 011
     - 3
     - 15.32
     - 0.57
     - 2.50
     - 10.91
     - 13.98
   * - 100
     - 3
     - 15.44
     - 0.35
     - 2.50
     - 10.91
     - 13.76
   * - 101
     - 4
     - 17.81
     - 0.57
     - 3.33
     - 10.91
     - 14.81
   * - 110
     - 5
     - 19.71
     - 0.57
     - 4.16
     - 10.91
     - 15.64
   * - 111
     - 6
     - 21.19
     - 0.80
     - 4.99
     - 10.91
     - 16.70

Each segment that is on draws 0.22 mA from vdd in its replica and bias
branch, so codes 011 and 100 differ in vdd current. They also differ by
0.12 dB in S21, because one segment of three units and two of one and two
units load the drain differently.

5. Electrical characteristics
=============================

5.1 Corners
-----------

The corners are listed below. Resistors and capacitors sit at their high
corner with slow transistors and at their low corner with fast ones, and the
crossing ss_lowrc_hot puts slow transistors with low resistors and
capacitors, where the matching networks detune most.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62
     - 85
     - low

5.2 Figures at every corner
---------------------------

The table below gives each row of the specification and the project's own
rows at each corner. Each figure comes from ``signoff run
signoff/step_pa.toml`` of this revision, as ``make check`` and CI run it,
one run of each bench at each corner with mismatch off, and the bench is
named in the first column. The source is the whole circuit with the driver
array and the power stage extracted with capacitance only, except the three
model rows. The
model's 1-dB point at corners other than ss_hot comes from ``make
record-model`` of this revision (section 5.4), since the sign-off judges it
at ss_hot only. These are the sign-off
figures. The expected silicon figures, with the drawn blocks' resistance
extracted as well, are about 2.8 dB lower in S21 at tt and are given in
section 5.5.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 9 9 9 9 9 9

   * - Figure (bench)
     - Limit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - ss_lowrc_hot
   * - S21, top mode (gain), dB
     - >= 12
     - extracted
     - 21.19
     - 18.87
     - 20.72
     - 21.13
     - 23.76
     - 16.19
   * - Gain span (gain), dB
     - >= 8
     - extracted
     - 15.36
     - 15.34
     - 15.34
     - 15.38
     - 15.36
     - 15.52
   * - Least mode step (gain), dB
     - >= 0.1
     - extracted
     - 1.477
     - 1.481
     - 1.482
     - 1.470
     - 1.469
     - 1.489
   * - S21, code 000 (gain), dB
     - <= -40
     - extracted
     - -51.00
     - -52.50
     - -51.24
     - -51.82
     - -48.98
     - -54.25
   * - S11, worst mode (gain), dB
     - <= -8
     - extracted
     - -21.27
     - -18.48
     - -18.21
     - -16.37
     - -15.53
     - -16.28
   * - Rollett mu, 0.1 to 10 GHz (stability)
     - > 1
     - extracted
     - 1.0011
     - 1.0008
     - 1.0008
     - 1.0016
     - 1.0017
     - 1.0014
   * - Wake-up (wake), ns
     - <= 500
     - extracted
     - 198
     - 248
     - 289
     - 158
     - 165
     - 193
   * - Output power at -3 dBm in (drive), dBm
     - >= 8
     - extracted
     - 15.06
     - 13.16
     - 14.26
     - 15.48
     - 16.37
     - 11.95
   * - Output 1-dB point (power), dBm
     - >= 8
     - extracted
     - 13.93
     - 12.36
     - 13.65
     - 13.68
     - 13.01
     - 11.63
   * - Second harmonic at 8 dBm out (power), dBc
     - <= -30
     - extracted
     - -44.1
     - -39.3
     - -39.1
     - -43.5
     - -43.8
     - -41.8
   * - Third harmonic at 8 dBm out (power), dBc
     - <= -30
     - extracted
     - -49.0
     - -49.0
     - -49.1
     - -48.5
     - -46.5
     - -43.1
   * - Output 1-dB point (model), dBm
     - >= 8 at ss_hot
     - model
     - 14.06
     - 12.47
     - 13.71
     - 13.86
     - 12.87
     - 11.87
   * - Model 1-dB point less transistors (model), dB
     - <= 0.5
     - model
     - 0.137
     - 0.107
     - 0.059
     - 0.173
     - 0.141
     - 0.231
   * - Model S21 error, six modes (model), dB
     - <= 1
     - model
     - 0.065
     - 0.058
     - 0.062
     - 0.077
     - 0.072
     - 0.085
   * - Power sweep reference error (power), dB
     - <= 0.05
     - extracted
     - 0.002
     - 0.002
     - 0.002
     - 0.003
     - 0.004
     - 0.003

S11 is a stretch row of the specification and gates nothing. The model's
1-dB point is judged at ss_hot only, where the specification states the
compression row, and the model's S21 at every corner. The project's row
``model_p1db_error`` holds the model's 1-dB point within 0.5 dB of the
transistor power sweep's at every corner (section 5.4), and the project's
row ``mute_isolation`` holds S21 in code 000 at -40 dB or less.

5.3 Figures at one corner
-------------------------

The rows below are stated at one corner, or over mismatch samples. Each
comes from the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Figure (bench)
     - Limit
     - Value
     - Corner and source
   * - Standby current, enable low, every pin (wake)
     - <= 2 uA
     - 0.299 uA
     - ff_hot, extracted
   * - Supply current at 8 dBm out (power)
     - <= 30 mA
     - 26.2 mA
     - tt, extracted
   * - Peak PAE, top mode (power)
     - >= 20 %
     - 33.2 %
     - tt, extracted (stretch row)
   * - Largest device voltage at 8 dBm, modes 6 and 5 (drive)
     - <= 1.98 V
     - 1.513 V
     - ff_hot, extracted
   * - Largest device voltage at 8 dBm, modes 6 and 5 (drive)
     - <= 1.98 V
     - 1.441 V
     - ff_cold, extracted
   * - Least mode step over 10 mismatch samples (gain)
     - >= 0.1 dB
     - 1.441 dB
     - tt, extracted
   * - Failed checks of the logic bench (logic)
     - 0
     - 0
     - Icarus, RTL and model
   * - Unknown decoder outputs with the enable low (logic)
     - 0
     - 0
     - Icarus, RTL
   * - Worst slack of gain_ctrl, slow and fast corners (flow)
     - >= 0 ns
     - 0.190 ns
     - OpenROAD, routed
   * - Routing violations of gain_ctrl (flow)
     - 0
     - 0
     - OpenROAD, routed

The driver array alone (``signoff run signoff/driver_array.toml``) has no
DRC error, matches LVS, and gives 12.82 dB of voltage gain into its
interstage load at tt, 11.27 dB at ss_hot and 14.45 dB at ff_cold. The
power stage alone (``signoff run signoff/power_stage.toml``) has no DRC
error in either deck, matches LVS, catches its planted layout fault (one
bottom row's p strap left out), and gives 9.87 dB of voltage gain from its
gate into 27.7 ohm at tt, 7.41 dB at ss_hot and 13.14 dB at ff_cold (limit
5.5 dB). In the whole amplifier at tt the drawn stage costs 0.58 dB of S21
against its schematic (21.21 against 21.79 dB), more than the 0.5 dB
allowed, and raises the 1-dB point by 0.67 dB (13.93 against 13.26 dBm)
(``make record-power-stage-drawn``, ``doc/records/power_stage_drawn.txt``,
design note 34).

The standby current is the sum of the currents of every pin (vdd, vdd_drv,
vdd_pa, iref, enable, the three gain pins and both RF pins, each by its
magnitude) over 60 to 95 ns with the enable low, with the gain code held at
111 and at 000 through sleep, and the larger of the two is given.

Open gain pins are covered by ``make record-standby-float``
(``doc/records/standby_float.txt``), one run of ``signoff sim
mk/records.toml standby_float --corner ff_hot --samples 0`` with the driver
array and the power stage extracted. It sums the same pin currents with the gain pins driven
low, driven high and open, first with the enable low and then with the
enable high. An open pin is fed from mid supply through 1e15 ohm. The
record's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Enable
     - Pins low
     - Pins high
     - Pins open
     - Open pin
   * - low (standby)
     - 0.299 uA
     - 0.299 uA
     - 0.299 uA
     - 0.99 V
   * - high (operating)
     - 13.23 mA
     - 20.33 mA
     - 20.38 mA
     - 0.93 V

With the enable low an open gain pin adds 0.04 nA, and the record target
fails if it adds more than 0.1 uA. With the enable high the open pins
settle at 0.93 V after the enable edge, the decoder reads them as code 111,
and the amplifier draws 45 uA more than with code 111 driven. The gain pins
reach only the decoder, whose segment outputs stay at the rails, so the
extra current flows in its input gates held between their thresholds. An open pin's level
and code depend on its leakage, so every gain pin must be driven while the
amplifier is enabled.

5.4 Model against transistors
-----------------------------

The model's 1-dB point is compared below with the transistors' at every
corner, from ``make record-model`` (``doc/records/model_vs_transistors.txt``).
The model runs from its own fit at each corner, and the transistor figure
comes from the power bench's deck and measurement, run by the model bench
at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model (dBm)
     - Transistors (dBm)
     - Model less transistors (dB)
   * - tt
     - 14.06
     - 13.93
     - +0.14
   * - ss_hot
     - 12.47
     - 12.36
     - +0.11
   * - ss_cold
     - 13.71
     - 13.65
     - +0.06
   * - ff_hot
     - 13.86
     - 13.68
     - +0.17
   * - ff_cold
     - 12.87
     - 13.01
     - -0.14
   * - ss_lowrc_hot
     - 11.87
     - 11.63
     - +0.23

Every difference lies within 0.23 dB, the largest at ss_lowrc_hot. The
model's driver curve is fitted from a drive sweep into the power stage
itself, since a fixed load at its gate read the drawn stage's 1-dB point up
to 0.53 dB low (design note 38). The transistor figure is read from input
steps of 1 dB and the model's from steps of 0.01 dB.

5.5 Expected silicon figures with resistance
--------------------------------------------

Sign-off extracts the drawn blocks with capacitance only, so the wiring
that carries bias or supply current is sized by hand, with its current,
width, vias and drop beside it in ``layout/driver_array.tcl`` and
``layout/power_stage.tcl``. ``make record-rc`` runs the benches below once
with the configurations in ``signoff/`` and once with copies that extract
the drawn blocks' resistance as well, and ``doc/records/rc_extraction.txt``
keeps both. The figures with resistance are the expected silicon figures,
and those with capacitance only are the sign-off figures of section 5.2.
Both are given below, from the record's runs of ``signoff sim`` with
``--samples 0`` (both drawn blocks extracted, other blocks schematic). The
power bench is not run with resistance: its transients on the power
stage's resistance network did not finish the first of 19 drive levels in
20 minutes, so the bench would take at least 6 hours, and the record lists it
as not run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench, corner)
     - Sign-off, C only
     - Expected silicon, with R
     - Difference
     - Allowed
   * - Array gain (array, tt), dB
     - 12.82
     - 11.65
     - -1.17
     - 0.3
   * - Array gain (array, ss_hot), dB
     - 11.27
     - 10.27
     - -1.00
     - 0.3
   * - Array gain (array, ff_cold), dB
     - 14.45
     - 13.08
     - -1.37
     - 0.3
   * - Stage gain (stage, tt), dB
     - 9.87
     - 8.81
     - -1.06
     - 0.5
   * - Stage gain (stage, ss_hot), dB
     - 7.41
     - 6.36
     - -1.05
     - 0.5
   * - Stage gain (stage, ff_cold), dB
     - 13.14
     - 11.96
     - -1.18
     - 0.5
   * - S21, top mode (gain, tt), dB
     - 21.21
     - 18.45
     - -2.76
     - 0.5
   * - S21, top mode (gain, ss_lowrc_hot), dB
     - 16.21
     - 13.15
     - -3.06
     - 0.5
   * - Output 1-dB point (power, tt), dBm
     - 13.93
     - not run
     -
     -
   * - S21, code 000 (gain, tt), dB
     - -50.97
     - -51.01
     -
     -

Most of the loss lies in the diffusion contacts rather than the wiring. At
tt the array's input devices' sources sit 7.7 to 9.1 mV above the vss port,
and at most 0.8 mV of that lies in the strap and its vias (design note 18).
In the power stage at 2.44 GHz the bottom sources swing 0.023 of the gate
drive, about 0.16 ohm of source resistance, of which the diffusion
contacts, six a 2 um strip at 185 ohm a cut, give 0.13 ohm, and the bottom
gates see 0.97 of p (design note 37, from the layout before its gap-side
gate heads were taken off). Every input strip of the array carries the six
cuts that fit along it, and every strip of the power stage those that the
kit's generator draws, so silicon will show this loss: the top-mode S21 is
expected about 2.8 dB below the sign-off figure at tt and 3.1 dB below at
ss_lowrc_hot, where it keeps 13.15 dB, above the specification's 12 dB
but under the 15 dB of the project's crossing row. Every gain figure loses
more than it is allowed, and those misses stay in the record and in
``signoff/pending``. Code 000 keeps -51.0 dB at tt.

5.6 Harmonics at the output
---------------------------

The output network traps the second harmonic at the power stage's drain
with 0.87 nH and 1.28 pF, and its low-pass section (2.9 nH in series, 2.0
pF at rf_out) takes the third. The power bench reads both harmonics of
rf_out in the top mode at 8 dBm out, interpolated between the input levels
of its sweep, and the project rows ``h2_output`` and ``h3_output`` hold each
at -30 dBc or less at every corner. The figures below come from the
sign-off run of section 5.2 (power bench, driver array and power stage
extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   * - Figure at 8 dBm out
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - ss_lowrc_hot
   * - Second harmonic, dBc
     - <= -30
     - -44.1
     - -39.3
     - -39.1
     - -43.5
     - -43.8
     - -41.8
   * - Third harmonic, dBc
     - <= -30
     - -49.1
     - -49.0
     - -49.1
     - -48.7
     - -46.6
     - -43.2

At 8 dBm out the second harmonic is thus at most -31.1 dBm and the third
at most -35.2 dBm at rf_out. The harmonics of a board's filter and
antenna are not included.

``make record-harmonic-network`` (``doc/records/harmonic_network.txt``)
sizes the network with a linear deck of the drain current to rf_out, with
the kit's MIM capacitors at their typical, high and low values and the
trap's coil at Q = 10 at 4.88 GHz. Against the previous high-pass network
(2.64 pF in series, 3.9 nH at rf_out) it gives the rejection below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Capacitors
     - Second harmonic, dB
     - Third harmonic, dB
     - Loss at 2.44 GHz, dB
   * - tt
     - typical
     - 33.0
     - 11.7
     - 0.74
   * - ss_hot
     - high
     - 29.8
     - 11.8
     - 0.96
   * - ff_cold
     - low
     - 30.3
     - 12.0
     - 0.47

In the same record, made before the power stage was drawn (with its
schematic of 2 um top fingers and estimated wire loads), the whole
amplifier at tt, on transistors, loses 0.98 dB of S21 (21.57 against 22.55
dB) and gains 0.62 dB of 1-dB point (13.45 against 12.83 dBm) against the
previous network, and its harmonics at 8
dBm out fall from -11.8 to -43.6 dBc and from -29.7 to -48.4 dBc. Above 4
GHz rf_out sees the shunt capacitor, so the least Rollett mu now lies at
10 GHz (section 5.2, design note 28).

5.7 In the package
------------------

The specification's rows hold on the bare die. The package bench
(``benches/package.sp``) runs the die in the package below, which is
assumed for every figure of this section, and the bare die in the same
deck. The RF ports stay on the bench ground.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Value
   * - vss bond, to the exposed pad
     - 0.2 nH and 0.05 ohm
   * - vss_pa bond, to the exposed pad
     - 0.2 nH and 0.05 ohm
   * - Exposed pad to the board's ground
     - 0.05 nH
   * - vdd, vdd_drv and vdd_pa bonds, each from a supply decoupled at the pin
     - 1 nH and 0.1 ohm
   * - Tie between vss and vss_pa on the die
     - 166 ohm, and a third of it, 55 ohm

The tie is the substrate between the power stage's substrate ring, which
is vss_pa's guard ring, and the nearest vss tap, which stands at least 15
um away. The kit's well sheet resistance of 4.4 kohm a square (Magic's
extraction rules) across 15 um around the ring's 337 um perimeter gives
about 166 ohm. The substrate below the well lowers that by an amount not
simulated here, so the package rows hold at a third of it as well.

The project rows ``package_stability``, ``package_s11`` and
``package_s21_loss`` hold the least Rollett mu from 0.1 to 10 GHz over
codes 000 to 111 with either tie above 1, the worst S11 of the six modes at
-8 dB or less, and the top mode's S21 in the package within 1 dB of the
bare die's. The figures below come from the sign-off run of section 5.2
(package bench, driver array and power stage extracted, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 10 10 12

   * - Figure (package bench)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - ss_lowrc_hot
   * - Least mu, tie 166 ohm
     - > 1
     - 1.0279
     - 1.0293
     - 1.0258
     - 1.0302
     - 1.0264
     - 1.0334
   * - Least mu, tie 55 ohm
     - > 1
     - 1.0397
     - 1.0404
     - 1.0370
     - 1.0425
     - 1.0390
     - 1.0456
   * - Worst S11 of the six modes, dB
     - <= -8
     - -12.88
     - -12.80
     - -11.91
     - -12.74
     - -11.69
     - -13.91
   * - S21 in the top mode, package, dB
     -
     - 20.81
     - 18.66
     - 20.62
     - 20.42
     - 23.09
     - 15.54
   * - S21 lost to the package, dB
     - <= 1
     - 0.38
     - 0.21
     - 0.10
     - 0.71
     - 0.67
     - 0.65
   * - S21 in code 000, package, dB
     -
     - -12.04
     - -12.23
     - -11.35
     - -13.24
     - -11.51
     - -15.47

In code 000 the package passes far more than the bare die, whose S21 there
is -49 to -54 dB (section 5.2). The input network's shunt current returns
through the vss bond, and the interstage network, which is referred to vss,
carries the bond's voltage to the power stage's gate, whose source is on
vss_pa. No row holds code 000 in the package. More bonds on vss lower it
(design note 45).

``make record-ground`` (``doc/records/ground_inductance.txt``) runs the
same package with one ground term at a time swept from 0 to 1 nH and the
rest as stated, and gives the unbroken range around the stated package in
which mu stays above 1 over every code. Both ground pins together may
reach 0.30 nH, vss_pa's alone 0.30 nH with vss at 0.2 nH, and the pad's
shared term 0.25 nH, at tt, ss_hot and ff_cold. vss alone was not swept. The limit is set at ff_cold, where mu
falls to 0.80 with both pins at 0.4 nH, while tt and ss_hot hold both pins
to 0.40 nH and the pad's term to 1 nH. At ff_cold mu also dips to 0.989 at
7.9 GHz with both pins under 0.1 nH and the pad's term kept (design note
43).

6. Typical curves
=================

S21 of every gain code from 1 to 4 GHz at tt is shown below (``make
plots``, gain codes from the S21 sweep bench, extracted).

.. image:: s21_modes_tt.png

Output power, gain, supply current and PAE against available input power in
the top mode are shown below at tt and ss_hot, the transistors from the
power bench beside the model's curve (``make plots``).

.. image:: power_sweep_tt.png

.. image:: power_sweep_ss_hot.png

The driver and power stage currents after the enable edge, with no carrier,
are shown below at tt and ss_cold (``make plots``, wake bench, extracted).

.. image:: wake_up.png

The drawn driver array is shown below (``make layout-png``).

.. image:: driver_array_layout.png

The drawn power stage is shown below (``make layout-png``). Its four bottom
rows (p) and four top rows (stack gate) run across the left part, each
bottom row meeting its top row across a 0.8 um gap, with the nine metal5
stripes of vss and out over them, the vss bar and the p bar below and the
out bar above. The 1.8 pF stack gate capacitor stands at the right, its
4.4 kohm resistor above it, and the substrate ring surrounds the block.
The dotted area around the ring marks vss_pa's substrate out to the middle
of the 15 um keep-out (section 5.7).

.. image:: power_stage_layout.png

7. Real-number model
====================

7.1 Equations
-------------

The model, ``model/step_pa_model.sv``, is a real-number module with the
IP's pins. It contains the decoder's RTL, so its modes follow the same
logic as the chip. The RF pins carry the carrier's envelope as a peak
voltage in a 50 ohm system: ``rf_in`` is the incident wave and ``rf_out``
the voltage across the load, so the model's S21 is ``rf_out / rf_in``.

The output is a cascade of two stages. The first is the driver with its
input and interstage networks, from the incident wave to the power stage
gate, a Rapp curve ``y = g x / (1 + (g x / vsat)^(2p))^(1/(2p))`` with the
gain ``G_DRV_Mn`` of mode n and the knee ``VSAT_DRV`` and ``P_DRV``. Code
000 is mode 0, whose gain ``G_DRV_M0`` is the feedthrough of the switched-off
array, so the muted output is small but not zero. The second stage is the
power stage with its output network, from the gate to rf_out. Its gain is a
table against the gate amplitude, ``PS_GAIN_k`` at ``PS_DRIVE_k`` for k = 1
to ``PS_POINTS`` (15), with the small-signal gain ``G_PS`` at zero drive.
The gain is interpolated linearly between points and held at the last
point beyond the largest swept drive. The enable low gives a zero output.

The supply currents are ``I_BIAS`` plus ``I_SEG`` for each segment that is
on (vdd), ``I_DRV_Mn`` (vdd_drv), and ``K_PS0 + K_PS1 a + K_PS2 a^2``
(vdd_pa), where a is the output amplitude, held at ``OUT_PS_MAX`` beyond
the largest output of the power stage's sweep. With the enable low the model
draws ``I_STANDBY``. After the enable rises, each stage's current and gain
follow ``1 - exp(-(t - T) / TAU)`` after a delay T, with ``T_DRV_NS`` and
``TAU_DRV_NS`` for the driver and ``T_PS_NS`` and ``TAU_PS_NS`` for the
power stage, updated on a 1 ns step until settled.

7.2 Parameters
--------------

The parameters come from the model bench of ``signoff/step_pa.toml``, which
simulates the blocks at the run's corner through the corner's models and
cells. Its simulations are listed below in the order in which they run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - What it gives
   * - ``benches/model/whole.sp``
     - The whole circuit in every code: the idle currents of each supply
       (operating point) and S21 for the comparison.
   * - ``benches/model/power.sp``
     - Power stage and output network, fed through the interstage from a
       current source at the driver's drain: the idle current, the gain
       from gate to rf_out and the input impedance at the gate (AC), and a
       drive sweep of 15 points from a current source at the drain, to 9 dB
       or more of compression, for the table and the current terms.
   * - ``benches/model/driver.sp``
     - Input network, driver array and interstage from a 50 ohm source:
       the gain to the gate of every code (AC), loaded at the gate by a
       fixed resistor and capacitor in series equal to the power stage's
       input impedance at 2.44 GHz from ``power.sp``, and a drive sweep
       from -20 to 0 dBm in the top mode for the Rapp curve, loaded by the
       power stage itself with its output network (design note 38).
   * - ``benches/model/wake.sp``
     - The whole circuit after an enable edge, with no carrier: each
       stage's delay and time constant and the standby current.
   * - ``benches/power.sp``
     - The power bench's own deck, the whole circuit's input power sweep in
       the top mode, measured by ``benches/measure.py`` as in the power
       bench.

The model's S21 is thus a product of two block simulations, each with its
own source and load, and it is compared with a third simulation of the
whole circuit. ``scripts/model_fit.py`` fits the driver's curve with the
points weighted most near 1 dB of compression, tabulates the power stage,
fits the current terms through its idle point, writes the parameter file,
and runs ``benches/model/model_sweep.sv`` in Icarus. That bench prints the
model's S21 in every code and its output 1-dB point from a 0.01 dB input
sweep in the top mode. The driver stays a Rapp curve because its sweep fits
one within 0.05 dB rms at every corner, and a curve of fixed gate
saturation also serves the lower modes, which have no sweep of their own.
The power stage compresses softly from low drive at the fast corners,
which one curve could not follow.

The model bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``ocp1db_dbm``
     - model's output 1-dB point in the top mode
   * - ``p1db_transistors_dbm``
     - transistor power sweep's output 1-dB point at the same corner
   * - ``p1db_error_db``
     - difference of the two 1-dB points, either sign
   * - ``s21_error_db``
     - largest S21 difference from the whole circuit over codes 001 to 111
   * - ``s21_top_db``, ``s21_mute_db``
     - model's S21 in codes 111 and 000
   * - ``s21_mute_error_db``
     - S21 difference from the whole circuit in code 000
   * - ``fit_driver_rms_db``
     - weighted rms miss of the driver's Rapp curve
   * - ``load_r_ohm``, ``load_c_pf``
     - fixed load of the driver deck's small-signal runs

The bench stops with an error when a simulation fails, when the power
stage's input impedance is not capacitive, when its sweep compresses by
less than 3 dB or does not rise in drive, when the driver's fit lands on
its search edge, never compresses by 0.5 dB or misses its points by more
than 0.3 dB weighted rms, or when the model's 1-dB point drives the gate
beyond the power stage's sweep. The logic bench holds the model's idle
current of every code to ``I_BIAS`` and ``I_SEG`` (vdd), ``I_DRV_Mn``
(vdd_drv) and ``I_PS_Q`` (vdd_pa, the whole circuit's operating point)
within 5 %.

7.3 Use in a chip simulation
----------------------------

The parameters of each corner are kept in
``model/params/CORNER/step_pa_model_params.svh`` by ``make record-model``.
A chip simulation compiles the model with the decoder and picks a corner by
its include path, as below.

.. code-block:: text

    iverilog -g2012 -I model/params/tt model/step_pa_model.sv rtl/gain_ctrl.sv ...

The supplies and the reference are real inputs. Supplies more than 10 %
from the fitted voltage, or a reference outside 15 to 25 uA, give a zero
output and a warning at the enable edge. The currents are read by
hierarchy as ``i_vdd``, ``i_vdd_drv``, ``i_vdd_pa`` and ``idd`` in amperes,
and ``units`` and ``s21_small_db`` give the mode and its small-signal gain.
Run at least 1 us after an enable edge before reading a settled gain.

The model follows the envelope of one carrier at 2.44 GHz. It has no
frequency response, noise, phase, harmonics or memory, and a code change
switches its gain at once. The driver's knee is fitted in the top mode and
used in every mode, and the driver's current is taken as constant under
drive. The driver is fitted into a linear load, so the change of the power
stage's input impedance under drive is left out, and the difference from
the transistors' 1-dB point shows what that costs. Beyond the power stage's
sweep the output keeps rising at the last tabulated gain, so the model is
not valid past a gate amplitude of ``PS_DRIVE_15`` (1.6 to 2.1 V, by
corner).

8. Largest safe input power
===========================

The drive bench drives the amplifier in modes 6 and 5 at every corner up to
-3 dBm available from a 50 ohm source, in steps of 3 dB. Every device stays
within its 1.98 V rating up to -3 dBm at tt, ss_hot, ss_cold, ff_hot and
ss_lowrc_hot. At ff_cold the power stage's top device reaches 2.03 V across
drain and source at -3 dBm in mode 6 (16.4 dBm out), while mode 5 stays
within its rating (1.88 V), and every device stays within its rating up to
-6 dBm (``pav_rated_dbm``).
The largest safe input is therefore -6 dBm at every corner, and inputs
between -6 and -3 dBm are safe at every corner but ff_cold (design note
31). Higher inputs were not simulated and are not covered. At 8 dBm out
the largest device voltage is 1.513 V at ff_hot and 1.441 V at ff_cold
(drive bench, sign-off run of section 5.2).

9. Gain changes while transmitting
==================================

A code change from 011 to 100 toggles all three bits. With 1 ns of skew it
reads 000 or 111 for that nanosecond. The bias follows the enable alone, so
it stays up in both orders. The output still dips, because the segment that
switches on must bring its own input gate bias up from ground while the
ones that switch off stop at once. In a one-off run of the same deck at
ss_cold on the first drawing of the array, which also saved the segment
gates, segment 2's gate rose from 0.24 V
to 0.92 V between 63 and 71 ns, 3 to 11 ns after the change, while segment
0's fell below 0.07 V within 5 ns. The change was run at ss_cold in mode 3
with -10 dBm available (``make record-code-change``,
``doc/records/code_change_ss_cold.txt``), with the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Reads 000 first
     - Reads 111 first
   * - Steady output before the change
     - 4.95 dBm
     - 4.95 dBm
   * - Deepest dip below the steady output
     - 60.5 dB
     - 50.2 dB
   * - Time more than 1 dB below
     - 11.5 ns
     - 9.4 ns
   * - Largest move of pb_drv
     - 102 mV
     - 60 mV
   * - Largest move of vb_ps
     - 15 mV
     - 11 mV

A radio that changes the code within a packet loses about 10 ns of carrier,
against the wake-up time of about 300 ns that a code reading 000 would cost
if the bias followed the code.

10. Changes from the reference design
=====================================

The switched-cascode gain control follows the thesis on a 2.4 GHz power
amplifier with digital gain control in 0.13 um CMOS (chapter 3, section
3.2). The changes for this IP are listed below with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Reference design
     - Step PA, and why
   * - Process and supply
     - 0.13 um CMOS at 1.8 V
     - SKY130 1.8 V devices, 1.62 to 1.98 V, -40 to 85 C, since the IP is
       built on an open PDK.
   * - Output power and current
     - 15 dBm at the 1-dB point, up to 130 mA (its table 2.3)
     - 8 dBm at the 1-dB point and at most 30 mA at 8 dBm, for a
       duty-cycled sensor node whose battery budget sets the power.
   * - Segment weights
     - 40, 80 and 160 um (1 : 2 : 4), six combinations from 80 to 280 um
       (its table 3.2)
     - 1, 2 and 3 units, so the modes are one to six units and the gain
       steps are even in units, with codes 011 and 100 both in mode 3.
   * - Switched-off segment
     - cascode gate switched to ground by an inverter buffer
     - cascode gate at vpark, input gate at ground, cascode source clamped,
       because a grounded cascode gate sees up to 2.5 V gate-drain at
       1.98 V (review finding R1).
   * - Bias and sleep
     - internal diode-connected bias, no sleep state described
     - switched mirror generator with a reference switch, waking in under
       500 ns and sleeping under 2 uA, for duty-cycled use. The bias and
       the stack gate follow the enable alone, so a skewed code change
       never puts the amplifier to sleep (review finding R3).
   * - Power stage
     - stacked pair of 630 um and 675 um at 0.13 um (its section 3.1)
     - stacked class-AB pair of 960 um under 1920 um, sized for about
       50 mA of peak current into 27.7 ohm at 1.62 V.
   * - Output network
     - found by load pull, 2.9 nH and 2.8 pF (its section 3.1)
     - a low-pass section from 50 ohm to 28 ohm at the drain with a trap at
       4.8 GHz, with coils of Q = 10 off the drawn core, sized for the swing
       at 1.62 V and for harmonics under -30 dBc at 8 dBm.
   * - Model
     - none
     - real-number model fitted at every corner for chip simulations.

The reference design measured 22.4 to 31 dB of power gain over its six modes
(its table 4.6). The step PA has 15.4 dB of span from 5.8 to 21.2 dB at tt,
since its modes are evenly spaced in units rather than in width.
