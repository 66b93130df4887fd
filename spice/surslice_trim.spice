* ---------------------------------------------------------------------------
* surslice_trim.spice  swapped MOS-capacitor offset trim
* ---------------------------------------------------------------------------
.subckt surslice_trim VDD VSS DINP DREF C4 C3 C2 C1 C0 CN4 CN3 CN2 CN1 CN0 HALF
+ lunit=0.225 lcal=0.2

* Group k is 2^k units on DREF, switched in by C_k, beside 2^k units on DINP,
* switched in by CN_k. A unit is on with its channel at VSS and off with it
* at VDD. Every code turns on 31 units across the two nodes, so the common
* load, and with it the step, stays the same from code to code.
*
* Each unit has its own pull-down and pull-up. With one pull-up for a whole
* group, the off channel of group 4 followed DREF during integration, and the
* step from code 15 to 16 came out 1.4 times the others.

* group 4
XCR4  SR4  DREF SR4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, length from the core
XNR4  SR4  C4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPR4  SR4  C4   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XCI4  SI4  DINP SI4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XCR4
XNI4  SI4  CN4  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPI4  SI4  CN4  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling

* group 3
XCR3  SR3  DREF SR3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, length from the core
XNR3  SR3  C3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPR3  SR3  C3   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XCI3  SI3  DINP SI3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XCR3
XNI3  SI3  CN3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPI3  SI3  CN3  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling

* group 2
XCR2  SR2  DREF SR2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, length from the core
XNR2  SR2  C2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPR2  SR2  C2   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XCI2  SI2  DINP SI2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XCR2
XNI2  SI2  CN2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPI2  SI2  CN2  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling

* group 1
XCR1  SR1  DREF SR1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, length from the core
XNR1  SR1  C1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPR1  SR1  C1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XCI1  SI1  DINP SI1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XCR1
XNI1  SI1  CN1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling
XPI1  SI1  CN1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, equal settling

* group 0
XCR0  SR0  DREF SR0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit, length from the core
XNR0  SR0  C0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XPR0  SR0  C0   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XCI0  SI0  DINP SI0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XCR0
XNI0  SI0  CN0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XPI0  SI0  CN0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* calibration unit, on while CAL is high
* It shifts the trip point by about a quarter of a step, not a half. In data
* mode REF alone sees the tap's dip at the decision, which calibration sees
* on both inputs, and the shorter shift centres the rounding on it.
XCH   SH   DINP SH   VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lcal}  m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ length from the core
XNH   SH   HALF VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XPH   SH   HALF VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* dummy of the calibration unit, always off, balances the DINP load
XCD   VDD  DREF VDD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lcal}  m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches XCH
.ends surslice_trim
