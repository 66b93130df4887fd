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
     - ``peak.error_pct`` at every corner and crossing, worst of four starts in a running PRBS7
       stream from 100 to 200 ns. Not met, 2.58 % at tt (design notes section 14); pending.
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
       charge device's current in hold (``peak.hold_leakage_na``) and the droop, after a single
       top and straight after the longest run of tops (design notes section 14.5), at ff and at the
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

6 Findings on revision 3
========================

Revision 3 of the plan widened the comparator for the loads of the drawn core: input pair
8/0.5 um, tail 200 uA, wider regeneration, precharge and isolation devices, and a doubled clock
buffer. One fresh reading of the specification and the revised plan was made, with schematic
runs in ngspice at one thread: supply current per block at tt (250 Mb/s, 500 mV swing, data
mode, both codes at 16, 400 ns), DIN ramp trip points of comparator LO at tt with 250 mV swing
(calibration path, data path through 200 ohm and through 1 ohm, and the calibration and 1 ohm
cases again with a 4/0.5 um pair on a 100 uA tail), trim reach of comparator LO at codes 0 and 31
at ss and ff, CLK to DOUT delay at tt and ss, and the noise bench at tt, ss and ff. The drawn
core, the controller, mismatch samples, the crossed corners and 500 Mb/s were not run, so drawn
wiring is missing from every figure below. Each trip point is resolved to the ramp's step per
cycle (0.8 mV for the data and calibration runs, 1.4 mV at ss and 2.9 mV at ff for the reach
runs).

