.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures of the step PA, causes and fixes
.. ---------------------------------------------------------------------------

=====================================
Step PA design notes
=====================================

Each note below is a failure met while the first-cut transistors were
sized, with its cause and its fix. Every figure is from the schematic at
tt unless a note says otherwise. A figure followed by a bench name was run
with ``signoff sim`` on that bench. The other figures in notes 1 to 4 come
from one-off sizing decks, which drove the RF chain with ideal bias sources
in place of bias_gen and gain_ctrl and are not kept in the project.

1. Power stage knee
===================

The first power stage (160 um devices, stack gate held at RF ground)
compressed by 1 dB near 5.5 dBm out in a 50 ohm power sweep. The mid node
fell to 0.4 V at the current peak, because the top device needed 1.2 V of
gate-source voltage there, and the bottom device entered triode. Widening
both devices to 480 um (bottom) and 720 um (top) lowered the peak
gate-source voltages, and the 1-dB point moved to 7.8 dBm (power bench,
with the first bias generator).
This is still short of the compression row at ss_hot, so the model's fit
will show the gap (section 6).

2. Drive leaves no room for a wide top device
=============================================

With the top device three times wider than the stack gate capacitor could
hold, the stack gate followed most of the drain swing (1.3 V to 2.3 V at
-5 dBm in). This shares the swing as intended, but it also lowers the mid
node at the trough. The 0.45 pF stack gate capacitor was kept, because the
drive bench shows the two devices within 1.6 V of each other at -3 dBm in.

3. Stability at 0.1 GHz
=======================

Rollett mu was 1.003 at 0.1 GHz in every code. Below the band the 3.2 pF
output coupling capacitor isolates rf_out from every loss, so S22 tends to
one and mu to one. A 2 kohm bleed resistor from rf_out to vss costs about
0.1 dB and raises mu to 1.05 there (stability bench).

4. Interstage divider
=====================

The plan expected the interstage to step the voltage up to the power stage
gate. With a shunt coil at the driver drain and a series coupling
capacitor, the network is a capacitive divider, and a 1.8 pF capacitor lost
2.4 dB into the first power stage. The coupling capacitor is now 3.2 pF,
about four times the 480 um gate, and the coil was lowered to 10 nH to
resonate the larger load.

5. Replica density
==================

A single 2 um finger draws about 20% less current at the same gate voltage
than a multi-finger device of 2 um fingers (1 um fingers differ far more,
so every RF device uses 2 um fingers). The replicas in bias_gen are single
2 um fingers, so their mirror currents were trimmed at tt to give 0.8 mA a
driver unit and 8 mA in the power stage. The offset tracks over corners
only as far as the wake and gain benches show.

6. Segment bias pass gate at ss_cold
====================================

The first per-segment bias passed vb_drv to each segment through a
transmission gate. At ss_cold and 1.62 V neither half of the gate conducts
at about 0.95 V, so the segment gates charged through leakage and the
driver current crept up over 900 ns (wake bench, ss_cold). Each segment now
has its own pmos mirror branch from ``pb_drv``, switched at its source by a
pmos whose gate swings the full supply, and its own single-finger replica.
The wake-up at ss_cold fell to 108 ns.

7. Reference switch at ss_cold
==============================

With a 2 um reference switch the iref pin rose to 1.58 V at ss_cold, the
bench source ran out of compliance and every bias fell to a quarter, so
S21 in the top mode was 10.9 dB (gain bench, ss_cold). The switch is now
20 um and the reference diode 8 um, and S21 at ss_cold is 22.2 dB.

8. Replica fingers
==================

Each segment's replica was a single 2 um finger fed 116 uA at tt by an
L = 0.5 pmos branch, and a unit drew 0.86 mA at tt against the 0.8 mA of
the budget. Each replica is now two fingers of the unit's own geometry
(W = 4, nf = 2, L = 0.15), so a unit carries four times its replica's
current. Its branch was widened to 0.21 mA at tt, and the source switch
with it to keep its drop. The 20% of note 5 was not seen with the
sign-off models. A one-off deck of these geometries at the same gate and
drain voltage gives equal current per finger at tt. At the process
corners a single finger draws up to 5% less (ss) or 4% more (ff) than a
finger of the unit, and two fingers hold this within 2%.

The unit current is the final driver supply current of the wake bench in
the top mode over six units, at each corner before and after the change.

