* ---------------------------------------------------------------------------
* surslice_calswitch.spice  input and calibration transmission gates
* ---------------------------------------------------------------------------
.subckt surslice_calswitch VDD VSS DIN TAP INP REF CAL

* CAL complement
XMCP  CALB CAL  VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.2 pF of gates
XMCN  CALB CAL  VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.2 pF of gates

* Every gate below is sized for 0.9 kohm at 0.85 V at ss, where neither
* device of the pair is far above threshold.

* data gate, on while CAL is low
XMDN  DIN  CALB INP  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 12 um, low inputs
XMDP  DIN  CAL  INP  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 36 um, high inputs

* source resistors
* Each tap path copies the 200 ohm DIN source so that the clock kickback,
* common to INP and REF, reaches both inputs through the same impedance.
XRK   TAP  TAPK VSS sky130_fd_pr__res_high_po w=5.73 l=2.25                                                $ 200 ohm, calibration path
XRR   TAP  TAPR VSS sky130_fd_pr__res_high_po w=5.73 l=2.25                                                $ 200 ohm, reference path

* calibration gate, on while CAL is high
XMKN  TAPK CAL  INP  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate
XMKP  TAPK CALB INP  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate

* reference replica, always on
XMRN  TAPR VDD  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path
XMRP  TAPR VSS  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path

* reference dummy, always off, matches the idle gate on INP
XMON  TAPR VSS  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only
XMOP  TAPR VDD  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only
.ends surslice_calswitch
