=======================
surslice design notes
=======================

1 Failures met in the first cut
===============================

Each note gives what went wrong, its cause and the fix that is in the circuit now. Figures come from
schematic runs of the named bench with ``signoff sim signoff/surslice.toml BENCH --corner C``.

1.1 Bias stuck at ss
--------------------
The reference settled near 0.1 uA at ss (``startup`` bench) because the start-up device tied PB to
NB and was left half on. The start-up device now pulls PB to VSS, with a stronger NB sense device
and a weak pull-up.

1.2 Start-up pull-up outside the model's range
----------------------------------------------
A pfet_01v8 of w = 0.42 um and l = 20 um for the start-up pull-up failed the model check at ss
(negative output-conductance parameter). It is w = 0.5 um, l = 10 um.

1.3 Charger leakage above the bleed current
-------------------------------------------
An lvt charger of w = 2 um and l = 0.5 um leaked more than 60 nA at ff, and VPK sat 25 mV above
the input at tt. The charger is w = 5 um, l = 2 um, which drives about as hard at ss and leaks 2 to
6 nA at ff.

1.4 Peak loop margin between bleed and limit
--------------------------------------------
With a mirror of w = 16 um, l = 2 um and a 1.9 kohm zero resistor, the peak loop had 20 to 30
degrees of margin between 1 and 17 uA of charge current (``peak_loop``). A wide, short mirror in
weak inversion and a 2.6 kohm zero resistor give 49 to 89 degrees. The bench checks a third point
at 30 % of the limit because the worst margin lies between the bleed and the limit.

1.5 Mismatch of devices written with m
--------------------------------------
The detector and buffer error had a sigma of 8.4 mV in the ``detector`` bench. The kit divides its
mismatch by the device's own ``mult`` parameter, which an instance ``m`` leaves at 1, so copies
made with ``m`` share one draw and do not average. Matched devices are single wide instances,
which gave 2.9 mV.

1.6 Droop at ff
---------------
Droop reached 2.03 % at ff from the kick of DIN's falling edge through the OTA input capacitance,
on top of a 32 nA bleed. The bleed sink was made w = 0.5 um, l = 14 um (16 nA at tt, 19 nA at ff), which
gave 1.82 %; section 14.5 later set it to 12.5 um (17 nA at tt, 21 nA at ff).

1.7 Buffer margin at ff
-----------------------
The buffer had 43.8 degrees of margin at ff with a 2.9 kohm nulling resistor (``buffer_loop``). The
resistor is 15 kohm, which gives 69.7 degrees or more.

1.8 Peak OTA output clamp left out
----------------------------------
A replica clamp on the OTA output loaded the OTA at the bleed point (VPK 21 mV above the input at
tt) and could not sit high enough at ff, where the charger then leaked 18 to 108 nA. Without the
clamp the charger gate falls 0.4 V from the rail in 1.2 to 1.5 ns at the step, so it was dropped.
The charge limiter is a regular pfet_01v8, because it mirrors the regular PB diode.

1.9 Controller outputs before the first clock edge
--------------------------------------------------
With RST_N low from time zero, the controller in d_cosim sees no falling reset edge and drives
CAL = 0 and a trim of minus 16 until the first rising clock edge. The benches hold RST_N high for
0.2 ns before taking it low, so that the asynchronous reset acts at once.

1.10 Bias node kicked by the comparator tails
---------------------------------------------
With the clock switch below the tail current source, NB dipped 0.22 V at each clock edge, which
would reach the peak detector and buffer tails. The switch sits above the source now. The
source's gate-drain capacitance still kicked NB by 67 mV, so 2.4 pF of lvt MOS capacitance sits
on NB in the core, which leaves 7 mV of ripple.

1.11 Model bins reached through nf
----------------------------------
Trim capacitors written as one device with ``nf = 8`` fell into a bin whose output-conductance
parameter is negative, which stops the simulation, and a pfet_01v8 of w = 6 um, l = 0.15 um with
``nf = 4`` carried a sixth of the current of four separate fingers, so CLKC rose in 0.7 ns at ss.
Fingers are written as separate devices or ``m`` copies of one unit, never with ``nf``.

1.12 Latch hysteresis
---------------------
Driving the SR latch straight from the regeneration nodes gave 2.5 mV of hysteresis in the offset
bench. Two isolating inverters a side removed it.

1.13 Input pair and latch at ss
-------------------------------
A regular-VT input pair at a 0.86 V tap gave only 36 uA at ss with its source at ground, so the
tail source sat in triode and the trim step followed the tap voltage again. Near the trip point
the outputs hung at 0.9 V because the regular PMOS latch stayed off. The input pair is lvt 4/0.5
and the cross-coupled pair is lvt, and ten tail units (100 uA) bring clock-to-Q at ss to 0.95 ns
from 1.39 ns.

1.14 Switch on-resistance
-------------------------
The first transmission gates had 6.3 kohm at ss. They are n 12 um and p 36 um, which gives at most
887 ohm over 0.8 to 1.3 V at ss.

1.15 Kickback through the DIN source
------------------------------------
Kickback through the 200 ohm DIN source moved the data-mode offset of HI by 3.3 mV at 500 mV swing,
which the calibration cannot see because the tap path had no such resistance. Each tap path of
the switch now carries a 200 ohm res_high_po, and the data-mode offset at code zero is -0.3 to
-0.5 mV.

1.16 Half unit
--------------
A half unit of half the unit length gave only 0.40 to 0.43 of a step, because the trim is not
linear in capacitance. It is 0.005 um shorter than half, about 0.42 step, which also centres the
rounding on the 0.4 mV difference of tap dip between data and calibration modes.

1.17 Offset bracket
-------------------
The offset bench's bisection returned the wrong midpoint after widening a bracket. A unit test in
``tests/test_offset.py`` caught it before any figure was taken.

1.18 Offsets before and after the controller's calibration
----------------------------------------------------------
The first ``cal`` bench ran the controller in the whole slicer and measured offsets in the offset
bench's smaller netlist. Its residuals came out larger than the untrimmed offsets (10.5 to 12.1 mV
against 3.4 to 8.3 mV at ss). The kit draws mismatch in netlist order, so the two netlists gave the
comparators different offsets. The calibration now runs on the offset bench's own netlist, with
the controller in place of the enable sources.

1.19 Controller bench output under a planted fault
--------------------------------------------------
With the decision sense reversed in a copy of the controller, the ``logic`` bench counted 25
failed cases, yet the sign-off read the run as broken and not as failed, because the bench's own
"error:" lines reached the command's output. The command bench writes the case lines to
``bench.log`` in its run folder and prints only its two figures.

2 Limits not met in the first cut
=================================

2.1 Peak after a step (``peak_step``)
-------------------------------------
The ``peak`` bench places the step where the next 25 symbols of the precoded PRBS9 stream hold the
fewest top symbols, which is one. VPK must then gain 250 mV (0.25 pC on 1 pF) within that one
symbol, about 3 ns, so the charger needs more than 80 uA. The droop row holds the bleed below
39 nA on 1 pF, and the charger's leakage at ff must stay below the bleed, so the charger would need
an on-to-off current ratio above about 5000 at 85 C. The attempts so far are listed below (error
in % of span, schematic, ``peak`` bench).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - slow settling near the peak
     - zero resistor 1.3 kohm
     - tt 12.8 % with six tops in the window, loop margin fell to 33 to 36 degrees
   * - 2
     - limiter headroom
     - charger above the limiter
     - limiter starved, error larger at every corner
   * - 3
     - charge current
     - limit 100 uA, lvt charger w = 20 um, l = 1 um
     - tt 12.3 %, ss 20.9 %; at ff the charger leaks past the bleed and VPK rests 170 mV above the
       input; loop margin 40 degrees
   * - 4
     - leakage of attempt 3
     - limit 100 uA, two stacked lvt chargers of w = 40 um, l = 1 um
     - tt 31.7 %, ss 43.6 %; at ff VPK still rests 120 mV high

These attempts kept the first cut (20 uA limit, lvt charger of w = 5 um, l = 2 um), which gave
37.9 % at tt, 42.9 % at ss and 30.2 % at ff. The detector was then rebuilt with a steered charge
current (section 3.1), which meets the row. The attempts on it are listed in section 3.1 below.

2.2 Budgets of the plan not met
-------------------------------
The entries below are the plan's own budgets, not rows of the specification. They are printed by
the benches named, on the schematic, and stay open for the next pass on the blocks.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Measured
     - Bench
   * - bias reference over corners
     - within 30 %
     - -28 % at ss, +40 % at ff
     - ``startup`` (``reference_ua``)
   * - peak OTA gain
     - at least 150
     - 110 to 135, 20 to 40 while the charger conducts
     - scratch AC runs of the OTA, not a project bench
   * - detector and buffer error, mismatch
     - 2 mV (3 sigma) each
     - -7.8 to +0.5 mV over 8 samples at tt
     - ``detector`` with samples
   * - peak OTA offset change over the input range
     - below 1 mV
     - 1.53 mV at ff
     - ``input_range``
   * - tap dip at the decisions
     - 1 mV
     - 2.3 to 4.0 mV (mean less lowest value over the probe window, which also holds the
       detector's ripple)
     - ``thresholds``
   * - trim step at tt
     - at most 5.5 mV
     - 6.0 mV (HI at 500 mV swing)
     - ``offset``

A plain constant-gm reference on res_high_po cannot hold 30 % over these corners, because the
resistor and the temperature alone spread its current by a factor of about 1.9 from ss to ff.

3 Revision 2
============

Figures in this section come from ``signoff sim signoff/surslice.toml BENCH --corner C`` (or
``signoff/core.toml``) on the schematic, or on the extracted core where it says so.

3.1 Peak detector
-----------------
One bias-fed current I_Q (26 lvt units of w = 20 um, l = 1 um, 147 to 363 uA from ss to ff) is
steered between the charge device (lvt, w = 60 um, l = 0.5 um) and a dump device (20 lvt units
of w = 2 um, l = 0.5 um). A replica of the dump device on a res_high_po drop sets VX, and a diode
stack clamps the replica at high supply. The OTA keeps its NMOS pair (w = 14 um, l = 1 um) with
a short lvt mirror (70/0.35 and 75.6/0.35), and a 170 uA tail. The attempts on the revised
detector are listed below (``peak.error_pct`` at tt, ss and ff, % of span). Attempts 2 to 4 were
scratch runs of the peak deck with the subcircuit swapped in.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - first sizing
     - I_Q 20 units, charge device 40/0.5, tail 100 uA, mirror 50/0.35, R_Z 2/2
     - 2.42 / 7.98 / 1.50
   * - 2
     - VX low at ss, rest error high at ff
     - replica resistor 50 um, charge device 60/0.5, R_Z 3/2, clamp added
     - 12.6 / 0.75 / 12.4, overshoot of 63 to 65 mV at tt and ff
   * - 3
     - slow return of the OTA output
     - tail raised by a sense device on the charge current
     - 2.04 / 11.5 / 8.0, the sense device took I_Q at ss; dropped
   * - 4
     - OTA output slew
     - tail 200 uA, mirror 100/0.35
     - 3.52 / 2.31 / 2.40
   * - 5
     - gain and OTA offset
     - input pair 14/1, mirror ratio 1.08, I_Q 24 units
     - 0.39 / 3.18 / 4.40, ff margin 45.3 degrees
   * - 6
     - final
     - tail 170 uA, mirror 70/0.35, I_Q 26 units, R_Z 1.8/2, replica resistor 45 um
     - 1.52 / 1.92 / 1.89

The plot below shows the OTA output and VPK of the ss run around the single top symbol that
comes 13 symbols after the step at pattern start 141, from the ``peak`` bench of the CI run
named in the datasheet, section 5 (schematic, drawn by ``python3 doc/plots.py
build/signoff/surslice acquisition``). The OTA output slews at about 0.7 V/ns, not the planned
2 V/ns, and VPK ends the symbol about 20 mV short of the peak (section 14).

.. image:: peak_ss.png

The revised detector leaves these points open:

- VX follows VDD less a fixed drop (1.48 V at ss, 1.61 V at tt, 1.67 V at ff at rest) instead of
  sitting at 1.45 V at every corner. The clamp holds it below VDD at high supply.
- At the ff crossing with 1.62 V, VPK rests about 0.1 V above the input peak, so the peak bench
  finds no DC point there.
- The mirror's short length costs gain while the output swings, so the loop bench measures the
  margin at the bleed, 5 % and 10 % of I_Q rather than at 30 % and the full I_Q.
- The charge-device node carries 94 to 96 fF (an AC run with the OTA output held), so C_H is
  about 10 times the rest of the node, not 15 times. The margins above still hold.
- The detector and OTA take about 0.77 mW at tt against a plan of 0.63 mW.
- The hold leakage of the charge device at ff, 85 C and 1.62 V is 2.62 nA against a 17.9 nA
  bleed (a DC run of the device alone).

3.2 Design failures of revision 2
---------------------------------

3.2.1 I_Q source in triode
  Units of w = 2 um, l = 0.5 um needed 0.3 V of V_DS against the 0.23 V left at ss, and lost
  30 % to the diode's lower V_SD. The units are w = 20 um, l = 1 um.

3.2.2 VPK high at rest at ff
  At rest the charge device carries only the bleed, so the OTA output sits within 0.1 to 0.2 V
  of VDD and the mirror's output device enters triode, which left VPK 57 to 78 mV high. A short
  lvt mirror, the clamp on the replica and a 1.08 mirror ratio bring it to 18 mV.

3.2.3 VPK creeping after acquisition
  VPK rose 10 to 30 mV after the step as the buffer's 24/4 input pair took its charge. It is
  counted in the step figure and not removed.

3.2.4 Over-wide OTA mirror
  A 150 um mirror put about 0.9 pF on its diode node and held the output device on after the
  step, so VPK undershot by 25 mV at ff. The mirror is 70 um.

3.2.5 Uneven trim steps
  With one pull-up per group, the off channels of group 4 followed DREF during integration, and
  the step from code 15 to 16 was 1.4 times the others (6.4 mV at ff). Every unit has its own
  pull-up.

3.2.6 Trim reach with half-length units
  Units at half the first cut's length (0.17 and 0.19 um) reached only 34.7 mV at ss. The unit
  lengths are 0.21 um (HI) and 0.23 um (LO).

3.2.7 Gate lengths off the grid
  A unit length of 0.225 um was drawn as 0.23 um, because the generator centres the gate on the
  5 nm grid, and LVS refused it. Every length is a multiple of 0.01 um.

3.2.8 Magic device generators
  The generators draw at the origin whatever the box, so each device is drawn once in its own
  cell and placed with ``getcell``. ``save`` with a path renamed the cell, so the script saves
  from the output folder. Device cells left by an earlier run were reloaded and shorted DINP to
  DREF, so the script clears its device folder first. Magic checks the local-interconnect area
  rule inside one cell, so every well-tap contact gets a pad along its ring, and guard rings of
  unequal height stand 0.3 um apart. res_high_po of w = 1 um and MIM capacitors over 30 um a side
  cannot be drawn, so the ladder uses res_high_po_1p41 of l = 42.36 um and each tap four MIMs of
  24 x 24 um.

3.2.9 Wire load on the drawn integrating nodes
  The first drawing put 69 fF of wiring on each integrating node, against the 3 fF estimated,
  30 fF of it between DINP and DREF. Both nodes ran side by side the whole width of the trim
  rows and of the comparator's channels to spines at the right edge, and the comparator then
  failed to decide at ss within the clock's high phase. The trim array now gives DINP and DREF a
  row and a channel each, draws up to four unit copies as one device, each spine stands over its
  own terminals, and rows are aligned next to the spines. That leaves about 34 fF on each node
  (``signoff extract signoff/core.toml surslice_core``).

3.2.10 Comparator speed on the drawn core
  With 34 fF of wiring on each integrating node and 13 to 14 fF on OUTN and OUTP, the 100 uA
  comparator still left Q unresolved 1.9 ns after the edge at ss, in scratch runs of the offset
  deck on the extraction. The tail is 200 uA, the input pair 8/0.5 um, the regeneration pair
  w = 2 um (NMOS) and 1.1 um (PMOS), and the isolation inverters are wider; the clock buffer is
  twice as strong. The offset bench reads Q from the SR latch 0.65 ns after the clock falls, as
  the slicer does.

3.2.11 Low tap at ss
  With the 4/0.5 um input pair, the LO comparator at the 0.86 V tap found no trip point within
  400 mV at ss, both with a 200 uA tail and with a 150 uA tail and trim units of twice the
  length. In scratch runs its tail node sat at 0.06 to 0.1 V, in triode, and integration took
  over 1.6 ns. The input pair is 8/0.5 um.

3.2.12 Precharge too weak for the longer trim units
  With the 300 uA tail and trim units of 0.34 and 0.42 um, the controller's own search at ss
  (``cal`` bench) left comparator LO 14.4 mV off, and the whole circuit at ss calibrated LO seven
  codes high, while the offset bench, which starts every decision from a full reset, found the
  right code. The four precharge devices were doubled to 1.68/0.15 um, and the controller then
  stayed within 2.12 mV over four samples at ss (section 4.1, attempts 10 and 11).

3.2.13 Noise bench out of its integration phase at ff
  The noise bench holds the integrating nodes with 5 kohm loads from 1.45 V. With the 300 uA
  tail they fell to 0.86 V at ff, below the bench's own 0.9 V check, and the bench stopped. The
  loads are 3.3 kohm.

4 Limits not met in revision 2
==============================

4.1 Trim reach on the drawn core (``trim_range``)
-------------------------------------------------
The swap array reached 46.9 mV at ss on the schematic with the first comparator (``offset --corner
ss --samples 0``), but only 20.2 mV on the first extracted core, because the drawn integrating
nodes carry about 34 fF of wiring on top of the devices' own capacitance. The attempts are listed
below. Each figure is the ``offset`` bench at one corner on the extracted core, nominal devices,
unless the row names the core-alone bench (``core_offset``, ten samples).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - first drawing
     - as drawn first, 69 fF of wiring on each integrating node, 100 uA tail
     - no trip point within 400 mV at tt and ss: Q unresolved at the read time
   * - 2
     - wiring and comparator speed
     - wiring cut to 34 fF, tail 200 uA, input pair 8/0.5 um, regeneration pair doubled
     - 27.7 / 20.2 / 33.1 mV at tt / ss / ff; largest step 2.1 / 1.5 / 2.7 mV
   * - 3
     - step size
     - input pair 4/0.5 um, tail 150 uA, unit lengths 0.40 and 0.44 um
     - LO comparator finds no trip point at ss (section 3.2.11)
   * - 4
     - wiring
     - trim capacitors drawn in the comparator's own stack, one row below the input pair, with
       the regeneration sources beside the pair and one shared track for DINP and DREF
     - DINP wiring 22.6 fF (34.8 before); 22.2 mV at ss; 17 of 336 decisions unresolved at ss,
       because OUTN and OUTP rose from 13.7 to 22 fF of wiring
   * - 5
     - unit size
     - attempt 4 with unit lengths 0.42 and 0.46 um
     - 42.7 mV at ss; 122 of 327 decisions unresolved
   * - 6
     - unit size on the first stack
     - layout of attempt 2, unit lengths 0.48 and 0.52 um
     - 43.1 mV at ss; 98 of 324 decisions unresolved
   * - 7
     - comparator speed
     - attempt 6 with a 300 uA tail (30 NB units)
     - 47.9 mV at ss, no decision unresolved; largest step 4.47 mV at ss
   * - 8
     - step at ff
     - tail 300 uA, unit lengths 0.44 and 0.50 um
     - 46.6 mV at ss; largest step 7.09 mV at ff; core alone 3.59 mV at ff and 3.53 mV at tt
       after trim, so ``offset_trimmed`` fails
   * - 9
     - spread of the step
     - attempt 8 with a 4/0.5 um pair and unit lengths 0.36 and 0.40 um
     - 49.9 mV at ss, 60 decisions unresolved at ss; largest step 9.08 mV at ff
   * - 10
     - both rows together
     - tail 300 uA, unit lengths 0.34 and 0.42 um, calibration units 0.15 and 0.18 um
     - 39.3 mV at ss; largest step 5.78 mV at ff; core alone 2.59 / 2.16 / 1.91 mV at ff / tt /
       ss after trim; but the controller's own search at ss (``cal`` bench) left comparator LO
       14.4 mV off, and so did the calibration of the whole circuit at ss
   * - 11
     - controller's search at ss
     - attempt 10 with the four precharge devices at 1.68/0.15 um in place of 0.84/0.15 um
     - 38.8 mV at ss; largest step 5.63 mV at ff; core alone 2.28 / 2.22 / 1.72 mV at ff / tt /
       ss after trim; controller at ss 1.37 mV, and at most 2.12 mV over four samples

   * - 12
     - margin of the trimmed offset at tt
     - attempt 11 with comparator HI units of 0.30 um
     - 34.6 mV at ss; the worst trimmed offset at tt stayed at 2.67 mV (HI at 500 mV swing), so
       the circuit went back to attempt 11

With the 0.84 um precharge devices, shorter units did not cure the controller's search at ss: with
the 300 uA tail and units of 0.24 and 0.28 um (28.0 mV at ss) it still left 5.6 to 7.7 mV over four
samples, and 2.1 to 6.8 mV with 0.24 and 0.26 um. With the 1.68 um devices the units of 0.24 and
0.26 um left at most 1.35 mV. The offset bench had not shown the fault, because it starts every
decision from a full reset.

The circuit keeps attempt 11. The two rows cannot both be met with this trim, for the following
reason. At one tap the step grows 1.71 times from ss to ff (comparator LO at 250 mV swing, 3.37 to
5.75 mV; comparator HI, 3.55 to 6.07 mV, attempt 8), against the 1.6 that the plan expected, and it
grows a further 1.10 to 1.17 times from a comparator's lowest tap to its highest. A reach of 45 mV
at ss needs a mean step of 45 / 15.5 = 2.9 mV at the lowest tap, and the steps are within about
10 % of their mean. The largest step at ff is then about 2.9 × 1.1 × 1.71 = 5.5 mV at the lowest
tap and 6.4 mV at the highest. Half of it, 2.7 to 3.2 mV, already fills the 3 mV of
``offset_trimmed`` before the tap's kick between calibration and data mode (1 to 1.7 mV, centred
by the calibration unit only at one corner) and the spread of the samples are counted. Both rows
would hold only with a spread below about 1.5 from ss at the lowest tap to ff at the highest, or
with a finer trim than five bits. The cause of the 1.71 was not separated further (the input
pair's I_D/g_m, the bias current's own spread and the trim capacitors' inversion at ss all move
it). ``trim_range`` stays in ``signoff/pending`` with 38.7 mV from the CI run.

