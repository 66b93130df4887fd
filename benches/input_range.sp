surslice input range of the peak OTA and the buffer
* DC sweeps of DIN (peak loop closed, VFB on VCH) and of VIN (buffer in unity
* gain on the ladder) from 0.80 to 1.35 V. Headroom is the smallest
* V_DS - V_DSAT of the two input devices over the sweep; the offset shift is
* the spread of (fed-back node - input) over the sweep.

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice

* supplies and inputs
VDD   VDD  0 {vdd}
VDIN  DIN  0 1.05
VIN   VIN  0 1.05
VFL   FSRC 0 0.8
RFL   FSRC VFL 100

* bias, detector and buffer
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VIN VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

.control
set ngbehavior=hsa
save v(din) v(vch) v(vin) v(vtop)
+ @m.xp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xp.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xu.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xu.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xu.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xu.xm2.msky130_fd_pr__nfet_01v8[vdsat]

* peak OTA
dc VDIN 0.80 1.35 0.005
let h1 = @m.xp.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.xp.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let offset = v(vch) - v(din)
let peak_headroom_mv = 1000*vecmin(h1)
if vecmin(h2) < vecmin(h1)
  let peak_headroom_mv = 1000*vecmin(h2)
end
let peak_offset_shift_mv = 1000*(vecmax(offset) - vecmin(offset))
print peak_headroom_mv peak_offset_shift_mv

* buffer
dc VIN 0.80 1.35 0.005
let h1 = @m.xu.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xu.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h2 = @m.xu.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xu.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let offset = v(vtop) - v(vin)
let buffer_headroom_mv = 1000*vecmin(h1)
if vecmin(h2) < vecmin(h1)
  let buffer_headroom_mv = 1000*vecmin(h2)
end
let buffer_offset_shift_mv = 1000*(vecmax(offset) - vecmin(offset))
print buffer_headroom_mv buffer_offset_shift_mv
.endc
.end
