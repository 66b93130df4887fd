surslice peak detector loop gain with the charger conducting
* The loop is opened at VFB/VCH by a 1 kH choke, which keeps the DC point, and
* driven through a 1 kF capacitor, so T = -v(vch)/v(vfb). The choke takes the
* OTA gate off VCH, a few tens of fF against the 1 pF hold capacitor.
* A bench sink at VPK sets the charger current: none (bleed only), 30 % and
* 80 % of a copy of the charge limiter. 80 % is the most that the loop holds
* at every corner, because the charger itself tops out near the limit at ss.

.param limit_share=0

* supplies and inputs
VDD   VDD   0 {vdd}
VDIN  DSRC  0 1.05
RDIN  DSRC  DIN 200
VFL   FSRC  0 0.8
RFL   FSRC  VFL 100

* bias, detector, buffer and ladder
XB    VDD 0 NB PB NBL surslice_bias
XP    VDD 0 DIN VFB VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

* estimated wire loads
CWIN  DIN  0 50f
CWPK  VPK  0 20f
CWCH  VCH  0 10f
CWTOP VTOP 0 50f

* loop break
LBRK  VCH VFB 1e3
CBRK  VFB VAC 1e3
VAC   VAC 0 dc 0 ac 1

* copy of the charge limiter and the bench sink
XMREP MON PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMON  MON MONS 0
VMONS MONS 0 {vdd-0.3}
BSINK VPK 0 I = {limit_share}*i(vmon)

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
echo "case input output" > points.txt

* bleed only
op
echo "bleed $&v(din) $&v(vch)" >> points.txt
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_bleed.txt tr ti

* 30 % of the limit
alterparam limit_share=0.3
reset
op
echo "mid $&v(din) $&v(vch)" >> points.txt
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_mid.txt tr ti

* 80 % of the limit
alterparam limit_share=0.8
reset
op
echo "limit $&v(din) $&v(vch)" >> points.txt
let limit_sink_ua = 0.8e6*i(vmon)
print limit_sink_ua
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_limit.txt tr ti
.endc
.end