The 300 uA tail costs no static current, because the StrongARM draws its charge only while the
integrating and regeneration nodes discharge. The longer units widen the rounding of the
residual, so the calibration units were shortened to about a sixth of a step (section 4.2).

4.2 Largest trim step at ff and the calibration unit
----------------------------------------------------
On the schematic of revision 2 the largest step at ff was 6.02 mV against the plan's 5.2 mV
(stretch rows ``trim_step_*``), after three attempts on the unit lengths: 0.17 and 0.19 um with
one pull-up per group (34.7 mV reach at ss, 6.39 mV step at ff), 0.22 and 0.23 um with a pull-up
per unit (47.8 mV at ss), 0.21 and 0.23 um (46.9 mV at ss, 6.02 mV at ff). On the extracted core
of attempt 11 above it is 5.63 mV, at comparator HI with 500 mV swing, so these stretch rows are
missed at ff.

The calibration unit of about 0.42 step was meant to centre the rounding on a mode shift of 0.3 to
0.5 mV. On the extracted core the residual in data mode sat 1 to 1.7 mV below the centre at every
corner (core alone, ten samples: −2.66 to −0.97 mV at ff in attempt 2), because in data mode REF
carries the tap's kick at the decision while DIN comes from a stiff source, and in calibration both
inputs sit on the tap. With the larger steps of attempt 10 the units were shortened to 0.15 and
0.18 um (0.29 step at 0.21 and 0.26 um), which moved the worst residual of the core alone at ff
from 2.72 to 2.59 mV. With the wider precharge devices of attempt 11 the units measure 0.16 to
0.18 step at ss and ff, and the core alone keeps at most 2.28 mV after trim.

In the slicer's configuration ``offset_trimmed`` holds 2.67 mV at tt over ten samples, which
leaves 0.33 mV of margin where 0.5 mV was aimed for. The worst case is comparator HI at 500 mV
swing, whose residual sits about 1 mV above its value at 250 mV swing, because the tap's kick grows
with the swing (``tap_dip`` 3.8 mV at 250 mV and 5.3 to 5.8 mV at 500 mV). Moving the HI residuals
down would take a smaller calibration unit (the larger share of a step in attempt 12 moved them
up), and the unit is already the smallest nfet_01v8 (0.42/0.15 um).

5 Crossed corners
=================

Each block's shortest bench was run once outside CI at the crossings that the ranges of the
specification allow, with ``make crossings`` (``signoff sim benches/crossings.toml startup peak
peak_loop buffer_loop offset --corner ss_hv,ff_lv,ss_rc_low,ff_rc_high --samples 0``). The
crossings are ss transistors at 1.98 V and -40 C (ss_hv), ff transistors at 1.62 V and 85 C
(ff_lv), ss transistors with resistors and capacitors low (ss_rc_low) and ff transistors with
them high (ff_rc_high). The core is the extracted one and the other blocks are schematics. The
table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - ss_hv
     - ff_lv
     - ss_rc_low
     - ff_rc_high
   * - bias
     - ``startup.settle_us`` (at most 10)
     - 1.04
     - 1.27
     - 1.21
     - 1.14
   * - peak detector
     - ``peak.error_pct`` (at most 2)
     - 0.06
     - no DC point
     - 1.95
     - **6.11**
   * - peak detector
     - ``peak.droop_pct`` (at most 2)
     - 1.34
     - no DC point
     - 1.88
     - 1.37
   * - peak detector
     - ``peak_loop.phase_margin_deg`` (at least 45)
     - 58.3
     - 53.0
     - 53.5
     - 55.8
   * - buffer
     - ``buffer_loop.phase_margin_deg`` (at least 45)
     - 81.3
     - 68.1
     - 72.4
     - 74.5
   * - comparators and trim
     - ``offset.residual_mv`` (at most 3)
     - 0.87
     - 1.19
     - 1.01
     - 0.82
   * - comparators and trim
     - ``offset.trim_range_mv`` (at least 45)
     - **23.4**
     - **30.9**
     - **22.1**
     - **29.1**

Two cases fail and are not mended yet, so they stand in ``signoff/pending``:

- At ff_lv the peak detector rests about 0.1 V above the input peak (VPK 1.149 V against 1.050 V),
  so the peak bench finds no DC point. The loop bench there shows the same error at the bleed
  (``error_bleed_mv`` 99 mV). The cause has not been analysed yet.
- At ff_rc_high the peak ends 6.1 % of span from the input peak 100 ns after the step, with a
  27 mV undershoot after acquisition. The cause has not been analysed yet.

The trim reach misses at every crossing as it does at the locked corners (section 4.1).

The crossings were run again with the revised peak detector, the revision 4 comparator and the
retimed output (``make crossings`` at 73b42b3, whose circuit is that of c5edff8). The figures are
listed below, with those of the old detector in section 12.9.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - ss_hv
     - ff_lv
     - ss_rc_low
     - ff_rc_high
   * - bias
     - ``startup.settle_us`` (at most 10)
     - 1.98
     - 2.04
     - 1.86
     - 1.61
   * - peak detector
     - ``peak.error_pct`` (at most 2)
     - 0.09
     - no DC point
     - 1.85
     - **3.69**
   * - peak detector
     - ``peak.droop_pct`` (at most 2)
     - 1.27
     - no DC point
     - 1.84
     - 1.34
   * - peak detector
     - ``peak.rest_error_mv`` (within 5)
     - -4.39
     - no DC point
     - 0.72
     - **-9.94**
   * - peak detector
     - ``peak_loop.phase_margin_deg`` (at least 45)
     - 57.8
     - 52.3
     - 53.3
     - 54.0
   * - buffer
     - ``buffer_loop.phase_margin_deg`` (at least 45)
     - 81.3
     - 68.1
     - 72.5
     - 74.5
   * - comparators and trim
     - ``offset.residual_mv`` (at most 3)
     - 0.69
     - 0.96
     - **3.50**
     - 2.73
   * - comparators and trim
     - ``offset.trim_range_mv`` (at least 45)
     - 51.5
     - 56.9
     - 46.8
     - 58.5

The trim reach now holds at every crossing. Comparator HI at 500 mV swing keeps 3.50 mV after its
search at ss_rc_low on nominal devices, against the 3 mV of ``offset_trimmed``, and 2.73 mV at
ff_rc_high. Its mean step there is 4.14 mV and the calibration unit 0.31 steps, so the residual
lies 0.85 steps from the tap, beyond the half step that rounding leaves. The residual in data mode
carries the kick that reaches DIN through its source (``source_shift_mv`` 8.0 mV at ss_rc_low),
which calibration does not see. With the input switches of section 13 (kick cancellation on
INP, gate drivers, calibration units of 0.15 um) one run of ``signoff sim benches/crossings.toml
offset --corner ss_rc_low --samples 0`` gave 2.07 mV there (HI, 500 mV swing, code 17) and a
trim reach of 46.0 mV, so the case left ``signoff/pending``.

A whole ``make crossings`` at 7f5e93c, on a fresh clone with the circuit of section 13, gave the
figures below (offset testbench on nominal devices, extracted core, schematic front end).

- Offset after trim at most 2.20 mV (HI, 500 mV swing, ff_rc_high), 2.07 mV at ss_rc_low.
- Trim reach at least 46.0 mV (LO, 250 mV swing, ss_rc_low).
- ``source_shift_mv`` -0.70 to -4.64 mV, the largest for HI at 500 mV swing and ss_rc_low.
- The peak 3.69 % of span off after the step at ff_rc_high, and no DC point at ff_lv, as before.
- The thresholds at ff_lv 5.32 % of span at 250 mV swing (comparator HI) and 4.06 % at 500 mV,
  against 5.94 % and 4.69 % before the switch change. The row still misses there.

The first run of this ``make crossings`` stopped after its first step, because a missed row ends
``signoff sim`` with status 1 and the recipe ran the thresholds step only on success. The recipe
now runs both steps and fails at the end.

6 Stretch rows printed as missed
================================

The stretch rows below gate nothing and are printed as missed by the CI run on a clean clone
(``signoff run signoff/surslice.toml``; extracted core, schematic front end).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``errors_500``, errors at 500 Mb/s
     - 0
     - 29 errors at 250 mV swing (0 at 500 mV)
     - tt
   * - ``trim_range_*``, reach of each comparator at each tap
     - at least 45 mV
     - 38.7 to 43.1 mV (HI at 500 mV swing met, 46.8 mV)
     - ss
   * - ``trim_step_*``, largest step at the higher swing
     - at most 5.2 mV
     - 5.63 mV (HI), 5.26 mV (LO)
     - ff, 500 mV swing
   * - ``dout_delay``, clock edge to DOUT
     - at most 1 ns
     - 2.34 ns
     - ss, 250 mV swing
   * - ``peak_overshoot``
     - at most 5 mV
     - 9.0 mV
     - tt
   * - ``peak_step_median``, six tops in the window
     - at most 2 %
     - 2.04 %
     - ff
   * - ``peak_rest``, VPK at rest against the input peak
     - within 5 mV
     - 18.0 mV
     - ff
   * - ``peak_offset_shift``
     - at most 1 mV
     - 13.5 mV
     - ff
   * - ``detector_mismatch``
     - within 9 mV
     - 10.1 mV
     - tt, sample 3 of 8
   * - ``tap_dip``
     - at most 1 mV
     - 5.3 mV
     - tt, 500 mV swing
   * - ``controller_residual``
     - at most 3 mV
     - 5.54 mV
     - tt, sample 4 of 8

