surslice bias start-up from a supply ramp
* Every node starts at zero (uic) and VDD ramps to its corner value in 1 us.
* The bias drives its real loads: the peak detector, the buffer and the core
* with its ladder, clock held low, and comparator tails and decoupling on NC.
* Copies of the NB and NC diodes, drained by a fixed 0.9 V, read the two
* reference currents.

.include $ROOT/spice/surslice_core.spice

* supplies and inputs
VDD   VDD  0 pwl(0 0 1u {vdd})
VDIN  DSRC 0 1.05
RDIN  DSRC DIN 200
VFL   FSRC 0 0.8
RFL   FSRC VFL 100

* bias and its loads
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XC    VDD 0 VTOP VFL V75 V25 V75 V75 V25 V25 0 NC QHI QLO
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 surslice_core

* estimated wire loads
CWNB  NB   0 50f
CWNC  NC   0 50f
CWPB  PB   0 20f
CWPK  VPK  0 20f
CWTOP VTOP 0 50f

* reference current monitors
XMON  MON  NB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMON  MONS MON 0
VMONS MONS 0 0.9
XMNC  MNC  NC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMNC  MNCS MNC 0
VMNCS MNCS 0 0.9

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
save i(vmon) i(vmnc) v(vdd)
tran 2n 12u uic
wrdata startup.txt i(vmon) i(vmnc) v(vdd)
.endc
.end