The six findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The port table promises DOUT valid 1 ns after the CLK rising edge. At ss (1.62 V, -40 C)
       the delay from the CLK pin to DOUT at 50 % is 1.29 ns for a rising DOUT and 1.01 ns for a
       falling one with 50 mV of overdrive, and 1.40 ns with 2 mV. At tt it is 0.81 to 0.96 ns
       with 50 mV and 1.03 ns with 2 mV. At ss the 1.29 ns splits into 155 ps of clock buffer,
       395 ps until the first integrating node reaches VDD/2, 465 ps of regeneration, isolation
       and SR latch, and 280 ps in the output gate. No bench sees this, because Q is read 0.65 ns
       after the clock falls, which is 2.65 ns after the rising edge.
     - high
     - Size the output gate's series pull-down and the SR latch so that the drawn core meets
       1 ns at ss with the smallest data-mode overdrive, and move every bench's read point to
       1.0 ns after the rising edge so that the port timing is what is judged.
     - New figure slicer.dout_delay_ns, CLK pin to DOUT at 50 %, every corner, limit 1.0 ns.
       The offset and thresholds benches read Q at 1.0 ns after the rising edge.
   * - C2
     - The kick of the 8/0.5 um pair on DIN depends on the source impedance, which the
       specification allows up to 200 ohm, and calibration never sees it. Comparator LO at tt,
       250 mV swing and code 16 trips at -1.6 mV against V25 through the calibration path,
       -0.2 mV with DIN through 200 ohm and -5.0 mV with DIN through 1 ohm. The same run with the
       4/0.5 um pair on 100 uA gives -1.6 mV through the calibration path and -2.8 mV through
       1 ohm, so revision 3 takes the shift from 1.2 to 3.4 mV. Over the legal source range the threshold moves by 4.8 mV against the
       1.0 mV kickback line of the threshold budget. At V25 the budget total becomes
       6.6 - 1.0 + 3.4 = 9.0 mV. If the HI comparator shifts alike (not run), V75 becomes
       11.1 - 1.0 + 3.4 = 13.5 mV, above 12.5 mV (5 % of a 250 mV span).
     - high
     - Cancel the gate charge of each input device, for example with a cross-coupled half-size
       dummy pair whose drains sit on the opposite integrating node, until the threshold shift
       between a 0 ohm and a 200 ohm source fits the 1.0 mV line at every corner.
     - thresholds.error_pct run with DIN through 200 ohm and through 0 ohm at every corner, and a
       new figure thresholds.source_shift_mv (limit 1.0 mV) for the difference.
   * - C3
     - The calibration unit (0.42 of a step) is centred on a 0.3 to 0.5 mV shift between
       calibration and data mode. With the 8/0.5 um pair the shift at the bench's 200 ohm source
       is +1.4 mV (-0.2 against -1.6 mV, tt, comparator LO, 250 mV). At ff, with a step of
       4.9 mV (see C4), the data-mode residual reaches half a step plus the 1.0 mV of excess shift,
       about 3.5 mV against the 3 mV row.
     - medium
     - Recentre the calibration unit's length (lcal) on the shift measured with the revision 3
       pair on the drawn core, after the fix of C2, and state the shift in the plan.
     - thresholds.null_shift_mv at every corner with 8 samples, held to 3 mV, beside
       offset.residual_mv.
   * - C4
     - The trim window does not close once noise is counted. The mean step of comparator LO at
       V25 (250 mV swing) is 76.0 mV / 31 = 2.45 mV at ss and 129.3 mV / 31 = 4.17 mV at ff, a
       ratio of 1.70 against the 1.6 of section 5. A unit long enough for 45 mV of reach at ss
       (step 2.9 mV) gives a mean step of 4.93 mV at ff, which leaves 5 % for the largest step
       under 5.2 mV. The .noise estimate of the comparator is 328 uV rms at ff, so half a step plus
       3 sigma of noise is 2.47 + 0.98 = 3.45 mV against the 3 mV that section 5 allots to half a step,
       noise and hysteresis. With noise at 3 sigma the ff step must stay below 2 x (3 - 0.98) =
       4.04 mV, which needs a spread of 1.39 at most.
     - medium
     - Count noise at 3 sigma in the trim budget, and take a majority of five decisions on the last
       two bits (28 cycles, inside 40) so that noise moves the final code less. Choose the unit
       on the drawn core at both taps and both swings, not at one tap.
     - offset.trim_range_mv at ss and offset.trim_step_mv at ff on the drawn core, and
       cal.residual_mv at ff with a seeded input noise source (trrandom) sized from
       noise.comparator_uv.
   * - C5
     - The tap kick at the decision exceeds its budget. At tt with 500 mV swing, V25 carries a
       3.1 mV square wave at the clock rate and sits 1.4 mV above its cycle mean at the rising
       edge, against the 1.0 mV kickback line and the 1 mV tap dip stretch row.
     - medium
     - The charge cancellation of C2 also lowers this kick. Otherwise the tap capacitance must
       grow from 4.68 pF to about 6.6 pF (x 1.4) for 1.0 mV, which lengthens the tap time
       constant by the same factor.
     - thresholds.tap_dip_mv at both swings and every corner.
   * - C6
     - The power budget understates revision 3, although the row holds. Measured per block at
       tt (schematic core): comparators with latches 177 uW against 160 uW, clock buffer
       105 uW against 80 uW, peak detector 750 uW against 630 uW, total 1144 uW against the
       budget's 1000 uW. The clock line assumes 100 fF switched while the block table gives
       150 fF drawn, which alone is 150 fF x (1.8 V)^2 x 250 MHz = 122 uW.
     - low
     - Restate section 5 from these figures and keep 356 uW below 1.5 mW for the drawn wiring
       of the core and the clock net.
     - slicer.power_mw at tt with the extracted core.

