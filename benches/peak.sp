surslice peak detector step, droop and overshoot
* DIN is a precoded PRBS9 duobinary stream (benches/stream.py) at 250 Mb/s:
* five top symbols at 250 mV swing, 32 symbols without a top (droop), 50
* pattern symbols, then the swing steps to 500 mV where the next 25 symbols
* hold the fewest tops. A second copy of the detector sees the step where
* those symbols hold the pattern's median count of tops. The sources below
* are written by "python3 benches/post/peak.py pwl".

* The ladder sits inside the drawn core, so its schematic is included.
.include $ROOT/spice/surslice_ladder.spice

* supplies and references
VDD   VDD  0 {vdd}
VFL   FSRC 0 0.8
RFL   FSRC VFL 100
RFLM  FSRC VFLM 100

* inputs
RDIN  DSRC  DIN  200
RDINM DSRCM DINM 200
VDIN DSRC 0 pwl(
+ 0.000n 1.0500
+ 20.000n 1.0500
+ 21.000n 0.8000
+ 24.000n 0.8000
+ 25.000n 0.9250
+ 40.000n 0.9250
+ 41.000n 0.8000
+ 44.000n 0.8000
+ 45.000n 0.9250
+ 48.000n 0.9250
+ 49.000n 0.8000
+ 52.000n 0.8000
+ 53.000n 0.9250
+ 64.000n 0.9250
+ 65.000n 0.8000
+ 68.000n 0.8000
+ 69.000n 0.9250
+ 72.000n 0.9250
+ 73.000n 0.8000
+ 76.000n 0.8000
+ 77.000n 0.9250
+ 80.000n 0.9250
+ 81.000n 0.8000
+ 92.000n 0.8000
+ 93.000n 0.9250
+ 96.000n 0.9250
+ 97.000n 0.8000
+ 104.000n 0.8000
+ 105.000n 0.9250
+ 108.000n 0.9250
+ 109.000n 0.8000
+ 124.000n 0.8000
+ 125.000n 0.9250
+ 132.000n 0.9250
+ 133.000n 0.8000
+ 140.000n 0.8000
+ 141.000n 0.9250
+ 148.000n 0.9250
+ 149.000n 1.0500
+ 160.000n 1.0500
+ 161.000n 0.9250
+ 168.000n 0.9250
+ 169.000n 1.0500
+ 188.000n 1.0500
+ 189.000n 0.9250
+ 196.000n 0.9250
+ 197.000n 1.0500
+ 204.000n 1.0500
+ 205.000n 0.9250
+ 208.000n 0.9250
+ 209.000n 0.8000
+ 216.000n 0.8000
+ 217.000n 0.9250
+ 228.000n 0.9250
+ 229.000n 1.0500
+ 232.000n 1.0500
+ 233.000n 0.9250
+ 236.000n 0.9250
+ 237.000n 0.8000
+ 240.000n 0.8000
+ 241.000n 0.9250
+ 244.000n 0.9250
+ 245.000n 1.0500
+ 248.000n 1.0500
+ 249.000n 0.9250
+ 256.000n 0.9250
+ 257.000n 1.0500
+ 260.000n 1.0500
+ 261.000n 0.9250
+ 272.000n 0.9250
+ 273.000n 0.8000
+ 284.000n 0.8000
+ 285.000n 0.9250
+ 296.000n 0.9250
+ 297.000n 1.0500
+ 304.000n 1.0500
+ 305.000n 0.9250
+ 308.000n 0.9250
+ 309.000n 0.8000
+ 316.000n 0.8000
+ 317.000n 0.9250
+ 320.000n 0.9250
+ 321.000n 1.0500
+ 324.000n 1.0500
+ 325.000n 0.9250
+ 328.000n 0.9250
+ 329.000n 0.8000
+ 332.000n 0.8000
+ 333.000n 0.9250
+ 336.000n 0.9250
+ 337.000n 1.0500
+ 360.000n 1.0500
+ 361.000n 0.8000
+ 364.000n 0.8000
+ 365.000n 1.0500
+ 372.000n 1.0500
+ 373.000n 0.8000
+ 380.000n 0.8000
+ 381.000n 1.0500
+ 392.000n 1.0500
+ 393.000n 1.3000
+ 396.000n 1.3000
+ 397.000n 1.0500
+ 408.000n 1.0500
+ 409.000n 0.8000
+ 412.000n 0.8000
+ 413.000n 1.0500
+ 444.000n 1.0500
+ 445.000n 0.8000
+ 448.000n 0.8000
+ 449.000n 1.0500
+ 464.000n 1.0500
+ 465.000n 0.8000
+ 468.000n 0.8000
+ 469.000n 1.0500
+ 480.000n 1.0500
+ 481.000n 1.3000
+ 488.000n 1.3000
+ )
VDINM DSRCM 0 pwl(
+ 0.000n 1.0500
+ 20.000n 1.0500
+ 21.000n 0.8000
+ 24.000n 0.8000
+ 25.000n 0.9250
+ 40.000n 0.9250
+ 41.000n 0.8000
+ 44.000n 0.8000
+ 45.000n 0.9250
+ 48.000n 0.9250
+ 49.000n 0.8000
+ 52.000n 0.8000
+ 53.000n 0.9250
+ 64.000n 0.9250
+ 65.000n 0.8000
+ 68.000n 0.8000
+ 69.000n 0.9250
+ 72.000n 0.9250
+ 73.000n 0.8000
+ 76.000n 0.8000
+ 77.000n 0.9250
+ 80.000n 0.9250
+ 81.000n 0.8000
+ 92.000n 0.8000
+ 93.000n 0.9250
+ 96.000n 0.9250
+ 97.000n 0.8000
+ 104.000n 0.8000
+ 105.000n 0.9250
+ 108.000n 0.9250
+ 109.000n 0.8000
+ 124.000n 0.8000
+ 125.000n 0.9250
+ 132.000n 0.9250
+ 133.000n 0.8000
+ 140.000n 0.8000
+ 141.000n 0.9250
+ 148.000n 0.9250
+ 149.000n 0.8000
+ 152.000n 0.8000
+ 153.000n 0.9250
+ 164.000n 0.9250
+ 165.000n 1.0500
+ 168.000n 1.0500
+ 169.000n 0.9250
+ 172.000n 0.9250
+ 173.000n 0.8000
+ 184.000n 0.8000
+ 185.000n 0.9250
+ 192.000n 0.9250
+ 193.000n 0.8000
+ 200.000n 0.8000
+ 201.000n 0.9250
+ 208.000n 0.9250
+ 209.000n 0.8000
+ 212.000n 0.8000
+ 213.000n 0.9250
+ 232.000n 0.9250
+ 233.000n 1.0500
+ 236.000n 1.0500
+ 237.000n 0.9250
+ 244.000n 0.9250
+ 245.000n 1.0500
+ 248.000n 1.0500
+ 249.000n 0.9250
+ 252.000n 0.9250
+ 253.000n 0.8000
+ 256.000n 0.8000
+ 257.000n 0.9250
+ 264.000n 0.9250
+ 265.000n 0.8000
+ 276.000n 0.8000
+ 277.000n 0.9250
+ 280.000n 0.9250
+ 281.000n 1.0500
+ 288.000n 1.0500
+ 289.000n 0.9250
+ 292.000n 0.9250
+ 293.000n 0.8000
+ 296.000n 0.8000
+ 297.000n 0.9250
+ 308.000n 0.9250
+ 309.000n 1.0500
+ 324.000n 1.0500
+ 325.000n 0.9250
+ 332.000n 0.9250
+ 333.000n 1.0500
+ 348.000n 1.0500
+ 349.000n 1.3000
+ 352.000n 1.3000
+ 353.000n 1.0500
+ 360.000n 1.0500
+ 361.000n 1.3000
+ 368.000n 1.3000
+ 369.000n 1.0500
+ 372.000n 1.0500
+ 373.000n 0.8000
+ 380.000n 0.8000
+ 381.000n 1.0500
+ 392.000n 1.0500
+ 393.000n 1.3000
+ 396.000n 1.3000
+ 397.000n 1.0500
+ 400.000n 1.0500
+ 401.000n 0.8000
+ 404.000n 0.8000
+ 405.000n 1.0500
+ 408.000n 1.0500
+ 409.000n 1.3000
+ 412.000n 1.3000
+ 413.000n 1.0500
+ 420.000n 1.0500
+ 421.000n 1.3000
+ 424.000n 1.3000
+ 425.000n 1.0500
+ 436.000n 1.0500
+ 437.000n 0.8000
+ 448.000n 0.8000
+ 449.000n 1.0500
+ 460.000n 1.0500
+ 461.000n 1.3000
+ 468.000n 1.3000
+ 469.000n 1.0500
+ 472.000n 1.0500
+ 473.000n 0.8000
+ 480.000n 0.8000
+ 481.000n 1.0500
+ 484.000n 1.0500
+ 485.000n 1.3000
+ 488.000n 1.3000
+ )

