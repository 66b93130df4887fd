surslice taps after the input swing falls from 500 to 250 mV
* The stream runs 100 symbols at 500 mV swing, long enough for the
* detector to hold the 1.3 V top, and then falls to 250 mV at a symbol edge.
* VPK then follows the new peak only at the bleed's rate. Run outside CI
* (make fall), because the record is 40 us long.

* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
.param tsym=4n ttran=1n vfloor_in=0.8
.param swing_before=0.5 swing_after=0.25
.param tstop=40u

.include $ROOT/spice/surslice_ladder.spice
.include $ROOT/benches/fall.inc

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
VDD   VDD     0 {vdd}
VFL   FSRC    0 {vfloor_in}
RFL   FSRC    VFL 100
RDIN  din_src DIN 200

* VFALL marks the fall for the post script
VFALL fall    0 pwl(0 0 {100*tsym} 0 {100*tsym+ttran} 1)

* ---------------------------------------------------------------------------
* bias, detector, buffer and ladder
* ---------------------------------------------------------------------------
XB    VDD 0 NB PB NBL NC VFL surslice_bias
XP    VDD 0 DIN VCH VCH VPK NB PB NBL surslice_peak
XU    VDD 0 VPK VTOP VTOP NB surslice_buffer
XL    VTOP V75 V25 VFL 0 surslice_ladder

* estimated wire loads
CWIN  DIN   0 50f
CWPK  VPK   0 20f
CWCH  VCH   0 10f
CWTOP VTOP  0 50f

* The step is capped at 2 ns and otherwise left to the truncation error,
* with the stream's edges as breakpoints.
.options reltol=1e-3 klu
.tran 1n {tstop} 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(vtop) v(v75) v(v25) v(fsrc) v(fall)
run
linearize v(vtop) v(v75) v(v25) v(fsrc) v(fall)
wrdata swing_fall.txt v(vtop) v(v75) v(v25) v(fsrc) v(fall)
.endc
.end
