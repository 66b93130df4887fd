surslice peak buffer loop gain in unity gain with the ladder
* The loop is opened at VFB by a 1 kH choke from VTOP, which keeps the DC
* point, and driven through a 1 kF capacitor, so T = -v(vtop)/v(vfb). Both
* ends of the input range are run.

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice

.param vin=1.05

* supplies and inputs
VDD   VDD  0 {vdd}
VIN   VIN  0 {vin}
VFL   FSRC 0 0.8
RFL   FSRC VFL 100

* bias, buffer and ladder
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XU    VDD 0 VIN VFB VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

* estimated wire loads
CWTOP VTOP 0 50f

* loop break
LBRK  VTOP VFB 1e3
CBRK  VFB VAC 1e3
VAC   VAC 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
echo "case input output" > points.txt

* 250 mV swing
op
echo "swing250 $&v(vin) $&v(vtop)" >> points.txt
ac dec 40 1e3 1e10
let tr = real(-v(vtop)/v(vfb))
let ti = imag(-v(vtop)/v(vfb))
wrdata loop_swing250.txt tr ti

* 500 mV swing
alterparam vin=1.30
reset
op
echo "swing500 $&v(vin) $&v(vtop)" >> points.txt
ac dec 40 1e3 1e10
let tr = real(-v(vtop)/v(vfb))
let ti = imag(-v(vtop)/v(vfb))
wrdata loop_swing500.txt tr ti
.endc
.end