========  ===========  ==========
Corner    Before (mA)  After (mA)
========  ===========  ==========
tt        0.860        0.798
ss_hot    0.797        0.730
ss_cold   0.650        0.589
ff_hot    1.048        0.989
ff_cold   0.910        0.862
========  ===========  ==========

The spread over corners is unchanged, because neither of its causes is a
finger count. A unit's drain sits under its cascode at 0.58 V (ss) to 0.97
V (ff), against about 0.95 V on the diode-connected replica, so a unit
finger draws 6% less than a replica finger at tt and 10 to 14% less at the
slow corners. The pmos branch is not a finger count of the pb_drv diode in
bias_gen (4 um fingers, L = 1), because its source switch drops 20 to 50
mV and the diode runs at only 0.3 V of overdrive. Eleven such fingers gave
161 uA at tt against the 220 uA of the count, and the wake-up at ss_cold
rose to 133 ns (wake bench). The branch therefore stays an L = 0.5 device
sized at tt, and it gives 80% of that current at ss_cold. With the new
replicas the wake-up at ss_cold is 113 ns (wake bench), and S21 in the top
mode is 21.7 dB at tt and 21.8 dB at ss_cold with a least step of 1.49 dB
(gain bench). With the lower unit current the transistor 1-dB point of the
first-cut power stage at tt fell from 7.42 to 7.27 dBm (power bench).

9. Compressed reference of the power sweep
==========================================

The power bench took its small-signal gain at -24 dBm available, where the
first-cut amplifier was already 0.04 to 0.19 dB compressed, so the 1-dB
point read 0.2 to 0.8 dB high. The reference is now the gain at -40 dBm,
at least 20 dB of drive below the 1-dB point (the measurement fails
otherwise), and the bench prints its difference from the small-signal S21
of the same bias (``ref_error_db``, 0.008 dB at ss_hot). The first cut's
1-dB point at ss_hot fell from 6.62 dBm to 6.30 dBm (power bench).

10. Power stage sized for 50 ohm
================================

With a 50 ohm drain load the stack reached its knee at about 0.75 V of
drain swing, which gives 6.3 dBm at ss_hot. Both devices were doubled and
the output network became an L section from 50 ohm to 27.7 ohm (2.64 pF in
series, a 3.9 nH shunt coil at rf_out, a 2.6 nH choke). With the stack
gate capacitor of the first cut this reached only 7.0 dBm at ss_hot,
because the stack gate followed the drain and the mid node swung 0.28 V,
taking the bottom device into triode at the current peak. The stack gate
now has 1.8 pF to vss, which holds its swing to 0.25 to 0.29 of the drain
swing at 8 dBm out (drive bench at ss_hot, tt and ff_cold, schematic power
stage), the top device is twice the bottom one
(4 x 480 um over 2 x 480 um) so its gate-source voltage moves less, and the
class-AB bias is lower (90 uA in the power replica, 9.5 mA quiescent at
ss_hot). The attempts are in ``doc/records/compression_attempts.txt``.

11. Power stage bias pulled down by its own replica
===================================================

RF at the power stage gate reached vb_ps through the 2 kohm gate feed, and
the diode-connected power replica rectified it, so the gate sank by up to
0.11 V over 150 ns under drive and the stage fell back towards class B. A
30-ns sweep did not show it when the feed's time constant was long, and one
design read 11.0 dBm at ss_hot that was 8 dBm in steady state (300-ns run).
A 2 pF MIM capacitor from vb_ps to vss at the gate feed keeps RF off the
replica, and the gate now holds 0.771 V within 4 mV over 200 ns at ss_hot
and -9 dBm in, with the output steady within 0.1 dB from 20 ns. The
capacitor is fed by the 90 uA mirror, not the reference, so it costs the
wake-up only about 20 ns.

12. Driver first to compress at low resistors
=============================================

Slow transistors with low resistors and capacitors (the ``ss_lowrc_hot``
corner) lose 4.6 dB of driver gain to the 200 ohm input shunt and the
140 ohm damping resistor, and the driver then compressed ahead of the power
stage (7.4 dBm in one attempt). The fix was gain after the driver, not in
it: a larger interstage coupling capacitor (6.4 pF, about three times the
power stage input) and the power stage of note 10. The corner is kept in
``signoff/step_pa.toml`` with its own S21 row, and every row runs there.
The 1-dB point at ``ss_lowrc_hot`` is now 10.5 dBm (power bench).

13. Wire loads of the drawn array
=================================