The cases in the following table were checked and hold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Figures
   * - Power row at tt
     - 1144 uW measured on the schematic core, below 1.5 mW with 356 uW to spare.
   * - Bias legs
     - The reference draws 21.9 uA (39 uW against 60 uW). The comparator tails are 40 of the
       62 NB-fed units and draw their current from VDD, not from the reference.
   * - NB under the doubled tails
     - NB steps by 15.3 mV at each rising edge and recovers within about 1.5 ns. Its cycle mean
       rises by 3.0 mV (0.7835 against 0.7805 V at tt).
   * - Input capacitance on DIN
     - With 8.3 fF/um^2 (3.45e-11 F/m over 4.15 nm of oxide), the wire and gates on DIN come to
       30 fF + 2 x 33 fF of 8/0.5 um gate + 116 fF of 14/1 um peak OTA gate = 212 fF, so
       42 ps with 200 ohm against 1 ns transitions. The switches' junctions were not computed
       but would need about 4.8 pF to reach 1 ns.
   * - Tap RC
     - 15 kohm x 4.68 pF = 70 ns. The 33 fF of the new gate adds under 1 %.
   * - Calibration switch settling
     - Even with 200 fF on INP, (1 kohm + 200 ohm) x 200 fF = 0.24 ns, so ten time constants fit
       in the 4 ns cycle that the controller skips after a code change.
   * - Comparator noise
     - 293 uV at tt, 248 uV at ss, 328 uV at ff (.noise estimate), against 415 uV at tt with
       the 4/0.5 um pair. The wider pair lowers the noise (its effect on the trim window is C4).
   * - Decision within the clock's high phase
     - At ss the slowest DOUT edge comes 1.40 ns after the rising edge, inside the 2 ns high
       phase and before the benches' read point at 2.65 ns.

7 Status of the findings on revision 3
======================================

After the reading, the tail was raised to 300 uA, the trim units were lengthened, the
calibration units shortened and the precharge devices doubled (design notes, sections 4.1 and 4.2,
attempt 11). These changes were made after the reading and were not read again. The state of each finding is given in the
following table. An item whose test is not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Id
     - State
     - Test or run in this repository
   * - C1
     - Fixed for the port in revision 5 (section 9), where a flip-flop retimes DOUT. The
       comparators' decision itself still takes up to about 2 ns at ss.
     - project row ``dout_delay`` (``slicer.dout_delay_ns``, 1.0 ns, every corner); the decision
       time is pending (``review_decision_time``)
   * - C2
     - Partly fixed in the input switches: capacitors from CLKC return the pair's charge to INP,
       and every switch gate has its own inverter. The source shift is 0.10 to 1.35 mV on the
       shared DIN node and -0.4 to -3.1 mV on a lone source.
     - project row ``offset_slicer`` (DIN from 200 and 1 ohm, three samples at each of tt, ss
       and ff); the shift is pending (``review_source_kick``)
   * - C3
     - Confirmed on the drawn core, where the data-mode residual sat 1 to 1.7 mV below the centre
       at every corner. The calibration units were shortened to about a sixth of a step.
     - ``offset_trimmed`` in both configurations, every corner in ``signoff/core.toml``
   * - C4
     - Confirmed: the step spreads 1.71 times from ss to ff at one tap on the drawn core, so
       ``trim_range`` and ``offset_trimmed`` cannot both hold (design notes, section 4.1). The
       calibration testbench now runs the controller on the transistors with a seeded Gaussian
       source of 0.31 mV rms (the noise estimate at ff) in series with each comparator input, a
       fresh value each clock period. In a single run at ff (nominal devices,
       ``signoff sim signoff/surslice.toml cal --corner ff``) the codes were those of the run
       without noise and the residual was 1.00 mV. The search keeps its majority of three,
       because that run gave no reason to lengthen it. Noise is not counted in a trim budget at
       3 sigma, and no mismatch sample was run with the noise source.
     - ``offset.trim_range_mv`` and ``offset.trim_step_mv``; ``cal.residual_mv`` with the
       noise source (``make cal``, outside CI)
   * - C5
     - Not fixed. The tap dip is printed by the stretch row ``tap_dip``, which is missed.
     - ``thresholds.tap_dip_mv`` at every corner
   * - C6
     - The power row holds on the extracted core. The plan's budget lines are not restated.
     - ``slicer.power_mw`` at tt

8 Findings on revision 4
========================

