* ---------------------------------------------------------------------------
* surslice_comparator.spice  StrongARM comparator with SR latch
* ---------------------------------------------------------------------------
.subckt surslice_comparator VDD VSS INP REF CLK NB Q QB DINP DREF

* input pair
* lvt keeps the tail source near saturation at a 0.86 V tap at ss
XMINP DINP INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5       ad=2.32   as=2.32   pd=16.58 ps=16.58  $ carries the tail at a 0.86 V tap at ss
XMREF DREF REF  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5       ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matches XMINP

* clocked tail
* The switch sits above the source so that the NB gate sees no clock step.
XMSW  TAIL CLK  NS   VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 m=8  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 10 mV drop at 200 uA
XMCS  NS   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1    m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 30 NB units, decides within the high phase at ss

* regeneration
XMN1  OUTN OUTP DINP VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt, wide for the drawn OUTN load
XMN2  OUTP OUTN DREF VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt, wide for the drawn OUTP load
XMP1  OUTN OUTP VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.1  l=0.35      ad=0.32   as=0.32   pd=2.78  ps=2.78   $ lvt regenerates at ss
XMP2  OUTP OUTN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.1  l=0.35      ad=0.32   as=0.32   pd=2.78  ps=2.78   $ lvt regenerates at ss

* precharge
* With 0.84 um devices the controller's search at ss ended up to 14 mV off,
* while single decisions from a full reset were right. The nodes carry the
* longer trim units, and a slow reset most likely let each decision lean on
* the one before.
XMPC1 OUTN CLK  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ full reset in the low phase at ss
XMPC2 OUTP CLK  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ full reset in the low phase at ss
XMPC3 DINP CLK  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ full reset in the low phase at ss
XMPC4 DREF CLK  VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ full reset in the low phase at ss

* output isolation
* Two inverters per side keep the latch state off the regeneration nodes,
* which otherwise gives a few mV of hysteresis.
XMI1  SETB OUTN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35      ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ trips early on a fall
XMI2  SETB OUTN VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum load
XMI3  SETN SETB VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ drives the drawn latch load
XMI4  SETN SETB VSS  VSS sky130_fd_pr__nfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ drives the drawn latch load
XMI5  RSTB OUTP VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35      ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ trips early on a fall
XMI6  RSTB OUTP VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum load
XMI7  RSTN RSTB VDD  VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ drives the drawn latch load
XMI8  RSTN RSTB VSS  VSS sky130_fd_pr__nfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ drives the drawn latch load

* NAND SR latch
XMLP1 Q    SETN VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives 10 fF
XMLP2 Q    QB   VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives 10 fF
XMLN1 Q    SETN LQ   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ series pair
XMLN2 LQ   QB   VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ series pair
XMLP3 QB   RSTN VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matches Q
XMLP4 QB   Q    VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ matches Q
XMLN3 QB   RSTN LQB  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ series pair
XMLN4 LQB  Q    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58   $ series pair
.ends surslice_comparator
