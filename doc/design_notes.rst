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
on top of a 32 nA bleed. The bleed sink is w = 0.5 um, l = 14 um (16 nA at tt, 19 nA at ff), which
gives 1.82 %.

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

2 Limits not met
================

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

The circuit keeps the first cut (20 uA limit, lvt charger of w = 5 um, l = 2 um), which gives
37.9 % at tt, 42.9 % at ss and 30.2 % at ff. The row stays in ``signoff/pending``.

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
