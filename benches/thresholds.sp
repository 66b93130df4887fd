* thresholds  comparator thresholds after calibration, probed in data mode

* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
.param swing=0.25 rate=250e6
.param tsym={1/rate} ttran=1n vfloor_in=0.8
.param trst=500n tclk0={(tsym+ttran)/2}
.param tstop={296*tsym}

.include $ROOT/spice/surslice_core.spice
.include $ROOT/spice/surslice.spice
.include $ROOT/benches/probe.inc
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
* The step is capped at 1 ns and otherwise left to the truncation error, with
* the clock and stream edges as breakpoints. Against a 20 ps cap at tt and ss
* the null shifts moved by less than 0.06 mV and the tap dips by less than
* 0.01 mV, in a little over half the time. HI at tt and 500 mV swing moved by
* one probe step (1.75 to 2.25 % of span), because its probe at 1.185 V lies
* within a fraction of a millivolt of the trip point. Note that ngspice caps
* the step at the print step when the fourth field is left out.
.options reltol=1e-3 klu
.tran 20p {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(done) v(din_src) v(q_hi) v(q_lo) v(xdut.v75) v(xdut.v25) v(prm_swing) v(prm_rate)
run
wrdata thresholds.txt v(clk_src) v(done) v(din_src) v(q_hi) v(q_lo) v(xdut.v75) v(xdut.v25)
+ v(prm_swing) v(prm_rate)
.endc
.end
