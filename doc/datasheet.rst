====================
surslice datasheet
====================

1 Design
========

surslice is a self-calibrating three-level slicer for SKY130. It takes a precoded duobinary stream
at 250 Mb/s, whose low level sits on a 0.8 V floor and whose swing is 250 to 500 mV, and turns it
into binary data at CMOS levels. It sits after the limiting amplifier on the low-rate management
lane of an optical-link chip. After every reset it trims the offsets of its two comparators without
help from outside. Slicing against taps at 25 % and 75 % of a peak-referenced span follows *VLSIs
for the MAC TV System, Part III: A Data and Clock Recovery Circuit* (Moon and Jeong, section II.2,
translated from Korean).

1.1 Block diagram
-----------------

::

                   +--------+ VPK +--------+ VTOP +------------------------------+
   DIN --+-------->| peak   |---->| buffer |----->| ladder      V75   V25  FLOOR |<-- VFLOOR
         |         +--------+     +--------+      +--------------+-----+--------+
         |   +------------+ INP_HI +---------------+ REF <-------+     |
         +-->| cal switch |------->| comparator HI |--Q_HI--+          |
         |   +------------+        +---------------+        +--> output gate --> flip-flop --> DOUT
         |   +------------+ INP_LO +---------------+ REF <-------------+
         +-->| cal switch |------->| comparator LO |--Q_LO--+
             +------------+        +---------------+
   CLK --> clock buffer --> both comparators, controller, flip-flop
   RST_N --> controller --> CAL, trim codes and their complements, DONE   (decisions back in)
   bias (constant gm with start-up) --> OTA tails, steered charge current, bleed
   bias (NC, replica overdrive held at VFLOOR/6) --> comparator tails

1.2 Normal operation
--------------------

The peak detector holds the top level of the stream on a 1 pF capacitor. Its OTA compares DIN
with the held peak and steers one bias-fed current (I_Q) between a PMOS charge device and a dump
device, so the full current charges the hold capacitor as soon as the input rises above the held
peak. A bleed
of about 17 nA at tt lets the held level follow a falling swing. A two-stage Miller buffer copies the
peak onto VTOP, the top of a res_high_po ladder of 80 kohm whose bottom is VFLOOR. The taps V75 and
V25 lie at 75 % and 25 % of the span between the floor and the peak, and each carries 4.68 pF
against the comparators' kickback.

Two StrongARM comparators compare the input with the taps at every rising clock edge. Each has an
SR latch on its output, and the output gate forms Q_HI or not Q_LO, which is 1 whenever the input
lies outside the middle band, where precoded duobinary carries its ones. A flip-flop in the output
gate moves each decision to DOUT at the next rising edge, so DOUT follows the input by one symbol
and changes a fixed clock-to-output delay after the CLK pin, whatever the comparators' decision
time. The comparator tails are clocked current sources fed from their own reference, NC. NC holds
the overdrive of lvt replicas of the input pair at a 1:4 current density to VFLOOR/6, so its current
rises at ss and -40 C (13.3 uA a unit) and falls at ff and 85 C (8.3 uA), and the input pair's
I_D/g_m, and with it the trim step, moves much less over the corners than with the constant-gm
reference.

Each comparator carries a 5-bit capacitor trim on its two integrating nodes. The trim is a swap
array. Every binary group has one half on each node, and its code bit selects which half is on,
so the total capacitance is the same for every code and the steps are nearly equal. After reset
the controller shorts each comparator's input to its own tap and trims the comparator's offset by
a binary search. A calibration unit, the shortest nfet_01v8 capacitor, shifts the trip point by
0.11 to 0.18 of a step while CAL is high. It turns the floor of the search into rounding centred on
the tap's dip, which data mode shows on REF alone.

Each input switch drives its transmission gates from its own inverters, so that the long CAL wire
reaches no gate on INP, and ties the reference path's gates through devices of the same sizes. At
each rising clock edge an lvt MOS capacitor and a MIM capacitor from the comparator clock give
INP back about the charge that the input pair draws from it. The threshold then moves little with
DIN's source impedance or with the other comparator's kick on the shared DIN node, which
calibration does not see. REF keeps its kick, which reaches it through the tap path in
calibration and in data mode alike.

The blocks are listed in the following table with the view in which the testbenches hold them.

=====================  ====================  =====================================================
Block                  Subcircuit            View
=====================  ====================  =====================================================
Bias                   surslice_bias         schematic
Peak detector          surslice_peak         schematic
Buffer                 surslice_buffer       schematic
Input switches         surslice_calswitch    schematic, with gate drivers and kick cancellation
Clock buffer           surslice_clkbuf       schematic
Output gate            surslice_outgate      schematic, with the retiming flip-flop
Core                   surslice_core         drawn, simulated from its extraction in every
                                             testbench that holds the whole core
Controller             surslice_cal          SystemVerilog, in ngspice through d_cosim and
                                             Verilator
Model                  surslice_model        real-number SystemVerilog in Icarus and Verilator,
                                             with the controller inside (section 8)
=====================  ====================  =====================================================

The core holds both comparators with their trim arrays and the ladder with its tap capacitors. The
noise bench and the front-end benches use the comparator or the ladder alone and include their
schematics. Wire loads between the schematic blocks are estimates.

2 Ports
=======

The top level has the ports listed below. The supply range is that of the corners in section 4.1.

============================  =========  ===============  ==================================================
Port                          Direction  Level            Description
============================  =========  ===============  ==================================================
VDD, VSS                      supply     1.62 to 1.98 V   one supply for analog and logic
DIN                           input      0.80 to 1.30 V   duobinary input, source impedance up to 200 ohm
VFLOOR                        input      0.80 V           floor reference, sinks the ladder current
                                                          (at most 10 uA)
