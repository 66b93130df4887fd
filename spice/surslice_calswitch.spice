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

* calibration gate, on while CAL is high
XMKN  TAP  CAL  INP  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate
XMKP  TAP  CALB INP  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate

* reference replica, always on
XMRN  TAP  VDD  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path
XMRP  TAP  VSS  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path

* reference dummy, always off, matches the idle gate on INP
XMON  TAP  VSS  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only
XMOP  TAP  VDD  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only
.ends surslice_calswitch
