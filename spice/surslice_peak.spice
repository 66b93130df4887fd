* ---------------------------------------------------------------------------
* surslice_peak.spice  peak detector with hold capacitor
* ---------------------------------------------------------------------------
.subckt surslice_peak VDD VSS DIN VFB VCH VPK NB PB NBL

* OTA
XMT   TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=1   m=4 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ four bias units, 40 uA
XM1   OUT  DIN  TAIL VSS sky130_fd_pr__nfet_01v8     w=20  l=1       ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion for gm
XM2   MD   VFB  TAIL VSS sky130_fd_pr__nfet_01v8     w=20  l=1       ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XM1
XM3   MD   MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=64  l=0.5     ad=18.6 as=18.6 pd=128.6 ps=128.6  $ weak inversion, short for the loop pole
XM4   OUT  MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=72  l=0.5     ad=20.9 as=20.9 pd=144.6 ps=144.6  $ 9/8 of XM3

* At the bleed current the charger gate sits a few hundred mV below VDD,
* where XM4 is close to triode. The 9:8 mirror lets the OTA hold its output
* there with almost no input; with 1:1, VPK settles about 7 mV high at tt.
* The mirror is single wide devices because m copies share one mismatch draw.

* charger
XMLIM VX   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=4   l=1   m=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ two PB units, 20 uA limit
XMCH  VCH  OUT  VX   VX  sky130_fd_pr__pfet_01v8_lvt w=5   l=2       ad=1.45 as=1.45 pd=10.58 ps=10.58  $ L=2 holds ff leakage to a few nA
XRZ   VCH  VPK  VSS      sky130_fd_pr__res_high_po   w=1   l=7                                          $ 2.6 kohm loop zero
XCH   VPK  VSS           sky130_fd_pr__cap_mim_m3_1  w=22  l=22                                         $ 1 pF hold
XMBL  VPK  NBL  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=14      ad=0.15 as=0.15 pd=1.6   ps=1.6    $ 1/112 of the NBL diode, 16 nA
.ends surslice_peak