CLK                           input      CMOS             symbol clock, the comparators decide on its
                                                          rising edge
RST_N                         input      CMOS             asynchronous reset, calibration starts at its
                                                          release
DOUT                          output     CMOS             sliced data of rising edge k, from the
                                                          clock-to-output delay after edge k + 1 until
                                                          that after edge k + 2 (section 3.3)
DONE                          output     CMOS             calibration finished
TRIM_HI[4:0], TRIM_LO[4:0]    output     CMOS             search code less 16 in two's complement, for
                                                          test
============================  =========  ===============  ==================================================

3 Operation
===========

3.1 Power-up and reset
----------------------

RST_N must be held low for the times in the following table. A shorter reset lets the search run
on unsettled tail currents and taps, and the codes found then are kept until the next reset.

========================================  ========  ==============================================
Condition                                 Minimum   Covers
========================================  ========  ==============================================
RST_N low after VDD is valid              11 us     bias start-up (10 us limit) and the settling
                                                    of the peak and the taps
RST_N low after the stream is at DIN      500 ns    acquisition of the peak from the floor
========================================  ========  ==============================================

The ``powerup`` testbench ramps VDD from zero in 1 us, starts the stream and the clock 500 ns
before RST_N rises, and releases RST_N 11 us after VDD is valid. In the CI run at b6d904f
(extracted core, schematic front end, controller in d_cosim) the codes it found equal those of a
later calibration on the settled circuit at tt, ss and ff. TRIM_HI was 0, -1 and 0 and TRIM_LO 0,
-2 and 0 at tt, ss and ff. That run has no mismatch samples, so these codes trim the core's own
offset only.

3.2 Calibration
---------------

While RST_N is low, CAL is high and both search codes stand at 16 (binary 10000), which is zero
trim with the calibration unit in. The release of RST_N passes a two-stage synchroniser, and the
controller then searches both comparators at once, most significant bit first. The sequence is
given in the following table, counted in rising CLK edges after the release.

============  ==========  ===========================================================================
Edges         State       Action
============  ==========  ===========================================================================
1 to 3        WAIT        the release passes the synchroniser
4             SETTLE      the trial code 10000 stands on both arrays
5 to 24       SEARCH      four edges a bit, from bit 4 to bit 0
24            FINISHED    CAL falls, DONE rises and the controller's clock is gated off
============  ==========  ===========================================================================

Of the four decisions of a bit, the first is dropped, because the latch still holds the decision
taken while the code changed. The bit is cleared when two of the other three say that the trial
code is too high, and the next bit is then set on trial. Calibration thus takes 24 cycles, 96 ns
at 250 Mb/s, at every corner. The controller drives each code bit and its complement straight to
the array, without a decoder.

The figure below shows calibration and the first probe symbols of the ``thresholds`` testbench at
tt with 250 mV swing, from the CI run at 9404543 (extracted core, schematic front end, controller in
d_cosim). RST_N rises at 500 ns, DONE rises 94.6 ns later at the 24th edge, and the probe symbols
then step across each tap.

.. figure:: calibration.png

   Calibration and the first probes, tt, 250 mV swing, CI run at 9404543. Drawn by
   ``python3 doc/plots.py build/signoff/surslice calibration``.

3.3 Data mode
-------------

When CAL falls, each comparator's input switches from its tap to DIN, and the calibration unit is
switched out. The trim applied in data mode is then the search code less 15.5 steps, which is
TRIM + 0.5 steps. The codes stand until RST_N falls again, and no offset drift is tracked.

The testbenches place the rising clock edge in the middle of the settled part of each symbol, 2.5
ns after the start of a 1 ns transition, and drive DIN through 200 ohm. The comparators decide
1.0 to 2.0 ns after the edge of the CLK pin, and the output gate's result is taken by the
retiming flip-flop at the next rising edge. DOUT therefore carries the decision of edge k from a
clock-to-output delay after edge k + 1, 0.23 to 0.54 ns over the corners, until the same delay
after edge k + 2 (section 4.3). The testbenches read DOUT 100 ps before edge k + 2. DOUT is a
logic level from the second rising edge after power-up with the clock running, and it shows the
calibration's decisions until DONE rises.

3.4 A swing that falls
----------------------

The held peak rises at once with the input, but falls only at the bleed's rate of about
17 mV/us. When the swing falls after calibration, the taps stay too high until VPK has decayed,
and the thresholds are off by more than the 5 % of span of the specification's row meanwhile.
The ``swing_fall`` testbench (``make fall``, outside CI) steps a settled 500 mV stream down to
250 mV at a symbol edge and times the taps of the schematic detector, buffer and ladder over
40 us. Its figures from a run of ``make fall`` at 2767dc7 (schematic) are listed below. The recovery is the
time after the fall until both taps stay within 5 % of span of their ideal values. The open time
is the time until V75 stays below the new top level and V25 below the new middle level, before
which some symbols are decided wrongly whatever the offsets. The settled error is the larger tap
error over the last microsecond of the record.

======  ===============  ================  ==================  ====================
Corner  Recovery         Open              Settled error       VTOP at the fall
======  ===============  ================  ==================  ====================
tt      16.7 us          12.1 us           -2.2 % of span      1.308 V
ss      17.4 us          12.5 us           -2.1 % of span      1.302 V
ff      not reached      8.6 us            -6.0 % of span      1.297 V
======  ===============  ================  ==================  ====================

Approached from above, the held peak settles below the input's top, because the OTA must see a
few millivolts of error before a single top symbol turns the charge device on. At ff that error
is about 18 mV, and the taps stay 6.0 % of span low after the fall, outside the 5 % of the
specification's threshold row, which is judged on a stream whose swing does not change. A link
that can lose half its swing must allow about 20 us before the data are used again, and at ff
the thresholds keep this error until the swing rises again. Reset does not discharge the hold
capacitor.

