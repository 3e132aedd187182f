* GWAPS bias reference
.subckt bias_ref ib_lag ib_lead ib_lag_b ib_lead_b ib_det ib_cmp vdd vss

* beta multiplier
xmn1 n1_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32                ; l = 2 for matching, 1 uA/um
xmn1c ngate ncas n1_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32                ; long enough that its drain barely moves n1_drain
xmn2a n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32         ; four copies of xmn1 set K
xmn2b n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2c n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2d n2_drain ngate n2_source vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmn2k pgate ncas n2_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32                ; matches xmn1c
xrset n2_source vss vss sky130_fd_pr__res_high_po w=2.85 l=12.9                                                   ; 1.6 kohm sets 40 uA at tt, wide so the head is 7% of it
xmp1 p1_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32            ; lvt for headroom, l = 2 for matching
xmp1c pgate pcas p1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32            ; 2 uA/um, same density as every pfet cascode
xmp2 p2_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmp2c ngate pcas p2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* cascode gate bias
* Each bias source is cascoded by the other line. Without that, ncas and pcas move with the
* supply and the reference loses about 10 dB of rejection.
xmp3 p3_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58                  ; 10 uA
xmp3c ncas pcas p3_drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn3 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                           ; weak, leaves 0.22 V across xmn1 at slow_cold
xmn4 n4_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58                       ; 10 uA
xmn4c pcas ncas n4_drain vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                       ; weak, leaves 0.26 V across xmp1 at slow_cold

* start-up circuit
* The sense device watches ncas, not ngate. With ngate as the sense, the 20 us ramp at
* slow_cold parked in a state with ngate high, ncas low and both cascodes off.
xms1 start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42                    ; 1.8 to 4 uA pull-up, the only standing loss
xms2 start ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                            ; outruns xms1 once ncas is up
xms3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                           ; kick, small to limit the overshoot
xms4 pcas start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                            ; opens the pfet cascodes

* output mirrors
* The output gates hang off pgate through 13 kohm. With their gate and MIM capacitance to vdd
* this is a 2.5 MHz filter, so ground-referenced charge on pgate at 10 MHz stays off ib_lag.
xrfilter pgate pgate_out vss sky130_fd_pr__res_high_po w=1 l=40                                                  ; 13 kohm
xmpl lag_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5           ; 6.25 x xmp1, 250 uA
xmplc ib_lag pcas lag_mid vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5      ; narrow, so little drain junction from vdd to ib_lag
xmpe lead_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5          ; lead replica, a copy of the lag output
xmpec ib_lead pcas lead_mid vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5
xmplb lag_b_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5       ; outputs of the 180-degree bit
xmplbc ib_lag_b pcas lag_b_mid vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5
xmpeb lead_b_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=25 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmpebc ib_lead_b pcas lead_b_mid vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5
xmpd det_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58                    ; 10 uA
xmpdc ib_det pcas det_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc cmp_mid pgate_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16               ; 20 uA
xmpcc ib_cmp pcas cmp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* bias line filters
* The pfet lines are held to vdd and ncas to vss, so supply ripple at 10 MHz reaches the
* mirrors as common mode.
xcpgate vdd pgate_out sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                       ; 1.8 pF
xcpcas vdd pcas sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                             ; 0.8 pF
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                             ; 0.8 pF

* wire loads
* pgate, pgate_out and pcas run over a vdd shield, so their wire load is to vdd. The same
* 20 fF to vss costs several dB of rejection at 10 MHz.
cw_pgate pgate vdd 20f
cw_pgate_out pgate_out vdd 20f
cw_pcas pcas vdd 20f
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
cw_lag_mid lag_mid vss 10f
cw_det_mid det_mid vss 1f
cw_cmp_mid cmp_mid vss 1f
cw_lead_mid lead_mid vss 10f
cw_lag_b_mid lag_b_mid vss 10f
cw_lead_b_mid lead_b_mid vss 10f
.ends bias_ref
