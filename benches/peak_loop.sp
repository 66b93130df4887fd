surslice peak detector loop gain with the charge device conducting
* The loop is opened at VFB/VCH by a 1 kH choke, which keeps the DC point, and
* driven through a 1 kF capacitor, so T = -v(vch)/v(vfb). The choke takes the
* OTA input gate off VCH, a few tens of fF against the 1 pF hold capacitor.
* A bench sink at VPK sets the charge current: none (bleed only), then 5 %
* and 10 % of the steered current I_Q read at the bleed point. Above about
* a tenth of I_Q at ff the OTA needs more than 0.1 V of input to hold the
* charge device on, because XM4's short channel leaves the OTA a gain near
* 5 there, and the post rejects such a point as out of regulation.

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice

* supplies and inputs
VDD   VDD   0 {vdd}
VDIN  DSRC  0 1.05
RDIN  DSRC  DIN 200
VFL   FSRC  0 0.8
RFL   FSRC  VFL 100

* bias, detector, buffer and ladder
XB    VDD 0 NB PB NBL NC VFL surslice_bias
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

* bench sink
ISINK VPK 0 dc 0

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
echo "case input output" > points.txt

* bleed only
op
echo "bleed $&v(din) $&v(vch)" >> points.txt
let iq = @m.xp.xmq.msky130_fd_pr__pfet_01v8_lvt[id]
let sink_mid = 0.05*iq
let sink_limit = 0.1*iq
let iq_ua = 1e6*iq
let limit_sink_ua = 1e6*sink_limit
print iq_ua limit_sink_ua
set sink_mid = "$&sink_mid"
set sink_limit = "$&sink_limit"
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_bleed.txt tr ti

* 5 % of I_Q
alter ISINK dc = $sink_mid
op
echo "mid $&v(din) $&v(vch)" >> points.txt
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_mid.txt tr ti

* 10 % of I_Q
alter ISINK dc = $sink_limit
op
echo "limit $&v(din) $&v(vch)" >> points.txt
ac dec 40 1e4 1e11
let tr = real(-v(vch)/v(vfb))
let ti = imag(-v(vch)/v(vfb))
wrdata loop_limit.txt tr ti
.endc
.end
