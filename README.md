# surslice

surslice is a self-calibrating three-level slicer for SKY130. It turns a 250 Mb/s precoded
duobinary stream, whose low level sits on a 0.8 V floor and whose swing is 250 to 500 mV, into
binary data, and trims the offsets of its two comparators after reset. It sits after the limiting
amplifier on the low-rate management lane of an optical-link chip.

## 1 Design

The top level of the stream is held by a peak detector and buffered onto a resistor ladder, whose
taps V75 and V25 lie at 75 % and 25 % of the span between the floor and the peak. Two StrongARM
comparators compare the input with the taps at every rising clock edge, and the output is 1 whenever
the input lies outside the middle band (Q_HI or not Q_LO, retimed onto DOUT at the next edge). After reset, a controller shorts
each comparator's input to its own tap and trims the comparator's offset by a binary search on a
5-bit capacitor trim. Each input switch gives its comparator's input back the input pair's charge
at every clock edge, so that the threshold moves little with DIN's source impedance, which
calibration does not see. The scheme of peak-referenced slicing with taps at 25 % and 75 % follows
*VLSIs for the MAC TV System, Part III: A Data and Clock Recovery Circuit* (Moon and Jeong, section
II.2, translated from Korean).

```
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
 bias (constant gm with start-up) --> OTA tail, steered charge current, bleed
 bias (NC, replica overdrive held at VFLOOR/6) --> comparator tails
```

The blocks are hand-written SPICE subcircuits in `spice/`. The core (both comparators with their
trim arrays, and the ladder) is drawn by `layout/surslice_core.tcl` and simulated from its
extraction. The controller is synthesisable SystemVerilog in `rtl/`. The *surslice datasheet*
gives the operation, the ports, every row with its run, the curves, the controller's
implementation, the drawn core and the open items.

## 2 Results

The table below gives the state of every row. The figures come from the CI run at b6d904f on a
clean clone (`signoff run signoff/core.toml` and `signoff run signoff/surslice.toml`), with the core
drawn by `make gds` and simulated from its extraction in every bench that holds it. The peak
detector's rows, the thresholds and the model thresholds come from the CI run at fc3854c, whose
other rows gave the same figures. The peak detector, buffer, bias, switches, clock buffer and output gate are schematics
with estimated wire loads. The model is real-number SystemVerilog whose parameters come from block runs at the same
corner.

