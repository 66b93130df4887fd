* ---------------------------------------------------------------------------
* surslice_clkbuf.spice  clock buffer for comparators and controller
* ---------------------------------------------------------------------------
.subckt surslice_clkbuf VDD VSS CLK CLKC CLKL

* input stage
XM1P CK1  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the wider second stage
XM1N CK1  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ drives the wider second stage

* comparator clock, about 150 fF drawn
XM2P CLKC CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 m=8  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ 50 ps edges
XM2N CLKC CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 m=4  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ 50 ps edges

* controller clock, about 10 fF
XM3P CLKL CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ a few cell pins
XM3N CLKL CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ a few cell pins
.ends surslice_clkbuf