The DOUT delay is longest where comparator LO decides an input at the floor at ss. Its input pair
then leaves about 60 mV across the tail source, which runs in triode, and Q_LO falls only about
2.3 ns after the rising edge, after the clock's falling edge. The SR latch still takes the decision
and no error was counted, but the margin is small. The controller's residual against the tap grew
from 3.87 mV with the larger trim steps of attempt 11. It includes the probe step (1.56 mV at
250 mV swing) and the tap's dip in data mode.

At 500 Mb/s the clock is high for 0.9 ns, which the comparator on the drawn core cannot always
resolve within at 250 mV swing. The swing-by-rate map (``make sweep`` at f1fa4d0, tt) shows the
same 29 errors at 150 and 250 mV, where calibration leaves the LO code at 15 and 8 against 1 or 2
at the other points, and no error from 400 mV up. At 750 Mb/s no point gives an error count,
because DOUT changes 1.42 to 1.84 ns after the clock edge over the map, longer than the 1.33 ns
symbol. The detector-and-buffer error reaches +10.1 mV over eight samples
against the plan's 4 mV (two 2 mV lines). It is the peak OTA's systematic offset at rest (up to
+18 mV at ff) with the random part on top, and it is absorbed by the threshold rows, which hold
2.25 % of span with mismatch. The budget that holds is the measured one: +10 mV at 250 mV swing
is 1.0 % of span at V25 and 3.0 % at V75.

7 Cost of a CI run
==================

The whole-circuit benches take about ten CPU minutes a run on the extracted core, against about
five on the first cut's schematic, because the extraction holds about 225 devices where the
schematic holds 147 and about 690 wiring capacitors. A trial run of the thresholds deck over
250 ns took 69 s with the extraction and 49 s with the schematic core, for about the same number
of time points. The slicer, thresholds and power-up decks run with reltol 1e-3 and the KLU solver,
and the offset bench's mismatch samples measure zero trim and the final code only. Before the
changes below, one whole ``.ci/run`` on a clean clone with an empty HOME (8 cores) took 205 CPU minutes (204 user,
1.3 system) and 29 minutes of wall time, more than the 180 CPU minutes allowed. The thresholds
bench takes about half of it (14 runs of about 7 minutes), the slicer, offset and power-up
benches most of the rest.

The thresholds deck now caps the time step at 1 ns, and the slicer deck at 1 ns at 250 Mb/s and
at 50 ps at 500 Mb/s, where both had 20 ps. In single runs the thresholds deck took 462 CPU
seconds for both swings at tt against 825, and 441 against 769 at ss, and the slicer's counts,
codes and power at 250 Mb/s came out the same with the 1 ns cap at tt and ss. A 1 ns or 200 ps
cap at 500 Mb/s changed the HI code there, and chgtol 1e-13 on the thresholds deck moved both
thresholds by a probe step, so neither is used. The thresholds bench now probes 41 steps of
0.625 % of span over the same window, and the offset bench resolves its code sweep to 0.2 mV.

One whole ``.ci/run`` on a clean clone with an empty HOME then took 130 CPU minutes (7713 s user,
72 s system) and 18.9 minutes of wall time on 8 cores. An earlier run of the same benches, with
comparator HI units of 0.30 um, took 152 CPU minutes, and the last run before the probe and sweep
changes took 182.

The model testbench, the controller bench in Verilator and the planted ladder fault then added
about 45 CPU minutes. One whole ``.ci/run`` on a clean clone with an empty HOME at 3761223 took
216 CPU minutes (12833 s user, 115 s system) and 38.9 minutes of wall time, over the limit. Its
other testbenches gave the same figures as the run at 232a7ad, but each took about 1.35 times the
CPU time of that run (thresholds 3710 s against 2717 s, slicer 2218 s against 1701 s), so the
machine ran slower. The model testbench took about 11 minutes a corner there, of which the
transistor thresholds took 3.7, the path run 2.9 and the kick run 2.0. The path and kick runs
then took the thresholds testbench's step cap and tolerance, the path run's calibration phase was
shortened, and the transistor thresholds are measured at tt alone. The next run, at 5dee5a3, took
175 CPU minutes (10393 s user, 105 s system) and 31.5 minutes of wall time on 8 cores, with the
same figures as the run at 3761223 in every row. On two cores that is about 88 minutes, and the
margin to the 180 CPU minutes is small on a slow machine.

Revision 4 was run whole twice on a clean clone with an empty HOME on this machine (8 cores). The
first run, at c00cfd1, took 250 CPU minutes and failed in the core's configuration (section 10.5).
Its offset testbench paid for gmin stepping at every operating point (section 10.6). The second
run, at 6db90bb, passed and took 205 CPU minutes (12178 s user, 111 s system) and 35.3 minutes of
wall time, still over the 180 CPU minutes allowed. The time of each testbench's runs in that run is
given below, read from the run folders' file times. Each run has one thread and eight ran at once,
so the figures are close to CPU minutes. The testbenches not listed took under 3 minutes in all.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Minutes
   * - thresholds
     - 14
     - 60.4
   * - slicer
     - 8
     - 39.7
   * - offset
     - 13
     - 39.5
   * - model
     - 3
     - 20.1
   * - powerup
     - 3
     - 11.6
   * - cal
     - 3
     - 9.2
   * - flow
     - 1
     - 2.8

The planted faults took 403 s of wall time and the core's configuration about 90 s. Per run, the
thresholds and slicer testbenches took about the same as in the run at 3761223 (4.3 and 5.0
minutes against 4.4 and 4.6), so this machine is about as fast as that one, and the excess over
the run at 5dee5a3 lies mostly in the offset testbench (7.5 to 7.9 minutes for each sweep with
the source shift, 1.6 for each sample) and the model testbench. On two cores 205 CPU minutes is
about 105 minutes of wall time, inside the 120 minutes of CI with little to spare. The limit is
not met, and ``ci_cpu_time`` stands in ``signoff/pending``.

A narrower probe window was tried and dropped. The taps fall by about 2 mV over the probe symbols,
so a threshold depends on when the probes near its trip point come. A window of 7.5 % of span
on either side reaches them about 120 ns earlier, and it moved both thresholds at tt and
250 mV swing by a probe step.

The offset and power-up testbenches were then made cheaper without a change of what they
measure. Each was run at one corner, one thread a run, before and after the change from the same
extraction, and the figures were compared row by row. The CPU seconds of those runs are given
below. The two runs of a pair ran side by side, except the offset runs without samples and the
power-up runs at tt, which ran at different times on the shared machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Before (s)
     - After (s)
     - Figures
   * - offset
     - tt
     - 355
     - 211
     - every trip point the same
   * - offset
     - ss
     - 345
     - 253
     - every trip point the same
   * - offset, with two samples
     - tt
     - 548
     - 326
     - every trip point the same
   * - model
     - tt
     - 584
     - 570
     - every figure the same
   * - power-up
     - tt
     - 224
     - 193
     - codes and calibration cycles the same
   * - power-up
     - ss
     - 279
     - 241
     - codes and calibration cycles the same

The offset testbench ends each decision as soon as both comparators have regenerated and both
latches hold the result. ngspice checks such a stop condition at every accepted time point, so
the steps up to the stop are those of the whole transient and the decision is the one a read at
3.0 ns would give. A decision that has not settled runs to the end as before. The model and
calibration testbenches take their decisions from the same code. The power-up deck caps the step
at 10 ns in place of 1 ns, which only matters in the 10 us of settling before the stream starts.

A step cap above the print step was tried on the offset decisions and dropped. Against the trip
points of HI and LO at code 15, resolved to 0.4 uV, a 100 ps cap moved HI by 0.11 mV, 40 ps by
11 uV and 25 ps by 2 uV. From the widths of the bisection brackets, a shift of 2 uV is expected to
change about two of the 282 decisions of a run at tt, and each changed decision moves a trip point
by half the resolution or more. The KLU solver left the trip points the same without saving time,
and the operating point before each decision takes about a tenth of a decision after the early
stop, so neither was pursued. Checking only the bracket end that a stuck channel needs saved 2 of
282 decisions at tt and was left out.

The decks that hold the controller (thresholds, slicer, power-up and the calibration run) also hold
its bridges, which are event-driven models, and ngspice then takes xtrtol as the truncation error
factor in place of trtol (7). xtrtol is 1 unless it is set. They take about twice the time points
of the same circuit without the bridges, and trtol has no effect on them. xtrtol=7 was tried and
dropped. At tt it halved the time of the thresholds and slicer runs with the same thresholds,
counts and codes (106 CPU seconds against 196 for the thresholds run at 250 mV swing), though
DOUT's delay came out 53 ps longer at 250 Mb/s. At ss HI moved by one probe step at 250 mV swing
and by two at 500 mV, LO by one at 500 mV, and the null shift of HI at 500 mV went from 2.2 to 8.5
mV, most likely because the calibration ended on other codes. A looser factor would thus need every
corner and sample checked. xtrtol=3 left a third more time points than 7 at tt, with the null
shifts moved by up to 0.19 mV. On the thresholds deck bypass=1 moved HI by four probe steps at tt,
and Gear integration took more time points in a short trial.

Scaled by these runs, one whole ``.ci/run`` should take about 187 CPU minutes against 205,
which still misses the 180 allowed. That figure is an estimate until the next whole run, and
``ci_cpu_time`` stays in ``signoff/pending``.

The next whole run, at c5edff8 on a clean clone with an empty HOME (8 cores), took 222 CPU
minutes (13186 s user, 115 s system) and 40.3 minutes of wall time, against the estimate of 187.
It held revision 5 and the revised peak detector as well. The time of each testbench's runs,
read from the run folders' file times as before, is given below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Minutes at 6db90bb
     - Minutes at c5edff8
   * - thresholds
     - 14
     - 60.4
     - 69.6
   * - slicer
     - 8
     - 39.7
     - 40.2
   * - offset
     - 13
     - 39.5
     - 27.9
   * - model
     - 3
     - 20.1
     - 27.2
   * - powerup
     - 3
     - 11.6
     - 16.3
   * - cal
     - 3
     - 9.2
     - 13.5

The offset testbench saved 11.6 minutes, as expected, but the others grew by 15 to 47 %. A
calibration run at tt took 158 CPU seconds alone on the machine and 157 s on the tree before the
flip-flop was added, against about 270 s for each calibration run inside the CI run, so the growth
comes from eight runs sharing the machine rather than from the circuit. The figure depends on that
load by a third or more. A second whole run at ed78b88, whose circuit and figures are those of
c5edff8, took 211 CPU minutes (12543 s user, 109 s system) and 38.4 minutes of wall time. The 180
CPU minutes are not met. ``ci_cpu_time`` stays in
``signoff/pending``. The remaining lever with a measured effect, xtrtol on the decks that hold the
controller, moved the calibration result at ss and was not taken.

The run at 67106b9 added the ``slicer_offset`` testbench (twelve runs, four samples at each
corner) and left out the three calibration runs. On a clean clone with an empty HOME (8 cores)
it took 284 CPU minutes (16876 s user, 144 s system) and 51.8 minutes of wall time. The time of
each testbench's runs is given below, read as before.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Minutes at 67106b9
   * - thresholds
     - 14
     - 84
   * - slicer
     - 8
     - 47
   * - slicer_offset
     - 12
     - 46
   * - offset
     - 13
     - 32
   * - model
     - 3
     - 26
   * - powerup
     - 3
     - 16

A thresholds run at tt took 255 CPU seconds alone on the circuit before the switch change and
246 s after it, so the growth of the other testbenches again came from the load. The new
testbench now runs three samples a corner with a shorter reading (section 13.4). The run at b6d904f, with
that testbench at nine runs and the circuit of 67106b9, took 193 CPU minutes (11485 s user, 110 s
system) and 35.3 minutes of wall time on a clean clone with an empty HOME (8 cores). The time of
each testbench's runs is given below, read as before.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Minutes at b6d904f
   * - thresholds
     - 14
     - 54
   * - slicer
     - 8
     - 38
   * - offset
     - 13
     - 24
   * - slicer_offset
     - 9
     - 23
   * - model
     - 3
     - 19
   * - powerup
     - 3
     - 12

Every testbench but the new one took 19 to 36 % less time than at 67106b9 on the same circuit,
so the load of the machine again moved the figure by a third. The 180 CPU minutes are still not
met, and ``ci_cpu_time`` stays in ``signoff/pending``.

The peak testbench of section 14 runs five copies of the front end through 620 ns, at the three
corners, the ten supply and temperature crossings that its rows name and ff at 1.62 V. One whole
``.ci/run`` on a clean clone with an empty HOME at 5502c86 took 232 CPU minutes (13773 s user,
119 s system) and 39.8 minutes of wall time on 8 cores, with the same figures as the runs before
in every other row. Its 14 peak runs took 54 to 75 s each, 15.7 CPU minutes in all, against
about 1.5 for the four runs of the earlier testbench. The time step is capped at 100 ps, which
moved no figure by more than 0.02 % of span against 50 ps.

With the sixth copy of section 14.5 the 14 peak runs of the CI run at 9404543 took 79 to 98 s
each by the run folders' file times, 20.6 minutes in all, and the whole ``.ci/run`` took 222 CPU
minutes (13226 s user, 112 s system) and 38.7 minutes of wall time on 8 cores. The run at
fc3854c, with the bleed at 1/100 of the NBL diode, took 190.5 CPU minutes (11330 s user, 101 s
system) and 42 minutes of wall time, with another CI run sharing the machine at its start.
The run at 5d58e4f added the ``trim_reach`` testbench of section 15, whose six runs took 4.0 to
4.5 minutes each by the run folders' file times, and took 263 CPU minutes (15654 s user, 139 s
system) and 44.6 minutes of wall time on 8 cores, with the same figures as the run at fc3854c in
every other row that was compared (offset_slicer, thresholds, power, dout_delay, peak rows).

8 Controller implementation
===========================

``flow/implement.py`` takes ``rtl/surslice_cal.sv`` through the stock OpenROAD-flow-scripts flow
on sky130hd in ``build/flow`` and runs the controller bench on the routed netlist. Synthesis
defines ``SURSLICE_CELLS``, so the clock gate is the kit's ``dlclkp_1``. Yosys' own Verilog reader
stops on the return statements of the controller's functions, and the slang front end reads the
RTL instead. The flow repairs at both corners below with a 5 % derate, early and late, and a hold
margin of 0.1 ns.

The corners and port budgets are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - slow corner
     - ss, 1.60 V, -40 C
     - Liberty nearest the project's ss corner (1.62 V, -40 C)
   * - fast corner
     - ff, 1.95 V, 100 C
     - Liberty nearest the project's ff corner (1.98 V, 85 C)
   * - clock
     - 4 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - symbol rate
   * - Q_HI, Q_LO
     - 0.6 to 2.3 ns after the edge
     - comparator decision, measured in the slicer at ss and in the model testbench's runs at ff
   * - outputs
     - settled 1.0 ns before the next edge
     - trim array ahead of the next decision
   * - RST_N
     - false path
     - released through the two-stage synchroniser