| Row | Limit | Result | Where | View | Status |
|---|---|---|---|---|---|
| decision errors, 128 symbols, 250 and 500 mV | 0 | 0 | tt, ss, ff | extracted core, schematic front end, controller | met |
| calibration length | 40 cycles | 24 cycles | tt, ss, ff | extracted core, schematic front end, controller | met |
| power at 500 mV swing | 1.5 mW | 1.467 mW | tt | extracted core, schematic front end | met, thin (2.2 %) |
| offset after trim, offset testbench (separate DIN sources, decisions from a full precharge) | 3 mV | 2.02 mV | tt, 10 samples | extracted core | met |
| offset after trim, top level's wiring (project row, clock running, DIN from 200 and 1 ohm) | 3 mV | 2.27 mV | tt, ss, ff, 3 samples each, 250 mV | extracted core, schematic switches and buffer, controller on buf_1 | met |
| offset after trim, core alone | 3 mV | 2.22 mV | tt, ss, ff, 10 samples each | extracted core | met |
| offset before trim | printed | 3.1 to 12.4 mV | tt, 10 samples | extracted core | printed |
| trim reach, top level's wiring (one DIN node from 200 ohm, clock running, codes on buf_1) | 45 mV | 44.4 mV | ss, comparator LO, 250 mV | extracted core, schematic front end | not met, pending |
| trim step, largest of all 31 steps | near 4 mV | 4.60 to 4.78 mV | ss to ff | extracted core | printed |
| trim window product (plan, not a row) | 1.65 | 1.552 | ss and ff | extracted core | met, thin (6 %) |
| threshold error | 5 % of span | 4.69 % | ff, 250 mV | extracted core, schematic detector and buffer | met, thin (6 %) |
| threshold error with mismatch | 5 % of span | 2.81 % | tt, 8 samples | extracted core, schematic detector and buffer | met |
| peak from 100 to 200 ns after a step, running PRBS7 stream, worst of four pattern starts | 2 % of span | 2.84 % at tt, 2.06 % at ss | tt worst | schematic | not met, pending |
| the same at the supply and temperature crossings (project rows) | 2 % of span | 5.26 % | ff, 1.62 V, -40 C worst | schematic | not met, pending |
| peak droop over 32 symbols in the stream, the larger of two copies: after a single top, and after the last top of the longest run of tops | 2 % of span | 1.78 % | ff worst | schematic | met (11 % margin) |
| the same at the supply and temperature crossings (project rows) | 2 % of span | 1.73 % | ff, 1.98 V, -40 C worst | schematic | met |
| buffer phase margin | 45 deg | 69.6 deg | ff worst | schematic | met |
| peak loop phase margin | 45 deg | 49.3 deg | ff worst | schematic | met, thin (9.5 %) |
| VPK at rest against the input peak (project row) | 5 mV | -4.11 mV | ff worst | schematic | met |
| peak rows at ff with 1.62 V and 85 C (project rows) | 2 %, 2 %, 5 mV | no DC point | ff, 1.62 V | schematic | not met, pending |
| bias start-up, NB and NC | 10 us | 2.13 us | ss worst | schematic | met |
| NC servo phase margin (project row) | 45 deg | 89.4 deg | ff worst | schematic | met |
| comparator noise (estimate from .noise) | printed | 213 to 327 uV rms | tt, ss, ff | schematic comparator | printed |
| controller bench failures | 0 | 0 of 27 cases in each simulator | logic | RTL around the slicer model, Icarus and Verilator | met |
| controller outputs unknown after reset | 0 | 0 | logic | RTL in Icarus | met |
| errors at 500 Mb/s (stretch) | 0 | 29 at 250 mV, 0 at 500 mV | tt | extracted core | not met |
| CLK pin to DOUT (project row) | 1.0 ns | 0.26 to 0.54 ns | ss worst | extracted core, schematic front end | met |
| comparators' decision time (stretch) | 1.0 ns | 1.32 to 2.00 ns | ss worst | extracted core, schematic front end | not met |
| DIN source shift, 1 ohm against 200 ohm, one comparator a source (printed) | 1 mV | -0.4 to -3.1 mV | ss worst | extracted core | not met |
| model thresholds against transistors | 5 mV | 4.69 mV | tt | model against extracted core | met, thin (6 %) |
| controller flow violations and slack | 0, 0 ns | 0, 0.020 ns setup, 0.074 ns hold | slow and fast, 5 % derate | routed controller | met |
| model errors on PRBS15 (stretch) | 0 | 0 at 250 and 500 mV | tt, ss, ff | model | met |

The core-alone configuration ends `SIGNOFF PASS core` and the slicer configuration
`SIGNOFF OPEN surslice`: every failure stands in `signoff/pending`, and every row of the
specification is met at the three locked corners except the peak after the step, which misses
at tt and ss in a running stream, and the trim reach, which comparator LO misses at ss with 250 mV
swing in the top level's wiring (44.4 mV against 45 mV; the offset testbench, with a DIN source
for each comparator, reads 45.6 mV). Only SIGNOFF PASS is signed off. The open items are that step
row and its crossings, the trim reach in the top level's wiring, the peak detector at ff with 1.62 V and 85 C, where it finds no DC point
and the threshold row misses (5.32 % of span), the step at the crossings with resistors and
capacitors at the other extreme, the comparators' decision
time, tail headroom and DIN source shift with one comparator a source, three factors of the trim
window, the charge device's sweep and the CPU time of a CI run (263 CPU minutes against 180 at
5d58e4f with the trim_reach testbench, 191 at fc3854c, 193 before the peak testbench's crossings were added).

