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
