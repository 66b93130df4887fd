* ---------------------------------------------------------------------------
* surslice_ladder.spice  tap ladder between peak and floor
* ---------------------------------------------------------------------------
.subckt surslice_ladder VTOP V75 V25 VFLOOR VSS

* segments, two halves each
* w = 1 um keeps the 20 kohm segment short; halves interleave in layout
XR1A VTOP N1   VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR1B N1   V75  VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR2A V75  N2   VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR2B N2   V50  VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR3A V50  N3   VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR3B N3   V25  VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR4A V25  N4   VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment
XR4B N4   VFLOOR VSS sky130_fd_pr__res_high_po w=1 l=30  $ 10 kohm half segment

* tap capacitors
* 2 x 34 x 34 um per tap keeps 4.1 pF at the low capacitor corner against kickback
XC75A V75 VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF
XC75B V75 VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF
XC25A V25 VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF
XC25B V25 VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF
.ends surslice_ladder
