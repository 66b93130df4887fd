# surslice

surslice is a self-calibrating three-level slicer for SKY130. It turns a 250 Mb/s precoded
duobinary stream, whose low level sits on a 0.8 V floor and whose swing is 250 to 500 mV, into
binary data, and trims the offsets of its two comparators after reset. It sits after the limiting
amplifier on the low-rate management lane of an optical-link chip.

## 1 Design

The top level of the stream is held by a peak detector and buffered onto a resistor ladder, whose
taps V75 and V25 lie at 75 % and 25 % of the span between the floor and the peak. Two StrongARM
comparators compare the input with the taps at every rising clock edge, and the output is 1 whenever
the input lies outside the middle band (DOUT = Q_HI or not Q_LO). After reset, a controller shorts
each comparator's input to its own tap and trims the comparator's offset by a binary search on a
5-bit capacitor trim. The scheme of peak-referenced slicing with taps at 25 % and 75 % follows
*VLSIs for the MAC TV System, Part III: A Data and Clock Recovery Circuit* (Moon and Jeong, section
II.2, translated from Korean).

```
                 +--------+ VPK +--------+ VTOP +------------------------------+
 DIN --+-------->| peak   |---->| buffer |----->| ladder      V75   V25  FLOOR |<-- VFLOOR
       |         +--------+     +--------+      +--------------+-----+--------+
       |   +------------+ INP_HI +---------------+ REF <-------+     |
       +-->| cal switch |------->| comparator HI |--Q_HI--+          |
       |   +------------+        +---------------+        +--> output gate --> DOUT
       |   +------------+ INP_LO +---------------+ REF <-------------+
       +-->| cal switch |------->| comparator LO |--Q_LO--+
           +------------+        +---------------+
 CLK --> clock buffer --> both comparators, controller
 RST_N --> controller --> CAL, trim codes and their complements, DONE   (decisions back in)
 bias (constant gm with start-up) --> OTA tail, steered charge current, comparator tails, bleed
```

The peak detector steers one bias-fed current between a PMOS charge device, driven by its OTA,
and a dump device, so the full current charges the hold capacitor as soon as the input rises above
the held peak. Each comparator's trim is a swap array: every binary group has one half on each
integrating node, and its code bit selects which half is on, so the total capacitance is the same
for every code and the steps are nearly equal. The controller drives the code bits and their
complements directly (the complements are made in the controller, on standard cells), and a
calibration unit of about a sixth of a step, switched in while CAL is high, turns the search's
floor into rounding centred on the tap's kick in data mode.

The blocks are hand-written SPICE subcircuits in `spice/`. `surslice_core` holds both comparators
with their trim arrays and the ladder with its tap capacitors. It is drawn by one Magic script,
`layout/surslice_core.tcl`, from the PDK's device generators, and every bench that holds the
whole core simulates its extraction. The noise bench and the front-end benches, which use the
comparator or the ladder alone, include their schematics. The controller is synthesisable SystemVerilog in `rtl/` and runs in
ngspice through d_cosim and Verilator.

![Drawn core](doc/surslice_core.png)

