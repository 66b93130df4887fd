* ---------------------------------------------------------------------------
* surslice_trim.spice  binary MOS-capacitor offset trim
* ---------------------------------------------------------------------------
.subckt surslice_trim VDD VSS DINP DREF ER3 ER2 ER1 ER0 EI3 EI2 EI1 EI0 HALF lunit=0.3

* Binary weights are m copies of one unit. The unit length sets the step and
* is passed from the core, because the two comparators sit at different taps.

* positive codes on DREF
XCR3 SR3  DREF SR3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNR3 SR3  ER3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPR3 SR3  ER3  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCR2 SR2  DREF SR2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNR2 SR2  ER2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPR2 SR2  ER2  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCR1 SR1  DREF SR1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNR1 SR1  ER1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPR1 SR1  ER1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCR0 SR0  DREF SR0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNR0 SR0  ER0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPR0 SR0  ER0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level

* negative codes on DINP
XCI3 SI3  DINP SI3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNI3 SI3  EI3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPI3 SI3  EI3  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCI2 SI2  DINP SI2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNI2 SI2  EI2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPI2 SI2  EI2  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCI1 SI1  DINP SI1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNI1 SI1  EI1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPI1 SI1  EI1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level
XCI0 SI0  DINP SI0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ unit of about 1 fF
XNI0 SI0  EI0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit, even edges
XPI0 SI0  EI0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the off level

* half unit, on while CAL is high
* It is a little under half a step. In data mode REF also carries the tap's
* own kickback dip, about 0.4 mV at tt, which calibration does not see, and
* the shorter half unit centres the rounding on it.
XCH   SH   DINP SH   VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit/2-0.005} m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ centres the rounding
XNH   SH   HALF VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XPH   SH   HALF VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15    m=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* dummy half unit, always off, balances the DINP load
XCD   VDD  DREF VDD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lunit/2-0.005} m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches XCH
.ends surslice_trim
