surslice peak detector step, droop and rest in a running stream
* Each copy of the front end is wired as the top level wires it, with the
* input switches in data mode and the comparator gates as capacitors. DIN is
* the precoded PRBS7 stream of benches/peak.inc from 200 ohm. The droop copy
* XD sees a single top symbol and 32 symbols without a top, the droop copy XR
* the last top of the pattern's longest run of tops and then 32 symbols
* without a top, and each step
* copy XS1 to XS4 sees the swing step from 250 to 500 mV at its own start of
* the pattern.

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice
.include $ROOT/benches/peak.inc

* front end
.subckt frontend VDD DSRC VFLOOR
RDIN  DSRC  DIN  200
XB    VDD 0 NB PB NBL NC VFLOOR surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFLOOR 0 surslice_ladder
XSH   VDD 0 DIN V75 INPH REFH 0 0 surslice_calswitch wkick=0.42 ckick=1.38
XSL   VDD 0 DIN V25 INPL REFL 0 0 surslice_calswitch wkick=2 ckick=1

* comparator gates
CGIH  INPH  0 40f
CGRH  REFH  0 40f
CGIL  INPL  0 40f
CGRL  REFL  0 40f

* wire loads of the top level
CWDIN DIN   0 30f
CWPK  VPK   0 5f
CWTOP VTOP  0 10f
CW75  V75   0 10f
CW25  V25   0 10f
CWNB  NB    0 20f
CWNC  NC    0 20f
CWPB  PB    0 10f
CWNBL NBL   0 5f
CWIH  INPH  0 5f
CWIL  INPL  0 5f
CWRH  REFH  0 5f
CWRL  REFL  0 5f
.ends frontend

* supplies
VDD   VDD  0 {vdd}
VFL   FSRC 0 0.8
RFLD  FSRC VFLD 100
RFLR  FSRC VFLR 100
RFL1  FSRC VFL1 100
RFL2  FSRC VFL2 100
RFL3  FSRC VFL3 100
RFL4  FSRC VFL4 100

* copies
XD    VDD DSRCD VFLD frontend
XR    VDD DSRCR VFLR frontend
XS1   VDD DSRC1 VFL1 frontend
XS2   VDD DSRC2 VFL2 frontend
XS3   VDD DSRC3 VFL3 frontend
XS4   VDD DSRC4 VFL4 frontend

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
save v(fsrc) v(xd.vpk) v(dsrcd) v(xd.xp.vx) v(xd.din) v(xd.vch) v(xd.xp.out)
+ @m.xd.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd.xp.xmbl.msky130_fd_pr__nfet_01v8[id]
+ v(xr.vpk) v(dsrcr) v(xs1.vpk) v(dsrc1) v(xs1.xp.vx) v(xs2.vpk) v(dsrc2) v(xs2.xp.vx) v(xs2.din) v(xs2.vch) v(xs2.xp.out)
+ v(xs3.vpk) v(dsrc3) v(xs3.xp.vx) v(xs4.vpk) v(dsrc4) v(xs4.xp.vx)
tran 20p 620n 0 100p
wrdata peak.txt v(fsrc) v(xd.vpk) v(dsrcd) v(xd.xp.vx) v(xd.din) v(xd.vch) v(xd.xp.out)
+ @m.xd.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd.xp.xmbl.msky130_fd_pr__nfet_01v8[id]
+ v(xr.vpk) v(dsrcr) v(xs1.vpk) v(dsrc1) v(xs1.xp.vx) v(xs2.vpk) v(dsrc2) v(xs2.xp.vx) v(xs2.din) v(xs2.vch) v(xs2.xp.out)
+ v(xs3.vpk) v(dsrc3) v(xs3.xp.vx) v(xs4.vpk) v(dsrc4) v(xs4.xp.vx)
.endc
.end
