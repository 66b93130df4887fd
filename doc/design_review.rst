=============================
surslice design review record
=============================

1 Scope
=======

The plan of the slicer was broken by working concrete cases through it before any circuit was
drawn: headroom, range, stability and start-up at the worst corner, the controller's sequences, the
budgets and the CPU time of the longest run. Faults were kept only where a failing case could be
shown. The plan was then changed, and no limit of the specification was eased. A second reading of
the plan and the specification added the cases of section 3. Each entry names the test or run that
covers it in this repository. A cell marked *pending* names a run that is not built yet, and the
same item stands in ``signoff/pending``.

2 Findings on the first plan
============================

The table below lists the seven findings in the order of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The controller counted in two's complement while the array took sign and magnitude, so a
       comparator that needs minus 5 steps of trim ended at minus 15, about 40 mV off with the
       wrong sign.
     - high
     - The search runs on offset-binary order and the controller decodes the code to sign and
       magnitude (minus 16 is taken as minus 15), so the applied trim rises with the search code.
     - ``tests/cal`` (offsets of plus and minus 5 and 15 steps, and beyond full scale, each ending
       within half a step or on the end code); ``offset.residual_mv`` prints residuals of both
       signs.
   * - R2
     - A binary search ends on the largest code below the trip point, so the residual spreads
       over 0 to 1 step, up to 4 mV against the 3 mV row.
     - high
     - A half unit on the input-side node, switched in while CAL is high, shifts the comparator by
       minus half a step during the search, which turns the floor into rounding.
     - ``tests/cal`` (offsets 0.3, 0.5 and 0.9 step above a code, both signs); ``offset`` bench
       runs the same search on the transistors with the half unit.
   * - R3
     - With a bare clocked tail the trim step scales with the tap voltage less the threshold,
       about 2:1 over the corners, so the reach falls short of 45 mV at ss and the step grows to
       about 5.8 mV at ff.
     - high
     - The tail is a clocked switch in series with a current source fed from the bias, so the input
       pair's I_D/g_m follows the bias and temperature. The unit is sized per comparator for at
       least 3.1 mV at ss at its lowest tap and at most 5.5 mV at tt.
     - ``offset`` bench at every corner prints the step and reach of each comparator at both of
       its tap voltages (``step_hi_250_mv`` and the like), with stretch rows for each.
   * - R4
     - The peak loop had about 5 degrees of phase margin while charging, so the held peak
       overshot by 13 to 50 mV, which the one-sided charger cannot remove.
     - high
     - The charger current is limited to 20 uA by a device fed from the bias, a zero resistor sits
       between charger and hold capacitor with the OTA sensing the charger side, the OTA output is
       clamped near the charger's turn-on, and the OTA tail is 40 uA.
     - ``peak_loop.phase_margin_bleed_deg`` and ``phase_margin_limit_deg`` at every corner;
       ``peak.overshoot_mv`` beside ``peak.error_pct``.
   * - R5
     - A regular-VT PMOS mirror puts the diode-side drain of the peak OTA and of the buffer's
       first stage near 0.35 V, so an NMOS input at 1.30 V leaves saturation at ss and the held
       peak runs away.
     - high
     - Every PMOS of the peak OTA, the charger and the buffer is an lvt device.
     - ``input_range`` bench (input swept from 0.80 to 1.35 V) prints the smallest V_DS less
       V_DSAT of the input devices and the offset change; stretch rows hold 50 mV and 1 mV at
       every corner.
   * - R6
     - Kickback moves the thresholds in data mode but not during calibration, because both inputs
       share the tap then, and the input-side dip differs between the calibration gate and the
       data path.
     - high
     - At least 4 pF on each tap, REF through an always-on replica of the input gate, gates of at
       most 1 kohm, the bias-set tail, and the 200 ohm DIN source impedance in every bench.
     - ``thresholds`` bench prints the tap dip in data mode (``tap_dip_mv``) and the threshold
       against the tap voltage at the end of calibration (``null_shift_mv``).
   * - R7
     - The threshold budget left out the peak OTA's output swing from mirror balance to charger
       cut-off and its random offset, so the V75 entry reached 5.2 to 6.7 % of the span.
     - medium
     - The budget is kept in millivolts at 250 mV swing, the OTA gain is at least 150, and the
       peak OTA and the buffer are held to 2 mV (3 sigma) each.
     - ``detector`` bench with fixed-seed mismatch (VTOP less the input peak, 8 samples);
       ``thresholds_mismatch`` row.

3 Cases from the second reading
===============================

