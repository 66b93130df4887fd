surslice comparator tail headroom at the lower tap
* Both comparators with their trim arrays at mid code share NC as in the
* core. Comparator LO has both inputs held at V25 = 0.8625 V (the lower tap
* at 250 mV swing) and comparator HI at V75 = 0.9875 V. The clock runs at
* 250 MHz through 50 ohm and the clock buffer. Headroom is V_DS - V_DSAT of
* LO's tail source (BSIM4's own vdsat) while it integrates, from the clock's
* rise to 90 % until the first integrating node crosses VDD/2.

.include $ROOT/spice/surslice_comparator.spice
.include $ROOT/spice/surslice_trim.spice

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VINP  INP  0 0.8625
VREF  REF  0 0.8625
VHI   INPH 0 0.9875
VCK   CKS  0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
RCK   CKS  CLK 50
XCLK  VDD  0 CLK CLKC CLKL surslice_clkbuf
CCLKL CLKL 0 10f

* tail reference and the core's decoupling
VFL   VFL  0 0.8
XBIAS VDD  0 NB PB NBL NC VFL surslice_bias
XCNB1 0    NC 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCNB2 0    NC 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCNB3 0    NC 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* comparators and trims at code 16
* ---------------------------------------------------------------------------
XCMP  VDD 0 INP REF CLKC NC Q QB DINP DREF surslice_comparator
XTRM  VDD 0 DINP DREF C4 C3 C2 C1 C0 CN4 CN3 CN2 CN1 CN0 0 surslice_trim lunit=0.46 lcal=0.25
XHI   VDD 0 INPH INPH CLKC NC QH QBH DINPH DREFH surslice_comparator
XTRMH VDD 0 DINPH DREFH C4 C3 C2 C1 C0 CN4 CN3 CN2 CN1 CN0 0 surslice_trim lunit=0.37 lcal=0.24
VC4   C4   0 {vdd}
VC3   C3   0 0
VC2   C2   0 0
VC1   C1   0 0
VC0   C0   0 0
VCN4  CN4  0 0
VCN3  CN3  0 {vdd}
VCN2  CN2  0 {vdd}
VCN1  CN1  0 {vdd}
VCN0  CN0  0 {vdd}

* drawn wiring
CWDP  DINP  0 35f
CWDR  DREF  0 36f
CWDPH DINPH 0 35f
CWDRH DREFH 0 36f
CQ    Q     0 10f
CQH   QH    0 10f
CWNC  NC    0 60f

* NC settles with a time constant of about 10 ns, so only the sixteenth
* decision is read.
.control
set wr_singlescale
set wr_vecnames
save v(clkc) v(dinp) v(dref)
+ @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[id] @m.xcmp.xmsw.msky130_fd_pr__nfet_01v8[vds]
tran 10p 63n 60n
wrdata tail.txt v(clkc) v(dinp) v(dref)
+ @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[vds] @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmp.xmcs.msky130_fd_pr__nfet_01v8[id] @m.xcmp.xmsw.msky130_fd_pr__nfet_01v8[vds]
.endc
.end
