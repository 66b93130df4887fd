* ---------------------------------------------------------------------------
* surslice_buffer.spice  two-stage Miller buffer for the peak level
* ---------------------------------------------------------------------------
.subckt surslice_buffer VDD VSS VIN VFB VOUT NB

* first stage
XMT  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2  l=1     ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one bias unit, 10 uA
XM1  X    VIN  TAIL VSS sky130_fd_pr__nfet_01v8     w=24 l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58  $ area for offset
XM2  MD   VFB  TAIL VSS sky130_fd_pr__nfet_01v8     w=24 l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches XM1
XM3  MD   MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58  $ low VSG keeps XM2 saturated at 1.3 V
XM4  X    MD   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches XM3

* second stage
XM6  VOUT X    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1     ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 26 uA at the XM3 gate voltage
XM7  VOUT NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2  l=1 m=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two bias units, 20 uA

* compensation
XRZ  X    CZ   VSS      sky130_fd_pr__res_high_po   w=1  l=45                                         $ 15 kohm, zero below the second pole
XCC  CZ   VOUT          sky130_fd_pr__cap_mim_m3_1  w=16 l=15                                         $ 0.5 pF
.ends surslice_buffer