The core measures about 323 x 78 um (25,228 um2 by the sign-off's count). From left to right it holds
the HI trim array, comparator HI, the NB decoupling, the ladder, the tap capacitors, comparator LO
and the LO trim array. The input pairs are common-centroid (ABBA between dummies), the DINP and
DREF halves of each trim group mirror each other in rows of their own, the ladder's eight
half-segments are interleaved between dummy ends, and every device sits in its own guard ring.

## 2 Results

### 2.1 Rows of the specification

The table below gives the state of every row. The figures come from one `.ci/run` on a clean
clone (`signoff run signoff/surslice.toml` and `signoff run signoff/core.toml`), with the core
drawn by `make gds` and simulated from its extraction in every bench that holds it. The peak
detector, buffer, bias, switches, clock buffer and output gate are schematics with estimated wire
loads. The sign-off prints "on the schematic" for every row of `surslice.toml`, because that
configuration also holds schematic blocks; the runs' netlists carry Magic's extraction of the
core. There is no model yet.

| Row | Limit | Result | Where | View | Status |
|---|---|---|---|---|---|
| decision errors, 128 symbols, 250 and 500 mV | 0 | 0 | tt, ss, ff | extracted core, schematic front end, controller | met |
| calibration length | 40 cycles | 24 cycles | tt, ss, ff | extracted core, schematic front end, controller | met |
| power at 500 mV swing | 1.5 mW | 1.37 mW | tt | extracted core, schematic front end | met |
| offset after trim, slicer configuration | 3 mV | 2.67 mV | tt, 10 samples | extracted core | met |
| offset after trim, core alone | 3 mV | 2.28 mV | tt, ss, ff, 10 samples each | extracted core | met |
| offset before trim | printed | 6.2 to 18.7 mV | tt, 10 samples | extracted core | printed |
| trim reach | 45 mV | 38.7 mV (62.5 at ff) | ss | extracted core | not met |
| trim step, largest of all 31 steps | near 4 mV | 3.3 to 5.6 mV | ss to ff | extracted core | printed |
| threshold error | 5 % of span | 2.81 % | tt, 500 mV | extracted core, schematic detector and buffer | met |
| threshold error with mismatch | 5 % of span | 2.19 % | tt, 8 samples | extracted core, schematic detector and buffer | met |
| peak 100 ns after a step | 2 % of span | 1.92 % | ss worst | schematic | met |
| peak droop over 32 symbols | 2 % of span | 1.84 % | ff worst | schematic | met |
| buffer phase margin | 45 deg | 69.6 deg | ff worst | schematic | met |
| peak loop phase margin | 45 deg | 49.0 deg | ff worst | schematic | met |
| bias start-up | 10 us | 1.25 us | ss worst | schematic | met |
| comparator noise (estimate from .noise) | printed | 227 to 307 uV rms | tt, ss, ff | schematic comparator | printed |
| controller bench failures | 0 | 0 | logic | RTL with a comparator offset model | met |
| controller outputs unknown after reset | 0 | 0 | logic | RTL in Icarus | met |
| errors at 500 Mb/s (stretch) | 0 | 29 at 250 mV, 0 at 500 mV | tt | extracted core | not met |
| model thresholds against transistors | 5 mV | none | tt | model not built | open |
| controller flow violations and slack | 0, 0 ns | 0, 0.030 ns setup, 0.174 ns hold | slow and fast, 5 % derate | routed controller | met |
| model errors on PRBS15 (stretch) | 0 | none | worst corner | model not built | open |

The core-alone configuration also passes DRC (the PDK's KLayout deck and Magic's full rules), LVS
(netgen) and its planted layout fault (`SIGNOFF PASS core`). The slicer configuration ends
`SIGNOFF OPEN`: the trim reach on the drawn core and the rows of the model stand in
`signoff/pending`. The trim reach and the trimmed offset at ff cannot both be met with this trim,
because the step spreads 1.71 times from ss to ff (`doc/design_notes.rst`, section 4.1).

### 2.2 Project rows and crossed corners

The project adds its own rows. After a supply ramp from zero and the shortest reset of the port
table, the trim codes are those of a long reset at every corner (`reset_after_powerup`, 0 steps,
extracted core without mismatch samples, whose own offset gives codes of 1 to 2 on HI and 1 on
LO). The controller's own search on the transistors leaves at most 1.37 mV at tt, ss and ff
(`cal_residual`, stretch, extracted core without mismatch samples). The controller's
routed netlist passes all 26 cases of the controller bench in Icarus with the PDK's cell models,
and no output is unknown after reset (`flow_gate_bench`, `flow_gate_reset`). Stretch rows that are
printed as missed are listed in `doc/design_notes.rst`.

Each block's shortest bench was also run outside CI at four crossed corners (ss at 1.98 V, ff at
1.62 V, and both with resistors and capacitors at the other extreme). The peak detector finds no
DC point at ff with 1.62 V and misses the step row at ff with resistors and capacitors high
(6.1 % of span). Both cases stand in `signoff/pending`, and the table is in the design notes.

