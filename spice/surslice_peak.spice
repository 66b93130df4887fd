* ---------------------------------------------------------------------------
* surslice_peak.spice  peak detector with steered charge current
* ---------------------------------------------------------------------------
.subckt surslice_peak VDD VSS DIN VFB VCH VPK NB PB NBL

* OTA
XMT   TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   m=17 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 17 bias units, 170 uA for the output slew
XM1   OUT  DIN  TAIL VSS sky130_fd_pr__nfet_01v8     w=14   l=0.66     ad=4.06  as=4.06  pd=28.58  ps=28.58  $ W/L 21 for the OTA's gm, small area for a small gate charge
XM2   MD   VFB  TAIL VSS sky130_fd_pr__nfet_01v8     w=14   l=0.66     ad=4.06  as=4.06  pd=28.58  ps=28.58  $ matches XM1; its gate charge kicks VFB as the tail moves
XM3   MD   MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=70   l=0.35     ad=20.3  as=20.3  pd=140.58 ps=140.58 $ VSG tracks the charge device's turn-on
XM4   OUT  MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=78   l=0.35     ad=22.62 as=22.62 pd=156.58 ps=156.58 $ 1.114 of XM3, centres the rest error

* At rest the charge device carries only the bleed, so OUT sits 0.22 to 0.5 V
* below VDD and XM4 works close to triode. The short lvt mirror puts MD near
* that level at every corner, and the 11 % extra width of XM4 takes out the
* offset that XM4's lower V_SD leaves. The OTA's gain is low, so the mirror
* ratio and the input gm move the rest error and the end of acquisition
* together, and the step rows hold them in place. When DIN leaves a top, XM2
* takes the whole tail current and the tail falls 40 to 60 mV; XM2's gate
* charge then pulls VFB and VPK down, the larger part of the droop at ff. The
* pair's W/L of 21 sets its gm, and its small area keeps that charge small.

* steered charge current
XMQN  PQ   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1        ad=0.58  as=0.58  pd=4.58   ps=4.58   $ one bias unit
XMQD  PQ   PQ   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=1        ad=5.8   as=5.8   pd=40.58  ps=40.58  $ wide for a small VDSAT
XMQ   VX   PQ   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=1   m=26 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ I_Q, 26 units, 150 uA at ss
XMCH  VCH  OUT  VX   VX  sky130_fd_pr__pfet_01v8_lvt w=60   l=0.5      ad=17.4  as=17.4  pd=120.58 ps=120.58 $ hold leakage about 1 nA at ff
XMDP  VSS  VG   VX   VX  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 m=20 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ dump device, 20 replica units

* VX replica
* The replica carries 1/26 of the dump device's current at 1/20 of its width,
* so VX sits about 20 mV above VA, which is VDD less the drop on XRR. The drop
* scales with the bias current, like the VDSAT of XMQ. At high supply the
* clamp XMK1, XMK2 holds VA near 1.6 V, so that OUT rests far enough below
* VDD for XM4 to stay saturated (V_SD 0.22 V against V_DSAT 0.18 V at ff).
XRR   VDD  VA   VSS      sky130_fd_pr__res_high_po   w=1    l=45                                               $ VDD - VX, 0.14 V at ss
XMDR  VG   VG   VA   VA  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5      ad=0.58  as=0.58  pd=4.58   ps=4.58   $ one dump unit
XMRN  VG   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1        ad=0.58  as=0.58  pd=4.58   ps=4.58   $ one bias unit
XMK1  VK   VK   VSS  VSS sky130_fd_pr__nfet_01v8     w=16   l=1        ad=4.64  as=4.64  pd=32.58  ps=32.58  $ clamp, off at ss, VX 1.62 V at ff
XMK2  VK   VK   VA   VA  sky130_fd_pr__pfet_01v8     w=32   l=1        ad=9.28  as=9.28  pd=64.58  ps=64.58  $ clamp, off at ss, VX 1.62 V at ff

* hold
XRZ   VCH  VPK  VSS      sky130_fd_pr__res_high_po   w=1.8  l=1.9                                              $ loop zero, about 0.8 kohm; 1.9 um keeps the single top's charge with the small pair
XCH   VPK  VSS           sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                               $ 1 pF hold
XMBL  VPK  NBL  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=12.5     ad=0.15  as=0.15  pd=1.6    ps=1.6    $ 1/100 of the NBL diode, 17 nA at tt, under the droop row's 39 nA/pF
.ends surslice_peak