4 Electrical characteristics
============================

4.1 Conditions and views
------------------------

The transistor rows are judged at the corners in the following table, or at tt alone where the
row says so. Rows with samples use fixed-seed mismatch at tt.

======  ========  ======  ===========  ==========  ==========
Corner  Process   VDD     Temperature  Resistors   Capacitors
======  ========  ======  ===========  ==========  ==========
tt      tt        1.80 V  27 C         typical     typical
ss      ss        1.62 V  -40 C        high        high
ff      ff        1.98 V  85 C         low         low
======  ========  ======  ===========  ==========  ==========

The views named in the tables are defined below.

============  ==============================================================================
View          Netlist
============  ==============================================================================
extracted     the core from Magic's extraction of its drawing, every other block on its
              schematic, and the controller in d_cosim where the testbench holds it
core          the extracted core alone (``signoff/core.toml``)
schematic     the block's SPICE subcircuit, without drawn wiring
RTL           the controller in Icarus and Verilator, around the slicer's real-number model
routed        the controller's routed netlist with the PDK's cell models
model         the real-number model in Icarus, with parameters from block runs at the corner
============  ==============================================================================

Every figure in sections 4.2 and 4.3 comes from the CI run at b6d904f on a clean clone, which ran
``signoff run signoff/core.toml`` and ``signoff run signoff/surslice.toml`` after drawing the core
with ``make gds``, except the rows that hold the peak detector or its taps (the peak rows, the
thresholds, the model thresholds, the controller residual, the tap dip, the CLK pin to DOUT and the
earliest output gate change), which come from the CI run at fc3854c. That run gave the same figures
as the run at b6d904f in every other row. The core's configuration ended SIGNOFF PASS and the slicer's SIGNOFF OPEN,
because the step row misses and the project rows at ff with 1.62 V find no DC point, and both
stand in ``signoff/pending``. The sign-off
prints "on the schematic" for every transistor row of ``surslice.toml``, because that
configuration also holds schematic blocks. The netlists of those runs carry the extraction of the
core.

4.2 Rows of the specification
-----------------------------

The rows of the specification are listed in the following table. The figure is the worst over the
corners, swings and samples, and "at" names where it lies.

======================================  ====================  ===========  ==========  ===============  =========  ===========
Parameter                               Row                   Limit        Figure      At               View       Status
======================================  ====================  ===========  ==========  ===============  =========  ===========
Decision errors, 128 symbols, typical   errors_typical        0            0           tt, both swings  extracted  met
Decision errors, 128 symbols            errors                0            0           all corners      extracted  met
Clock cycles, reset release to DONE     cal_cycles            ≤ 40         24          all corners      extracted  met
Supply power, 500 mV swing              power                 ≤ 1.5 mW     1.467 mW    tt               extracted  met
Offset after trim, 10 samples           offset_trimmed        ≤ 3 mV       2.02 mV     tt, sample 6     extracted  met
Offset after trim, core alone           offset_trimmed        ≤ 3 mV       2.22 mV     ff, sample 2     core       met
Offset before trim, 10 samples          offset_untrimmed      printed      12.4 mV     tt, sample 1     extracted  printed
Trim reach on either side               trim_range            ≥ 45 mV      44.4 mV     ss, LO, 250 mV   extracted  not met
Largest trim step                       trim_step             near 4 mV    4.78 mV     ff               extracted  printed
Comparator noise, .noise estimate       comparator_noise      printed      327 uV      ff               schematic  printed
Threshold error                         thresholds            ≤ 5 %        4.69 %      ff, 250 mV       extracted  met
Threshold error, 8 samples, 250 mV      thresholds_mismatch   ≤ 5 %        2.81 %      tt, sample 5     extracted  met
Peak 100 ns after a 250 to 500 mV step  peak_step             ≤ 2 %        2.84 %      tt               schematic  pending
Peak droop over 32 symbols              peak_droop            ≤ 2 %        1.78 %      ff               schematic  met
Buffer phase margin                     buffer_stability      ≥ 45 deg     69.6 deg    ff               schematic  met
Peak loop phase margin                  peak_stability        ≥ 45 deg     49.3 deg    ff               schematic  met
Bias start-up to within 5 %, NB and NC  bias_startup          ≤ 10 us      2.13 us     ss               schematic  met
Model thresholds against transistors    model_thresholds      ≤ 5 mV       4.69 mV     tt, HI           model      met
Controller bench failures               logic_bench           0            0           logic            RTL        met
Controller outputs unknown after reset  logic_reset           0            0           logic            RTL        met
Controller routing and DRC violations   flow_violations       0            0           slow, fast       routed     met
Controller setup slack, 5 % derate      flow_setup            ≥ 0 ns       0.020 ns    slow             routed     met
Controller hold slack, 5 % derate       flow_hold             ≥ 0 ns       0.074 ns    fast             routed     met
Errors at 500 Mb/s (stretch)            errors_500            0            29          tt, 250 mV       extracted  missed
Model errors on PRBS15 (stretch)        model_prbs15          0            0           all corners      model      met
======================================  ====================  ===========  ==========  ===============  =========  ===========

Percentages are of the span. The core-alone row comes from the core's own configuration over 30
samples (ten at each corner), with the tail diode fed by NC's unit current at each corner. The
offset before trim ranges from 3.1 to 12.4 mV over the ten samples, the largest trim step from
4.60 mV at ss to 4.78 mV at ff, and the noise from 213 uV at ss to 327 uV at ff. At 500 Mb/s the
errors at 500 mV swing are 0. The same run printed a supply power of 1.02 mW at ss and 2.16 mW at
ff at 500 mV swing, which the specification does not judge. The controller's standard cells are
not counted in the power, and their clock stops at DONE. Several margins are thin: the power
(2.2 %), the threshold error at ff with 250 mV swing (6 %, one probe step
of 0.625 % from the limit), the model's thresholds (6 %) and the peak detector's loop margin at ff
(9.5 %). The peak rows are read in a running PRBS7 stream, the step from 100 to 200 ns after
it at four starts of the pattern, and the droop over the 32 symbols after a single top and after
the last top of the pattern's longest run of tops, the larger of the two (section 5.1). The droop
keeps 11 % of margin at ff.