The plot below shows the end of calibration and the threshold probes of the `thresholds` bench at
tt and 250 mV swing, from the same CI run (extracted core, schematic front end). DONE rises 24
clock cycles after reset release, and the probe symbols then step across each tap.

![Calibration and threshold probes](doc/thresholds_tt.png)

## 3 Ports

The top level has the following ports.

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| DIN | input | 0.80 to 1.30 V | duobinary input, source impedance up to 200 ohm |
| VFLOOR | input | 0.80 V | floor reference, sinks the ladder current (at most 10 uA) |
| CLK | input | CMOS | symbol clock, the comparators decide on its rising edge |
| RST_N | input | CMOS | asynchronous reset, calibration starts at its release |
| DOUT | output | CMOS | sliced data of a rising edge, held until the next; the testbenches read it 100 ps before that next edge |
| DONE | output | CMOS | calibration finished |
| TRIM_HI[4:0], TRIM_LO[4:0] | output | CMOS | search code less 16 in two's complement, for test; in data mode the applied trim is half a step higher |

RST_N must be held low for at least 11 us after VDD is valid and for at least 500 ns after the
stream is present at DIN. The first figure covers the bias start-up limit (10 us) and the
settling of the peak and the taps, the second the peak acquisition from the floor. A shorter reset
lets the search run on unsettled tail currents and taps, and the codes found then are kept. The
`powerup` bench releases RST_N at exactly these times after a supply ramp from zero.

## 4 Use

Two commands run and test the design:

- `make typical` runs the whole slicer on transistors at the typical corner, with the controller
  in d_cosim, at 250 and at 500 mV swing, and prints the decision errors.
- `make test` is the test command. It runs the tests of every measurement the project writes and
  the controller's self-checking bench.

`make cal CORNER=ss` applies reset and runs the calibration with the controller in d_cosim, and
prints both trim codes and each comparator's offset before and after trim. An unknown corner or a
missing tool ends the make with a message and a non-zero exit.

`make flow` takes the controller through the stock OpenROAD flow on sky130hd at a 4 ns clock, at
the slow and fast corners with a 5 % derate, in `build/flow`. It prints the routing and DRC
violations and the worst setup and hold slack, then runs the controller bench on the routed
netlist with the PDK's cell models and prints its failed cases.

`make gds` draws the core into `build/layout/surslice_core.gds`, which both sign-off
configurations read. `make layout` draws it, runs `signoff run signoff/core.toml` (DRC, LVS,
extraction and the core-alone offset row at every corner over ten samples), then runs the offset
bench on the extraction at tt, and prints the DRC and LVS results and the residual. `make
crossings` runs each block's shortest bench at the crossed corners of section 2.2, outside CI.

The project needs these tools: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Python 3
with pytest, Yosys with its slang front end, OpenROAD, KLayout, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff`
judges every row of the specification over corners and mismatch. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.
`.ci/run` builds the controller and the core, runs `make test` and then `signoff run` on each
configuration in `signoff/`: `surslice.toml` for the whole slicer and `core.toml` for the drawn
core alone.

## 5 Documents

- `doc/design_review.rst` keeps the faults found in the plan and in its revision 2, with the test
  or run that covers each.
- `doc/design_notes.rst` keeps the design failures met so far, with cause and fix, the attempts at
  limits not yet met, and the crossed-corner runs.
- `doc/thresholds_tt.png` is drawn by `python3 doc/plots.py build/signoff/surslice/spec`,
  `doc/peak_ss.png` by `python3 doc/peak_plot.py RUN ss` from a peak bench run at ss, and
  `doc/surslice_core.png` by `$PYTHON_EXE doc/layout_plot.py build/layout/surslice_core.gds
  doc/surslice_core.png`. The first two need matplotlib, which CI does not install.
