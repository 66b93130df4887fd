surslice detector error, peak detector and buffer against the input peak
* DIN is five top symbols and then 80 symbols of the precoded PRBS9 stream
* (benches/stream.py) at 250 mV swing. The figure is the average of VTOP over
* the last 32 symbols less the input peak; run it with mismatch samples. The
* source below is written by "python3 benches/post/detector.py pwl".

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice

* supplies and references
VDD   VDD  0 {vdd}
VFL   FSRC 0 0.8
RFL   FSRC VFL 100

* input
RDIN  DSRC DIN 200
VDIN DSRC 0 pwl(
+ 0.000n 1.0500
+ 20.000n 1.0500
+ 21.000n 0.8000
+ 56.000n 0.8000
+ 57.000n 0.9250
+ 76.000n 0.9250
+ 77.000n 1.0500
+ 92.000n 1.0500
+ 93.000n 0.9250
+ 96.000n 0.9250
+ 97.000n 0.8000
+ 116.000n 0.8000
+ 117.000n 0.9250
+ 128.000n 0.9250
+ 129.000n 1.0500
+ 132.000n 1.0500
+ 133.000n 0.9250
+ 136.000n 0.9250
+ 137.000n 0.8000
+ 148.000n 0.8000
+ 149.000n 0.9250
+ 156.000n 0.9250
+ 157.000n 0.8000
+ 164.000n 0.8000
+ 165.000n 0.9250
+ 172.000n 0.9250
+ 173.000n 0.8000
+ 176.000n 0.8000
+ 177.000n 0.9250
+ 196.000n 0.9250
+ 197.000n 1.0500
+ 200.000n 1.0500
+ 201.000n 0.9250
+ 208.000n 0.9250
+ 209.000n 1.0500
+ 212.000n 1.0500
+ 213.000n 0.9250
+ 216.000n 0.9250
+ 217.000n 0.8000
+ 220.000n 0.8000
+ 221.000n 0.9250
+ 228.000n 0.9250
+ 229.000n 0.8000
+ 240.000n 0.8000
+ 241.000n 0.9250
+ 244.000n 0.9250
+ 245.000n 1.0500
+ 252.000n 1.0500
+ 253.000n 0.9250
+ 256.000n 0.9250
+ 257.000n 0.8000
+ 260.000n 0.8000
+ 261.000n 0.9250
+ 272.000n 0.9250
+ 273.000n 1.0500
+ 288.000n 1.0500
+ 289.000n 0.9250
+ 296.000n 0.9250
+ 297.000n 1.0500
+ 316.000n 1.0500
+ 317.000n 0.9250
+ 324.000n 0.9250
+ 325.000n 1.0500
+ 332.000n 1.0500
+ 333.000n 0.9250
+ 336.000n 0.9250
+ 337.000n 0.8000
+ 340.000n 0.8000
+ )

* bias, detector, buffer and ladder
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

* estimated wire loads
CWIN  DIN  0 50f
CWPK  VPK  0 20f
CWCH  VCH  0 10f
CWTOP VTOP 0 50f

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
save v(vtop) v(dsrc)
tran 20p 340n
wrdata detector.txt v(vtop) v(dsrc)
.endc
.end