The schematic estimated 5 fF on each segment's gate and source and 30 fF
on the drain d. The extraction of the drawn array gives 23 to 53 fF on the
segment gates, 22 to 47 fF on the cascode sources and 42 fF on d
(``signoff run signoff/driver_array.toml``, pex). The segment gate load
comes mostly from each coupling capacitor's bottom plate, which the
schematic puts on the gate side. Trimming each trunk under the row to its
farthest tap took the array's own gain at tt from 12.61 dB to 12.71 dB,
and the whole amplifier now loses 0.2 to 0.4 dB of top-mode S21 and
0.06 dB of least step against the schematic (gain bench at tt,
ss_lowrc_hot and ff_cold). The estimates were removed from the schematic,
because the extraction now supplies them.

14. Model fit led by the saturated points
=========================================

The first fits of the model weighted every point of the two drive sweeps
equally. The heavily compressed points then set the Rapp knee, and the
model's 1-dB point missed the power bench's by -0.33 dB at ss_hot and
+1.09 dB at ff_cold (model bench of the first fit). The power stage with
its output network compresses softly from about 0.3 dB at low drive at
ff_cold and then sharply, a shape that one Rapp curve cannot follow over
the whole sweep. The fit now weights each point by its distance from 1 dB
of compression (a Gaussian of 1 dB width plus a floor of 2 %), and the
power stage's sweep has points every 0.3 V of drive through its knee. The
model's 1-dB point is now within 0.00 dB of the transistors at ss_hot and
within 0.55 dB at every corner (``make record-model``,
``doc/records/model_vs_transistors.txt``).

15. Power stage bias fault the model cannot fit
===============================================

The first choice of planted fault for the compression row halved the power
stage's mirror ratio (the replica drawn with eight fingers instead of
four). The quiescent current fell from 10.7 mA to about 5.6 mA at ss_hot,
the stage's small-signal gain fell by 4.6 dB, and its gain then rose by
2.6 dB with drive before it compressed. No Rapp curve has such an
expansion, so the model bench stopped on a fit that missed by 1.61 dB rms
(model bench at ss_hot on a patched copy). A stopped bench fails its row,
but it does not move the model's figure, so the planted fault is the
output choke's loss entered as 39.9 ohm instead of 3.99 ohm. It drops the
model's 1-dB point at ss_hot from 11.50 dBm to 3.82 dBm (the fault's run in
``signoff run signoff/step_pa.toml``).

16. Standby through the gain pins' pull-downs
=============================================

Each gain pin had an always-on pull-down (nfet, L = 8 um, W = 0.42 um,
gate at vdd), and the wake bench summed only vdd, vdd_drv, vdd_pa and iref.
A radio that keeps its gain code while the amplifier sleeps drove current
into those pull-downs, which the standby figure never saw. With every pin
counted and code 111 held through sleep the old top level draws 25.6 uA at
ff_hot against the 2 uA row (wake bench at ff_hot, run on a copy with the
pull-downs restored). The gain pins now have no pull-down, because the
decoder gates every gain bit with the enable, and the enable keeps its own.
The wake bench counts the current of every pin (supplies, reference,
enable, gain and RF pins, each by its magnitude) with codes 111 and 000
held, and gives 0.298 uA at ff_hot. With the gain pins left open at mid
supply the figure rises by 0.04 nA (``make record-standby-float``,
``doc/records/standby_float.txt``).

17. Code 000 leaking through the drawn array
============================================

With the first drawn array the amplifier's S21 in code 000 was -27.9 dB at
tt, against about -64 dB on the schematic (gain bench). The drain bus d
ran along the row over the x strips and across every input gate spine.
Moving d above the row only reached -31.0 dB, because the leak sat mostly
in the devices. Code 000 leaves the input gates driven through their
coupling capacitors, and x follows them at about -17 dB through the off
input devices. The generator contacts every strip over its full length, so
each cascode finger's x and d contacts face each other across its gate.
The leak was traced on the array alone, with the array bench's segments
switched off and the capacitances between one pair of nets removed from
the extracted netlist at a time. Removing the 8.6 fF left between x and d
took the array's own isolation from -45 dB to -55 dB. Smaller paths were
each gate spine running beside the next slot's cascode gate spine (8.4 fF
of the 12.3 fF from gk to cgk), the input's top gate bar under the d bus,
the cascode gate spines crossing the g trunks and the lead to each cascode
gate capacitor running under the coupling capacitor.

