* lead amplifier's input devices as the merge writes Magic's fingers, three trim slices
* Slice 1 is drawn the other way round and the base in two devices. The cascodes share the
* slices' nets and the trim DAC's devices share their names, and neither may be counted.
.subckt trim_dac gate_lead mid_lead0 vss
X0 mid_lead0 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=84.0 l=0.15 nf=100
.ends trim_dac
.subckt core rf_in drain_lead cg0 cg1 cg2 cghalf vss
X3 mid_lead gate_lead vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=170 mult=170
X4 vss gate_lead mid_lead vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ m=170 mult=170 ad=0.1218 as=0.1229
X7 mid_lead vcas drain_lead vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=170 mult=170
X11 mid_lead0 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=9 mult=9
X12 drain_lead cg0 mid_lead0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=5 mult=5
X15 vss gate_lead mid_lead1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=10 mult=10
X16 mid_lead1 cg1 drain_lead vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=5 mult=5
X20 mid_lead2 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=11 mult=11
X21 drain_lead cg2 mid_lead2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=5 mult=5
X30 mid_leadh gate_lead vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=6 mult=6   ; half slice
X31 drain_lead cghalf mid_leadh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=3 mult=3
X40 gate_lead rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends core