One run gave no routing, antenna or KLayout DRC violation, 0.030 ns of setup slack at the slow
corner and 0.174 ns of hold slack at the fast corner, with Q_HI and Q_LO allowed 0.3 to 1.5 ns.
That window was too early. During calibration in the slicer at ss Q_LO changed up to 2.12 ns
after the edge, and the model testbench gives 0.86 ns from CLK to Q at 50 mV of overdrive at ff.
With 0.3 to 2.5 ns the flow ended with -0.047 ns of setup slack and -0.103 ns of hold slack,
which points to too little of the cycle being left for the hold buffers on the Q inputs (read from
the two slacks, not from the path reports). With 0.6 to 2.3 ns, the
window now in ``flow/constraint.sdc``, the CI run at 5dee5a3 gave 0.020 ns of setup slack and
0.074 ns of hold slack, and the routed netlist passed all 27 cases of the controller bench. The
worst setup path ends at a trim output, whose register is clocked 1.0 ns late through the clock
gate and two levels of clock buffers, and the worst hold path runs from Q_LO to a vote register.
In the first run the routed netlist passed the 26 cases the controller bench then had, and the
run took 251 CPU seconds (231 user, 20 system)
and 3.2 minutes of wall time with two threads, about half of it in the router's pin access. The
flow's ``make lvs`` is left out, because KLayout stops on the kit's CDL as installed with a pin
count mismatch (6 expected, got 7).

9 Real-number model
===================

The model (``model/surslice_model.sv``) describes the slicer by the parameters in the table below.
The ``model`` testbench takes them from block runs at the corner it is given, on the same cells
as the other testbenches (the extracted core, the schematic detector and buffer), and then runs
the model in Icarus at that corner.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Measurement
   * - TRIP, STEP, CAL_UNIT (each comparator)
     - the offset testbench's deck, both comparators at once, 250 mV swing
     - trip points at search codes 15, 16, 0 and 31, and at 16 with the calibration unit in
   * - TRIP (shift)
     - the same deck with both input switches on one DIN node behind 200 ohm
     - trip point of each comparator at code 16, the other deciding as at that level
   * - PATH (each comparator)
     - the offset testbench's deck in calibration mode
     - the controller's search on the shorted inputs, and one decision at the final code
       with the unit out
   * - DELAY, REGEN
     - the same deck with two clock cycles
     - CLK to Q_HI at 50 mV and at 1 mV of overdrive
   * - TAP_KICK (each tap)
     - the same deck clocked at 250 Mb/s for 300 ns on a PRBS at both inputs
     - mean tap from 200 to 300 ns less the unclocked tap
   * - PEAK_*, BUFFER_OFFSET, TAP_NS
     - the analog path without the controller, codes at zero trim, 1.33 us from the floor, CAL
       high for the first 400 ns
     - a PRBS at 250 mV, the thresholds testbench's probe groups in data mode, one top at
       500 mV, a PRBS at 500 mV, 32 floor symbols

The model holds the ladder's design ratios (75 % and 25 %), not the measured ones. The testbench
prints the measured ratios beside the parameters, and a ladder that departs from its design shows
in ``threshold_error_mv``. That figure compares the model's thresholds with those of the
thresholds testbench's deck, which the model testbench runs on the same cells at 250 mV swing.
Both thresholds come from the same probe stream and the same reading of the probes, so both carry
the probe step of 0.625 % of span (1.56 mV at 250 mV swing).

The first model bench disagreed with the transistors, and the following effects were measured
apart. The figures are from single runs of ``signoff sim signoff/surslice.toml model`` at one
corner while the bench was built.

- The held peak depends on its history, because once VPK lies above the top plus the detector's
  offset it falls only at the droop rate (about 15 mV/us at tt). A path run that started from the
  held top at the operating point gave VPK 5.8 mV above a 250 mV top at tt and 12.5 mV above it
  at ff. The path run now follows the slicer's own sequence: it starts from the floor, holds CAL
  high for 400 ns (reset and calibration) and then runs the probe groups in data mode, where the
  offsets are read.
- The taps settle with a time constant of about 85 ns through the ladder, which is not first
  order at V25, so the kick could not be taken from the path run against a filtered copy of VTOP
  (that gave -7 mV at V25 at tt). It has its own clocked run with a stiff ladder top.
- The two comparators share DIN behind its 200 ohm source, and each one's kick reaches the other's
  input. In the offset testbench's deck, where each has its own source, the trip points at tt lay
  4.8 mV (HI) and 3.0 mV (LO) below those on one shared node, and the model's thresholds fell
  4.7 mV below the transistors'. The shift is measured at code 16 and added to TRIP and, because
  the calibration path does not see DIN, to PATH as well. This is the same effect as the
  source-dependent shift of design review finding C2.

With these, the model's thresholds lay 1.6 mV (tt), 3.1 mV (ss) and 4.7 mV (ff) below the
transistors' in the CI run at 3761223, the largest of the two comparators each time, with the same
codes (18 and 17) at every corner. The path and kick runs then took the thresholds testbench's
step cap (1 ns) and tolerance, the calibration phase of the path run was shortened from 600 to
400 ns, and the transistor thresholds are measured at tt alone, where the specification compares
them, to hold the CPU time of a CI run. A single run at tt after these changes gave the same
thresholds (1.58 mV), and a single run at ff the same model thresholds. What is left is mostly the held peak. In the path run VPK falls by about 4 mV over
the probe groups at tt (1048.7 mV at the end of calibration, 1043.7 mV at the end), while the
slicer's V75 stays at 987.1 mV over its probes, which puts its VPK within about 0.3 mV of the top.
The cause of that difference was not found. The codes of the slicer's own calibration are the
same as the block search's at tt (TRIM 2 and 1 in the slicer testbench).

The tap path shift PATH is found to the width of the band that the calibration decisions leave
(about five sixths of a step), and its middle is used, so the model's own search ends on the
code that the block's search ended on. A trial at tt with two clock cycles, the first deciding
60 mV above or below the second, moved the trip points by 0.4 mV at most, so the model holds no
memory of the previous decision.

The planted fault ``ladder_short_segment`` ends the first half of the top ladder segment on V75
in the layout script. In a trial run at tt (``signoff sim signoff/surslice.toml model --corner tt``
on a patched copy, before the shift and kick runs were added) the measured ratios were 0.857 and
0.287, the transistor thresholds 1016.4 mV and 875.8 mV, the model's 991.4 mV and 864.8 mV, and
``threshold_error_mv`` 25 mV against the limit of 5 mV.

Two testbench failures met while building this are recorded here.

- The model testbench's first copy of the thresholds deck included ``controller.inc`` by path.
  ngspice leaves ``$ROOT`` inside an included file as it stands, so d_cosim failed to load the
  controller, printed only a warning, and the run went on with every code at 0 and DONE low. The
  deck's project includes are now written in place with ``$ROOT`` resolved, a load failure voids
  the run, and the testbench refuses a run in which DONE did not rise before the probes.
- The first noise source of the calibration testbench was ``trrandom``. Its steps stopped the run
  at ff with a time step too small at 8 ns. The source is now a seeded PWL that changes in 100 ps,
  2 ns before each rising edge.

The model's detector is a rate-limited first-order follower. After an isolated top the
transistor VPK goes on rising for about 25 ns (the hold capacitor behind the zero resistor),
which the model does not show, so the model is not meant to reproduce the peak step testbench.

10 Revision 4 of the comparator
===============================

10.1 Trim window factors of the revision 3 core
-----------------------------------------------
The offset testbench now prints, from its sweeps of all 31 steps, the mean step of each comparator
at each tap (``step_mean_hi_250_mv`` and the like), the tap spread of each comparator (mean step at
500 mV swing over the one at 250 mV), the largest over mean step of the sweeps (``graded_step``)
and the shift of each trip point between a 1 ohm and a 200 ohm DIN source (``source_shift_mv``).
The corner spread and the window's product need the sweeps of two corners, so
``benches/trim_window.py`` computes them from the ``offsets.csv`` tables of the ss and ff runs
(``make window``).

Before any change of revision 4 the factors of the landed core were measured with
``signoff sim signoff/surslice.toml offset --corner tt,ss,ff --samples 0`` on the extracted core of
0112ff6 (nominal devices, schematic bias and switches). The table below gives them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mean step, HI at 250 / 500 mV swing (mV)
     - 3.55 / 4.10
     - 2.56 / 3.07
     - 4.24 / 5.16
   * - mean step, LO at 250 / 500 mV swing (mV)
     - 3.56 / 3.95
     - 2.64 / 2.87
     - 4.24 / 4.69
   * - tap spread, HI / LO
     - 1.156 / 1.109
     - 1.199 / 1.086
     - 1.217 / 1.104
   * - largest over mean step
     - 1.119
     - 1.126
     - 1.141

From the ss and ff tables the corner spread of the mean step at one tap is 1.654 (HI, 250 mV),
1.679 (HI, 500 mV), 1.608 (LO, 250 mV) and 1.634 (LO, 500 mV). The window's product, the largest
step at ff and the higher tap over the mean step at ss and the lower tap, is 2.195 for HI and 1.992
for LO, against 1.65. The DIN source shift at tt is -5.11 and -7.17 mV for HI and -3.14 and
-4.08 mV for LO at 250 and 500 mV swing (the new offset testbench at 6c87917, same trip points).

10.2 Tail reference NC
----------------------
The comparator tails now mirror NC, a second reference in ``surslice_bias``, in place of NB. NC is
a beta multiplier of lvt replicas (w = 2 um, l = 4 um) at a 1:4 current density, whose wide side
has its source held at VFLOOR/6 by a small servo (a pfet-input amplifier on a 1.25 uA tail from PB
and a flipped follower) instead of sitting on a resistor. The replica's overdrive then follows the
divider's ratio alone, so the current rises with the mobility at ss and -40 C. The six divider
units are identical res_high_po devices, and only their ratio counts. An lvt pfet mirror of
l = 8 um feeds one output diode per NC unit. NC has its own start-up leg, and the servo a 1 pF MIM
capacitor that sets its dominant pole.

The figures below come from single runs of the ``startup`` and ``nc_loop`` testbenches at each
corner and at the two supply crossings (``--at vdd=1.98`` at ss, ``--at vdd=1.62`` at ff),
schematic bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.98 V
     - ff, 1.62 V
   * - NC unit current (uA)
     - 9.85
     - 13.34
     - 8.28
     - 13.91
     - 7.99
   * - NB unit current (uA)
     - 10.01
     - 7.25
     - 13.96
     - 7.70
     - 13.13
   * - settled after the supply ramp (us)
     - 2.07
     - 2.13
     - 1.86
     - 1.98
     - 2.04
   * - servo phase margin (deg)
     - 89.5
     - 89.5
     - 89.4
     - 89.5
     - 89.4
   * - NC reference supply current (uA)
     - 25.2
     - 31.6
     - 23.6
     - 34.0
     - 21.8

NC's ss-to-ff ratio is 1.61 (1.61 to 1.68 across the supply), where NB's is 0.52. Six failures were
met on the way.

- With regular pfet_01v8 mirrors (threshold about 1.1 V at ss) the replica's drain fell to
  0.175 V at ss, so the replica ran in triode and the ratio was 1.13. The mirrors are lvt.
- With l = 2 um mirrors the drains at different voltages gave a ratio of 1.20. l = 4 um gave 1.39
  and l = 8 um 1.41.
- The narrow replica's drain follows its mirror from 0.61 to 1.33 V, and its DIBL cut the ratio.
  With the drain pinned in a trial the ratio was 1.59. Replicas of w = 2 um, l = 4 um in place of
  w = 1 um, l = 2 um gave 1.62.
- A plain current sink on the replica's source left the replica loop with no stable point once
  the servo was opened (loop gain 112 at 180 degrees), so no margin could be read. The flipped
  follower holds the source on its own and the servo sets its level.
- The follower loop then had -59 degrees of margin at 140 MHz. The 1 pF capacitor on the
  follower's gate gives 89 degrees.
- The loop testbench's monitor current had the wrong sign at first, which its own check for a
  reference that is off caught.

A trial with w = 4 um replicas and VFLOOR/8 raised the ratio to 1.77, but moved the mean step of
comparator LO at 250 mV swing at ss by only 0.6 % for 7 % more current, so that tap's spread is not
set by the current alone (section 10.4). The design keeps the ratio of 1.61. Mismatch samples of NC
were not run.

