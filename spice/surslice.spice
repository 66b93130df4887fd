* ---------------------------------------------------------------------------
* surslice.spice  slicer top level without the controller
* ---------------------------------------------------------------------------
* The controller is logic and joins at this level's pins (CLKL, CAL, Q_HI,
* Q_LO and the trim codes with their complements).
.subckt surslice VDD VSS DIN VFLOOR CLK DOUT CLKL CAL Q_HI Q_LO
+ CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
+ CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0

* reference
XBIAS VDD VSS NB PB NBL NC VFLOOR surslice_bias

* peak path
XPEAK VDD VSS DIN VCH VCH VPK NB PB NBL surslice_peak
XBUF  VDD VSS VPK VTOP VTOP NB surslice_buffer

* input switches
XCALHI VDD VSS DIN V75 INP_HI REF_HI CAL CLKC surslice_calswitch wkick=0.42 ckick=1.38
XCALLO VDD VSS DIN V25 INP_LO REF_LO CAL CLKC surslice_calswitch wkick=2 ckick=1

* comparators, trims and ladder
XCORE VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NC Q_HI Q_LO
+ CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
+ CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0 CAL surslice_core

* clock and output
XCLK VDD VSS CLK CLKC CLKL surslice_clkbuf
XOUT VDD VSS Q_HI Q_LO CLKL DOUT surslice_outgate

* ---------------------------------------------------------------------------
* estimated wire loads between blocks
* ---------------------------------------------------------------------------
CW_DIN   DIN    VSS 30f
CW_VPK   VPK    VSS 5f
CW_VTOP  VTOP   VSS 10f
CW_V75   V75    VSS 10f
CW_V25   V25    VSS 10f
CW_NB    NB     VSS 20f
CW_NC    NC     VSS 20f
CW_PB    PB     VSS 10f
CW_NBL   NBL    VSS 5f
CW_CLKC  CLKC   VSS 20f
CW_CLKL  CLKL   VSS 10f
CW_CAL   CAL    VSS 10f
CW_QHI   Q_HI   VSS 5f
CW_QLO   Q_LO   VSS 5f
CW_INPH  INP_HI VSS 5f
CW_INPL  INP_LO VSS 5f
CW_REFH  REF_HI VSS 5f
CW_REFL  REF_LO VSS 5f
.ends surslice
