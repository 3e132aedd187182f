* GWAPS switched amplifier core
.subckt core rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss

* Every transistor of both amplifiers and both replicas is made of the same 0.84 um finger, in
* the middle of one model bin, so that widths scale as finger counts and nothing else.

* input termination
xrterm0 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46   ; 73 ohm, 50 ohm with the input coil's loss and both gate bias resistors
xrterm1 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrterm2 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrterm3 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrterm4 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrterm5 rf_in vss vss sky130_fd_pr__res_high_po_5p73 l=6.46

* lag amplifier
xcc_lag gate_lag rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50    ; 5 pF, bottom plate on the terminated input
xrb_lag gate_lag bias_lag vss sky130_fd_pr__res_high_po_1p41 l=3.14   ; 1 kohm, 5 ns with the coupling cap
xm_lag mid_lag gate_lag vss vss sky130_fd_pr__nfet_01v8 w=359.52 l=0.15 nf=428 ad=52.1304 as=52.374 pd=124.12 ps=126.38   ; 428 fingers, about 51 mS with its cascode at 5 mA
xmc_lag lag_a vcas mid_lag vss sky130_fd_pr__nfet_01v8 w=179.76 l=0.15 nf=214 ad=26.0652 as=26.3088 pd=62.06 ps=64.32   ; half width keeps the drain capacitance under the pi's shunt leg
xrd_lag0 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22   ; 100 ohm in six strips, body is 90% of it
xrd_lag1 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lag2 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lag3 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lag4 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lag5 vdd lag_a vss sky130_fd_pr__res_high_po_5p73 l=9.22

* lead amplifier base
* The base and the half slice give code 0. Each slice has its own cascode, whose gate the trim
* DAC switches between vcas and ground, so an off slice carries no current and the replica
* stays at one current density. A step is then a ratio of finger counts.
xcc_lead gate_lead rf_in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrb_lead gate_lead bias_lead vss sky130_fd_pr__res_high_po_1p41 l=3.14
xm_lead mid_lead gate_lead vss vss sky130_fd_pr__nfet_01v8 w=286.44 l=0.15 nf=341 ad=41.6556 as=41.6556 pd=99.18 ps=100.86   ; 341 fingers, 428 at code 8 with the half slice, as the lag amplifier
xmc_lead drain_lead vcas mid_lead vss sky130_fd_pr__nfet_01v8 w=142.8 l=0.15 nf=170 ad=20.706 as=20.9496 pd=49.3 ps=51.56
xrd_lead0 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lead1 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lead2 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lead3 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lead4 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22
xrd_lead5 vdd drain_lead vss sky130_fd_pr__res_high_po_5p73 l=9.22

