* ---------------------------------------------------------------------------
* surslice_core.spice  comparators, trims and tap ladder
* ---------------------------------------------------------------------------
.subckt surslice_core VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NB Q_HI Q_LO
+ CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
+ CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0 CAL

* tap ladder
XLAD   VTOP V75 V25 VFLOOR VSS surslice_ladder

* upper comparator against V75
XCMPHI VDD VSS INP_HI REF_HI CLKC NB Q_HI QB_HI DINP_HI DREF_HI surslice_comparator
* The unit lengths trade reach at ss against the largest step at ff, and the
* short calibration units centre the data-mode residual on the tap's kick.
XTRMHI VDD VSS DINP_HI DREF_HI CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0
+ CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0 CAL surslice_trim lunit=0.37 lcal=0.15

* lower comparator against V25
XCMPLO VDD VSS INP_LO REF_LO CLKC NB Q_LO QB_LO DINP_LO DREF_LO surslice_comparator
XTRMLO VDD VSS DINP_LO DREF_LO CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0
+ CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0 CAL surslice_trim lunit=0.46 lcal=0.15

* NB decoupling
* The tail sources kick NB by about 60 mV at each rising clock edge without it.
XCNB1  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted
XCNB2  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted
XCNB3  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted

.ends surslice_core
