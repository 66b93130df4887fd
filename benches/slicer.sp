* slicer  whole circuit with the controller at one swing and rate

* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
.param swing=0.25 rate=250e6
.param tsym={1/rate} ttran=1n vfloor_in=0.8
.param trst=500n tclk0={(tsym+ttran)/2}
.param tstop={trst+185*tsym}

.include $ROOT/spice/surslice_core.spice
.include $ROOT/spice/surslice.spice
.include $ROOT/benches/stream.inc
.include $ROOT/benches/controller.inc

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
VSUP    vdd     0   {vdd}
RDIN    din_src din 200
RFLOOR  vfl_src vfloor 100
VFLOOR  vfl_src 0   {vfloor_in}
VCLK    clk_src 0   pulse(0 {vdd} {tclk0-50p} 100p 100p {tsym/2-100p} {tsym})
RCLK    clk_src clk 50
VRST    rst_n   0   pwl(0 {vdd} 200p {vdd} 300p 0 {trst} 0 {trst+100p} {vdd})

* bench parameters as voltages, for the post script
VPRMSW  prm_swing 0 {swing}
VPRMRT  prm_rate  0 {rate/1e9}

* ---------------------------------------------------------------------------
* slicer
* ---------------------------------------------------------------------------
XDUT vdd 0 din vfloor clk dout clkl cal q_hi q_lo
+ code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+ code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0 surslice
CDOUT dout 0 20f

* reltol is 1e-3 with the KLU solver for this long run: in trials at tt the
* thresholds moved by less than 0.03 mV against 1e-4, and the run took a
* quarter less time or better.
*
* The step is capped at 1 ns at 250 Mb/s, as in the thresholds bench, and at
* 50 ps at 500 Mb/s, where a 1 ns or 200 ps cap left another HI code (4
* against -1), because the comparators there decide close to the clock's
* falling edge. With 50 ps the counts and codes came out the same as with
* 20 ps (tt at both rates, ss at 250 Mb/s), and the power moved by less than
* 0.02 %. At 250 Mb/s the 1 ns cap gave the same counts and codes as 50 ps at
* tt and ss, with the power within 0.05 %.
.param tmax={rate > 300e6 ? 50e-12 : 1e-9}
.options reltol=1e-3 klu
.tran 20p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(rst_n) v(done) v(dout) v(xdut.xout.d) v(din_src) i(vsup) v(prm_swing) v(prm_rate)
+ v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
run
wrdata slicer.txt v(clk_src) v(rst_n) v(done) v(dout) v(xdut.xout.d) v(din_src) i(vsup) v(prm_swing) v(prm_rate)
+ v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
.endc
.end
