* x
.subckt surslice_trim A B
R1 A B 1k
.ends