The trimmed offset holds in the top level's wiring, but the reach of comparator LO toward code 31
at ss with 250 mV swing fails there (section 10). The reach row is read in the top level's wiring
by the ``trim_reach`` testbench (project row ``trim_reach_slicer``, section 4.3); the offset
testbench, whose comparators have a DIN source each and decide from a full precharge, gives
45.6 mV there. The
window's product, the largest step at ff and the higher tap over the mean step at ss and the lower
tap, is 1.552 against the 1.65 that both rows allow (1.99 to 2.20 with the constant-gm reference).
Its factors are given in section 5.3.

4.3 Project rows
----------------

The project adds the rows in the following table. The first seventeen gate, and the rest are stretch
rows, which gate nothing and are printed as met or missed. The peak rows at the supply and
temperature crossings hold the specification's step and droop at 1.62 and 1.98 V with -40 and
85 C. The rows at ff with 1.62 V and 85 C find no DC point, and they and the crossed step rows
stand in ``signoff/pending`` (section 10).

======================================  =====================  ===========  ==========  =================  =========  ===========
Parameter                               Row                    Limit        Figure      At                 View       Status
======================================  =====================  ===========  ==========  =================  =========  ===========
Codes after the shortest reset          reset_after_powerup    ≤ 1 step     0 steps     all corners        extracted  met
Gate-level bench failures               flow_gate_bench        0            0 of 27     logic              routed     met
Gate-level outputs unknown after reset  flow_gate_reset        0            0           logic              routed     met
NC servo phase margin                   nc_stability           ≥ 45 deg     89.4 deg    ff                 schematic  met
Offset after trim, top level's wiring   offset_slicer          ≤ 3 mV       2.27 mV     ff, sample 2       extracted  met
Trim reach, top level's wiring          trim_reach_slicer      ≥ 45 mV      44.4 mV     ss, LO, 250 mV     extracted  pending
CLK pin to DOUT                         dout_delay             ≤ 1.0 ns     0.539 ns    ss, 500 mV         extracted  met
Earliest output gate change             decision_hold          ≥ 0.3 ns     0.953 ns    ff, 500 mV         extracted  met
VPK at rest against the input peak      peak_rest              ±5 mV        -4.11 mV    ff                 schematic  met
Peak step at ff with 1.62 V             peak_step_lv           ≤ 2 %        none        ff, 1.62 V         schematic  pending
Peak droop at ff with 1.62 V            peak_droop_lv          ≤ 2 %        none        ff, 1.62 V         schematic  pending
VPK at rest at ff with 1.62 V           peak_rest_lv           ±5 mV        none        ff, 1.62 V         schematic  pending
Peak step, tt and ss crossings          peak_step_crossed      ≤ 2 %        3.67 %      tt, 1.62 V, 85 C   schematic  pending
Peak step, ff at -40 C                  peak_step_crossed_ff   ≤ 2 %        5.26 %      ff, 1.62 V, -40 C  schematic  pending
Peak droop after a run of tops          peak_droop_run         ≤ 2 %        1.78 %      ff                 schematic  met
Peak droop, tt and ss crossings         peak_droop_crossed     ≤ 2 %        1.39 %      tt, 1.98 V, 85 C   schematic  met
Peak droop, ff at -40 C                 peak_droop_crossed_ff  ≤ 2 %        1.73 %      ff, 1.98 V, -40 C  schematic  met
Trim reach, HI at V75, 250 mV           trim_range_hi_250      ≥ 45 mV      48.3 mV     ss                 extracted  met
Trim reach, HI at V75, 500 mV           trim_range_hi_500      ≥ 45 mV      62.3 mV     ss                 extracted  met
Trim reach, LO at V25, 250 mV           trim_range_lo_250      ≥ 45 mV      44.4 mV     ss, wiring         extracted  not met
Trim reach, LO at V25, 500 mV           trim_range_lo_500      ≥ 45 mV      51.3 mV     ss                 extracted  met
Largest step, HI at V75, 250 mV         trim_step_hi_250       ≤ 5.2 mV     4.17 mV     tt                 extracted  met
Largest step, HI at V75, 500 mV         trim_step_hi_500       ≤ 5.2 mV     4.68 mV     tt                 extracted  met
Largest step, LO at V25, 250 mV         trim_step_lo_250       ≤ 5.2 mV     4.50 mV     ff                 extracted  met
Largest step, LO at V25, 500 mV         trim_step_lo_500       ≤ 5.2 mV     4.78 mV     ff                 extracted  met
Threshold against the tap after trim    controller_residual    ≤ 3 mV       3.07 mV     tt, sample 1       extracted  missed
Tap dip at the decisions                tap_dip                ≤ 1 mV       7.12 mV     ff, 500 mV         extracted  missed
Shortest CLK pin to DOUT                dout_min_delay         ≥ 0.2 ns     0.232 ns    ff, 500 mV         extracted  met
Comparators' decision time              decision_delay         ≤ 1.0 ns     2.00 ns     ss, 250 mV         extracted  missed
Tail source headroom, LO at V25         tail_headroom          ≥ 50 mV      -101 mV     ss                 schematic  missed
Peak overshoot after the step           peak_overshoot         ≤ 5 mV       14.4 mV     tt                 schematic  missed
Peak loop margin at the bleed           peak_margin_bleed      ≥ 45 deg     89.0 deg    ss                 schematic  met
Peak loop margin at 10 % of I_Q         peak_margin_limit      ≥ 45 deg     49.3 deg    ff                 schematic  met
VX at rest                              peak_vx                ≥ 1.45 V     1.483 V     ss                 schematic  met
Charge device current in hold           peak_hold_leakage      ≤ 4 nA       0.24 nA     ff                 schematic  met
Charge device at V_SG = 0.8 V           charge_on              ≥ 200 uA     94.7 uA     ss                 schematic  missed
Charge device at V_SG = -0.15 V         charge_off             ≤ 4 nA       13.6 nA     ff                 schematic  missed
Peak OTA input headroom                 peak_headroom          ≥ 50 mV      433 mV      ss                 schematic  met
Buffer input headroom                   buffer_headroom        ≥ 50 mV      133 mV      ss                 schematic  met
Peak OTA offset shift, 0.80 to 1.35 V   peak_offset_shift      ≤ 1 mV       6.22 mV     ff                 schematic  missed
Buffer offset shift, 0.80 to 1.35 V     buffer_offset_shift    ≤ 1 mV       0.30 mV     ss                 schematic  met
VTOP less input peak, 8 samples         detector_mismatch      ±9 mV        -4.91 mV    tt, sample 5       schematic  met
======================================  =====================  ===========  ==========  =================  =========  ===========

