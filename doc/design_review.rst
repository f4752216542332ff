.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings of the step PA plan
.. ---------------------------------------------------------------------------

=====================================
Step PA design review
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was fixed before any block was drawn. A
second reading of the plan and the specification added R8, and a reading of
the re-sized power stage and the drawn array added R9 to R12. A reading of
the signed-off design added R13 to R18, and a reading of the plan's repairs
added R19 to R23, of which R19 and R23, on a back-off mode not yet built,
are left out of the table. A reading of the repaired design added R24 to R31, and a reading
of the plan for its harmonics, strip vias and model added R32 to R38. A
reading of the harmonic network and the drawn power stage added R39 to
R47, and a reading of the plan's section on them R48 to R52. The findings
on the model (R28 to R31 and R35 to R38) and R40 to R49, R51 and R52 are
not yet mended and are left out of the table. The table below keeps each finding with its failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mode 5 at ff_cold, 8 dBm. The off segment's cascode gate at vss
       sees 2.5 V gate-drain (about 3 V at -3 dBm input).
     - high
     - Off cascode gates rest at vpark, driver drain swing under 0.4 V peak
       at the 1-dB point, every device budgeted within 1.98 V at 8 dBm.
     - drive bench, modes 6 and 5, every corner (peaks of every device
       class at -3 dBm, ``pav_rated_dbm``), and the ``device_stress`` row.
   * - R2
     - ss_hot, 1.62 V. Choke drop, choke loss and a Rapp knee of p = 2 put
       the 1-dB point near 7.7 dBm, and a model without the driver's own
       compression could pass while the circuit fails.
     - high
     - 50 ohm drain load, swing budget with every loss, model as a cascade
       of the driver and the power stage, each fitted to its own block.
     - ``compression`` row on the model at ss_hot (model bench, driver
       curve and power stage table fitted at the run's corner), the
       ``model_p1db_error`` row on the model's 1-dB point against the
       transistor power sweep at every corner (``make record-model``,
       ``doc/records/model_vs_transistors.txt``), the ss_hot transistor
       sweep (``make record-power-ss_hot``), and the planted fault
       ``tests/faults/output_choke_loss.patch`` on the compression row.
   * - R3
     - Gain change 011 to 100 with 1 ns of skew reads 000 and, with the
       bias gated by the code, puts the PA to sleep mid-packet.
     - medium
     - Bias and stack gate follow the enable alone. Code 000 only mutes the
       segments.
     - ``rtl/gain_ctrl.sv`` (``en`` and ``en_b`` depend on ``enable``
       only), and the logic bench (``logic_bench`` row), which applies
       every code change with its bits 1 ns apart in every order and fails
       if ``en`` or ``en_b`` moves. The planted fault
       ``tests/faults/gain_ctrl_en_gated.patch`` must fail that row. The
       code-change transient at ss_cold with the carrier on
       (``make record-code-change``,
       ``doc/records/code_change_ss_cold.txt``) records the output dip.
   * - R4
     - ss_cold wake-up. Slew of reference-fed nodes and two-pole settling
       to 1% of gate voltage exceed 500 ns at 50 ns a node.
     - high
     - Budget slew plus settling, no decoupling on reference-fed nodes,
       time constants under 40 ns a chain.
     - wake bench at every corner, with each stage's settling time.
   * - R5
     - Drive row at 1.98 V with the stack gate decoupled. The top device
       sees about 2.4 V drain-source and the bottom one 1.2 V.
     - medium
     - Finite stack gate capacitor (0.45 pF in the first cut) so the gate
       follows the drain. The re-sized stage has a top device twice the
       bottom one and a 1.8 pF stack gate capacitor, and its peaks are
       held by the same row.
     - drive bench peaks at every corner and the ``device_stress`` row.
   * - R6
     - No configuration holds the drawn driver array to DRC and LVS.
     - high
     - ``signoff/driver_array.toml`` of kind analog with the layout.
     - ``signoff/driver_array.toml`` in every CI run, and the planted
       fault ``tests/faults/driver_array_cascode_gate_open.patch`` on its
       lvs check.
   * - R7
     - Benches and faults exceed the CPU budget.
     - medium
     - Single-frequency gain bench carries mismatch and the step fault,
       stability is its own bench, budget 70 CPU minutes.
     - wall time of each CI run, stated with each landing.
   * - R8
     - Code 110 at 1.98 V and 8 dBm. Segment 0 is off with its cascode
       gate at vpark, but its input device shares the common gate bias and
       pulls the cascode source to about 0 V. The cascode drain rides the
       common drain at vdd_drv plus the driver swing, so its drain-source
       voltage exceeds 1.98 V whatever vpark is. No row limited the peaks
       at 8 dBm. A one-off run of this driver (segment 0 biased with the
       others, its cascode gate low) at ff_cold in mode 5 held the cascode
       source at 0 V and gave 2.05 V drain-source at 3.5 dBm out and
       2.10 V at 6.1 dBm, so the case held.
     - high
     - Each segment's input gate is coupled by its own MIM capacitor and
       biased from its own switched replica, which sits at vss when off.
       A small clamp holds the off segment's cascode source at vpark. The
       stress at 8 dBm is a row of the project.
     - drive bench (``m5_drv_cas_off_vds_v``) and the ``device_stress``
       row at ff_hot and ff_cold.
   * - R9
     - ss_hot, 1-dB point. The first cut already peaked at 31 mA, and a
       stage widened 1.3 times into 32 ohm reached 7.6 dBm at rf_out.
     - high
     - Both devices doubled or more (bottom 2 x 480 um, top 4 x 480 um),
       supply budget recomputed at 27 mA.
     - ``p1db_transistors`` row (power bench) at every corner and at
       ``ss_lowrc_hot``, and the ``supply_current`` row at tt.
   * - R10
     - ss_hot, 1-dB point. The drain swings only about 0.75 V at the 1-dB
       point, so 32 ohm gives about 8.9 dBm, and 8.3 dBm without a retuned
       interstage.
     - medium
     - L section to 27.7 ohm with its loss counted, interstage coil
       retuned to 3.1 nH with a 6.4 pF coupling capacitor.
     - power bench at every corner, ``make crossings``
       (``doc/records/crossings.txt``), gain bench.
   * - R11
     - The power sweep's reference at -24 dBm is 0.04 to 0.19 dB
       compressed, so the 1-dB point reads 0.2 to 0.8 dB high.
     - medium
     - Reference at -40 dBm, at least 20 dB below the 1-dB point, and its
       difference from the small-signal S21 printed.
     - ``test_rapp_curve_1db_point`` and
       ``test_reference_too_close_to_compression`` in
       ``tests/test_measure.py``, and the ``power_reference`` row.
   * - R12
     - A MIM capacitor over the driver couples g to d around the
       cascodes, and mu is judged on the schematic.
     - medium
     - MIM capacitors beside the array in the drawn layout.
     - stability bench once on the extracted array
       (``doc/records/stability_extracted.txt``).

   * - R13
     - ff_hot, 1.98 V, enable low with code 111 held. Each gain pin's
       always-on pull-down sinks 8.7 uA, so the amplifier draws 25.6 uA
       against the 2 uA row, and the wake bench summed only vdd, vdd_drv,
       vdd_pa and iref (0.299 uA).
     - high
     - No pull-down on a gain pin, since the decoder gates every gain bit
       with the enable. Standby sums the current of every pin, each by its
       magnitude, with codes 111 and 000 held through sleep.
     - ``standby`` row at ff_hot (wake bench, every pin counted),
       ``test_standby_counts_gain_pin`` in ``tests/test_measure.py``, and
       the gain pins left open in ``make record-standby-float``
       (``doc/records/standby_float.txt``).
   * - R14
     - tt, resistance extracted. The drawn array's sources return through
       about 43 ohm of thin metal and single vias, and its gain falls from
       12.7 dB to 6.7 dB.
     - high
     - Via arrays at every slot into a metal4 strap over the row, 0.49 ohm
       from the port to the last slot, with its sizing beside it in the
       layout script. Sign-off extraction stays capacitance only.
     - ``make record-rc`` (``doc/records/rc_extraction.txt``). The array
       gain with resistance is 1.05 to 1.44 dB under the capacitance-only
       figure at tt, ss_hot and ff_cold, against 0.3 dB allowed, and
       top-mode S21 1.06 to 1.24 dB under, against 0.5 dB. Those misses
       stay in the record. The 1-dB point at tt falls by 0.50 dB, within
       its 0.5 dB. Magic gives every n-diffusion contact 185 ohm,
       and at most 0.8 mV of the sources' 7.7 to 9.1 mV lies in the strap
       and vias (design note 18).
   * - R15
     - Code 000 with the extracted array. S21 is -27.9 dB against about
       -64 dB on the schematic, because d runs over every x strip and
       across the input gate spines.
     - high
     - d leaves each cascode straight up to a bus above the row, x and d
       contacts sit at opposite ends of the cascode strips, and the cascode
       gate trunks run over a grounded plane.
     - ``mute_isolation`` row (gain bench, code 000, at most -40 dB) at
       every corner, the model's fitted feedthrough of code 000, and code
       000 with resistance extracted in ``make record-rc`` (-48.9 dB at
       tt, after the tap row strap of design note 25).
   * - R16
     - The driver's gain is read from the whole circuit at the power stage
       gate, so the product of the two block gains is the whole circuit's
       S21 and ``model_s21`` cannot fail.
     - medium
     - The driver with its networks is simulated into a fixed load equal to
       the power stage's input impedance from the power stage's own run,
       and the model's 1-dB point is compared with a transistor power sweep
       at the same corner.
     - ``model_s21`` and ``model_p1db_error`` rows at every corner (model
       bench).
   * - R17
     - Code 111. The model sums three one-bit comparisons, so it draws
       0.35 mA from vdd against 0.80 mA on transistors.
     - medium
     - Segments counted with ``$countones``.
     - ``logic_bench`` row, which checks every code's idle currents
       against the fitted parameters within 5 %.
   * - R18
     - Minor findings: the driver's input devices leave saturation at
       ss_hot 4 to 7 dB below the driver's 1-dB drive, a stale comment on
       the power stack's mid node, the second harmonic at -10.9 dBc, no
       wire load on vpark, replicas 62 to 69 um from the row and end
       dummies inside the slot pitch, and a model that drops its current
       constant and extrapolates past its data.
     - low
     - Replicas and dummies redrawn in the row at the slot pitch (design
       note 19), a 20 fF wire load on vpark, the comment corrected, and the
       model's current and power stage table held flat past the data. The
       driver's early triode is left, because the 1-dB point is set by the
       power stage and holds 11.5 dBm at ss_hot on transistors. The second
       harmonic is left, because the specification has no harmonic row and
       linearization comes later.
     - ``p1db_transistors`` row at every corner, LVS of the drawn array,
       and ``tests/test_model_fit.py`` for the flat holds.
   * - R20
     - Magic extracts every finger of the power stage as its own device
       (1,440 in the plan, 960 as drawn with 4 um top fingers), so the
       power bench on that extraction would run several times longer than
       on the schematic, near 50 minutes a corner.
     - high
     - The amplifier simulates Magic's extraction with the fingers of each
       row merged into one device and every capacitor kept
       (``scripts/merge_fingers.py``, given to signoff as ``extracted``),
       and one power bench run at tt was timed on it before the stage
       landed.
     - ``doc/records/power_stage_drawn.txt`` (wall time of the power bench
       on the schematic and on the drawn stage), the LVS of the merged
       netlist that signoff runs for ``extracted``, and
       ``tests/test_merge_fingers.py``.
   * - R21
     - ff_cold, -3 dBm in. The stage draws about 55 mA of DC and 100 to
       120 mA at its peak, twice the current its straps were planned for,
       and 0.5 ohm of source resistance alone costs 0.5 dB.
     - medium
     - The drive bench prints the stage's DC current at -3 dBm
       (``ps_idc_ma``, 50.9 mA at ff_cold in code 111), and the layout
       script sizes every level of the source and drain paths for it
       against the kit's electromigration limits, with 0.078 ohm of wiring
       from the strips to the vss pin by hand.
     - The sizing comment in ``layout/power_stage.tcl``, the stage's DRC
       and LVS (``signoff/power_stage.toml``), ``tests/test_measure.py``
       for ``ps_idc_ma``, and ``make record-rc``, where the stage with
       resistance costs 1.6 dB of S21 at tt, most of it the diffusion
       contacts under the strips (design note 37).
   * - R22
     - ff_cold. One Rapp curve for the power stage reads the model's 1-dB
       point 0.55 dB above the transistors, because the stage compresses
       softly from low drive.
     - medium
     - The power stage's gain against drive is a table from its block
       sweep, interpolated.
     - ``model_p1db_error`` row at every corner (model bench).
   * - R24
     - Top mode, 8 dBm out. The high-pass output section traps nothing, so
       the second harmonic is -12.1 dBc at tt, -13.7 dBc at ff_hot and
       -12.8 dBc at ff_cold, and the third -27.5 to -32.0 dBc (drive
       bench), in bands where a radio's spurious limit is near -41 dBm.
     - high
     - Output network with a 2f0 trap at the drain and a low-pass section
       (series coil, shunt MIM at rf_out) behind a 10 pF DC block. The
       power bench prints both harmonics at 8 dBm out.
     - ``h2_output`` and ``h3_output`` rows (at most -30 dBc) at every
       corner and the kept crossing, the datasheet's harmonic table, and
       ``tests/test_measure.py`` for the harmonic reading.
   * - R25
     - ff_cold under drive. The array draws 6.71 mA at -4 dBm and 7.40 mA
       at -2 dBm in (power bench), 0.28 and 0.31 mA a drain strip, against
       0.29 mA for a via1 and 0.36 mA for an mcon. Each cascode drain strip
       had one contact, one mcon and one via1, and each x strip one via1,
       sized at the idle 0.23 mA.
     - medium
     - Two contacts, two mcon and two via1 on every drain and x strip, two
       via2 from each drain strip to the d bus and at each end of the x
       spine. The drive bench prints the array's DC current at -3 dBm in
       (``drv_idc_ma``, 7.19 mA at ff_cold), and the sizing comments of
       the strips, the x path, the d bus and the vss strap use it (0.30 mA
       a strip, 0.15 mA a cut).
     - The array's DRC and LVS (``signoff/driver_array.toml``), the sizing
       comments in ``layout/driver_array.tcl``, and
       ``tests/test_measure.py`` for ``drv_idc_ma``. The cuts of every
       strip were counted in the GDS of this revision with a one-off
       KLayout script, which is not kept.
   * - R26
     - tt, resistance extracted. The array loses 1.23 dB and top-mode S21
       1.24 dB against the capacitance-only sign-off, and the documents
       called it an extraction artefact, though most of it is the kit's own
       contact resistance.
     - medium
     - The resistance record, design notes 18 and 25, the datasheet and
       the README give the resistance-extracted figures as the expected
       silicon beside the capacitance-only sign-off. The cascodes' x and d
       contacts grew from one or two cuts to two (R25), which moved the
       mute row at tt from -51.66 to -50.63 dB (gain bench).
     - ``make record-rc`` (``doc/records/rc_extraction.txt``) and the
       datasheet's resistance section.
   * - R27
     - The replicas are single fingers unlike the units' four-finger
       slots, their gate feed taps a trunk that carries the mirror current
       (2.5 to 4 mV of offset at tt, different per segment), and the end
       unit slots of segment 2 faced a replica slot.
     - low
     - A dummy slot now sits between the last units and the replicas, and
       another beyond them. The replicas stay single fingers: a device
       that shares a drain strip on a slot's diffusion needs two fingers,
       so unit-like replicas with a finger in each end slot would double
       the replica width and the three mirror branches' current (0.63 mA
       more at tt) to hold the units' current. The feed stays on the trunk,
       because a current-free feed needs a sense trunk per segment beside
       the force trunk. Both are left out.
     - ``make mismatch-ss_cold`` (``doc/records/mismatch_ss_cold.txt``,
       least step 1.34 dB over 100 samples) and the ``gain_steps`` and
       ``gain_steps_mismatch`` rows.
   * - R32
     - A lone trap at 4.88 GHz with the kit's MIM spread of about 12 %
       keeps only 14 to 17 dB of the 19 dB of second-harmonic rejection
       needed at the capacitor corners.
     - high
     - Network sized before any transistor run from a linear deck of drain
       current to rf_out at f0, 2f0 and 3f0, with the kit's MIMs at each
       capacitor corner and the trap's coil at Q = 10 at 4.88 GHz. The trap
       coil is kept small (0.87 nH), so detuning moves its impedance little,
       and the low-pass section shares the work.
     - ``make record-harmonic-network``
       (``doc/records/harmonic_network.txt``, at least 24 dB at every
       capacitor corner) and the ``h2_output`` row at every corner.
   * - R33
     - Above 4.88 GHz a drain trap is inductive and resonates with the
       drain capacitance near 6.8 GHz, which raises the third harmonic by
       6 to 8 dB.
     - high
     - The series coil between the drain and rf_out and the shunt MIM at
       rf_out attenuate 3f0 whatever the drain does. The linear deck models
       the drain's loss as it rises with frequency, because a fixed drain
       resistance read the third-harmonic rejection 5 dB low (design note
       26).
     - ``h3_output`` row at every corner, the record's third-harmonic
       column, and the ``stability`` row from 0.1 to 10 GHz.
   * - R34
     - A trap alone pulls the choke from 2.6 nH to 1.4 nH and costs 0.65
       to 0.8 dB of S21, over the 0.5 dB budgeted.
     - medium
     - 1.2 dB at tt budgeted for the whole network. The choke stays at
       2.6 nH, because the low-pass section's input is inductive enough to
       take up the trap's 1.7 pF at 2.44 GHz.
     - The record's before-and-after table at tt, the ``s21_top_crossing``
       and ``p1db_transistors`` rows, and the ``supply_current`` row.

   * - R39
     - At ff_cold in the top mode, 0.1 nH and 0.05 ohm in series with the
       one ground pin take the least mu to 0.59 at 2.30 GHz and S11 to
       -5.8 dB, and 0.25 nH gives mu 0.006. Every bench tied vss to the
       ports' reference.
     - high
     - A second ground pin, vss_pa, for the power stage and the output
       network's shunts, each supply decoupled on the die to its own
       stage's ground through a damping resistor, and a stated package in
       a bench of its own (``benches/package.spice``). The power stage's
       ring is vss_pa's guard ring, marked as its own substrate.
     - ``package_stability``, ``package_s11`` and ``package_s21_loss``
       rows at every corner, the planted fault
       ``power_ground_on_vss.patch``, and ``make record-ground``
       (``doc/records/ground_inductance.txt``).
   * - R50
     - A 10 ohm tie between the two grounds gives mu 0.675 and a short
       0.59. Without decoupling to each stage's own ground, 0.2 nH costs
       2.8 dB of S21 at ff_cold. A shared pad term of 0.05 nH gives S11
       -10.6 dB.
     - medium
     - The tie is the substrate across a 15 um keep-out around the power
       stage's ring, about 166 ohm from the kit's well sheet resistance;
       the bench runs it at that value and at a third. The package has the
       shared 0.05 nH term, and the bare die sits in the same deck.
     - ``package_stability`` (both ties), ``package_s21_loss`` (at most 1
       dB against the bare die) and ``package_s11`` at every corner.