* bias, detector, buffer and ladder
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

* second copy for the median window
XBM   VDD 0 NBM PBM NBLM NCM VFLM surslice_bias
XPM   VDD 0 DINM VCHM VCHM VPKM NBM PBM NBLM surslice_peak
XUM   VDD 0 VPKM VTOPM VTOPM NBM surslice_buffer
XLM   VTOPM V75M V25M VFLM 0 surslice_ladder

* estimated wire loads
CWIN  DIN   0 50f
CWPK  VPK   0 20f
CWCH  VCH   0 10f
CWTOP VTOP  0 50f
CWINM DINM  0 50f
CWPKM VPKM  0 20f
CWCHM VCHM  0 10f
CWTPM VTOPM 0 50f

.control
set wr_singlescale
set wr_vecnames
set ngbehavior=hsa
save v(vpk) v(dsrc) v(fsrc) v(din) v(vch) v(xp.out) v(xp.vx) v(vpkm) v(dsrcm)
+ @m.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp.xmbl.msky130_fd_pr__nfet_01v8[id]
tran 20p 488n
wrdata peak.txt v(vpk) v(dsrc) v(fsrc) v(din) v(vch) v(xp.out) v(xp.vx) v(vpkm) v(dsrcm)
+ @m.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp.xmbl.msky130_fd_pr__nfet_01v8[id]
.endc
.end