The offset in the top level's wiring (``offset_slicer``) is read after the controller's own search,
with the clock running, over three fixed-seed samples at each corner at 250 mV swing and with DIN
from 200 ohm and from 1 ohm (section 5.3). The threshold against the tap (``controller_residual``)
includes the 1.56 mV probe step at 250 mV swing and the tap's dip in data mode. The charge device's current in hold flows into the
hold node, at most 0.24 nA at ff, against the 21 nA bleed there. The causes of the missed rows are
recorded in the *surslice design notes*, sections 6, 10.4, 11 and 12. The
tail headroom row reads the comparator alone on its schematic, with the core's wiring estimated.
The trim reach in the top level's wiring (``trim_reach_slicer``) comes from the CI run at 5d58e4f
(extracted core, schematic front end, nominal devices); it reads 50.93 mV at ss with 500 mV swing and at least 56.02 mV at tt and
ff. The stretch row ``trim_range_lo_250`` is printed as met by the sign-off, from the offset
testbench's 45.6 mV; the table gives that comparator's reach in the top level's wiring instead,
which is not met.

4.4 Power by block
------------------

The supply power of each block is listed in the following table. It comes from one run of
``make power`` at 67106b9 (``benches/power.py``, tt, 500 mV swing, 250 Mb/s, data mode with both codes
at 16, averaged over 64 symbols after 500 ns), in which each instance of the top level draws its
supply through its own 0 V source (extracted core, schematic front end). The plan's budget is
given beside it.

======================================  ==========  ==========
Block                                   Power       Plan
======================================  ==========  ==========
Bias, NB and NC references              85 uW       60 uW
Peak detector, OTA and charge current   760 uW      630 uW
Buffer with the ladder current          66 uW       65 uW
Core: comparators, trims, ladder        368 uW      160 uW
Clock buffer                            185 uW      80 uW
Output gate and flip-flop               11 uW
Input switches                          0 uW
Total                                   1473 uW     1000 uW
======================================  ==========  ==========

The total lies within 0.5 % of ``slicer.power_mw`` (1.467 mW), which also holds calibration's
first 500 ns. NC adds 46 uW to the bias. The core's line holds the two StrongARM comparators with
their SR latches, whose tails draw their charge at each decision, and the clock buffer drives
about 150 fF of drawn clock wiring and gates and the kick cancellation on each comparator's
INP, which adds about 11 uW. The input switches draw nothing from the supply in data mode. The
retiming flip-flop adds about 6 uW to the output gate, and the peak detector's wider VX clamp
about 12 uW. The peak detector's steered charge current and OTA tail are the largest line, but
every cut tried broke the step row at ss (*surslice design notes*, section 12.3), and the power
row has 33 uW (2.2 %) left.

5 Curves
========

Every curve in this section is drawn from the CI run at b6d904f by
``python3 doc/plots.py build/signoff/surslice --label "CI run at b6d904f"``, which writes the PNGs
into ``doc/``, except the peak detector's and the threshold probes, which come from the CI run at
9404543 (``python3 doc/plots.py build/signoff/surslice peak acquisition probes calibration --label
"CI run at 9404543"``; the calibration plot of section 3.2 as well). The script takes any folder that holds ``spec/BENCH/CORNER``, so a single run of
``signoff sim`` can be drawn as well. It needs matplotlib.

5.1 Peak detector
-----------------

The figure below shows the ``peak`` testbench at tt, ss and ff on the schematic. Every copy of the
front end in the testbench runs a precoded PRBS7 stream at 250 mV swing for 100 symbols before
its event. The left panel is the droop over the 32 symbols without a top that follow a top
symbol, counted from that symbol's clock edge, for the one of two droop copies whose droop is
larger: a single top one symbol after the pattern's longest run of tops, or the last top of that
run itself. The right panel is VPK against the new input peak
after the swing steps from 250 to 500 mV, for the one of four pattern starts whose error from
100 to 200 ns after the step is largest. The dashed lines are the limits of ``peak_droop`` and
``peak_step``. The step row is judged over the last 100 ns of the right panel, and the droop
row at the clock edges of the left panel.

.. figure:: peak.png

   Peak droop and step, schematic, CI run at 9404543.

5.2 Thresholds
--------------