Revision 4 of the plan gives the comparator tails their own reference NC, takes the tail's
headroom from the tail, cancels the input kick, and holds the peak over the supply range. Its
reading worked the trim window, the NC ratio, the headroom at V25, the charge device at 1.62 V,
the power and the CI time through with the measured figures of revision 3. The five findings and
the test or run that covers each in this repository are listed in the following table. An item
whose test is not met or not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R13
     - With the corner spread at 1.35, the tap spread at 1.10 and the measured largest over mean
       step of 1.14, the window's product is 1.69 against 1.65, so the trimmed offset at ff
       reaches about 3.05 mV.
     - high
     - The three factors and their product are defined once in the plan, with the corner spread
       at one tap held to 1.30 and the array factor at its measured 1.14.
     - The offset testbench prints the tap spread, the largest over mean step and the mean steps
       at every corner, and ``make window`` (``benches/trim_window.py``) the corner spread and
       the product from the ss and ff sweeps. The product is 1.555 on the drawn core with NC
       (met). The corner spread of LO at 250 mV swing (1.315) and HI's tap spread at ss (1.298)
       miss their shares: pending (``review_trim_factors``).
   * - R14
     - A mix with the constant-gm current or a V_GS/R source cannot give NC the ss-to-ff ratio of
       about 1.4 that the step needs.
     - high
     - NC holds the overdrive of lvt replicas at a 1:4 density with the wide side's source at
       VFLOOR/6, without an absolute resistor.
     - ``startup.nc_ua`` at every corner: 13.34 / 9.85 / 8.28 uA at ss / tt / ff, a ratio of
       1.61 (met). ``startup.settle_us`` covers NC's start-up leg, and the project row
       ``nc_stability`` (``nc_loop.phase_margin_deg``, 89 degrees) its servo.
   * - R15
     - Taking the tail's headroom from the pair halves I_D/g_m and doubles the kick. The kick is
       common mode, so a cross-coupled dummy pair does not cancel it.
     - medium
     - Headroom from the tail (wide, longer source, low-resistance switch), clocked dummy MOS
       capacitors on the inputs, units re-derived from the new pair.
     - ``tail.tail_headroom_mv`` (stretch row ``tail_headroom``), ``slicer.decision_delay_ns``
       (stretch row ``decision_delay``), ``offset.source_shift_mv``, ``thresholds.tap_dip_mv`` and
       ``offset_trimmed``. Not met: the attempts of design notes section 10.4 were not merged.
       Pending (``review_tail_headroom``, ``review_decision_time``, ``review_source_kick``).
   * - R16
     - A higher-threshold or series charge device cannot charge at 1.62 V, and VPK rests 18 mV
       above the peak at ff from the OTA's systematic offset.
     - high
     - An lvt charge device sized from a sweep of both ends, or a matched off-state replica, and
       the OTA's offset fixed.
     - ``charge_device.on_ua`` at ss and ``charge_device.off_na`` at ff (stretch rows
       ``charge_on`` and ``charge_off``): no length meets both ends (design notes section 12.1).
       ``peak.hold_leakage_na`` at every corner, ``peak.rest_error_mv`` at every corner (stretch
       row ``peak_rest``), and the project rows ``peak_step_lv``, ``peak_droop_lv`` and
       ``peak_rest_lv`` at ff with 1.62 V, which find no DC point. Pending
       (``review_peak_hold`` and the three rows).
   * - R17
     - The power budget still totals 1000 uW while 1.37 mW is measured, and CI used 175 of its
       180 CPU minutes.
     - medium
     - The power table is restated per block from a run, and each testbench's CPU time is
       recorded.
     - ``make power`` (``benches/power.py``) gives the power of each block at tt, restated in
       the datasheet; ``slicer.power_mw`` at tt; the CPU time of one whole ``.ci/run`` and of
       each testbench in design notes section 7.
   * - R15.1
     - The kick cancellation moves LO's trip toward the floor at ss and costs 1.24 mV of trim reach
       in the top level's wiring.
     - medium
     - Not fixed: less cancellation breaks ``offset_slicer``.
     - Project row ``trim_reach_slicer``; pending.