10.3 Trim units with the tails on NC
------------------------------------
With the tails on NC and the units of revision 3 (0.34 um for HI, 0.42 um for LO) the reach at ss
was 43.7 mV and the window's product 1.55 (offset testbench at ss and ff on the drawn core, branch
run before the merge). The units were lengthened by about 9 %, to 0.37 um (HI) and 0.46 um (LO),
for the reach. The calibration units stay at 0.15 and 0.18 um. The table below gives the factors
from ``signoff sim signoff/surslice.toml offset --corner tt,ss,ff --samples 0`` with these units
(extracted core, nominal devices), beside those of the revision 3 core (section 10.1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Revision 3 core
     - Tails on NC, new units
     - Budget
   * - corner spread of the mean step, HI at 250 / 500 mV
     - 1.654 / 1.679
     - 1.216 / 1.071
     - 1.30
   * - corner spread of the mean step, LO at 250 / 500 mV
     - 1.608 / 1.634
     - **1.317** / 1.283
     - 1.30
   * - tap spread at ss, HI / LO
     - 1.199 / 1.086
     - **1.296** / 1.107
     - 1.10
   * - tap spread at ff, HI / LO
     - 1.217 / 1.104
     - **1.141** / 1.078
     - 1.10
   * - largest over mean step, ss / ff
     - 1.126 / 1.141
     - 1.148 / 1.115
     - 1.14
   * - window product, HI / LO
     - 2.195 / 1.992
     - 1.483 / 1.557
     - 1.65
   * - reach at ss, smallest (mV)
     - 38.7
     - 46.8
     - 45
   * - largest step at tt / ff (mV)
     - 4.40 / 5.63
     - 4.69 / 4.83
     - 4.8 at ff

The product meets its budget with 6 % of margin and the reach with 4 %, both thin. The CI run at
6db90bb, with the calibration units of section 10.5, gives the same reach at ss (46.9 mV), a
corner spread of 1.070 to 1.315, a tap spread of 1.298 (HI) and 1.105 (LO) at ss and a product of
1.555. Two factors
still miss their shares. Comparator LO at 250 mV swing spreads 1.317 from ss to ff, and comparator
HI's step grows 1.30 from its lower tap to its higher at ss. The tail runs in triode at every
corner (``tail.tail_headroom_mv`` -101, -78 and -53 mV at ss, tt and ff), so the tail current still
moves with the tap: in a trial of the old tail at ss it rose from 307 to 363 uA from HI's lower tap
to its higher and from 231 to 280 uA across LO's taps. A current rising about 20 % accounts for
about 1.10 of tap spread through the square-root law, which is LO's figure but only about half of
HI's. With the tail of section 10.4, whose current moved by 5 % across the taps, LO's tap spread
fell to 1.03 and HI's stayed at 1.21 in the same trial, so the rest of HI's spread is not the tail
current. Its cause was not found. One likely cause, not tested, is that HI's pair, whose source
sits 0.25 to 0.39 V higher, leaves saturation earlier while the integrating nodes fall.

10.4 Tail headroom, decision time and kick (not met)
----------------------------------------------------
Three rows of revision 4 stay open: the tail's headroom at V25 at ss (at least 50 mV above
saturation), the delay from the CLK pin to DOUT (at most 1.0 ns at every corner) and the shift of
the threshold between a 1 ohm and a 200 ohm DIN source (at most 1 mV). The attempts below were
made on a branch of the comparator and were not merged, because none met the delay or the shift
and each raised the power beyond what is left under the 1.5 mW row. Figures marked *trial* come
from decks under ``build/`` in which the tail diode was fed by an ideal current of 11.5, 10 and
8.2 uA at ss, tt and ff (a stand-in for NC), on the drawn core redrawn for each attempt (LVS
matched each time, DRC clean on the last).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - tail in triode at V25
     - tail source units of w = 10 um, l = 1 um (about 80 mV of V_DSAT at ss, where the w = 2 um,
       l = 1 um unit has 156 mV whatever the tail's size), 12 units; lvt pair 24/1 um; clocked
       MOS capacitors of 6/1 um on INP and REF, channel on CLK
     - *trial*: headroom 53 mV at ss; source shift 6.75 mV at ss without the capacitors; power
       +173 uW at tt
   * - 2
     - headroom, kick and the latch path
     - 14 units of 10/1 um, lvt pair 20/0.5 um, 32 um tail switch, kick capacitors 5/0.5 um,
       isolation inverters, SR latch and output gate about 190 ps faster
     - ``tail.tail_headroom_mv`` 66.4 / 106.1 / 152.5 mV at ss / tt / ff; *trial* CLK pin to
       DOUT 1.67 to 2.21 ns at ss, 1.36 to 1.87 ns at tt, 1.33 to 1.87 ns at ff; *trial* source
       shift 5.1 / 2.6 / 1.8 mV at ss / tt / ff; reach at ss 20.3 mV with the old units; power
       +140 uW at tt (comparators, clock buffer and trims)
   * - 3
     - kick
     - attempt 2 with kick capacitors of 8/0.5 and 12/0.5 um
     - *trial* source shift 3.9 mV at ss (8/0.5); with 12/0.5 LO within 0.9 mV at ss and tt, but
       HI at 500 mV swing -2.5 mV at ss and +2.5 mV at tt
   * - 4
     - decision time
     - attempt 2 with the pair and the tail doubled (48/1 um, 24 units), schematic
     - *trial* CLK pin to DOUT 1.46 to 1.64 ns at ss, power +250 uW

The delay is set mostly by the integration of about 100 fF on each integrating node (the trim
array and 35 fF of wiring), which takes 0.6 to 0.9 ns even with the tail saturated. The split at
ss on the revision 3 schematic was 155 ps in the clock buffer, 395 ps of integration, 465 ps of
regeneration, isolation and SR latch and 280 ps in the output gate (design review C1). A faster
decision needs lighter integrating nodes, which the MOS-capacitor trim of the reach at ss does not
leave. The clocked capacitors under-cancel the kick, more at the higher taps and at ss, because
their charge follows the input less their threshold while the pair's follows the input less its
source. One size cannot cancel both of HI's taps. A second device with its gate on CLK and its
channel on the input, whose charge moves the other way with the tap, was not tried.

With NC and the units of section 10.3 the landed comparator gives ``offset.source_shift_mv`` 6.89,
8.02 and 6.42 mV at tt, ss and ff. In the CI run at 6db90bb
``slicer.dout_delay_ns`` is 1.42 to 2.19 ns over the corners and swings (2.19 ns at ss, 250 mV),
and ``tail.tail_headroom_mv`` is -101, -78 and -53 mV at ss, tt and ff.

10.5 Trimmed offset at tt after the longer units
------------------------------------------------
With the units of section 10.3 and the calibration units of revision 3 (0.15 and 0.18 um), one of
the ten mismatch samples at tt kept 3.05 mV after trim in the slicer's configuration
(``signoff sim signoff/surslice.toml offset --corner tt --samples 10``, comparator HI at 500 mV
swing), against the 3 mV of ``offset_trimmed``. The steps at tt had grown with the units (largest
4.69 mV against 4.40 mV), and the residuals over the samples lay from -1.1 to +3.05 mV, so the
rounding window sat about 1 mV above its centre. The calibration units were lengthened to move it
down. The same runs and the core-alone testbench (``signoff sim signoff/core.toml core_offset
--corner tt,ss,ff``, ten samples a corner) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Calibration units, HI / LO
     - Slicer configuration, tt, worst of 10
     - Core alone, tt / ss / ff, worst of 10 each
   * - 0.15 / 0.18 um
     - 3.05 mV
     - 1.84 / 1.91 / 2.41 mV
   * - 0.21 / 0.25 um
     - 2.77 mV
     - 2.41 / 1.91 / 2.28 mV
   * - 0.24 / 0.25 um
     - 2.39 mV
     - 2.78 / 2.03 / 2.72 mV

In these three core-alone runs the tails were fed by the bias's own schematic, listed as a cell of
the core's configuration. That configuration holds drawn cells alone, so the sign-off refused the
row ("surslice_bias has no layout yet") in the first CI run of revision 4. The core-alone
testbench now feeds the tail diode with NC's unit current at each corner from the ``startup``
testbench (9.85, 13.34 and 8.28 uA at tt, ss and ff). With it the worst of ten samples is 2.47,
2.03 and 2.47 mV at tt, ss and ff (``signoff sim signoff/core.toml core_offset --corner
tt,ss,ff``).

The circuit keeps 0.24 and 0.25 um, which leaves 0.61 mV of margin at tt in the slicer's
configuration and 0.53 mV (tt and ff) in the core's own. The two configurations
centre differently because the core-alone testbench feeds each input through about 1.1 kohm from a
stiff source and the slicer's through the 200 ohm DIN source and the input switch, and the kick
that reaches the inputs in data mode depends on that source (``offset.source_shift_mv``, section
10.4). No length of the calibration unit centres both, so their margins trade against each other
until the kick is cancelled.

10.6 Operating point of the NC servo
------------------------------------
The first CI run of revision 4 (c00cfd1) took 250 CPU minutes, against 175 at 5dee5a3. Every
operating point of a deck that holds NC fell back to gmin stepping: the offset testbench's deck at
ss needed about 620 Newton iterations for each of its operating points, against about 50 without
NC, and the testbench computes one before each decision (0.6 s of a 1.7 s decision at tt). Raising
``itl1`` to 300 cured tt but not ss, where direct iteration took 765 steps. A ``.nodeset`` inside
the bias subcircuit cut the bias alone to 23 iterations, but it also moved the start-up
testbench's result (1.17 against 2.13 us at ss), whose transient starts from zero with ``uic``, so
it was dropped. The offset testbench's deck, which the calibration and model testbenches reuse,
now carries the guess for the servo's nodes itself (34 iterations at ss, NC within 4 uV of the
value reached by gmin stepping). A whole-slicer transient at tt took the same time with the tails
on NC as on NB (209 s and 213 s of CPU, single runs of the same deck), so the servo costs nothing
once the operating point is found.

11 Revision 5: DOUT retimed
===========================

The four attempts of section 10.4 left the comparators' decision at 1.33 to 2.21 ns after the CLK
pin, against the port table's 1.0 ns, and each cost more power than is left. The decision time is
set by the integration on about 100 fF a node, which the trim needs, so a fifth resizing was not
tried. Revision 5 moves the port timing off the comparators instead. A static transmission-gate
flip-flop in ``surslice_outgate`` takes the output gate's result on the rising edge of CLKL, the
clock buffer's ungated controller branch, and drives DOUT. DOUT then carries the decision of edge
k from a clock-to-output delay after edge k + 1, one symbol later than before. The change was
reviewed before it was built (design review record, section 9).

The flip-flop was first sized on its own with the clock buffer, a 150 fF comparator clock load,
10 fF on CLKL and 20 fF on DOUT. From the CLK pin to DOUT it gave 0.45 ns rising and 0.54 ns
falling at ss (1.62 V, -40 C), 0.30 and 0.35 ns at tt and 0.23 and 0.26 ns at ff. It captured a
gate output that settled 0.15 ns before the CLK pin's edge at ss and up to the edge itself at ff,
and a change 50 ps after the edge did not reach DOUT at ff. In the whole slicer
(``signoff sim signoff/surslice.toml slicer --corner tt --at rate=250e6``, extracted core) the
figures are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing
     - ``dout_delay_ns``
     - ``dout_min_delay_ns``
     - ``decision_delay_ns``
     - ``decision_min_delay_ns``
     - Errors
   * - tt
     - 250 mV
     - 0.349
     - 0.301
     - 1.629
     - 1.165
     - 0
   * - tt
     - 500 mV
     - 0.350
     - 0.301
     - 1.428
     - 1.029
     - 0
   * - ss
     - 250 mV
     - 0.539
     - 0.452
     - 2.007
     - 1.402
     - 0
   * - ss
     - 500 mV
     - 0.539
     - 0.452
     - 1.745
     - 1.276
     - 0

The decision time is now taken at the output gate, which drives the flip-flop alone instead of
20 fF, so it reads about 0.2 ns less than the old DOUT delay (2.01 against 2.19 ns at ss). The
power at tt and 500 mV swing rose from 1.437 to 1.445 mW. The comparators' decision time stays
unmet against the 1.0 ns that revision 4 asked of them, and it still limits 500 Mb/s, where the
precharge reaches the comparators about 1.1 ns after the edge.

In the CI run at c5edff8 DOUT changed 0.232 to 0.539 ns after the CLK pin's edge over the corners
and swings (``dout_delay`` and ``dout_min_delay``), and the output gate 0.949 to 2.010 ns after it
(``decision_hold`` and ``decision_delay``). The shortest change of the gate, at ff with 500 mV
swing, leaves the flip-flop's hold window of about 0.15 ns far behind, and the longest, at ss with
250 mV swing, leaves about 1.9 ns of setup at 250 Mb/s.

At 500 Mb/s and tt (``signoff sim signoff/surslice.toml slicer --corner tt --at rate=500e6``)
the slicer with the flip-flop gives 0 errors at 500 mV swing and 29 at 250 mV, as before, with
DOUT 0.35 ns after the edge. Calibration there leaves comparator LO at code 12 against 1 at
250 Mb/s. The high phase lasts 1 ns, while comparator LO takes 1.4 to 1.6 ns to decide an input
near its trip point, so the search's decisions at zero overdrive are cut short by the precharge.
The stretch row ``errors_500`` is therefore held by the decision time, not by the output timing.

12 Peak detector over the supply range
======================================

12.1 Charge device
------------------
The plan asks for an lvt charge device that gives at least 200 uA at V_SG = 0.8 V at ss and
-40 C and at most 4 nA at V_SG = -0.15 V at ff and 85 C, each with 0.15 to 0.4 V across it. The
``charge_device`` testbench measures the detector's device alone and a sweep of its length at
10 um of width (``signoff sim signoff/surslice.toml charge_device --corner ss`` and ``--corner
ff``). Its figures per micron of width are given below, with the width that the on-current needs
and the off-current at that width.

.. list-table::
   :header-rows: 1

   * - L
     - On at ss
     - Off at ff
     - Width for 200 uA
     - Off at that width
   * - 0.5 um
     - 1.561 uA/um
     - 229.7 pA/um
     - 128 um
     - 29 nA
   * - 1 um
     - 0.570 uA/um
     - 26.8 pA/um
     - 351 um
     - 9.4 nA
   * - 2 um
     - 0.246 uA/um
     - 8.94 pA/um
     - 812 um
     - 7.3 nA
   * - 4 um
     - 0.140 uA/um
     - 5.24 pA/um
     - 1430 um
     - 7.5 nA

No length meets both ends. The ratio of on-current to off-current stops improving near 27,000
from 2 um up, against the 50,000 that the two ends need. Junction and gate leakage are
negligible, and a bulk at VDD (0.15 V of back bias) reaches 4.2 nA only from 920 um of width. The
detector keeps its 60/0.5 um device (94.7 uA at ss, 13.6 nA at ff), with which the step row holds
at every corner, and the stretch rows ``charge_on`` and ``charge_off`` print both ends as missed.

The peak testbench's ``hold_leakage_na`` had the sign of the charge device's current the wrong
way round. ngspice prints a PMOS drain current as positive when it flows from source to drain, so
the figure was never above zero and ``peak_hold_leakage`` passed whatever the leakage. It now takes
the current as printed (0.71 nA into VPK at ff with the old detector, 0.23 nA with the revised
one), and its test holds both signs.

12.2 Rest at ff with 1.62 V
---------------------------
At ff, 85 C and 1.62 V the peak testbench finds no DC point, with VPK 1.149 V on a 1.050 V peak.
The operating points show that the OTA is the main cause, not the leakage. VX must sit about
0.17 V below VDD so that VCH can reach the 1.30 V top with the charge device's drop, and at 85 C
the charge device carries the 16 nA bleed only with its gate 0.13 to 0.15 V above VX. The OTA
output then rests within 0.05 to 0.11 V of VDD, its output mirror device (V_DSAT 0.12 to 0.19 V)
is in triode, and the OTA's offset is 35 to 95 mV. In hold the gate sits at VDD, only about 0.04
V above its level at rest, so whatever drives the gate works in triode at rest. A matched
off-state replica drawing the same leakage from the hold capacitor moved the rest error only from
99 to 86 mV, and the charge device's bulk on VDD found a DC point at 44.7 mV of rest error but
gave 3.16 % after the step at ss.

12.3 Rest error and power at the locked corners
-----------------------------------------------
The attempts on the detector's rest error and power are listed below. Figures are tt / ss / ff
on the schematic from the peak and peak loop testbenches unless marked as operating points (DC).

.. list-table::
   :header-rows: 1

   * - Change
     - Figure
     - Cause
   * - tail 17 to 11 units, I_Q 26 to 21
     - DC rest 1.6 / -0.9 / -5.9 mV; in the testbench step 6.64 / 2.11 / 3.28 %, margin 46.5 /
       48.0 / 40.8 deg
     - the DC points did not carry over to the transient, and the lower tail slows the output
   * - as above, mirror 200/0.5 um
     - margin 22 / 27 / 14 deg
     - the mirror pole falls under the crossover
   * - charge device 185 um with its bulk on VDD and a leakage replica
     - step 4.3 % at ss
     - the OTA slews its output into the larger gate
   * - tail 14, I_Q 19, charge device 80 um, mirror 120/0.5 um
     - step 18 % at tt, unstable
     - mirror pole
   * - tail 16, I_Q 17
     - step 4.3 % at ss
     - one top symbol cannot charge
   * - charge device bulk on VDD, 60 and 84 um
     - 60 um: rest 2.5 / -0.05 / -8.2 mV, step 3.16 % at ss; 84 um: 16.8 mV overshoot at tt
     - weaker device, then too strong
   * - tail 11, I_Q 23, zero resistor 1.6 times longer, a resistor in the mirror diode's drain
       so that its V_SD follows the output device's, output device 1.04 times the diode
     - rest 3.27 / 0.48 / -2.99 mV, offset shift 2.18 / 1.76 / 4.30 mV, mismatch worst 5.46 mV,
       detector 77.5 uA less at tt; step 0.39 / 4.96 / 3.43 %, margin 53.7 / 55.5 / 46.4 deg
     - the rest error is cured, but I_Q is 131 uA at ss and VX leaves the charge device little
       room at 1.30 V, and the OTA's gain at ff leaves VCH 20 mV short
   * - the same mirror resistor at full power (l = 1.3 um)
     - rest 6.9 / 2.3 / 7.5 mV, step 0.63 / 2.21 / 4.08 %
     - the OTA's gain falls at ff with the diode's drain lowered

Every power cut tried broke the step row at ss, where I_Q is smallest and VX has the least room,
so the detector keeps its 17-unit tail and 26-unit I_Q.

12.4 Step at ff with resistors and capacitors high
--------------------------------------------------
At ff transistors with resistors and capacitors high (``signoff sim benches/crossings.toml peak
--corner ff_rc_high``) the peak ends 6.11 % of span from the input peak 100 ns after the step,
with 27 mV of undershoot. The kit's high corner raises res_high_po's sheet resistance by 1.34
times and the MIM capacitance by about 1.25 times over the low corner that ff carries, so R_Z·C_H
grows by about 1.67 times and the constant-gm bias current falls (I_Q 234 uA against 363 uA at
ff). The causes were separated in copies of that run's deck, each putting one factor back to its
value at the low corner with the others held.

.. list-table::
   :header-rows: 1

   * - Factor put back
     - Change in the deck
     - Peak after the step
     - Undershoot
   * - none
     - 
     - 6.11 %
     - 27.4 mV
   * - R_Z
     - zero resistor 1.5 um long instead of 2 um
     - 3.78 %
     - 16.6 mV
   * - C_H
     - hold capacitor 19.7 um square instead of 22 um
     - 2.73 %
     - 11.1 mV
   * - bias current
     - bias resistor 21 um long instead of 28 um
     - 8.49 %
     - 36.3 mV
   * - bias current and VX's drop
     - as above, and the VX replica's resistor 33.7 um instead of 45 um
     - 7.60 %
     - 30.7 mV