The figure below shows the decisions of each comparator on the probe symbols of the
``thresholds`` testbench, at every corner and both swings, after the controller's calibration
(extracted core, schematic front end). The probes step through 12.5 % of the span on either side
of each ideal tap in steps of 0.625 %. A filled marker is a decision of 1, and the bar is the
threshold, halfway between the highest 0 and the lowest 1. The dashed lines are the 5 % limit of
``thresholds``.

.. figure:: probes.png

   Decisions against input level around each tap, extracted core, CI run at 9404543.

5.3 Offsets and trim
--------------------

The offset is read in two ways. The ``offset`` testbench, which holds ``offset_trimmed``, gives
each comparator its own DIN source through 200 ohm, drives CAL and the codes from ideal sources,
runs the same binary search as the controller, and takes every decision from a full precharge
after an operating point. The ``slicer_offset`` testbench, which holds ``offset_slicer``, runs the
top level's own lines without the peak detector: both comparators on one DIN node, CLK through a
clkbuf_4, and the controller in d_cosim with each of its outputs on a sky130_fd_sc_hd__buf_1.
After the controller's search the clock keeps running. Each trip point is placed by a coarse
bisection and read on a rising staircase of 0.5 mV steps, DIN held for three clock periods a step
and the third decision read, first with DIN from 200 ohm and then from 1 ohm. The offset is the
staircase level midway between the last decision 0 and the first 1, less the tap's voltage at
the clock edges of those decisions. A comparator remembers its last decisions, so a trip point read
from above or by bisection can differ by up to about 1 mV from one read from below.

The offsets of ``slicer_offset`` in the CI run at b6d904f are given in the following table, the
offset of largest magnitude over three samples for each comparator, source and corner, in mV at
250 mV swing, with the range of the trims that the controller left. The offset with 200 ohm lies
0.10 to 1.35 mV from that with 1 ohm.

==========  ========================  ========================  ========================
Corner      HI, 200 ohm / 1 ohm       LO, 200 ohm / 1 ohm       Trims left, HI / LO
==========  ========================  ========================  ========================
tt          -1.82 / -1.32             +1.75 / -1.57             -2 to 2 / 1 to 2
ss          +1.14 / +1.38             -0.57 / +1.42             -4 to 1 / -1 to 0
ff          -2.26 / -1.11             -1.98 / -2.27             -2 to 2 / 1 to 2
==========  ========================  ========================  ========================

At 500 mV swing one run on nominal devices (``signoff sim signoff/surslice.toml slicer_offset
--corner tt,ss,ff --samples 0 --at swing=0.5`` on the circuit of 67106b9, not in CI) gave at most
1.81 mV, comparator HI at ss with 200 ohm, where its offset is 1.85 mV higher than with 1 ohm.

The figure below shows each comparator's offset at both swings before trim and at the code found
by the bench's binary search, which follows the controller's. It covers the ten mismatch samples at
tt (``offset`` testbench, figures ``offset0_*`` and ``residual_*``, extracted core). The dashed
lines are the 3 mV limit of ``offset_trimmed``, and the label marks the worst residual.

.. figure:: offsets.png

   Offsets before and after trim, ten samples at tt, extracted core, CI run at b6d904f.

The next figure shows the trip-point shift from zero trim at every search code, on nominal devices
at tt, ss and ff (``offset`` testbench, ``offsets.csv``, extracted core). Code 15.5 is zero trim.
The dashed lines are the 45 mV of ``trim_range``, which every curve must reach at both ends.

.. figure:: trim.png

   Trim against search code, extracted core, CI run at b6d904f.

The factors of the trim window are given in the following table, from the same sweeps at ss and
ff (``python3 benches/trim_window.py`` on the two ``offsets.csv`` tables, or ``make window``).

==============================================  =============  =============  ========
Factor                                          HI             LO             Budget
==============================================  =============  =============  ========
Corner spread of the mean step, 250 mV swing    1.187          1.320          1.30
Corner spread of the mean step, 500 mV swing    1.060          1.258          1.30
Tap spread, ss / ff                             1.280 / 1.142  1.132 / 1.078  1.10
Largest over mean step, ss / ff                 1.111 / 1.082  1.174 / 1.108  1.14
Window product                                  1.442          1.552          1.65
==============================================  =============  =============  ========

6 Calibration controller
========================

6.1 Timing
----------

The controller (``rtl/surslice_cal.sv``) is clocked by CLK through the clock buffer and holds its
own clock gate, which stops the clock once DONE is high. Synthesis uses the PDK's ``dlclkp_1`` as
the gate. The timing constraints are listed in the following table.

==================  ==================================  ===============================================
Item                Value                               Reason
==================  ==================================  ===============================================
Clock               4 ns                                symbol rate
Clock uncertainty   0.2 ns setup, 0.05 ns hold
Q_HI, Q_LO          0.6 to 2.3 ns after the edge        comparator decision
Trim outputs        settled 1.0 ns before the next      the array settles ahead of the next decision
                    edge
RST_N               false path                          released through the two-stage synchroniser
Slow corner         ss, 1.60 V, -40 C                   Liberty nearest the ss corner
Fast corner         ff, 1.95 V, 100 C                   Liberty nearest the ff corner
Derate              5 %, early and late
==================  ==================================  ===============================================

The controller reads Q_HI and Q_LO only during calibration. The window of their arrival is taken
from measurements: Q_LO changed up to 2.12 ns after the edge during calibration in the slicer at
ss, and the model testbench's block runs give 0.86 ns from CLK to Q at 50 mV of overdrive at ff.
A decision near its trip point takes longer, and the majority of three decisions, not the timing,
covers it.

6.2 Implementation
------------------

``make flow`` takes the controller through the stock OpenROAD flow on sky130hd and runs the
controller testbench on the routed netlist in Icarus with the PDK's cell models. The results of
the CI run at b6d904f (``flow`` testbench) are listed in the following table.