9 Findings on revision 5
========================

Revision 5 of the plan retimes DOUT. The output gate's result is taken by a static
transmission-gate flip-flop on the rising edge of the clock buffer's ungated controller branch
(CLKL), so DOUT carries the decision of edge k from a clock-to-output delay after edge k + 1. The
comparators, controller, trim and detector are those of revision 4. The change was reviewed
against the specification and the changed plan alone, with a flip-flop of the same kind sized in
scratch decks at tt, ss, ff and ff at 1.62 V (CLK pin to DOUT 571 to 674 ps at ss into 20 fF,
capture up to about 150 ps after the CLK pin edge, no disturbance from about 200 ps after it). The
six findings and the test that covers each in this repository are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Timed from edge k + 1, the delay to DOUT passes at about 0.67 ns at ss while the
       comparators still take up to 2.19 ns to decide, so no figure would watch their speed and
       the row of revision 4 would be met by moving its reference.
     - medium
     - The comparators' decision time stays a figure of its own, timed from the CLK pin to the
       output gate ahead of the flip-flop, and is printed against 1.0 ns with its attempts. DOUT's
       port timing is a separate row.
     - ``slicer.decision_delay_ns`` (stretch row ``decision_delay``, 1.0 ns) and
       ``slicer.dout_delay_ns`` (project row ``dout_delay``, 1.0 ns), every corner, both swings.
       The decision time stands in ``signoff/pending`` (``review_decision_time``).
   * - V2
     - A flip-flop on the wrong clock phase captures decision k on the falling edge, so DOUT read
       before edge k + 2 still counts zero errors, and a delay timed to "the change that carries
       decision k" reads negative.
     - medium
     - The error count holds DOUT against symbol k before edge k + 2 with a lag fixed at one and
       never searched. Every DOUT change is timed from the latest rising CLK edge before it.
     - ``tests/test_slicer_post.py``: lag 0 and lag 2 count errors, a change 0.4 ns after the
       falling edge reads 2.4 ns, a change before the first edge and a DOUT that never changes
       fail. ``tests/test_model.py`` and ``tests/test_model_bench.py`` hold the model to the
       same lag.
   * - V3
     - DOUT changes about 0.28 ns after edge k + 2 at ff, so it is not valid for a whole cycle
       from 1.0 ns after edge k + 1.
     - low
     - The port table gives DOUT valid from 1.0 ns after a rising edge until the shortest
       delay after the next, and that delay is printed.
     - ``slicer.dout_min_delay_ns`` (stretch row ``dout_min_delay``, at least 0.2 ns).
   * - V4
     - The flip-flop has no reset. With the clock held low the operating point can leave it
       between the rails, and DOUT shows calibration decisions until DONE rises.
     - low
     - None, accepted. The clock runs during reset in every use, so DOUT is a logic level from
       the second rising edge. DOUT is defined as valid from the second rising edge after DONE,
       and the port table says so.
     - ``slicer.errors`` counts from the second edge after DONE with DOUT required at a logic
       level at every read.
   * - V5
     - The flip-flop cannot help at 500 Mb/s. At tt and 250 mV swing the slowest decisions run
       into the precharge, which reaches the comparators about 1.1 ns after the CLK pin edge.
     - low
     - None in this revision. The 500 Mb/s stretch row keeps its cause, the comparators'
       decision time.
     - ``errors_500`` (stretch row, extracted core at tt) and ``slicer.decision_delay_ns``.
   * - V6
     - If the flip-flop's clock were taken after the controller's clock gate, DOUT would freeze
       on the last calibration bit.
     - low
     - The flip-flop is clocked from CLKL, which the controller gates inside its own logic.
     - ``slicer.errors`` at every corner and both swings.

