* ---------------------------------------------------------------------------
* surslice_peak.spice  peak detector with hold capacitor
* ---------------------------------------------------------------------------
.subckt surslice_peak VDD VSS DIN VFB VCH VPK NB PB NBL

* OTA
XMT   TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=1   m=4 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ four bias units, 40 uA
XM1   OUT  DIN  TAIL VSS sky130_fd_pr__nfet_01v8     w=20  l=1       ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion for gm
XM2   MD   VFB  TAIL VSS sky130_fd_pr__nfet_01v8     w=20  l=1       ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XM1
XM3   MD   MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, low VDSAT near the rail
XM4   OUT  MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 9:8, see below

* The output copy is 9/8 of the diode so that the OTA output rests near the
* charger's bleed point, close to VDD, with little input; a 1:1 mirror leaves
* VPK about 8 mV high at typical.

* charger
XMLIM VX   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=4   l=1   m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ two PB units, 20 uA limit
XMCH  VCH  OUT  VX   VX  sky130_fd_pr__pfet_01v8_lvt w=5   l=2       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ L=1 keeps ff leakage near 10 nA
XRZ   VCH  VPK  VSS      sky130_fd_pr__res_high_po   w=1   l=7                                          $ 2.6 kohm loop zero
XCH   VPK  VSS           sky130_fd_pr__cap_mim_m3_1  w=22  l=22                                         $ 1 pF hold
XMBL  VPK  NBL  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=10      ad=0.15 as=0.15 pd=1.6   ps=1.6    $ 1/80 of the NBL diode, 20 nA
.ends surslice_peak