=======================================  ==============================================
Item                                     Result
=======================================  ==============================================
Standard cells                           140, of which 28 flip-flops and one clock gate
Cell area                                1630 um2, 51 % of a 3178 um2 core
Routing, antenna and DRC violations      0
Worst setup slack                        0.020 ns at the slow corner
Worst hold slack                         0.074 ns at the fast corner
Gate-level bench cases failed            0 of 27
Outputs unknown after reset              0
=======================================  ==============================================

The worst setup path ends at a trim output, whose register is clocked 1.0 ns late through the clock
gate and two levels of clock buffers, and the worst hold path runs from Q_LO to a vote register. The flow's own LVS is not run, because KLayout stops on the
PDK's CDL as installed with a pin count mismatch.

7 Drawn core
============

The core is drawn by one Magic script (``layout/surslice_core.tcl``) from the PDK's device
generators. The picture below is rendered from the GDS of the CI run at b6d904f by
``$PYTHON_EXE doc/layout_plot.py build/layout/surslice_core.gds doc/surslice_core.png``.

.. figure:: surslice_core.png

   The drawn core, CI run at b6d904f.

From left to right the core holds the HI trim array, comparator HI, the decoupling of the tail bias
(the core's NB pin, fed from NC), the ladder, the tap capacitors, comparator LO and the LO trim
array. The input pairs are common-centroid (ABBA between dummies), the DINP and DREF halves of each
trim group mirror each other in rows of their own, the ladder's eight half-segments are
interleaved between dummy ends, and every device sits in its own guard ring. Both calibration
units are the shortest nfet_01v8 (0.42/0.15 um). The checks of the core's own configuration in the
CI run at b6d904f are listed in the following table.

=======================================  ==============================================================
Check                                    Result
=======================================  ==============================================================
Size                                     323.5 x 78.1 um, 25,255 um2
DRC                                      clean with the PDK's KLayout deck and Magic's full rules
LVS (netgen)                             165 devices and 83 nets match uniquely
Extraction                               1472 fF of wiring capacitance, no wire resistance
Planted fault ``trim_dummy_strap``       caught by LVS
Offset after trim, core alone            2.22 mV worst over 30 samples (``offset_trimmed``)
Verdict                                  SIGNOFF PASS core
=======================================  ==============================================================

Density and antenna rules were not run on the core.

8 Real-number model
===================

``model/surslice_model.sv`` models the slicer in real-number SystemVerilog, with the RTL controller
inside. The detector follows the input top at a limited charge rate, settles to it with a first
time constant, and droops below it. VPK is offset from the top by a figure that is linear in the
swing, and the buffer adds its own offset. The taps are the ladder's design ratios of VTOP above
VFLOOR, each with a first-order time constant and a mean kick from the clocked comparators. Each
comparator's trip point against its tap falls by one step per search code, rises by the
calibration unit while CAL is high, and in calibration sees its own tap plus the tap path shift
in place of DIN. A decision lands after a delay that grows with the logarithm of the overdrive,
and a decision not made before CLK falls is lost. DOUT takes Q_HI or not Q_LO at the next rising
edge of CLK, as the flip-flop of the output gate does.

The ``model`` testbench measures every parameter from block runs at the corner it is given, on
the same cells as the slicer's testbenches. It then runs the thresholds testbench's deck on those
cells at 250 mV swing and the model on the same probe stream, and reads both sets of probes in
the same way. The parameters and the runs that give them are listed in the *surslice design
notes*, section 9. The model holds the ladder's design ratios, so a ladder drawn wrong shows in
``threshold_error_mv``. The planted fault ``ladder_short_segment`` (the first half of the top
segment ending on V75) gives measured ratios of 0.857 and 0.286 and 25 mV there, in the CI run at
b6d904f.

The figures of the model testbench in the CI run at fc3854c are listed in the following table. The
transistor thresholds come from the extracted core with the schematic detector and buffer. CI
measures them at tt alone, where the specification compares the model with them. The ss and ff
comparisons come from one run of ``signoff sim signoff/surslice.toml model --corner ss,ff
--samples 0 --at compare=1`` on the circuit of 67106b9 (what ``make model CORNER=ss`` runs).

======  ===============  ===============  ===============  ===============  ===========  =====  ==============
Corner  Transistors HI   Model HI         Transistors LO   Model LO         Error        Codes  PRBS15 errors
======  ===============  ===============  ===============  ===============  ===========  =====  ==============
tt      985.16 mV        980.48 mV        863.28 mV        858.60 mV        4.69 mV      17/17  0 and 0
ss      985.16 mV        985.16 mV        863.28 mV        860.16 mV        3.11 mV      15/15  0 and 0
ff      975.79 mV        971.10 mV        860.16 mV        858.60 mV        4.69 mV      17/16  0 and 0
======  ===============  ===============  ===============  ===============  ===========  =====  ==============

The thresholds are at 250 mV swing, where the ideal taps lie at 987.5 mV and 862.5 mV. The error
is the larger of the two comparators. The codes are the model's search codes, which equal those
of the block runs' own search. The PRBS15 errors are counted over 32767 symbols after calibration
at 250 and at 500 mV of swing. The model reads low or equal at every corner, by 4.69 mV at tt
(6 % of margin to the 5 mV of the row) and at ff. The model takes each comparator's residual
from the offset testbench's blocks, whose comparators have a DIN source each and are
over-cancelled there (section 10, ``review_source_kick``), and the held peak's offset from its
own runs, which sits lower than the slicer's for a cause not found (*surslice design notes*,
section 9). How much of the model's error each of the two causes gives is not separated. Both
the model and the transistors put comparator HI's threshold 11.7 to 16.4 mV below its ideal tap
at ff, where the revised peak detector holds the peak low on a stream (section 3.4).