The lower bias current is not the cause, since restoring it makes the error larger. The error
follows R_Z·C_H: VPK must settle within the single top symbol after the step, and the settling
time constant grows from about 0.85 to 1.4 ns. A smaller R_Z at every corner costs phase margin
at ff, where ``peak_stability`` has 49.0 degrees against 45, so the crossing is not mended and
``crossing_peak_ff_rc_high`` stays in ``signoff/pending``.

12.5 Rest error of the revised detector
---------------------------------------
VPK rests where the OTA balances with its output at the level that lets the charge device carry
only the bleed. The OTA's gain is about 6, because XM4's output conductance (about 0.1 mS at tt)
is a sixth of the input pair's transconductance, so the balance moves by 100 to 300 mV of input
per volt of output. At rest OUT sits 0.17 to 0.5 V below VDD, and at ff XM4 was in triode there,
which left VPK 18 mV above the input peak.

The step row hid the same effect in the other direction. At the end of the single top symbol of
the step window the OTA output is about 0.6 V lower, XM4 gives more current than XM3, and the
acquisition at ff stopped about 28 mV short. The rest offset and the buffer's input charge
(section 3.2.3, about 20 mV) made up for it. Lowering the rest offset alone therefore breaks the
step row at ff and ss.

The revision makes three changes. The clamp devices are twice as wide (XMK1 16/1, XMK2 32/1), so
VX rests at 1.62 V at ff instead of 1.665 V, and XM4 stays saturated at rest there (V_SD 0.22 V
against V_DSAT 0.18 V). The input pair is 17/0.8 instead of 14/1, with the same gate area, so its
transconductance and the OTA's gain rise and acquisition ends within the symbol. XM4 is 1.114 of
XM3 instead of 1.08, which centres the rest error over the corners. The tail, I_Q and the dump
device are unchanged.

12.6 Figures of the revised detector
------------------------------------
The figures below are single runs of ``signoff sim signoff/surslice.toml BENCH --corner C`` on
the schematic, with ``--samples 8`` for ``detector``. The values of the previous detector are given
in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``peak.rest_error_mv``
     - 3.54 (10.30)
     - 0.88 (3.48)
     - -2.81 (18.00)
   * - ``peak.error_pct``
     - 1.65 (1.52)
     - 1.78 (1.92)
     - 0.31 (1.89)
   * - ``peak.droop_pct``
     - 1.498 (1.549)
     - 1.234 (1.303)
     - 1.885 (1.840)
   * - ``peak.overshoot_mv``
     - 9.09 (9.03)
     - -8.21 (-8.29)
     - 4.62 (-5.23)
   * - ``peak.error_median_pct``
     - 1.20 (1.11)
     - 1.69 (1.77)
     - 0.06 (2.04)
   * - ``peak.vx_v``
     - 1.589 (1.606)
     - 1.483 (1.484)
     - 1.618 (1.665)
   * - ``peak.vx_low_v``
     - 1.285 (1.306)
     - 1.250 (1.247)
     - 1.310 (1.390)
   * - ``peak.hold_leakage_na``
     - 0.006 (0.011)
     - 0.000 (0.000)
     - 0.228 (0.711)
   * - ``peak_loop.phase_margin_deg``
     - 56.06 (56.61)
     - 58.35 (58.63)
     - 48.64 (49.04)
   * - ``peak_loop.phase_margin_bleed_deg``
     - 89.5 (89.7)
     - 89.0 (89.2)
     - 90.1 (90.9)
   * - ``input_range.peak_offset_shift_mv``
     - 2.43 (4.63)
     - 1.52 (2.57)
     - 5.98 (13.53)
   * - ``input_range.peak_headroom_mv``
     - 720 (707)
     - 423 (416)
     - 1003 (971)
   * - ``detector.error_mv``, 8 samples
     - -4.44 to 2.94 (1.33 to 10.34)
     -
     -

At tt with 1.62 V the rest error is 8.57 mV (14.22 mV before), the step 1.76 % and the droop
1.47 %. The clamp draws 7.5 uA more from VDD at tt and 15 uA more at ff.

12.7 Attempts on the rest error
-------------------------------
The attempts are listed below with the rest error and the step error at tt, ss and ff. Attempts
1 and 3 to 7 kept the junction areas of the 14/1 pair and the 75.6 um XM4 on the resized devices.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - OTA gain (XM4 output conductance)
     - mirror length 0.5 and 0.7 um
     - rest 9.8 / 5.7 / 27.4 and 6.2 / 3.3 / 28.9 mV (DC run), margin 24.8 / 34.4 / 13.7 degrees at
       0.7 um; dropped
   * - 2
     - VX overshoot at the end of acquisition
     - 1.8 pF from the dump device's gate to VDD
     - step 0.43 / 1.45 / 3.63 %, the overshoot had been helping the acquisition; dropped
   * - 3
     - OTA gain
     - input pair 28/0.5
     - rest 6.9 / 2.7 / 11.8 mV, step 2.75 / 0.88 / 4.50 %, margin 57.4 / 59.5 / 51.8 degrees
   * - 4
     - XM4 in triode at ff
     - attempt 3 and the clamp twice as wide
     - rest 5.1 / 2.7 / 1.3 mV, step 2.48 / 0.84 / 4.99 %
   * - 5
     - XM4 in triode at ff
     - the clamp twice as wide, pair 14/1
     - rest 7.4 / 3.4 / 0.3 mV, step 1.31 / 1.91 / 2.01 %
   * - 6
     - step at ss, rest at tt
     - attempt 5 with pair 20/0.7 and XM4 1.10 of XM3
     - rest 4.3 / 1.7 / -0.8 mV, step 2.13 / 1.35 / 2.40 %
   * - 7
     - step at tt and ff
     - pair 17/0.8, XM4 1.106 and 1.114 of XM3
     - rest 4.2 / 1.4 / -1.9 and 3.5 / 0.9 / -2.8 mV, step 1.69 / 1.72 / 0.41 and
       1.50 / 1.85 / 0.17 %
   * - 8
     - final, junction areas corrected
     - pair 17/0.8, XM4 1.114 of XM3, clamp twice as wide
     - rest 3.5 / 0.9 / -2.8 mV, step 1.65 / 1.78 / 0.31 %
   * - 9
     - loop margin
     - attempt 8 with pair 16/0.85
     - step 1.40 / 1.96 / 0.59 %, margin 56.0 / 58.4 / 48.2 degrees; dropped
   * - 10
     - rest at tt
     - attempt 8 with the clamp 2.5 times as wide
     - rest -4.8 to -5.2 mV at ff (DC run); dropped

12.8 Design failures of the revision
------------------------------------
The first gain change (attempt 3) completed the acquisition, so the buffer's input charge was no
longer offset by a shortfall and VPK ended 22 mV high at ff. The pair was brought back to 17/0.8,
where the shortfall and the buffer's charge cancel at ff. Attempts 1 and 3 to 7 also kept the old
junction areas on the resized pair and on XM4, which read 0.15 % of span better at tt and 0.5
degrees more margin than the final netlist. The final figures are taken with the areas of the
drawn widths.

The revision leaves the detector at ff with 1.62 V without a DC point (VPK rests at 1.116 V
against 1.149 V before, section 12.2). The step at tt reads 1.65 % against 1.52 %, and a smaller
pair lowers it only at the cost of the step at ss and the margin at ff (attempt 9). The droop at
ff reads 1.885 % against 1.840 %, because the charge device now leaks 0.23 nA into VPK instead of
0.71 nA, which opposed the bleed, and the wider pair couples a little more of DIN's edge. The
phase margin is 0.3 to 0.55 degrees lower at every corner, and ``peak.overshoot_mv`` stays
9.1 mV at tt against the 5 mV stretch row, from the buffer's input charge (section 3.2.3).

12.9 Crossings and a falling swing with the revised detector
-------------------------------------------------------------
The revised detector was run at the crossings where the old one failed, with ``signoff sim
benches/crossings.toml peak peak_loop --corner ff_rc_high,ff_lv`` and ``signoff sim
benches/crossings.toml thresholds --corner ff_lv --samples 0`` (the second step of ``make
crossings``), and the thresholds at the locked corners with ``signoff sim
signoff/surslice.toml thresholds --corner tt,ss`` and ``--corner ff`` (extracted core). The
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Old detector
     - Revised detector
   * - ff_rc_high
     - ``peak.error_pct``
     - 6.11 %
     - 3.69 %
   * - ff_rc_high
     - ``peak.rest_error_mv``
     - 7.1 mV
     - -9.9 mV
   * - ff_rc_high
     - ``peak_loop.phase_margin_deg``
     - 55.8 deg
     - 54.0 deg
   * - ff_lv
     - ``peak.error_pct``
     - no DC point (VPK 1.149 V)
     - no DC point (VPK 1.116 V)
   * - ff_lv
     - ``peak_loop.phase_margin_deg``
     - 53.0 deg
     - 52.3 deg
   * - ff_lv
     - ``thresholds.error_pct``, 250 / 500 mV
     - 10.3 / 5.9 %
     - 5.94 / 4.69 %
   * - tt
     - ``thresholds.error_pct``, 250 / 500 mV
     - 1.57 / 2.19 %
     - 0.94 / 1.57 %
   * - ss
     - ``thresholds.error_pct``, 250 / 500 mV
     - 1.57 / 0.94 %
     - 0.94 / 0.94 %
   * - ff
     - ``thresholds.error_pct``, 250 / 500 mV
     - 0.31 / 0.31 %
     - 3.44 / 0.31 %

The threshold row of the specification still misses at ff with 1.62 V and 250 mV swing (5.94 %
against 5 %, and 5.32 % with the input switches of section 13, section 5), with comparator HI's
threshold high, so the crossing stays in ``signoff/pending`` with the rows at 1.62 V. At ff the revised detector moves comparator HI's threshold to -3.4 % of
span at 250 mV swing, because the old rest offset of +18 mV no longer lifts the held peak.

The ``swing_fall`` testbench (``make fall``) shows the same effect after the swing falls from 500
to 250 mV. Approached from above, VPK settles where a single top symbol just turns the charge
device on, which takes about 5 mV of error at tt and ss and about 18 mV at ff. The taps then
settle 2.2 % of span low at tt and ss and 5.9 % low at ff, so at ff they never come within 5 % of
span in the 40 us record. With the old detector the ff taps recovered in 14.4 us, carried by the
rest offset that the revision removed. The datasheet, section 3.4, states the recovery.

13 Trimmed offset in the top level's wiring
===========================================

13.1 The fault
--------------
The ``offset`` testbench gives each comparator its own DIN source, drives CAL and the codes from
ideal sources and takes every data-mode decision from a full precharge. In the top level both
comparators hang on one DIN node behind the source, the controller's outputs come from logic
cells and the clock runs throughout. The ``slicer_offset`` testbench reads the offset that way:
the top level's own instance lines without the peak detector (VPK from a source through 10 kohm
on a 1 pF MIM capacitor), CLK through a clkbuf_4, the controller in d_cosim with each output on a
buf_1, and DIN from 200 ohm and then from 1 ohm. After the controller's search, each trip point
is placed by a coarse bisection and read on a rising staircase of 0.5 mV steps, three clock
periods a step, and the tap is read at the clock edges of those decisions.

On the circuit before this revision (nominal devices, 250 mV swing, one run of ``signoff sim
signoff/surslice.toml slicer_offset --corner tt,ss,ff --samples 0`` with the testbench of 2a9f154)
the testbench gave the offsets below, in mV, at 200 ohm and 1 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - HI, 200 ohm
     - HI, 1 ohm
     - LO, 200 ohm
     - LO, 1 ohm
     - Codes HI / LO
   * - tt
     - +4.00
     - -0.18
     - +2.61
     - -1.78
     - 17 / 17
   * - ss
     - +2.84
     - -1.33
     - +9.02
     - +6.48
     - 18 / 16
   * - ff
     - +1.87
     - -1.96
     - +0.71
     - -2.95
     - 17 / 17

13.2 Causes
-----------
Each cause below was separated with the others held, on copies of the circuit with the drawn core
of the run above, nominal devices and 250 mV swing (trial runs of the same testbench). The spread
is the offset at 200 ohm less that at 1 ohm, the same comparator and code.

- CAL's driver. The data gate's PMOS had its gate on CAL, whose wire in the core runs beside
  CLKC (15.4 fF). Each clock edge bounced CAL, and the bounce reached INP through that gate but
  not REF, whose replica gates sat on the supplies. With a buf_1 on CAL the bounce partly offset
  the pair's kick. With an ideal source on CAL the spread at tt and code 16 grew from 4.8 to
  7.3 mV (HI, a bisection on the old switch). The switch now drives every gate from its own
  inverters, and the reference gates through devices of the same sizes. With that switch and
  the cancellation of attempt 1 below, the codes came out the same with buf_1 cells and with
  ideal sources on the controller's outputs at tt, ss and ff, and the offsets within 0.6 mV
  (the staircase's step and the comparator's memory).
- The pair's kick through the shared DIN node. With the new gate drivers and only the smallest
  MOS capacitor (0.42/0.5 um) on each input, the spread is 5.3 to 6.5 mV (HI) and 3.6 to
  4.3 mV (LO) over the corners. Calibration holds INP on
  the tap path, whose impedance copies one 200 ohm source, while in data mode both comparators
  kick one DIN node, so the kick meets anything from the source's 0 to twice its 200 ohm.
- The running clock moves a trip point by up to about 0.5 to 0.75 mV with the order of the
  decisions before it, so a bisection and a staircase differ by that much. The testbench reads
  from below.

13.3 Kick cancellation
----------------------
Each comparator's INP gets the pair's charge back at the rising edge from an lvt MOS capacitor
(gate on INP, channel on CLKC), whose charge follows the input less its threshold as the channel
empties, and a MIM capacitor from CLKC, whose charge follows the supply. The trials below placed
both devices on INP and REF of each switch. The MOS capacitor alone nulls the spread at a
different width at each corner (HI from about 3.3 um at ff to about 5.8 um at ss), the MIM
capacitor alone nearly at the same size for HI, and comparator LO sits between the two.

.. list-table::
   :header-rows: 1

   * - Devices on each input, HI / LO
     - Spread HI, tt / ss / ff (mV)
     - Spread LO, tt / ss / ff (mV)
   * - MOS 0.42/0.5 um / same
     - 6.51 / 6.31 / 5.30
     - 4.06 / 3.64 / 4.34
   * - MOS 3/0.5 um / MOS 3/0.5 um
     - 1.67 / 2.56 / 0.36
     - 1.94 / 1.07 / 1.05
   * - MOS 4/0.5 um / MOS 4/0.5 um
     - -0.03 / 0.98 / -0.96
     - 0.83 / 0.53 / -0.19
   * - MOS 6/0.5 um / MOS 5/0.5 um
     - -2.79 / -0.19 / -4.49
     - -0.25 / -1.02 / -1.60
   * - MIM 1.5 x 1.5 um / same
     - -0.44 / -0.63 / -0.35
     - -0.07 / -1.53 / 0.40
   * - MIM 1.8 x 1.8 um / same
     - -3.05 / -3.34 / -3.31
     - -2.16 / -3.60 / -2.06
   * - MOS 0.42 um and MIM 1.38 um / MOS 2 um and MIM 1.0 um, LO unit 0.44 um
     - -0.79 to 0.25, 12 samples
     - -1.25 to 0.62, 12 samples

With the last set on both inputs, four samples a corner kept at most 2.82 mV, but LO's residuals
sat about 0.8 mV above the centre of the rounding. A longer LO unit (0.44 um)
brought them to 2.86 mV at most, and broke the core's own row (3.84 mV at ff sample 4 against
3 mV), because the core alone has no cancellation and its REF still dips with the tap's kick,
which calibration sees on both inputs and data mode on REF alone.