The cases below were found by reading the plan, not by simulation. Each was checked by the shortest
run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - No row checks that the real controller trims the real comparators. A decision polarity
       that differs between logic and circuit drives the search to an end code, yet the slicer
       can still make no error at 250 mV swing because the whole-circuit comparators have no
       offset of their own.
     - high
     - See section 4.
     - See section 4.
   * - S2
     - With the one-sided capacitor trim the step shrinks as the code grows, so a unit large
       enough for 45 mV of reach at ss gives a first step of about 7 mV at ff, and a residual of
       about 3.6 mV.
     - high
     - See section 4.
     - See section 4.
   * - S3
     - Nothing stops RST_N from being released before the bias and the peak have settled. The
       search then runs on wrong tail currents and taps, DONE rises, the clock is gated, and the
       wrong codes stay.
     - medium
     - A minimum reset time after the supply is valid and after the stream starts is stated in
       the datasheet's port table.
     - See section 4.

4 Status of the second-reading cases
====================================

S1 held for the plan. The offset row's bench runs the search in Python on the comparators, so it
cannot see a slip in the controller, and the whole-circuit benches ran without mismatch. The
``cal`` bench now runs the controller in d_cosim on the offset bench's own netlist with
fixed-seed mismatch, then measures each comparator's offset at code zero and at the code the
controller left. Over ten samples at tt (``signoff sim signoff/surslice.toml cal --samples 10``,
schematic) the controller took offsets of -12.2 to +15.9 mV down to at most 2.51 mV, and the
stretch row ``cal_residual`` holds that figure to 3 mV. The ``thresholds`` bench also runs the
controller on the whole circuit with mismatch. Its threshold against the tap voltage at the end of
calibration (``controller_residual``) reached 3.92 mV in one of eight samples, which includes the
1.25 mV probe step and the tap dip in data mode, so that stretch row is printed as missed. A reversed
decision sense is planted in the controller (``tests/faults/decision_sense.patch``) and fails the
controller bench. It has not been run on the whole circuit.

S2 held. The one-sided array sized for 45 mV of reach at ss gave a largest step of 7.7 mV at ff
and left three of ten samples above 3 mV there. Revision 2 of the plan replaced it by the swap
array (section 5), whose steps are within about 15 % of each other.

S3 held for the plan, which gave no reset time. The port table of the datasheet now asks for
RST_N low for at least 11 us after VDD is valid and at least 500 ns after the stream is present.
The ``powerup`` bench ramps VDD from zero, starts the stream and the clock 500 ns before RST_N
rises 11 us after VDD is valid, and compares the codes with those of a later calibration on the
settled circuit. The project row ``reset_after_powerup`` holds them within one step at every
corner.

5 Findings on revision 2
========================

Revision 2 of the plan replaced the peak detector's charge path by a steered current and the
one-sided trim by a swap array. One fresh reading of the specification and the revised plan, by
hand calculation against the first cut's measured figures, gave the five findings below. The plan
was changed for each, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The step window holds one top symbol, about 3.5 ns of positive error. The OTA output must
       swing about 1 V from VDD to a full gate drive, and on a node of 120 to 150 fF at 60 uA that
       alone takes about 2 ns, so acquisition runs past the symbol at ss.
     - high
     - The acquisition budget is taken at ss on the real node: a small OTA output node slewing at
       about 2 V/ns, I_Q/C_H about 0.2 V/ns, settling to 6 mV.
     - ``peak.error_pct`` at every corner with the fewest-tops window; the OTA output and VPK of
       the ss run are plotted in the design notes.
   * - R9
     - No fixed gate voltage places VX between 1.45 and 1.50 V over the corners, because the dump
       device's gate-source voltage spreads from 0.38 to 0.75 V.
     - high
     - VX is regulated by a replica of the dump device.
     - ``peak.vx_v`` at every corner and at the crossed corners (``make crossings``); stretch row
       ``peak_vx``. VX follows VDD less a fixed drop (1.48 to 1.67 V), see the design notes,
       section 3.1.
   * - R10
     - At ff, 85 C and 1.62 V the charge device is reverse-biased by only about 0.17 V, so a wide
       device leaks more than the bleed.
     - high
     - The charge device's length holds its hold leakage below a quarter of the bleed there,
       measured on the device.
     - VPK at rest against the input peak (``peak.rest_error_mv``, stretch row ``peak_rest``), the
       charge device's current in hold (``peak.hold_leakage_na``) and the droop at ff and at the
       ff 1.62 V crossing, where the peak bench finds no DC point (listed in the design notes).
   * - R11
     - With a smaller hold capacitor the loop's best margin, atan sqrt(r) less atan 1/sqrt(r),
       falls to 39 to 46 degrees before the other poles take their share.
     - high
     - C_H is at least 15 times the rest of the charge-device node, and I_Q scales with C_H.
     - ``peak_loop`` margins at every corner, taken at the bleed, 5 % and 10 % of the steered
       current. Above 10 % the OTA's gain collapses as its output swings, so the 30 % and full
       current points are not measured (design notes, section 3.1).
   * - R12
     - With an exact half-step calibration unit the data-mode residual is half a step plus the
       0.3 to 0.5 mV shift of the tap path between modes, 3.1 mV at a 5.2 mV step.
     - medium
     - The calibration unit stays about 0.42 of a step.
     - ``offset_trimmed`` in both configurations, and the controller's own residual on the
       transistors (``cal.residual_mv``) at every corner.
