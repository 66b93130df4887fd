* ---------------------------------------------------------------------------
* surslice_ladder.spice  tap ladder between peak and floor
* ---------------------------------------------------------------------------
.subckt surslice_ladder VTOP V75 V25 VFLOOR VSS

* segments, two halves each
* The generator draws only the kit's fixed widths; 1.41 um halves the body
* mismatch of the 0.69 um strip. Halves interleave in layout.
XR1A VTOP N1   VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR1B N1   V75  VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR2A V75  N2   VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR2B N2   V50  VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR3A V50  N3   VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR3B N3   V25  VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR4A V25  N4   VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment
XR4B N4   VFLOOR VSS sky130_fd_pr__res_high_po_1p41 l=42.36  $ 10 kohm half segment

* tap capacitors
* 4 x 24 x 24 um per tap keeps 4.1 pF at the low capacitor corner against
* kickback. The generator draws at most 30 um a side.
XC75A V75 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC75B V75 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC75C V75 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC75D V75 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC25A V25 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC25B V25 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC25C V25 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
XC25D V25 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.17 pF
.ends surslice_ladder