The cascode of each slot is now drawn by the script, with its x strips
contacted at their lower end and its d strips at their upper end, and the
input has all its gate heads at the bottom. d leaves each cascode straight
up to a bus at 4 um above the row, and x leaves below it. Odd slots are
mirrored so that neighbouring spines pair g with g and cg with cg, the
cascode gate trunks run on metal3 over a vss plane that the input gate
spines pass under, and each cascode gate capacitor is reached on metal5 at
mid height. The extraction now has 1.35 fF from x to d and 0.03 fF from
the input gates to d, and 2.1 fF from gk to cgk. S21 in code 000 is -50.1
dB at tt and between -48.3 dB (ff_cold) and -54.0 dB (ss_lowrc_hot) at the
six corners, and the top mode gains 0.10 to 0.15 dB (gain bench at each
corner). The array's own gain at tt went from 12.71 dB to 12.83 dB.

18. Ground return of the drawn array
====================================

The array's sources returned through a 0.3 um metal2 bus and a single via
stack to a port at the left edge, about 43 ohm. A copy of
``signoff/driver_array.toml`` with ``parasitics = "rc"`` gave an array gain
of 6.68 dB at tt against 12.71 dB from the capacitance extraction. The
sources now rise through via arrays at every slot into a metal4 strap over
the row, with the vss port at its centre (its sizing is beside the strap
in ``layout/driver_array.tcl``). The same copy now gives 11.20 dB at tt
against 12.83 dB, 9.71 dB against 11.28 dB at ss_hot and 12.73 dB against
14.45 dB at ff_cold.

The remaining 1.6 dB is mostly not in the wiring but in the diffusion
contacts. The kit gives each contact cut 185 ohm on n diffusion and 585 ohm
on p diffusion (``sky130A.tech``), and every input strip already carries the
six cuts that fit along it, so silicon will show this loss. The
capacitance extraction leaves it out, and the figures with resistance
extracted are taken as the expected silicon figures beside the
capacitance-only sign-off. At the operating point at tt each input finger's source
diffusion sits 7.7 to 9.1 mV above the port, of which at most 0.8 mV is in
the strap and its vias. Setting one net's resistors to 1 mohm in the
extracted netlist raises the gain by 0.87 dB for vss, 0.32 dB for x, 0.30
dB for the bias switch nodes and less than 0.1 dB for any other net. The
periphery's vdd rail, 0.3 um of metal1, dropped 10 mV to the far mirror.
It is now 1.1 um of metal1 under 1.1 um of metal2, which drops 1.5 mV and
added 0.09 dB to the gain with resistance extracted.

19. Replicas and dummies of the drawn array
===========================================

Each segment's replica was a two-finger device in its periphery, 62 to
69 um from the row, and the end dummies sat closer to the row than the
slot pitch. Each replica is now two single fingers of the input's geometry,
one in a replica slot at each end of the row, and a dummy slot drawn like
a unit slot follows at the same pitch. The replica fingers take their
current along a bk trunk under the row. With resistance extracted the
feed resistors' ends sit 2.5 to 4 mV above the replica gates at tt, which
the units' current follows. The slot devices were first named ``xc<i>``,
which clashed with the capacitors ``xc10`` and ``xc11``, and the generator
dropped the cascodes of slots 10 and 11 without an error. LVS found them
missing. The slot devices are now drawn by the script and have no
instance names.

20. Model supply current summed at one bit
==========================================

