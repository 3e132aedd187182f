* GWAPS bias reference
.subckt bias_ref ib_lag ib_lead ib_lag_b ib_lead_b ib_det ib_cmp vdd vss

* beta multiplier
xmn1 n1_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32                    ; l = 2 for matching, 1 uA/um
xmn1c ngate ncas n1_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16                    ; long enough that its drain barely moves n1_drain
xmn2a n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32             ; four copies of xmn1 set K
xmn2b n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2c n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2d n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2k pgate ncas n2_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16                  ; matches xmn1c
xrset n2_source vss vss sky130_fd_pr__res_high_po_2p85 l=12.9                                                          ; 1.6 kohm sets 40 uA at tt, wide so the head is 7% of it
xmp1 p1_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=8 ad=10.875 as=10.875 pd=77.9 ps=77.9            ; lvt for headroom, 0.5 uA/um for a low Vdsat at ff, 85 C
xmp1c pgate pcas p1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=80 ps=80                    ; wide, so it stays saturated at ff, 85 C, where the lvt threshold is lowest
xmp2 p2_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 nf=8 ad=10.875 as=10.875 pd=77.9 ps=77.9
xmp2c ngate pcas p2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=80 ps=80
* cascode gate bias
* Each bias source is cascoded by the other line. Without that, ncas and pcas move with the
* supply and the reference loses about 10 dB of rejection.
xmp3 p3_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16              ; 10 uA
xmp3c ncas pcas p3_drain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20                       ; xmp1c's density, so xmp3 sees xmp1's Vds
xmn3 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.5 ad=0.406 as=0.406 pd=3.38 ps=3.38                           ; ncas 0.92 to 1.03 V, room for xmn2 at slow_cold and for xmp3c at ff, 1.62 V
xmn4 n4_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16                      ; 20 uA, enough to settle pcas within the start-up
xmn4c pcas ncas n4_drain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58                         ; 0.05 to 0.08 V over Vdsat across xmp1 and xmp2 at every corner

* output cascode bias
* The output cascodes run at twice xmp1c's density, so pout sits 50 to 90 mV below pcas and
* every output mirror gets the Vds of xmp1.
xmn5 n5_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16                      ; 20 uA, as xmn4
xmn5c pout ncas n5_drain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp5 pout pout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78                         ; sets 250 uA at tt

* start-up circuit
* The sense device watches ncas, not ngate. With ngate as the sense, the 20 us ramp at
* slow_cold parked in a state with ngate high, ncas low and both cascodes off.
xms1 start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42                    ; 1.8 to 4 uA pull-up, the only standing loss
xms2 start ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                            ; outruns xms1 once ncas is up
xms3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                           ; kick, small to limit the overshoot
xms4 pcas start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                            ; opens the pfet cascodes
xms5 pout start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                            ; and the output cascodes, whose gates xmn5 alone would slew for 1 us

* output mirrors
* The output gates hang off pgate through 5.2 kohm. With their own gate capacitance to vdd this
* is a 2.4 MHz filter, so ground-referenced charge on pgate at 10 MHz stays off ib_lag. A larger
* time constant would keep the output current from settling within the start-up time.
xrfilter pgate pgate_out vdd sky130_fd_pr__res_high_po_0p69 l=10                                                       ; 5.2 kohm, its body on an n-well at vdd
xmpl lag_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=1.5 nf=50 ad=56.55 as=56.55 pd=405.08 ps=405.08     ; 6.25 x xmp1, 250 uA
xmplc ib_lag pout lag_mid vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=514.5 ps=514.5            ; half the mirror's width, so little drain junction from vdd to ib_lag
xmpe lead_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=1.5 nf=50 ad=56.55 as=56.55 pd=405.08 ps=405.08              ; lead replica, a copy of the lag output
xmpec ib_lead pout lead_mid vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=514.5 ps=514.5
xmplb lag_b_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=1.5 nf=50 ad=56.55 as=56.55 pd=405.08 ps=405.08            ; outputs of the 180-degree bit
xmplbc ib_lag_b pout lag_b_mid vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=514.5 ps=514.5
xmpeb lead_b_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=375 l=1.5 nf=50 ad=56.55 as=56.55 pd=405.08 ps=405.08
xmpebc ib_lead_b pout lead_b_mid vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=514.5 ps=514.5
xmpd det_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16           ; 10 uA
xmpdc ib_det pcas det_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20                      ; on pcas at xmp1c's density, which leaves room above the detector's two diodes
xmpc cmp_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=4 ad=6.525 as=6.525 pd=46.74 ps=46.74         ; 20 uA
xmpcc ib_cmp pcas cmp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=40 ps=40
* bias line filters
* The pfet lines are held to vdd and ncas to vss, so supply ripple at 10 MHz reaches the
* mirrors as common mode.
xcpcas pcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                   ; 0.8 pF
xcpout pout vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                   ; 0.8 pF
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                   ; 0.8 pF

* wire loads
* These estimates put the wiring of pgate, pgate_out, pcas and pout on vdd. The drawn block's
* extraction puts about a fifth of it on vss, which costs several dB of rejection at 10 MHz,
* so the whole circuit keeps these estimates only until that is mended.
cw_pgate pgate vdd 20f
cw_pgate_out pgate_out vdd 20f
cw_pcas pcas vdd 20f
cw_pout pout vdd 20f
cw_ngate ngate vss 10f
cw_ncas ncas vss 10f
cw_start start vss 2f
cw_n1_drain n1_drain vss 2f
cw_n2_drain n2_drain vss 5f
cw_n2_source n2_source vss 2f
cw_p1_drain p1_drain vss 2f
cw_p2_drain p2_drain vss 2f
cw_p3_drain p3_drain vss 1f
cw_n4_drain n4_drain vss 1f
cw_n5_drain n5_drain vss 1f
cw_lag_mid lag_mid vss 10f
cw_det_mid det_mid vss 1f
cw_cmp_mid cmp_mid vss 1f
cw_lead_mid lead_mid vss 10f
cw_lag_b_mid lag_b_mid vss 10f
cw_lead_b_mid lead_b_mid vss 10f
.ends bias_ref
