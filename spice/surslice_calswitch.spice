* ---------------------------------------------------------------------------
* surslice_calswitch.spice  input and calibration transmission gates
* ---------------------------------------------------------------------------
.subckt surslice_calswitch VDD VSS DIN TAP INP REF CAL CLK
+ wkick=2 ckick=1

* gate drivers
* CAL drives only the first inverter, so that a bounce on its long wire never
* reaches a gate on INP. The reference gates are tied through devices of the
* same sizes, so that the kick on both inputs sees the same gate impedance.
XMCP  CALB CAL  VDD  VDD sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 0.12 pF of gates
XMCN  CALB CAL  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 0.12 pF of gates
XMBP  CALD CALB VDD  VDD sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMCP
XMBN  CALD CALB VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMCN

* reference gate ties
XMTP  RHI  VSS  VDD  VDD sky130_fd_pr__pfet_01v8     w=4    l=0.15       ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMCP, on
XMTN  RLO  VDD  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMCN, on

* Every gate below is sized for 0.9 kohm at 0.85 V at ss, where neither
* device of the pair is far above threshold.

* data gate, on while CAL is low
XMDN  DIN  CALB INP  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 12 um, low inputs
XMDP  DIN  CALD INP  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 36 um, high inputs

* source resistors
* Each tap path copies the 200 ohm DIN source so that the clock kickback,
* common to INP and REF, reaches both inputs through the same impedance.
XRK   TAP  TAPK VSS sky130_fd_pr__res_high_po w=5.73 l=2.25                                                $ 200 ohm, calibration path
XRR   TAP  TAPR VSS sky130_fd_pr__res_high_po w=5.73 l=2.25                                                $ 200 ohm, reference path

* calibration gate, on while CAL is high
XMKN  TAPK CALD INP  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate
XMKP  TAPK CALB INP  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the data gate

* reference replica, always on
XMRN  TAPR RHI  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path
XMRP  TAPR RLO  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the INP path

* reference dummy, always off, matches the idle gate on INP
XMON  TAPR RLO  REF  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=4  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only
XMOP  TAPR RHI  REF  VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ junction load only

* kick cancellation
* The pair draws its channel charge from both inputs at each rising edge,
* and DIN's source and the other comparator's kick set how much of it shows
* on INP. INP gets about the same charge back at the same edge, from a MIM
* capacitor, which follows the supply, and a MOS capacitor, whose channel
* empties as CLK rises. REF keeps its kick, which reaches it through the tap
* path in both modes, so calibration sees it as data mode does.
XMKI  CLK  INP  CLK  VSS sky130_fd_pr__nfet_01v8_lvt w={wkick} l=0.5 ad={0.29*wkick} as={0.29*wkick} pd={2*wkick+0.58} ps={2*wkick+0.58}  $ width from the source-impedance null
XCKI  INP  CLK  sky130_fd_pr__cap_mim_m3_1 w={ckick} l={ckick}                                                                         $ side from the source-impedance null
.ends surslice_calswitch
