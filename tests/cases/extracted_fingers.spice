* three fingers of one device, the middle one extracted the other way round and the last at
* the array's end with a wider source, a finger of another width on the same nets, and a lone
* finger
.subckt pair d1 g1 s1 d2 vss
X0 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.84 l=0.15
Cw0 d1 vss 1.5e-15
X1 s1 g1 d1 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=0.84 l=0.15
X2 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.6 ps=3.5 w=0.84 l=0.15
X3 d2 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=0.84 l=0.15
X5 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1.68 l=0.15
X4 d1 s1 vss sky130_fd_pr__res_high_po_5p73 l=9.22
.ends pair