2. Architecture changes
=======================

The fix of R8 moves the driver's gate bias from input_match into
driver_array. No pass gate passes a mid-rail bias at 1.62 V and -40 C, so
bias_gen now exports its pmos mirror gate ``pb_drv`` in place of vb_drv,
and each segment has its own switched mirror branch and replica device. The input network keeps its series coil and shunt MIM
capacitor, and its gate bias resistor becomes a 200 ohm shunt that sets the
real part of the input. The off state of a segment is now defined by three
devices instead of one (cascode gate at vpark, input gate at vss, cascode
source clamped to vpark).

A third change came with the re-sized power stage. RF at the power stage
gate reached vb_ps through its gate feed and was rectified by the power
replica, which pulled the class-AB bias down under drive. A 2 pF capacitor
from vb_ps to vss now sits at the gate feed, inside interstage_match.

A second change was found in design. A shunt coil at the driver drain with
a series coupling capacitor forms a capacitive divider to the power stage
gate, so the interstage cannot step the voltage up as the plan assumed. The
coupling capacitor was made about four times the power stage input, so the
divider loses about 1 dB, and the driver drain swing is checked by the
drive bench.

The power stage and the output network's shunt elements moved to a ground
pin of their own, vss_pa, with the power stage's substrate ring as its
guard ring. The driver, the bias, the logic and the input and interstage
networks stay on vss. Each supply now has decoupling on the die to its
own stage's ground.

3. Suspected and not shown
==========================

A floating enable at power-up had no defined level. The enable has a weak
long-channel pull-down, so a floating enable reads as sleep. The gain pins
first had pull-downs too, which R13 removed. No row covers a floating pin.
