surslice power-up with the shortest reset of the port table
* VDD ramps from zero in 1 us with every node at zero. The stream and the
* clock start 500 ns before RST_N is released, 11 us after VDD is valid.
* After DONE, RST_N falls again for 200 ns, and the calibration that follows on
* the settled circuit gives the codes of a long reset.

* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
.param swing=0.25 rate=250e6
.param tsym={1/rate} ttran=1n vfloor_in=0.8
.param tramp=1u trelease={tramp+11u} tstream={trelease-500n}
.param tagain={trelease+200n} tlong=200n
.param tstop={tagain+tlong+200n}
.param tclk0={tstream+(tsym+ttran)/2}

.include $ROOT/spice/surslice_core.spice
.include $ROOT/spice/surslice.spice
.include $ROOT/benches/delayed.inc
.include $ROOT/benches/controller.inc

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
VSUP    vdd     0   pwl(0 0 {tramp} {vdd})
RDIN    din_src din 200
RFLOOR  vfl_src vfloor 100
VFLOOR  vfl_src 0   {vfloor_in}
VCLK    clk_src 0   pulse(0 {vdd} {tclk0-50p} 100p 100p {tsym/2-100p} {tsym})
RCLK    clk_src clk 50
VRST    rst_n   0   pwl(0 {vdd} 200p {vdd} 300p 0 {trelease} 0 {trelease+100p} {vdd}
+                       {tagain} {vdd} {tagain+100p} 0 {tagain+tlong} 0 {tagain+tlong+100p} {vdd})
VPRMVD  prm_vdd 0   {vdd}

* ---------------------------------------------------------------------------
* slicer
* ---------------------------------------------------------------------------
XDUT vdd 0 din vfloor clk dout clkl cal q_hi q_lo
+ code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+ code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0 surslice
CDOUT dout 0 20f

* The circuit is quiet until the stream starts, so the step is left to the
* truncation error with the clock edges as breakpoints. reltol is 1e-3 with
* the KLU solver: in a trial at tt the codes came out the same as with 1e-4,
* in less than half the time.
*
* The step is capped at 10 ns, since 1 ns held the 10 us of settling before
* the stream to some 10000 time points. The codes after both resets and the
* calibration cycles came out the same at tt and ss, and the run took 241 CPU
* seconds against 279 at ss (193 against 224 at tt).
.options reltol=1e-3 klu
.tran 1n {tstop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(rst_n) v(done) v(prm_vdd)
+ v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
run
wrdata powerup.txt v(clk_src) v(rst_n) v(done) v(prm_vdd)
+ v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
.endc
.end
