* ---------------------------------------------------------------------------
* surslice_bias.spice  constant-gm bias with start-up leg
* ---------------------------------------------------------------------------
.subckt surslice_bias VDD VSS NB PB NBL

* beta multiplier
XM1 NB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=1      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ NB unit diode, 10 uA
XM2 PB  NB  NS  VSS sky130_fd_pr__nfet_01v8 w=8   l=1      ad=2.32 as=2.32 pd=16.58 ps=16.58  $ K = 4
XR1 NS  VSS VSS     sky130_fd_pr__res_high_po   w=1   l=28                                       $ about 9 kohm, 10 uA at tt
XM3 NB  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=1      ad=1.16 as=1.16 pd=8.58  ps=8.58   $ PB unit
XM4 PB  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=1      ad=1.16 as=1.16 pd=8.58  ps=8.58   $ PB unit diode

* start-up
XM5 PB  ST  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=1      ad=0.29 as=0.29 pd=2.58  ps=2.58   $ pulls PB down until NB rises
XM6 ST  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10     ad=0.15 as=0.15 pd=1.6   ps=1.6    $ weak pull-up, under 0.3 uA
XM7 ST  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ overrides XM6 once NB is up

* bleed reference
XM8 NBL PB  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=4      ad=0.29 as=0.29 pd=2.58  ps=2.58   $ about 0.6 uA
XM9 NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=1  m=4 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ diode for the peak bleed sink
.ends surslice_bias