The model added the three segment states as comparison results inside a
real product. Each comparison is one bit wide, and IEEE 1800 sizes their
sum to one bit, so code 111 drew 0.35 mA from vdd against 0.80 mA on
transistors (model bench at tt, whole circuit's operating point). The
segments are now counted with ``$countones``, and the logic bench holds
every code's idle current from vdd, vdd_drv and vdd_pa within 5 % of the
fitted ones. With the old sum in place the bench fails codes 011, 101, 110
and 111.

21. Model S21 agreement by construction
=======================================

The driver's gain was read from the whole circuit at the power stage gate,
and the power stage's from the gate to rf_out in the same run, so their
product was the whole circuit's S21 and ``model_s21`` could not fail. The
driver deck now holds the input network, the driver array and the
interstage alone, driven from 50 ohm and loaded at the gate by a resistor
and capacitor in series equal to the power stage's input impedance at
2.44 GHz. That impedance comes from the power stage deck at the same
corner (2.49 ohm and 1.52 pF at tt). The whole circuit is a third run, and
its idle currents come from there. The driver into this fixed load reads
the gate amplitude of the whole circuit within 0.03 dB up to -8 dBm in at
ff_hot (one-off whole-circuit run of the power bench's deck with the gate
saved, not kept in the project).

22. Power stage curve and current beyond the data
=================================================

One Rapp curve for the power stage read the model's 1-dB point 0.55 dB
above the transistors at ff_cold, where the stage compresses softly from
low drive (note 14). The model also replaced the fitted constant of the
stage's current by its idle current and carried the Rapp saturation and
the current polynomial past the largest swept drive. The stage's gain is
now a table of 15 points against the gate amplitude, interpolated
linearly and held at its last point. The current polynomial is fitted
through the idle point, keeps its constant, and is held at the largest
swept output.

23. Power stage deck driven from 200 ohm
========================================

With the table in place the model read 0.38 dB above the transistors at
ff_hot (model bench). At the same gate amplitude the table gave 0.06 to
0.07 dB more gain than the power stage in the whole circuit from -12 to
-8 dBm in, because the 200 ohm source at the drain loaded the harmonics
that a cascode driver leaves alone. A current source at the drain brings
the difference to 0.01 to 0.02 dB, and the model's 1-dB point is now
0.26 dB above the transistors at ff_hot and within 0.26 dB of them at every
corner (``make record-model``, ``doc/records/model_vs_transistors.txt``).

24. Mute gain lost at power-up in Icarus
========================================

The mode's gain was chosen in an ``always @*`` block on ``units``. With
code 000 held from power-up, ``units`` never changed, the block never ran,
and the feedthrough gain stayed at zero (logic bench). The gain and
current of the mode are now functions called in the blocks that use them.

25. Code 000 leaking through the cascodes' body
===============================================

With resistance extracted (``make record-rc``) the amplifier's S21 in code
000 was -32.35 dB at tt against -50.30 dB from the capacitance extraction.
Setting the resistors of one net to 1 mohm in the extracted netlist of the
gain bench gave -50.32 dB for vss and no change beyond 0.03 dB for any
other net, together or alone. The body of every row device reaches vss
through the substrate taps above and below the row, and those were li
strips joined to metal only at the end dummies. The extraction put 480 ohm
between a cascode's body terminal and the vss port. At the input level of
the bench (0.88 V at g) the cascodes' body followed x at 0.116 V and
coupled it to d through the drain junctions, which put 3.6 mV on d. Tying
every node of the top tap row to the port in the netlist gave -48.7 dB.

The top tap row now carries metal1 over its whole length, with contacts
along it, and every slot's three input vss strips rise to it on metal1. It
carries no DC current. The body terminal now sees 77 ohm to the port, most
of it in the tap contacts, and sits at 2.8 mV with 0.54 mV on d. The
figures below come from the gain bench (``signoff sim`` at each corner,
``--samples 0``, driver array extracted) with ``signoff/step_pa.toml`` and
with the copy that ``scripts/rc_record.py config`` makes of it. The C
columns are the capacitance-only sign-off figures, and the RC columns, with
the kit's contact resistance, are the expected silicon figures.

==============  ==========  ==========  ==========  ==========
Corner          Mute C      Mute RC     Top C       Top RC
==============  ==========  ==========  ==========  ==========
tt              -50.68 dB   -48.91 dB   22.554 dB   21.31 dB
ss_hot          -52.03 dB               20.477 dB
ss_cold         -50.67 dB               22.325 dB
ff_hot          -51.85 dB               22.169 dB
ff_cold         -48.88 dB               24.729 dB
ss_lowrc_hot    -54.37 dB   -52.85 dB   17.084 dB   16.02 dB
==============  ==========  ==========  ==========  ==========

The top mode with capacitance only moved by at most 0.002 dB. With
resistance it gained 0.39 dB at tt, and the array bench with resistance
gives 11.60 dB at tt against 11.20 dB before and 12.83 dB with capacitance
only. The bottom tap row is crossed by the gate spines on metal1 and stays
an li strip, and tying it too moved the mute by less than 0.1 dB.

26. Drain loss of the harmonic deck
===================================

The first linear deck of the output network modelled the power stage's
drain as 1.14 pF beside a fixed 336 ohm, the values of an AC of
power_stage alone at 2.44 GHz. It gave 6.7 dB of third-harmonic rejection at
tt against 11.7 dB from a hand calculation of the same network. The stage's
drain conductance rises with frequency (2.98, 6.72 and 11.59 mS at f0, 2f0
and 3f0 in the same AC), and the trap's coil resonates with the drain
capacitance near 6.9 GHz, so the fixed resistance left that resonance too
sharp at 3f0. The deck now models the drain as 0.64 pF and 526 ohm beside
0.5 pF in series with 18.3 ohm, which follows the AC within 3 % in
capacitance and reads the conductance up to 13 % low at 2f0 and 3f0, on
the safe side. The deck now reads 11.7 dB at tt.

27. Choke sized into its own drop
=================================

A search over the network's values with the drain load held at 28 ohm
first chose a 9.3 nH choke, which raised the fundamental through the
choke's higher parallel resistance. A coil is modelled with the series
resistance of Q = 10 at 2.44 GHz, so that choke would carry 14 ohm in the
power stage's DC path and drop about 0.35 V at 25 mA, which the linear
deck cannot see. The choke was held at 2.6 nH (3.99 ohm, 0.1 V at 25 mA),
and the trap and the low-pass section were sized around it.

28. Stability at 10 GHz behind a low-pass output
================================================

With the low-pass section the least Rollett mu moved from 0.1 GHz
(1.21) to 10 GHz, where it is 1.0021 at tt and 1.0015 at ss_cold, the same
in every code (stability bench). Above 4 GHz rf_out sees the 2 pF shunt MIM
and the blocked series coil, so ``|S22|`` is 0.998, and mu is close to 1/``|S22|``
because S21 is under -45 dB there. The output network is passive, so
``|S22|`` stays below 1 and mu above 1 at every corner. No loss was added at
rf_out, because a series resistor of 0.5 ohm in the shunt MIM would buy
0.02 of mu for about 0.1 dB of S21.

29. OpenROAD flow stopped by a parallel make
============================================

With the typical benches run side by side under ``make -j8``, the flow
bench stopped with no rule for ``2_1_floorplan.sdc`` (``time make`` on a
fresh clone). The flow script calls the OpenROAD flow through make, which
took the job count and jobserver of the make that had started signoff.
The flow's make now runs with ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``
removed from its environment, and the flow bench passes in the same
parallel ``make``.

30. Metal3 spacing at the x spine's via pair
============================================

The first drawing of two via2 cuts where each slot's x bar meets its metal3
spine put the spine's metal3 pad 0.26 um from the metal3 plate over the
input, against 0.3 um allowed, and ``signoff run signoff/driver_array.toml``
failed DRC in every slot (Magic met3.2, KLayout m3.2). The cut pair lies
across the bar, because the bar is too narrow for two cuts along it once
the vss plate above it leaves room for the strips' via1 pairs, and it now
sits 0.055 um lower on the bar, with its pad 0.315 um from the plate.

31. Largest safe input at ff_cold
=================================

With the harmonic output network the drive bench at ff_cold gives 2.22 V
across the power stage's top device at -3 dBm in, in mode 6 with 16.2 dBm
out, and 2.05 V in mode 5, over the 1.98 V rating, so ``pav_rated_dbm`` fell
from -3 to -6 dBm there (sign-off run). Every other corner stays within the
rating at -3 dBm, and at 8 dBm out the largest device voltage is 1.43 V at
ff_cold. The new network raises the 1-dB point at ff_cold from 11.43 to
12.68 dBm, so the stage swings further before it saturates, and its series
coil leaves the third harmonic a high impedance at the drain, where the
previous network passed it to the load. These two are the likely causes;
neither was run apart from the other. No limit of the
specification is stated beyond 8 dBm out, and the stack was not changed:
the datasheet now gives -6 dBm as the largest safe input at every corner.

32. Power stage strips drawn without their metal
================================================

The first drawing of the power stage passed DRC but failed LVS with 973
nets in the layout against 6 in the schematic: every finger's source and
drain stood alone. The rows were generated with ``viasrc 0 viadrn 0``, which
leaves each strip as local interconnect without mcon or metal1, so the
metal1 and via1 drawn over the strips touched nothing. The rows are now
generated with ``viasrc 100 viadrn 100``, which gives each strip its mcon
and metal1, and LVS matches.

33. mid joined only strip by strip
==================================

With the strips contacted, LVS still counted 960 devices in the layout
against two in the schematic, because each metal1 link joined one bottom
row's drain strip to one top row's source strip and nothing joined the
links to each other: every finger pair had its own mid. A metal2 line
along the middle of each pair gap now takes every link through a via1 and
runs to a metal3 trunk at the left end, and the fingers merge into one
bottom and one top device.

34. Gate straps in the pair gaps cost 1.7 dB of S21
===================================================

At 0.15 um the kit's generator puts each finger's gate contact at
alternate ends, so half of every row's heads face the gap where its
bottom row meets its top row. Strapping those heads on metal2 along the
gap, over the mid links, put 86 fF from mid to p and 190 fF from p to vss,
and the drawn stage cost 1.71 dB of S21 at tt against its schematic
(21.79 dB); the mid-to-p capacitance alone cost 1.05 dB as feedback around
the bottom device. The heads on the gap side are now taken off each row
after the generator draws it (the row is flattened in place), every finger
gets a head on its row's outer side instead, and the gap holds only the
fingers' end caps, the mid links and the mid line. Over seven attempts
(``doc/records/power_stage_attempts.txt``) the cost fell to 0.58 dB, with
23 fF from mid to p and 130 fF from p to vss, most of it the outer heads,
their stubs and their strap. The 0.5 dB allowance is missed and stays on
``signoff/pending``.

35. Latch-up distance across the stage
======================================

With the substrate ring alone around the stage, Magic's DRC reported 500
points of n diffusion more than 15 um from a p tap (LU.2), since the rows
are 58 um long and the array 40 um tall. Tap rows now run beside the
outer p straps at the bottom and top of the array and between the two
middle bottom rows, tied to the ring on metal1 under the trunks, and every
diffusion lies within 15 um of one.

36. A planted layout fault refused by the build
===============================================

The first planted fault of the power stage (the p strap of one bottom row
left out) was reported as no catch, because ``make layout`` also built the
merged extraction, which runs the layout against its schematic and
stopped the build. ``make layout`` now draws the blocks alone, and the
merged extraction is the ``extracted`` target, which ``make``, ``make
check`` and every bench target build after it; the fault is caught by LVS.

37. Power stage with resistance extracted
=========================================

With resistance extracted, the power stage alone loses 1.1 dB of gain at
tt (``signoff/power_stage.toml``, stage bench) and costs the amplifier 1.6
dB of S21 at tt against capacitance only, against 0.5 dB allowed
(``make record-rc``). Probes of the extraction at 2.44 GHz put the bottom
gates at 0.97 of p and the sources at 0.023 of it, about 0.16 ohm of
source resistance, of which the diffusion contacts, six a 2 um strip at
185 ohm a cut, give 0.13 ohm. Trunks of 1.2 um and a 1.8 um bar on p
instead of 0.6 um and 0.7 um gained 0.13 dB of the stage's gain with
resistance, and a wider sg path to its capacitor nothing. The rest is the
kit's contact and diffusion resistance under every strip, which the rows
already contact as fully as the generator draws; the figures with
resistance are given as the expected silicon, and the row stays on
``signoff/pending``.

38. Model compression read low with the drawn stage
===================================================

With the drawn power stage, the model's 1-dB point fell 0.31 to 0.53 dB
under the transistors' (model bench, tt to ff_cold), over the 0.5 dB of
the ``model_p1db_error`` row at ff_cold, where it had been 0.12 to 0.17
dB with the stage's schematic. The transistors' own 1-dB point rose by
about 0.7 dB with the drawn stage, while the model's driver was fitted
into a fixed resistor and capacitor equal to the stage's small-signal
input impedance, which does not follow the stage's input as it is driven
toward compression. The driver's drive sweep now runs into the power
stage itself with its output network (``benches/model/driver.sp``), and
the small-signal runs keep the fixed load; the error is 0.14 dB at tt and
0.15 dB at ff_cold. The model bench took 299 s at tt and at ff_cold, each
run beside three other benches, against about 3.1 minutes of one core
before.

39. Model idle current off its own fit
======================================

After ``make record-model`` refitted the model on the drawn stage, ``make``
on a fresh clone failed the logic bench in every code: the model drew
11.46 mA from vdd_pa with no carrier against its fitted idle ``I_PS_Q`` of
10.91 mA, 5.1 % off against the 5 % allowed. The power stage's current
against output swing was fitted as a free quadratic through the idle point
and the drive sweep, and with the drawn stage's current rising steeply
from low drive the fit's constant landed above the idle point. The
constant is now held at the stage's idle current and only the linear and
square terms are fitted (``scripts/model_fit.py``), so the model idles at
``I_PS_Q``. The sign-off run before the refit had passed, because the logic
bench reads the committed parameters.

40. The package without on-die decoupling
=========================================

With vss_pa split from vss and the stated package in the bench (0.2 nH and
0.05 ohm on each ground pin, 0.05 nH of shared pad term, 1 nH and 0.1 ohm
on each supply pin, 150 ohm between the grounds), and no capacitor on the
die from any supply to its ground, the package bench at ff_cold gave a
least mu of 0.75 with the tie at a third, 2.3 dB more S21 than the bare die
and -17.7 dB of S21 in code 000. The supply bonds put 15 ohm of reactance at
2.44 GHz at the top of the driver's load coil and of the output choke, so
the driver's and the power stage's RF currents returned through the package
rather than through their own ground. Each supply now has its decoupling on
the die to its own stage's ground: 52 pF from vdd_drv to vss in
interstage_match, 19 pF from vdd_pa to the power ground in output_match and
19 pF from vdd to vss in bias_gen. The bare die's figures do not move,
since the benches' supplies are ideal there.

41. Decoupling resonance with the supply bond
=============================================

With 20 or 30 pF from vdd_drv to vss and nothing in series, mu in the
package fell to 0.41 at 0.84 GHz at ff_cold, where S22 rose to +7 dB in
every code. The capacitor and the 1 nH supply bond make a parallel tank at
the driver's supply with a Q of about 60 (0.1 ohm of bond loss), and the
driver's drain current through it fed back to the output. 50 pF without a
resistor held mu at 1.023 only by moving the tank to 0.7 GHz. A metal1
resistor in series with each large capacitor (1 ohm on vdd_drv, 3 ohm on
vdd_pa) damps the tank, and mu now sits at 1.026 at ff_cold, where the
output network's own loss at 6 GHz sets it. Below 50 pF on vdd_drv the
S21 loss in the package rises past 1 dB, and the capacitor on vdd_pa trades
S21 against its value, because it sits at the top of the output choke (20
pF and 3 ohm, 0.68 dB at ff_cold against 0.83 dB with 50 pF and 1 ohm).

42. Netlists run side by side collide on xschem's temporary folder
==================================================================

``make`` netlists the six schematics at once, and xschem printed
``create_tmpdir(): failed to create /tmp/xschem_web_...`` on a fresh
clone, once aborting a netlist. xschem makes that folder under the Tcl
variable ``XSCHEM_TMP_DIR``, which is ``/tmp`` unless it is set, and does
not read ``TMPDIR`` (seen with strace). Each netlist now sets
``XSCHEM_TMP_DIR`` to a folder of its own under ``build/tmp/xschem``.

43. mu with nearly ideal ground pins at ff_cold
===============================================

The first ground sweep (``make record-ground``) failed at ff_cold, because
its measurement required mu above 1 from 0 nH up and mu was 0.989 with both
ground pins at 0 nH and the pad's 0.05 nH shared term kept. The least mu
lies at 7.9 GHz in codes 110 and 111, where S11 and S22 are both within
0.25 dB of total reflection and the small S12 S21 left over tips mu under 1.
The bare die, with no pad term either, gives 1.0017 at ff_cold (stability
bench). The record now gives the unbroken range of inductance around the
stated package that holds mu above 1 (0.10 to 0.30 nH on both pins at
ff_cold), so that the low end is printed rather than failing the run. The margin at high frequency is the
nearly lossless output network's (design note 28), and no loss was added
for it.

44. signoff cuts the summary line of a bench with many figures
==============================================================

The ground sweep prints 39 figures, and signoff's summary line in the run's
log ends with ``and 9 more``, which the records' reader could not parse.
``scripts/ground_record.py`` reads the run's ``post.log``, where every
figure stands on its own line.

45. Code 000 in the package
===========================

In the package bench code 000 passes -11.5 dB at ff_cold, against -49.0 dB
on the bare die. The input network's shunt current returns through the vss
bond and lifts vss against vss_pa, and the interstage network, which is
referred to vss, carries that difference to the power stage's gate, whose
source is on vss_pa. With the vss bond at 0 nH the same bench gives -30.4
dB. The package bench prints the figure (``s21_mute_package_db``), and no
row holds it. A lower-inductance vss (more bonds) is the remedy that needs
no change to the die.