The offset after trim is read in two testbenches. The `offset` testbench gives each comparator
its own DIN source through 200 ohm, drives CAL and the codes from ideal sources in the same binary
search as the controller's, and takes each decision from a full precharge. The `slicer_offset` testbench holds the top level's own
wiring without the peak detector: both comparators on one DIN node, CLK through a clkbuf_4, and
the controller in d_cosim with each output on a sky130_fd_sc_hd__buf_1. After the controller's
search the clock keeps running at 250 MHz; each trip point is read on a rising staircase of
0.5 mV steps, three clock periods a step, with DIN from 200 ohm and then from 1 ohm, less the
tap's voltage at the decisions (datasheet, section 5.3). The `trim_reach` testbench runs the same
wiring with CAL and the codes held by buf_1 cells at 15, 16, 0 and 31, and reads each comparator's
trip in turn on rising staircases of one-symbol probes, the last of 0.25 mV steps, to give the
trim reach on both sides of zero trim (design notes, section 15).

DOUT is retimed by a flip-flop, so it carries the decision of one clock edge from 0.26 to 0.54 ns
after the next. The comparator tails are fed from their own reference NC, whose current is 1.61
times higher at ss than at ff, so the trim step spreads only 1.07 to 1.32 times from ss to ff at
one tap (1.61 to 1.68 with the constant-gm reference). The project's own rows, the stretch rows and the open items are listed in
the datasheet, sections 4.3 and 10, the model in section 8 and the swing-by-rate map in section 9.

## 3 Use

On a fresh clone the slicer is run and tested with two commands.

```
make typical    # draws the core, builds the controller, runs the whole slicer at tt
make test       # tests of every measurement the project writes, and the controller's bench
```

`make typical` prints the decision errors at 250 and 500 mV swing. `make test` is the test
command.

The other targets are listed below. Every target that simulates the core draws it first when
`build/layout/surslice_core.gds` is missing or older than its sources. An unknown corner or a
missing tool ends the make with a message and a non-zero exit.

| Target | Does |
|---|---|
| `make typical` | whole slicer at tt, controller in d_cosim, 250 and 500 mV swing, prints the decision errors |
| `make cal CORNER=ss` | calibration with the controller in d_cosim on two mismatch samples, with seeded input noise, prints codes and offsets |
| `make gds` | draws the core into `build/layout/surslice_core.gds`, which both sign-off configurations read |
| `make layout` | draws and judges the core (`signoff run signoff/core.toml`), then runs the offset bench on it at tt |
| `make flow` | controller through the stock OpenROAD flow and its gate-level bench (datasheet, section 6) |
| `make model CORNER=ss` | fits the real-number model at a corner from its block runs, compares its thresholds with the transistors there, runs PRBS15 through it and prints the parameters and the errors |
| `make sweep` | whole slicer at tt over 150 to 600 mV and 125 to 750 Mb/s, writes `doc/sweep_tt.csv` and `doc/sweep_tt.png`, outside CI |
| `make crossings` | each block's shortest bench at the crossed corners, and the thresholds at ff with 1.62 V, outside CI |
| `make fall` | taps at tt, ss and ff after the swing falls from 500 to 250 mV, prints the recovery time, outside CI |
| `make window` | offset bench at ss and ff, prints the trim window's three factors and their product |
| `make power` | supply power of each block in data mode at a corner (`CORNER=tt` by default), outside CI |

The project needs these tools: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Python 3
with pytest, Yosys with its slang front end, OpenROAD, KLayout, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the machine's sign-off command.
Matplotlib is needed only to draw the datasheet's curves. `signoff` judges every row of the
specification over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in `signoff/pending`. `.ci/run` builds the controller
and the core, runs `make test` and then `signoff run` on each configuration in `signoff/`:
`surslice.toml` for the whole slicer and `core.toml` for the drawn core alone.

## 4 Documents

The documents below are in `doc/`.

- *surslice datasheet* describes the slicer and gives every figure with the run that made it. Its
  curves are drawn by `doc/plots.py`, `doc/layout_plot.py` and `doc/sweep.py`.
- *surslice design notes* keep the design failures met so far, with cause and fix, the attempts at
  limits not yet met, and the crossed-corner runs.
- *surslice design review record* keeps the faults found in the plan and its revisions, with the
  test or run that covers each.