REF therefore keeps its kick. It reaches REF through the tap path in both modes, so calibration
sees it as data mode does, and the mode shift left is the tap's dip, as in the core alone. The
devices sit on INP only, in the switch: HI has an lvt MOS capacitor of 0.42/0.5 um and a MIM
capacitor of 1.38 x 1.38 um (4.6 fF), LO an lvt MOS capacitor of 2/0.5 um and a MIM capacitor
of 1.0 x 1.0 um (2.65 fF). With the old calibration units (0.24 and 0.25 um) four samples a corner
kept 0.80 to 3.16 mV, with HI at ff 3.03 and 3.16 mV below. Both units were shortened to the
shortest nfet_01v8, 0.15 um, which moves every residual up by a smaller share of a step.

The cancellation is sized for both comparators on one DIN node. The offset testbench gives each
comparator a source of its own, where the devices give back more charge than its one pair draws:
its shift between a 1 ohm and a 200 ohm source (``offset.source_shift_mv``) is -0.4 to -3.1 mV
in the CI run at b6d904f, against the 1 mV that the plan's budget gives the kick. That figure
stands in ``signoff/pending`` as ``review_source_kick``.

13.4 Attempts
-------------
The attempts on ``offset_slicer`` are listed below. Each figure is the worst of four fixed-seed
samples at each of tt, ss and ff, 250 mV swing, over both sources (extracted core, schematic
front end), read by the testbench of 2a9f154.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 1
     - CAL's bounce, the kick on INP and REF
     - gate drivers in the switch; MOS and MIM capacitors on INP and REF in the switch
     - 2.82 mV; 2.86 mV with the LO unit at 0.44 um, which broke the core's own row
   * - 2
     - the same, in the drawn core
     - the same devices in the core beside each comparator, drawn and extracted
     - 5.5 mV at tt and the core alone 6.09 mV; the routing coupled CLKC to REF_HI by 15.0 fF
       against 2.1 fF to INP_HI, and a PDK finger capacitor tried for HI's MIM was not matched by
       LVS after the flat extraction
   * - 3
     - the kick on INP alone
     - devices on INP only, in the switch; calibration units 0.24 and 0.25 um
     - 3.16 mV (HI at ff)
   * - 4
     - the centring of the rounding
     - attempt 3 with both calibration units at 0.15 um
     - 2.08 mV (LO at ff, 1 ohm)

A trial that also placed a MIM capacitor from CLKC on each tap, to cancel the tap's dip, raised
the residuals by 0.4 to 1.7 mV on the same samples at every corner, which the calibration units
could not take back, and was not taken.

After attempt 4 the row was cut to three samples a corner and a shorter reading, to hold the CPU
time of a CI run (section 7). Its bisection now starts at 8 mV about the tap and its staircase
1.5 mV below the estimate, and the same nine samples then read at most 2.27 mV in a trial. The
reading moved single offsets by up to 0.9 mV against the longer one, by the comparator's memory.
In the CI run at b6d904f the row reads 2.27 mV (LO, ff, sample 2, 1 ohm), 24 % inside the
limit, and the offsets with 200 ohm and 1 ohm lie 0.10 to 1.35 mV apart. At 500 mV swing one run
on nominal devices (``--samples 0 --at swing=0.5``, not in CI) gave at most 1.81 mV, comparator
HI at ss with 200 ohm, 1.85 mV above its offset with 1 ohm.

13.5 Design failures of the revision
------------------------------------
- The testbench's first cut added VPK after the first line of the top level's port list, so
  every port after it took its neighbour's net and the controller ended at trims of +8 and -9.
  The port now follows the last continuation line, and a test holds it there.
- The first pipe-mode run issued ``tran`` before its stop point, so the whole 2 us ran before the
  first read. The stop point is now set before the run starts.
- The first reading bisected each trip point. The same run with a 13 mV and a 19 mV bracket
  moved a trip point by 1.3 mV, because the comparator remembers its last decisions. The reading
  now ends on a rising staircase.
- The kick blocks of attempt 2 stood at the bottom of the core, so their pins reached the channel
  on stubs of about 60 um, with REF_HI's beside a CLKC stub. Raising the blocks and reordering
  their spines brought the coupling to 2.3 against 0.9 fF, still unequal, and the attempt was
  dropped for the switch.

14 Peak detector in a running stream
====================================

14.1 The fault
--------------
The first ``peak`` testbench started the step from a DC point and placed it where the next 25
symbols hold the fewest top symbols of the pattern, and it read the droop from a DC point after
five top symbols. Both are the kindest cases. A front end wired as the top level wires it and
driven with a running precoded PRBS7 stream showed the step and the droop outside their 2 % of
span.

The testbench now runs five copies of that front end (bias, detector, buffer, ladder, both input
switches with CAL low, 40 fF of comparator gate on each switch output and the top level's wire
loads), each from a DC point at the 250 mV peak and through 100 symbols of the stream at 250 mV.
Four copies step to 500 mV at the starts that the stimulus picks by rule (the most tops in the
25 symbols after the step, the fewest, the latest first top and the longest opening run of
tops), and each is judged from 100 ns to 200 ns after the step. The fifth sees a single top
symbol one symbol after the pattern's longest run of tops, followed by 32 symbols without a top,
and its droop is read at the clock edges. On the circuit as it stood at 5502c86, with the OTA
pair at 17/0.8 (``signoff sim signoff/surslice.toml peak --corner tt,ss,ff``, schematic, and the
same in the CI run at 5502c86), it gave the figures below, in % of span; section 14.5 gives those
of the present circuit, with a second droop copy. The crossings are those of the rows ``peak_step_crossed`` and ``peak_step_crossed_ff``, and
ff with 1.62 V and 85 C finds no DC point, as before (section 12.2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Worst start
     - Overshoot
     - Droop
   * - tt
     - 2.94
     - 253
     - 14.9 mV
     - 1.59
   * - ss
     - 2.26
     - 141
     - 7.5 mV
     - 1.24
   * - ff
     - 1.54
     - 253
     - 10.8 mV
     - 1.96
   * - tt, 1.62 V, -40 C
     - 2.72
     - 253
     - 13.6 mV
     - 1.50
   * - tt, 1.98 V, -40 C
     - 2.08
     - 253
     - 11.0 mV
     - 1.56
   * - tt, 1.62 V, 85 C
     - 3.79
     - 253
     - 19.0 mV
     - 1.56
   * - tt, 1.98 V, 85 C
     - 1.36
     - 253
     - 6.1 mV
     - 1.63
   * - ss, 1.98 V, -40 C
     - 1.22
     - 253
     - 6.4 mV
     - 1.30
   * - ss, 1.62 V, 85 C
     - 3.91
     - 141
     - 9.3 mV
     - 1.32
   * - ss, 1.98 V, 85 C
     - 3.24
     - 141
     - -1.2 mV
     - 1.36
   * - ff, 1.62 V, -40 C
     - 5.42
     - 253
     - 27.7 mV
     - 1.85
   * - ff, 1.98 V, -40 C
     - 2.92
     - 253
     - 16.9 mV
     - 1.92

At the crossings with resistors and capacitors at the other extreme (``signoff sim
benches/crossings.toml peak --corner ss_rc_low,ff_rc_high --samples 0``, schematic) the step reads
2.94 % at ss_rc_low (start 253, 15.4 mV above the peak) and 4.19 % at ff_rc_high (start 141, short
of the peak), where the first testbench read a pass and 3.69 %. With 1.62 V and 85 C ss_rc_low
reads 3.88 %, and ff_rc_high finds no DC point. The droop there is at most 1.81 %.

A scan of every one of the pattern's 254 starts at tt (schematic trial copies without the input
switches)
gave at most 2.97 %, at the starts whose first top comes 13 to 20 symbols after the step, which
the latest-first-top rule reaches. At tt the input switches moved no figure by more than 0.09 %,
and a time step of 50 ps instead of 100 ps none by more than 0.02 %. Over eight contexts of the
single top at ff the droop read 1.37 to 1.97 %, highest where the top follows a run of tops,
which the droop copy's rule picks.

14.2 Causes
-----------
Each cause was separated in trial runs of the same stimulus on schematic copies of the detector
and buffer without the input switches, at starts 0, 8, 31, 36 and 141, one factor changed at a time.

- The buffer's input pair. The 24/4 pair carries the whole tail current while VTOP slews after
  VPK, and half of it once VTOP has caught up, so its source rises by about 60 to 90 mV over
  40 ns after the acquisition and lifts VPK through the pair's gate capacitance. With the buffer
  replaced by an ideal follower, the overshoot at tt fell from 15.3 to 4.1 mV and the step from
  2.51 to 0.92 %. The detector can only charge, so the lift stays until the bleed removes it at
  about 16 mV/us.
- Acquisition at ss. A single top symbol leaves VPK 20 to 25 mV short at ss. The dump device's
  gate follows VX through the device's own gate capacitance, so it keeps 50 of the 147 uA of I_Q
  while VX falls, and VX then gives the charge device little headroom as VCH nears 1.30 V. The
  next tops are about 10 mV above VPK, and the OTA, whose output rests at the rail in hold and
  whose gain is about 6, does not bring the charge device on within a symbol. In the first
  testbench the buffer's lift made up for about 5 mV of this shortfall.
- Droop. With an ideal follower in place of the buffer, VPK falls by about 3 mV within the
  symbol after a top, and by 1.2 mV more while DIN is at the floor rather than the middle. The
  bleed takes 2 to 2.4 mV over the 32 symbols. The buffer's input capacitance holds VPK against
  both, so a smaller buffer pair raises the droop (1.70 to 1.92 % at tt with a 24/1 pair).
  Section 14.5 separates the fall within the symbol by measurement.

14.3 Attempts
-------------
The attempts are listed below with the step's worst over starts 0, 8, 31, 36 and 141 at tt, ss
and ff (trial runs as in section 14.2; attempts 0 and 1 at tt and ff without start 141), except
attempt 6, which ran in the testbench itself.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure
   * - 0
     - none
     - circuit as shipped
     - 2.97 / 2.45 / 1.76 %
   * - 1
     - buffer lift
     - buffer input pair 96/1, the same area in weak inversion (48/2 gave 2.11 % at tt)
     - 1.43 / 3.35 / 1.41 %, buffer margin 75.6 deg at ff; the shortfall at ss is exposed
   * - 2
     - dump device at ss
     - attempt 1 and 0.5 or 1.8 pF from the dump device's gate to VDD
     - 2.00 / 3.12 / 4.57 %; at ff the whole I_Q reaches VCH, its drop on R_Z ends the
       acquisition early, and VPK stops 12 to 16 mV short
   * - 3
     - drop on R_Z
     - attempt 2 with the zero resistor 1.5 um long instead of 2 um
     - 1.75 / 1.93 / 2.09 %, but the peak loop margin at ff is 43.4 deg (45.1 deg at 1.75 um,
       46.7 deg at 2 um with the gate capacitor)
   * - 4
     - charge device headroom at ss
     - attempt 1 with the charge device 80 um wide, and with the VX drop 15 % smaller
     - 3.42 / 2.61 / 2.35 % and 3.58 / 2.09 / 2.01 %, overshoot at tt
   * - 5
     - droop at ff
     - attempt 1 with the bleed at 12 nA (sink 18.7 um long)
     - 1.35 / 3.28 / 1.82 %, droop at ff 2.14 to 1.97 % in the same context
   * - 6
     - all three
     - attempt 5 with the VX drop 15 % smaller (replica resistor 38 um)
     - 1.65 / 2.57 / 1.71 % in the testbench, but VPK rests 7.45 mV above the peak at tt and
       7.76 mV at ff (``peak_rest``, 5 mV), and at ff with 1.62 V and 85 C VPK rests at 1.156 V
       against 1.116 V
   * - 7
     - spread of I_Q over the corners
     - attempt 1 with both of I_Q's unit sinks on NC instead of NB (I_Q drawn as 13 units from
       two sinks; with both sinks on NB this structure gives 1.85 / 3.13 / 2.14 %)
     - 1.72 / 1.83 / 1.24 %, droop at ff 2.00 %, but VX rests at 1.515 V at ff against 1.614 V
       and VPK 23 mV below the peak there; I_Q would rise by about 8 % at tt (NC's 9.85 uA
       against 9.1 uA a unit, not measured in the power testbench), more than the 33 uW that the
       power row has left. The OTA's tail on NC as well gave 2.00 / 2.43 / 7.90 %, and the tail
       alone on NC 1.96 / 3.83 / 7.91 %. With the VX replica's sink on NC too and its resistor
       19 um long, VPK rests +12.7 / +1.8 / +45.1 mV from the peak (step 2.77 / 2.38 / 2.78 %),
       and with 15 dump units and a 50 um resistor +6.8 / +6.2 / -16.4 mV (step 2.11 / 1.56 /
       1.22 %)

Every change that helps the single top at ss makes the detector overshoot at tt or undershoot
at ff, because I_Q spreads from 147 uA at ss to 363 uA at ff and the OTA's low gain leaves the
end of acquisition to the loop's transient. NC, whose current falls from ss to ff (13.34 to
8.28 uA), turns that spread round, and attempt 7 holds the step at all three corners in the
trial. It moves the charge current off the NB reference that the plan gives it, so it needs a
design review, and the VX replica, the rest error and the power must be set again with it. An
OTA output that does not rest at the rail in hold, or more OTA gain, is the other path, and is
also a change to the plan's detector. The NC proposal was reviewed before any build (*surslice
design review record*, section 10). The review found that the VX replica must take an NC unit at
the dump device's density while VA's drop stays on NB, with a wider dump device, and that the
peak loop's margin at ss and the buffer's offset must be checked again. The circuit is unchanged, and the rows
``peak_step``, ``peak_step_crossed`` and ``peak_step_crossed_ff`` stand in ``signoff/pending``.
The OTA pair was later made smaller for the droop (section 14.5), which moved the step figures
as given there. The droop rows are met: at 2767dc7 (``signoff sim``, schematic) the larger of the
two droop copies reads 1.38, 1.07 and 1.78 % of span at tt, ss and ff, and at most 1.73 % at the
crossings (ff with 1.98 V and -40 C).

14.4 Design failures of the testbench
-------------------------------------
- A first droop copy followed the lead-in with 60 symbols of the stream, before VPK had settled
  to its level in the stream, and read 2.17 % at ff. After 100 symbols the same context reads
  1.65 %, and the droop copy now follows the pattern's longest run of tops.
- The rows at the crossings first listed every corner with every supply and temperature. The
  row at ff with 1.62 V and 85 C is ``peak_step_lv``, which finds no DC point, so the crossed
  rows leave it out and ff's crossings at -40 C have rows of their own.
- The droop copy placed its single top one symbol after the pattern's longest run of tops, so
  that VPK would stand at its highest. The middle symbol between them costs VPK about 1.2 mV,
  and the single top gives back only 0.7 mV of it, so the copy started its reading about 0.5 mV
  low and read 1.96 % at ff where 32 symbols straight after the run read 2.17 %. A second droop
  copy now follows the run's last top directly, and the droop figure is the larger of the two
  (section 14.5).

14.5 Droop after a run of tops
------------------------------
**Fault.** With the 32 symbols without a top following the last top of the pattern's longest run
(7 tops) directly, the droop read 2.17 % of span at ff and 2.05 % at ff with 1.98 V and -40 C,
against 2 % (``signoff sim signoff/surslice.toml peak --corner tt,ss,ff``, schematic, on the
circuit with the 17/0.8 OTA pair; 1.70 % at tt, 1.31 % at ss, at most 1.76 % at the other
crossings).

**Causes.** The run copy at ff was traced at every clock edge (trial copies of the testbench,
schematic). VPK stands at its highest at the run's last top and falls 1.95 mV within the next
symbol, as DIN leaves the top; from there it falls by the bleed and moves with DIN's level,
lowest at the floor. The OTA's tail sits 40 mV lower with DIN at the middle than at the top and
62 mV lower with DIN at the floor, because XM2 then carries the whole tail current, and the
output OUT rises 0.19 to 0.23 V towards the rail. Separated one at a time at ff:

