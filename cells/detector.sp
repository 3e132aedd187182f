* Square-law power detector
.subckt detector rf_out ib_det vdet vref vdd vss

* bias stack
xmtop ib_det ib_det mid mid sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41 ps=62  ; copy of the nfet follower, so vdet sits at mid
xmbot mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; lvt keeps ib_det below 1.3 V at slow_cold
xcbias ib_det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                       ; holds the gate bias still against RF leaking through the resistors

* rising nfet follower
* Both followers run deep in weak inversion, because the gate sees only about 50 mV. Tying the
* body to the source (own p-well in deep n-well) adds about 8% of slope. The follower, its caps
* and its current are four times the smallest that gives the slope, because the follower's
* output noise sets most of the comparator's error.
xcin rf_out gate_det sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                    ; 0.8 pF, in series with the small gate
xrdet gate_det ib_det vss sky130_fd_pr__res_high_po_0p69 l=13.48                               ; 7 kohm, 6 ns with the coupling cap
xmdet vdd gate_det vdet vdet sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41 ps=62  ; 10 uA, gate small against the coupling cap
xmsinkdet vdet mid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcdet vdet vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                          ; 2 pF hold, about 8 ns with the follower

* falling pfet follower
* vref is a second detector of the opposite sign rather than a quiet copy of the
* first. With the core's real output level, a quiet reference left 2.4 mV/dB at
* fast_hot, and the two signs together give about 1.5 times that.
xmpmirror pbias mid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; 10 uA
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmsourceref vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcinref rf_out gate_ref sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrref gate_ref vss vss sky130_fd_pr__res_high_po_0p69 l=13.48                                  ; gate at 0 V, so vref sits one Vsg up
xmref vss gate_ref vref vref sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41 ps=62  ; body on its source, own n-well
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends
