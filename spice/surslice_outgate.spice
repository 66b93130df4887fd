* ---------------------------------------------------------------------------
* surslice_outgate.spice  output gate, DOUT is QHI or not QLO
* ---------------------------------------------------------------------------
.subckt surslice_outgate VDD VSS QHI QLO DOUT

* QHI inverted
XM1P QHIB QHI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pair
XM1N QHIB QHI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pair

* NAND of QHIB and QLO
XM2P DOUT QHIB VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 20 fF in 100 ps
XM3P DOUT QLO  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 20 fF in 100 ps
XM2N DOUT QHIB MID VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ series pair
XM3N MID  QLO  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ series pair
.ends surslice_outgate