- XM2's gate charge on the tail's move. An ideal capacitor of 81 fF driven by the inverse of the
  tail's voltage, added to VCH (XM2's gate), brought the run copy from 2.17 to 0.68 %. This is
  the largest share.
- The bleed. 12 instead of 16 nA (sink 18.7 um long) brought it to 2.00 %, about 0.7 % of span
  for the whole bleed at ff, where it carries 18.7 nA.
- OUT's rise through the charge device's gate-drain capacitance lifts VCH and works against the
  tail. OUT rises 0.54 V at ss, 0.33 V at tt and only 0.19 V at ff, where OUT sits close to the
  rail during a top, which is why the fall within the symbol is 1.22 mV at ss, 1.83 mV at tt and
  1.95 mV at ff. Lowering VX at ff (clamp devices twice and four times as wide, VX 1.565 and
  1.510 V) left the droop at 2.18 % and moved the rest error at ff to -14 and -24 mV.

**Attempts.** Trial copies of the testbench at tt, ss and ff (schematic), giving step / run-copy
droop in % of span:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figure at tt, ss, ff
   * - 1
     - bleed
     - bleed 12 nA (sink 18.7 um long)
     - step 2.93 / 2.21 / 1.32, droop 1.56 / 1.19 / 2.00; rest error at tt 4.94 mV
       (``peak_rest``, 5 mV); a longer sink is outside the model's bins
   * - 2
     - OUT's rise at ff
     - a capacitor from OUT to VCH, 10 and 20 fF
     - with 10 fF droop 0.59 / -0.34 / 1.31, but VPK overshoots 23 / 13 / 21 mV (step 4.65 /
       2.55 / 3.84), because OUT swings about 1 V during an acquisition
   * - 3
     - XM2's gate charge
     - a narrower pair, 12/0.8
     - droop 1.37 / 1.09 / 1.73, but step 1.95 / 2.83 / 3.29, short at start 141 at ss and ff
       with the pair's lower gm
   * - 4
     - XM2's gate charge
     - the pair 14/0.66, the same W/L as 17/0.8 on 0.68 of the area (15/0.7 and 12/0.56 also
       run)
     - step 2.58 / 2.30 / 0.90, droop 1.31 / 1.02 / 1.69, but at ff with resistors and capacitors
       high the step read 4.92 % against 4.19 % (listed in ``signoff/pending``), over a tenth
       worse, so the attempt alone was left out (15/0.7: 4.66 %, ff droop 1.82 %; 12/0.56: ff
       droop 1.50 %)
   * - 5
     - XM2's gate charge, and the end of a single top at ff with R and C high
     - attempt 4 with the zero resistor 1.9 um long instead of 2 um
     - step 2.84 / 2.04 / 1.20, droop 1.31 / 1.02 / 1.69, step at ff with R and C high 4.39 %;
       but at ff with 1.62 V and 85 C the thresholds testbench read 5.94 % of span against the
       5.32 % listed in ``signoff/pending``, one probe step higher, so it was left out (the same
       with 15/0.7, 5.315 % with 16/0.75, whose droop at ff is 1.99 %)
   * - 6
     - as 5, and the taps at ff with 1.62 V and 85 C
     - attempt 5 with the bleed at 1/100 of the NBL diode instead of 1/112 (sink 12.5 um long)
     - step 2.84 / 2.06 / 1.26, droop 1.38 / 1.07 / 1.78, thresholds at ff with 1.62 V and 85 C
       5.315 %; kept

Other trials: a hold capacitor of 1.15 and 1.3 pF (droop at ff 1.94 and 1.75 %, but the step at
ss 3.66 to 6.21 %, short), a wider pair at shorter length, 27/0.5 and 34/0.4 (VPK overshoots 29
and 32 mV at ff), a tail of 13 units instead of 17 (overshoot 27 mV at tt), the bleed at 14 nA
with pairs of 16/0.75 and 15/0.7 (ff droop 1.91 and 1.74 %, step at ff with R and C high 4.48
and 4.70 %), attempt 4 with the zero resistor 1.8 and 1.6 um long (step at tt 3.12 and
3.74 %), and attempt 5 with the bleed sink 11.5 um long (droop at ff 1.86 %, rest error at ff
-4.97 mV).

**Change.** Attempt 6 is kept. At the same W/L the pair keeps the OTA's gm, so the step's worst
starts stay, while the gate charge that XM2 moves with the tail scales with the gate area. At ff
with resistors and capacitors high the worst start's single top ends the acquisition short of
the new peak. There the smaller pair turned the charge device off sooner: VCH, which rose about
7 mV past DIN's top with the 17/0.8 pair, stopped at it, and VPK held about 3 mV lower. The zero
resistor 1.9 um long lets the charge current fall off a little later. At ff with 1.62 V and 85 C,
where the charge device leaks more than the bleed and the detector finds no DC point, the
smaller gate charge also let VPK ride higher in the stream: V75 sat 0.5 mV higher at the end of
calibration (7.53 against 8.06 mV above its ideal value), enough to move comparator HI's
threshold over one probe of the thresholds testbench. The bleed at 1/100 of the NBL diode
(17.3 nA at tt, 20.9 nA at ff) brings it back to 5.315 %, costs about 0.09 % of span of droop at
ff, and moves the rest error by -0.5 mV at tt and -1.2 mV at ff. The pair's offset rises by the
square root of the area ratio, about 1.21 times.

**Figures.** ``signoff sim signoff/surslice.toml peak --corner tt,ss,ff``, schematic, before the
change and at 2767dc7 (run copy / single-top copy for the droop, in % of span):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, before
     - Step, after
     - Droop, before
     - Droop, after
   * - tt
     - 2.94
     - 2.84
     - 1.70 / 1.59
     - 1.38 / 1.27
   * - ss
     - 2.26
     - 2.06
     - 1.31 / 1.24
     - 1.07 / 1.01
   * - ff
     - 1.54
     - 1.26
     - 2.17 / 1.96
     - 1.78 / 1.58
   * - tt, 1.62 V, -40 C
     - 2.72
     - 2.72
     - 1.57 / 1.50
     - 1.31 / 1.25
   * - tt, 1.98 V, -40 C
     - 2.08
     - 2.09
     - 1.65 / 1.56
     - 1.36 / 1.29
   * - tt, 1.62 V, 85 C
     - 3.79
     - 3.67
     - 1.65 / 1.56
     - 1.34 / 1.25
   * - tt, 1.98 V, 85 C
     - 1.36
     - 1.36
     - 1.76 / 1.63
     - 1.39 / 1.26
   * - ss, 1.98 V, -40 C
     - 1.22
     - 1.22
     - 1.36 / 1.30
     - 1.11 / 1.05
   * - ss, 1.62 V, 85 C
     - 3.91
     - 3.67
     - 1.39 / 1.32
     - 1.10 / 1.03
   * - ss, 1.98 V, 85 C
     - 3.24
     - 3.18
     - 1.45 / 1.36
     - 1.11 / 1.03
   * - ff, 1.62 V, -40 C
     - 5.42
     - 5.26
     - 1.95 / 1.85
     - 1.66 / 1.57
   * - ff, 1.98 V, -40 C
     - 2.92
     - 2.94
     - 2.05 / 1.92
     - 1.73 / 1.62

The droop holds below 2 % in both copies at every corner and crossing, with 11 % of margin at ff
(1.78 %), the least. ff with 1.62 V and 85 C still finds no DC point. No step figure worsened by
more than 0.6 %. The rest error reads 3.07, 0.68 and -4.11 mV at tt, ss and ff (``peak_rest``,
5 mV; 18 % of margin at ff). At 2767dc7 (``signoff sim``, schematic) the peak loop's margin at ff
reads 49.3 deg (48.6 before) and at the bleed 89.0 deg at ss, the detector's error with mismatch
at tt -4.91 to 2.78 mV over 8 samples (-4.44 mV worst before, against 9 mV), and the stretch row
``peak_offset_shift`` 6.22 mV at ff (5.98 mV before, missed either way).

At the crossings with resistors and capacitors at the other extreme (``signoff sim
benches/crossings.toml peak --corner ss_rc_low,ff_rc_high`` at 2767dc7, schematic) the step reads
4.36 % at ff_rc_high (4.19 % before, start 141, VPK short) and 2.96 % at ss_rc_low (2.94 %
before), 3.79 % at ss_rc_low with 1.62 V and 85 C (3.88 % before), and the droop at most 1.72 %.
The thresholds testbench at ff with 1.62 V and 85 C (``signoff sim benches/crossings.toml
thresholds --corner ff_lv --samples 0``, extracted core) reads 5.315 % of span at 250 mV swing
and 4.06 % at 500 mV, as before.

The CI run at fc3854c on a clean clone read the whole-circuit rows on this circuit: thresholds
4.69 % of span at ff with 250 mV swing (4.06 % at 9404543), 2.81 % with mismatch, the model's
thresholds 4.69 mV, and the stretch row ``controller_residual`` 3.07 mV (tt, sample 1, against
3 mV), missed, where the run at 9404543 read 2.48 mV. That residual includes the 1.56 mV probe
step, and it was not taken apart further.

15 Trim reach in the top level's wiring (not met)
=================================================

15.1 The fault
--------------
The ``trim_range`` rows are read by the offset testbench, which gives each comparator a DIN source
of its own and takes each decision from a full precharge. There comparator LO at ss with 250 mV
swing reaches 45.6 mV toward code 31. In the top level's wiring the reach is shorter. The
``trim_reach`` testbench (``benches/trim_reach.py``, project row ``trim_reach_slicer``) runs the
top level's own lines without the peak detector: bias, buffer, both input switches with their
kick cancellation, core, clock buffer, output gate and wire loads, VPK from a DC source on a 1 pF
cap_mim_m3_1, CLK at 250 MHz through a kit clkbuf_4, running throughout, DIN from 200 ohm on one
node for both comparators, and CAL and every code bit and its complement from a
sky130_fd_sc_hd__buf_1. Both comparators are held at codes 15, 16, 0 and 31 in turn. At each code
each comparator in turn is probed one symbol at a level: a rising staircase of 2 mV steps from
8 mV below the expected trip, then a rising staircase of 0.25 mV steps from 2 mV below the last
coarse level with decision 0. Each trip is read against the tap at the decisions, and the reach
is the trip's move from zero trim, midway between codes 15 and 16, to code 0 and to code 31.

On the present circuit (``signoff sim signoff/surslice.toml trim_reach`` and the CI run at
5d58e4f, with the same figures; extracted core, schematic front end, nominal devices) the reach is short at ss with 250 mV swing only:

.. list-table::
   :header-rows: 1

   * - Comparator, ss, 250 mV
     - Code 0
     - Code 15
     - Code 16
     - Code 31
     - Toward code 0
     - Toward code 31
   * - LO (mV against V25)
     - +45.51
     - -1.65
     - -5.04
     - -47.78
     - 48.85
     - **44.43**
   * - HI (mV against V75)
     - +48.36
     - -2.74
     - -5.67
     - -49.41
     - 52.56
     - 45.20

At ss with 500 mV swing the smallest reach is 50.93 mV (LO toward code 31), at tt 56.02 and
61.79 mV and at ff 58.15 and 65.65 mV (250 and 500 mV swing).

Comparator HI remembers its decisions at code 31 at ss. In trial readings of the same deck its
trip there read -45.2 to -45.9 mV after a run of decisions 0 that began within a few symbols
of the trip, and -48.9 to -49.4 mV when the fine staircase started 2 mV or more below it, so
HI's 45.20 mV is thin and depends on the reading. LO's reach toward code 31 read 44.40 to
44.78 mV over the same trials. In trial decks with one-symbol probes of the two comparators
alternating on DIN, HI's trip at code 31 moved by up to 4 mV with LO's decision in the symbol
before.

15.2 Causes
-----------
Each factor below was changed on a copy of the circuit with the others held, and read by the same
testbench at ss with 250 mV swing (nominal devices, extracted core).

.. list-table::
   :header-rows: 1

   * - Input switch of comparator LO
     - Zero trim (mV)
     - Toward code 0
     - Toward code 31
   * - As built: lvt MOS capacitor 2/0.5 um, MIM capacitor 1.0 x 1.0 um
     - -3.34
     - 48.85
     - 44.43
   * - Without the MOS and the MIM capacitor (both switches)
     - +7.64
     - 48.35
     - 45.67
   * - MOS capacitor 1/0.5 um, MIM 1.22 x 1.22 um (attempt 1)
     - -3.84
     - 48.84
     - 44.69
   * - MOS capacitor 0.42/0.5 um, MIM 1.34 x 1.34 um (attempt 2)
     - -4.71
     - 49.22
     - 44.32
   * - MOS capacitor 1/0.5 um, MIM 0.71 x 0.71 um, about half the charge (attempt 3)
     - +0.52
     - 48.23
     - 44.80
   * - MOS capacitor 0.7/0.5 um, MIM 0.6 x 0.6 um, about a third (attempt 4)
     - +1.78
     - 48.21
     - 45.06

The cancellation as a whole costs LO 1.24 mV of reach toward code 31, as the cancellation moves
its trip down by about 11 mV toward the floor. The share of the MOS capacitor does not set it:
with the same charge returned, MOS widths of 2, 1 and 0.42 um give 44.43, 44.69 and 44.32 mV,
within the 0.4 mV over which LO's reading moved in the trials of section 15.1, so the loss is not the MOS capacitor's input-level
dependence. The reach follows the returned charge, about 0.1 mV of reach for each millivolt that
the zero trim moves. At 500 mV swing, where V25 lies 62.5 mV higher, LO reaches 50.93 mV with
the same devices, and the tail source of LO already runs in triode at V25 at ss
(``review_tail_headroom``), so the low input level at ss is the cause that the cancellation adds
to.

15.3 Attempts
-------------
.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause addressed
     - Change
     - Figures
   * - 1
     - the MOS capacitor's charge follows the input level
     - LO: MOS 1/0.5 um, MIM 1.22 x 1.22 um (the same charge at zero trim)
     - reach 44.69 mV (LO), not met; left out
   * - 2
     - the same
     - LO: MOS 0.42/0.5 um (HI's), MIM 1.34 x 1.34 um
     - reach 44.32 mV (LO), not met; left out
   * - 3
     - the returned charge lowers LO's trip toward the floor
     - LO: MOS 1/0.5 um, MIM 0.71 x 0.71 um, about half the charge
     - reach 44.80 mV, not met; ``offset_slicer`` at ss 2.68 mV over three samples; left out
   * - 4
     - the same
     - LO: MOS 0.7/0.5 um, MIM 0.6 x 0.6 um, about a third of the charge
     - reach 45.06 mV (0.1 % of margin); ``offset_slicer`` 3.21 mV at ss (HI, sample 2,
       200 ohm, against 3 mV), because LO's larger kick on the shared DIN node moves HI; at ff
       sample 3 the reading found no staircase start; left out

No change of the input switch keeps both rows, so the switch stays as built and the reach stays
in ``signoff/pending`` as ``surslice:spec:trim_reach_slicer`` with 44.43 mV. The change that the
causes point to lies in the core: tail headroom for LO at V25 at ss (design notes section 10.4,
a tail of w = 10 um, l = 1 um units reached 66 mV of headroom in a trial), or a longer trim unit
for LO, which moves ``offset_trimmed`` with the step. Neither was tried in this round, because
each redraws the core and reopens the trimmed offset.

15.4 Design failures of the testbench
-------------------------------------
- The first cut alternated one-symbol probes of the two comparators with a bisection before the
  staircase. HI's trip at code 15 then read above its trip at code 16, because HI's decisions
  before each probe followed the bisection. The trip is now read on rising staircases only, each
  comparator in turn.
- The fine staircase first began 0.5 mV below the last coarse level with decision 0, one or two
  symbols after a decision 1, and HI's trip at code 31 at ss read 3 mV lower when the staircase
  had to start again. It now begins 2 mV below.
- At tt and ff the reach toward code 0 exceeds 60 mV, above the first coarse staircase, and the
  run stopped. A coarse staircase that ends without a decision 1 is now continued from its top.
