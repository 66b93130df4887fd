* ---------------------------------------------------------------------------
* surslice_bias.spice  constant-gm and tail references with start-up legs
* ---------------------------------------------------------------------------
.subckt surslice_bias VDD VSS NB PB NBL NC VFLOOR wnc=2 lnc=1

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

* ===========================================================================
* comparator tail reference NC
* ===========================================================================
* A beta multiplier of lvt replicas of the comparator input pair, with the
* source of the wide side held at VFLOOR/6 instead of a resistor. The
* replica's overdrive then follows the divider ratio alone, so the current
* rises at ss and -40 C and falls at ff and 85 C with the mobility.

* replicas at a 1:4 current density
XRB  PN  GR  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the pair's current per square, 5 uA; l=4 for low DIBL
XRA1 GR  GR  SR  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode side, one of four units
XRA2 GR  GR  SR  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ separate units average their mismatch
XRA3 GR  GR  SR  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ separate units average their mismatch
XRA4 GR  GR  SR  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ separate units average their mismatch

* mirror and output unit
XPB  PN  PN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA diode, lvt leaves XRB saturated at ss
XPA  GR  PN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches XPB, long against the drain spread
XPC  NC  PN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ 1.75 times XPB, 10 uA at tt
XNC  NC  NC  VSS VSS sky130_fd_pr__nfet_01v8 w={wnc} l={lnc} ad={0.29*wnc} as={0.29*wnc}
+    pd={2*wnc+0.58} ps={2*wnc+0.58}                                                          $ tail source unit

* divider
* The units are identical, so VR is VFLOOR/6 whatever the resistor corner.
* 0.37 Mohm keeps the load on VFLOOR near 2 uA.
XRD1 VFLOOR RD1 VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ about 61 kohm unit
XRD2 RD1    RD2 VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ about 61 kohm unit
XRD3 RD2    RD3 VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ about 61 kohm unit
XRD4 RD3    RD4 VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ about 61 kohm unit
XRD5 RD4    VR  VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ about 61 kohm unit
XRD6 VR     VSS VSS sky130_fd_pr__res_high_po w=0.5 l=100                                      $ VR = VFLOOR/6

* source hold amplifier
XOT  TN  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1.25 uA tail off PB
XOP  DN  VR  TN  VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ pfet inputs near 0.13 V
XOM  VB  SR  TN  VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches XOP
XOD  DN  DN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ load diode
XOL  VB  DN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ load mirror
XCB  VB  VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              $ about 1 pF, hold loop crosses near 2 MHz

* flipped follower on SR
* With a plain current sink on SR the replica loop has no stable point once
* the amplifier is opened, so SR is made a low-impedance node locally and
* the amplifier only trims its level.
XFV  FX  VB  SR  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt keeps VB in the amplifier's range at ss
XFI  FX  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1.25 uA
XSK  SR  FX  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ sinks the replica current at 0.13 V

* start-up
XS1  PN  STC VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pulls PN down until NC rises
XS2  STC VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6  ps=1.6     $ weak pull-up, under 0.3 uA
XS3  STC NC  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ overrides XS2 once NC is up
.ends surslice_bias