The review found no fault in the flip-flop's setup at 250 Mb/s (at least 2.1 ns of slack), its
setup at 500 Mb/s at tt (about 0.39 ns), the hold against the comparators' earliest decision, the
clock-to-output delay at ss, the added CLKL load (5 to 7 ps), metastability at 250 Mb/s, glitches
on the gate's output and the power (about 13 uW at tt). It did not check the earliest change of
the output gate at ff with a large overdrive, which ``decision_hold`` now measures, nor the
resistor and capacitor corners.

10 Findings on a proposal for the detector's charge current
===========================================================

The step row misses in a running stream (*surslice design notes*, section 14), and the trial
that came closest takes I_Q's unit from NC instead of NB, whose spreads run the other way, with
the buffer's input pair at 96/1 um and the VX replica left on NB. That proposal was reviewed
against the specification and the plan alone, with scratch decks of the kit's devices (a 20/1 um
source unit, the dump device, a steering cell fitted to the trial's VX shift, and the buffer pair
with 150 mismatch samples at tt). NB and NC themselves were not simulated, the 85 C points scale
them by the mobility's temperature law, and both loop margins are estimates. The proposal is
not built, and the tests below are to be built with it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - With the replica on NB, VX follows the NC/NB ratio. At ff, 85 C and 1.62 V it falls from
       1.475 to 1.416 V in hold, which leaves 19 to 26 mV across the charge device at a 1.30 V
       top and halves the charge current. At ss it rises to 1.523 V and squeezes the I_Q source
       (214 against 320 uA).
     - high
     - The replica takes an NC unit at the dump's current density, VA's drop stays on NB, and the
       dump device is widened into weak inversion. In the cell VX then holds 1.475 V and 174 to
       185 uA reach the top, and the hold leakage at ff returns to 4.2 nA.
     - ``peak.vx_v`` and ``peak.vx_low_v`` held to 1.45 to 1.50 V at every corner and at the
       1.62 V crossings, with I_Q and the hold leakage printed.
   * - W2
     - The weakest charge current moves to the hot 1.62 V crossings, 108 uA at ss and 85 C (197
       uA before), where R_Z·C_H is 1.32 times nominal.
     - high
     - The fix of W1.
     - ``peak_step_crossed`` and a rest row at ss and tt with 1.62 V and 85 C.
   * - W3
     - The 96/1 pair raises the buffer's offset from 0.79 to 0.97 mV (sigma) and its
       transconductance by 29 to 37 %, which costs an estimated 7 to 9 degrees, and still leaves
       7 to 9 mV of lift.
     - medium
     - The buffer's offset budget is set again, and the Miller capacitor scaled to about 0.7 pF.
     - ``buffer_loop`` at ss, and ``thresholds_mismatch`` at 250 mV.
   * - W4
     - At ss the charge current at the top about doubles while the OTA's mirror pole stays,
       so the peak loop's margin may fall to 30 to 40 degrees (estimate).
     - medium
     - The charge current is capped near 150 uA, or the OTA's second pole raised.
     - ``peak_loop.phase_margin_deg`` at full I_Q at ss and at ss, 85 C and 1.62 V.
   * - W5
     - At ss about 266 uA flow while charging but 195 to 215 uA reach C_H, because the charge
       device tops out near V_SG = 0.8 V and the dump takes the rest.
     - low
     - The charge current is printed rather than the unit count.
     - The charge device's current while charging, printed by the peak testbench.
   * - W6
     - The trial's figures come from trial decks without the input switches, so margins of a few
       tenths of a percent do not carry over.
     - low
     - The proposal is judged on ``peak.error_pct`` of the peak testbench at every corner and
       crossing.
     - ``peak_step``, ``peak_step_crossed`` and ``peak_step_crossed_ff``.

The review found no fault in NC's loading (about 17 fF of gate, microvolts of disturbance from a
0.3 V step on VX) or in the power at tt (236 against 237 uA). It notes that I_Q will follow any
later retuning of NC.
