* ---------------------------------------------------------------------------
* surslice_core.spice  comparators, trims and tap ladder
* ---------------------------------------------------------------------------
.subckt surslice_core VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NB Q_HI Q_LO
+ ER_HI3 ER_HI2 ER_HI1 ER_HI0 EI_HI3 EI_HI2 EI_HI1 EI_HI0 ER_LO3 ER_LO2 ER_LO1 ER_LO0 EI_LO3 EI_LO2 EI_LO1 EI_LO0 CAL

* tap ladder
XLAD   VTOP V75 V25 VFLOOR VSS surslice_ladder

* upper comparator against V75
XCMPHI VDD VSS INP_HI REF_HI CLKC NB Q_HI QB_HI DINP_HI DREF_HI surslice_comparator
XTRMHI VDD VSS DINP_HI DREF_HI ER_HI3 ER_HI2 ER_HI1 ER_HI0 EI_HI3 EI_HI2 EI_HI1 EI_HI0 CAL surslice_trim lunit=0.34

* lower comparator against V25
XCMPLO VDD VSS INP_LO REF_LO CLKC NB Q_LO QB_LO DINP_LO DREF_LO surslice_comparator
XTRMLO VDD VSS DINP_LO DREF_LO ER_LO3 ER_LO2 ER_LO1 ER_LO0 EI_LO3 EI_LO2 EI_LO1 EI_LO0 CAL surslice_trim lunit=0.375

* NB decoupling
* The tail sources kick NB by about 60 mV at each rising clock edge without it.
XCNB1  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted
XCNB2  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted
XCNB3  VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF, lvt stays inverted

* ---------------------------------------------------------------------------
* estimated wire loads, removed once the core is extracted
* ---------------------------------------------------------------------------
CW_DINPHI DINP_HI VSS 3f
CW_DREFHI DREF_HI VSS 3f
CW_DINPLO DINP_LO VSS 3f
CW_DREFLO DREF_LO VSS 3f
CW_QBHI   QB_HI   VSS 1f
CW_QBLO   QB_LO   VSS 1f
CW_CLKC   CLKC    VSS 8f
CW_NB     NB      VSS 5f
CW_CAL    CAL     VSS 4f
.ends surslice_core