* lead trim slices
* Finger counts come from an integer search over the corners. Each slice grows by about 2.8% of
* the width already on, which is 0.21 to 0.25 dB.
xm_lead0 mid_lead0 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=9 ad=1.218 as=1.218 pd=2.9 ps=4.58
xmc_lead0 drain_lead cg0 mid_lead0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5 ad=0.7308 as=0.7308 pd=1.74 ps=3.42
xccg0 cg0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF, small because vcas charges it whenever the slice turns on
xm_lead1 mid_lead1 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=9 ad=1.218 as=1.218 pd=2.9 ps=4.58
xmc_lead1 drain_lead cg1 mid_lead1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5 ad=0.7308 as=0.7308 pd=1.74 ps=3.42
xccg1 cg1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead2 mid_lead2 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10 ad=1.218 as=1.4616 pd=2.9 ps=5.16
xmc_lead2 drain_lead cg2 mid_lead2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5 ad=0.7308 as=0.7308 pd=1.74 ps=3.42
xccg2 cg2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead3 mid_lead3 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10 ad=1.218 as=1.4616 pd=2.9 ps=5.16
xmc_lead3 drain_lead cg3 mid_lead3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5 ad=0.7308 as=0.7308 pd=1.74 ps=3.42
xccg3 cg3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead4 mid_lead4 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10 ad=1.218 as=1.4616 pd=2.9 ps=5.16
xmc_lead4 drain_lead cg4 mid_lead4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5 ad=0.7308 as=0.7308 pd=1.74 ps=3.42
xccg4 cg4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead5 mid_lead5 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16
xmc_lead5 drain_lead cg5 mid_lead5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0
xccg5 cg5 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead6 mid_lead6 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16
xmc_lead6 drain_lead cg6 mid_lead6 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0
xccg6 cg6 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead7 mid_lead7 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16
xmc_lead7 drain_lead cg7 mid_lead7 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0
xccg7 cg7 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead8 mid_lead8 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=12 ad=1.4616 as=1.7052 pd=3.48 ps=5.74
xmc_lead8 drain_lead cg8 mid_lead8 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0
xccg8 cg8 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead9 mid_lead9 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=12 ad=1.4616 as=1.7052 pd=3.48 ps=5.74
xmc_lead9 drain_lead cg9 mid_lead9 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0
xccg9 cg9 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead10 mid_lead10 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.15 nf=13 ad=1.7052 as=1.7052 pd=4.06 ps=5.74
xmc_lead10 drain_lead cg10 mid_lead10 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 nf=7 ad=0.9744 as=0.9744 pd=2.32 ps=4.0
xccg10 cg10 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead11 mid_lead11 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.15 nf=13 ad=1.7052 as=1.7052 pd=4.06 ps=5.74
xmc_lead11 drain_lead cg11 mid_lead11 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 nf=7 ad=0.9744 as=0.9744 pd=2.32 ps=4.0
xccg11 cg11 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead12 mid_lead12 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=0.15 nf=13 ad=1.7052 as=1.7052 pd=4.06 ps=5.74
xmc_lead12 drain_lead cg12 mid_lead12 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 nf=7 ad=0.9744 as=0.9744 pd=2.32 ps=4.0
xccg12 cg12 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead13 mid_lead13 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 nf=14 ad=1.7052 as=1.9488 pd=4.06 ps=6.32
xmc_lead13 drain_lead cg13 mid_lead13 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 nf=7 ad=0.9744 as=0.9744 pd=2.32 ps=4.0
xccg13 cg13 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_lead14 mid_lead14 gate_lead vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=15 ad=1.9488 as=1.9488 pd=4.64 ps=6.32
xmc_lead14 drain_lead cg14 mid_lead14 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=8 ad=0.9744 as=1.218 pd=2.32 ps=4.58
xccg14 cg14 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_leadh mid_leadh gate_lead vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=1.74 ps=4.0   ; half slice, on after ready
xmc_leadh drain_lead cghalf mid_leadh vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=3 ad=0.4872 as=0.4872 pd=1.16 ps=2.84
xccghalf cghalf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* replicas
* Each replica has 22 fingers against the amplifier's 428 at code 8, which gives 50 mS at
* 250 uA.
xmr_lag rep_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=22 ad=2.6796 as=2.9232 pd=6.38 ps=8.64
xmrc_lag ib_lag vcas rep_lag vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16   ; cascode at the amplifier's ratio
xmr_lead rep_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=22 ad=2.6796 as=2.9232 pd=6.38 ps=8.64
xmrc_lead ib_lead vcas rep_lead vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16

* cascode gate bias
* Two lvt diodes in weak inversion follow the threshold, which cancels the fall of their
* current at low supply, so the input devices keep about 0.4 V across them at the three
* corners. Slices at the top code and the hot crossings with low passives take it lower.
xrcas vdd vcas vss sky130_fd_pr__res_high_po_2p85 l=54.93   ; 6.4 kohm, about 70 uA, so vcas recovers in a few ns
xmcas vcas vcas cas_x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; its density sets the input devices' Vds
xmcas2 cas_x cas_x vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40             ; 3.2 pF, cascode gates at RF ground

* bias switches
* The on switch passes the replica's 0.85 V at slow_cold, where a plain nfet with its
* body at vss is nearly off, so it is an lvt transmission gate.
xmpi_lag lag_off lag_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; minimum inverter
xmni_lag lag_off lag_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon_lag bias_lag lag_on ib_lag vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; with the pfet, 0.5 kohm at slow_cold
xmonp_lag bias_lag lag_off ib_lag vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmoff_lag bias_lag lag_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; current falls within 2 ns
xmpi_lead lead_off lead_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni_lead lead_off lead_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon_lead bias_lead lead_on ib_lead vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmonp_lead bias_lead lead_off ib_lead vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmoff_lead bias_lead lead_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lag network, low-pass pi
* The DC block sits between lag_b and the junction rather than at the drain, so the
* drain capacitance joins the first shunt leg with nothing in series.
xc1_lag lag_a vss sky130_fd_pr__cap_mim_m3_1 w=13.86 l=13.86      ; 0.39 pF, with the drain's own capacitance in the same leg
xc2_lag lag_b vss sky130_fd_pr__cap_mim_m3_1 w=16.86 l=16.86      ; 0.58 pF
xcblk_lag rf_out lag_b sky130_fd_pr__cap_mim_m3_1 w=35.04 l=35.04   ; 2.5 pF DC block, bottom plate in the shunt leg

* lead network, high-pass T
xc1_lead drain_lead lead_m sky130_fd_pr__cap_mim_m3_1 w=34.58 l=34.58   ; 2.41 pF
xc2_lead rf_out lead_m sky130_fd_pr__cap_mim_m3_1 w=61.5 l=61.5       ; 7.6 pF, both bottom plates on the shunt coil's node

* junction at 0 V
xrhold rf_out vss vss sky130_fd_pr__res_high_po_0p69 l=10.04   ; 5 kohm, 1% of the port
.ends core