``make model CORNER=ss`` runs the same testbench at one corner, compares it with the transistors
there and prints every parameter.

9 Swing-by-rate map
===================

The figure below shows the decision errors over 128 symbols after calibration of the whole slicer
on transistors at tt (extracted core, schematic front end, controller in d_cosim, no mismatch),
from 150 to 600 mV of swing and from 125 to 750 Mb/s. It was made by ``make sweep`` at f1fa4d0,
whose circuit is that of 5dee5a3 (revision 3, comparator tails on NB), and its figures are in
``doc/sweep_tt.csv``. The map was not made again for revision 4. At 125 and 250 Mb/s
no swing gives an error, calibration ends 24 cycles after the release with codes of 2 (HI) and
1 (LO), and the supply power is 1.04 to 1.12 mW at 125 Mb/s and 1.29 to 1.39 mW at 250 Mb/s. At
500 Mb/s the slicer makes no error from 400 mV up and 29 errors at 150 and 250 mV, where
calibration leaves the LO code at 15 and 8 against 1 or 2 elsewhere. No point at 750 Mb/s gives an
error count. DOUT either stays high (150 and 250 mV) or is still switching 100 ps before the next
edge, because the delay from the clock edge to DOUT is 1.42 to 1.84 ns over the map, longer than
the 1.33 ns symbol.

.. figure:: sweep_tt.png

   Decision errors by swing and rate, tt, whole slicer on transistors, ``make sweep`` at f1fa4d0.
   Drawn by ``python3 doc/sweep.py``.

10 Open items
=============

Every item in ``signoff/pending`` is listed below with its best figure. At the three locked
corners every row of the specification is met except the peak after the step, which misses at
tt and ss in a running stream, and the trim reach, which comparator LO misses at ss with 250 mV
swing in the top level's wiring. At ff transistors with 1.62 V and 85 C, a crossing that the
specification's conditions allow, the peak detector finds no DC point and the threshold row
misses. The crossed-corner figures come from single runs named in the *surslice
design notes*, sections 5, 12, 14 and 15. The peak rows' figures come from the CI run at fc3854c, and
the other figures from the CI run at b6d904f unless the design notes name another run.

================================  ==================================  ============================================
Item                              Best figure                         Reason
================================  ==================================  ============================================
peak_step_lv, peak_droop_lv,      no DC point, VPK rests at 1.116 V   the charge device carries the bleed only
peak_rest_lv (project rows, ff    against a 1.050 V peak              with its gate about 0.13 V above VX, which
at 1.62 V)                                                            sits 0.17 V below VDD, so the OTA's output
                                                                      mirror rests in triode
peak_step (specification row)     2.84 % of span at tt, 2.06 % at     the buffer's input pair lifts VPK by 10 to
                                  ss, from 100 to 200 ns after the    15 mV after acquisition, and at ss a single
                                  step                                top leaves VPK about 20 mV short
peak_step_crossed,                3.67 % (tt, 1.62 V, 85 C), 5.26 %   the causes of peak_step
peak_step_crossed_ff (project     (ff, 1.62 V, -40 C)
rows)
crossing_thresholds_ff_lv         5.32 % of span at 250 mV swing      the same rest at ff with 1.62 V
                                  against 5 %
crossing_peak_ff_rc_high          4.36 % of span after the step       R_Z C_H is 1.67 times its value at ff
                                  against 2 %
crossing_peak_ss_rc_low           2.96 % of span after the step       the buffer's input pair, as in peak_step
review_decision_time              2.00 ns at ss against the           the tail runs in triode at V25 and the
                                  1.0 ns asked of the comparators;    integration of about 100 fF a node takes
                                  1.46 ns in the best trial           0.6 to 0.9 ns; DOUT itself meets 1.0 ns
trim_reach_slicer (project row;   44.43 mV toward code 31, LO, ss,    the kick cancellation moves LO's trip about
trim_range in the top level's     250 mV swing, against 45 mV; HI     11 mV toward the floor, where LO's tail
wiring)                           45.20 mV, thin; four attempts on    runs in triode; less cancellation breaks
                                  the input switch reached 45.06 mV   offset_slicer (3.21 mV)
                                  at most
review_source_kick                -0.4 to -3.1 mV against 1 mV with   the cancellation on INP is sized for both
                                  one comparator a source; 0.10 to    comparators on one DIN node, so one
                                  1.35 mV on one DIN node (250 mV)    comparator alone on a source is
                                                                      over-cancelled
review_tail_headroom              -101 mV at ss against 50 mV; 66 mV  the tail source of w = 2 um, l = 1 um units
                                  in a trial                          has 156 mV of V_DSAT at ss
review_trim_factors               corner spread 1.320 (LO, 250 mV)    the product meets 1.65, but LO's spread
                                  against 1.30; tap spread 1.280      at its lower tap and HI's growth with its
                                  (HI, ss) against 1.10; largest      tap are not fully explained
                                  over mean step 1.174 (LO, ss)
                                  against 1.14
review_peak_hold                  94.7 uA at ss and 13.6 nA at ff     no length of lvt charge device meets both
                                  against 200 uA and 4 nA             ends of the plan's sweep
ci_cpu_time                       263 CPU minutes at 5d58e4f, 190.5   the whole-circuit testbenches on the
                                  at fc3854c, against 180; 193        extracted core, the peak testbench at
                                  before the peak testbench's         the crossings and the trim_reach
                                  crossings                           testbench
================================  ==================================  ============================================

The stretch rows printed as missed are listed in section 4.3. The attempts on the open comparator
items are recorded in the *surslice design notes*, section 10, those on the peak detector in
sections 12 and 14, and the review findings behind the items in the *surslice design review record*,
sections 6, 8 and 9.
