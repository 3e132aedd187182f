* GWAPS switched amplifier core
.subckt core rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vdd vss

* input termination
xrterm rf_in vss vss sky130_fd_pr__res_high_po w=37.2 l=5      ; 55 ohm, 50 ohm with both gate bias resistors
cw_rf_in rf_in vss 15f

* lag amplifier
xcc_lag rf_in gate_lag sky130_fd_pr__cap_mim_m3_1 w=50 l=50    ; 5 pF, 0.9 dB divider against the gate
xrb_lag gate_lag bias_lag vss sky130_fd_pr__res_high_po w=1 l=1.91  ; 1 kohm, 9 ns with the coupling cap
xm_lag mid_lag gate_lag vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=104.4 as=104.4 pd=761.8 ps=761.8   ; 54 mS with its cascode at 4.6 mA
xmc_lag lag_a vcas mid_lag vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=380.9 ps=380.9      ; half width keeps the drain near 0.18 pF
xrd_lag vdd lag_a vss sky130_fd_pr__res_high_po w=37 l=10      ; 100 ohm, body is 90% of it
cw_gate_lag gate_lag vss 10f
cw_mid_lag mid_lag vss 5f
cw_lag_a lag_a vss 15f

* lead amplifier
xcc_lead rf_in gate_lead sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrb_lead gate_lead bias_lead vss sky130_fd_pr__res_high_po w=1 l=1.91
xm_lead mid_lead gate_lead vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=104.4 as=104.4 pd=761.8 ps=761.8
xmc_lead drain_lead vcas mid_lead vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=380.9 ps=380.9
xrd_lead vdd drain_lead vss sky130_fd_pr__res_high_po w=37 l=10
cw_gate_lead gate_lead vss 10f
cw_mid_lead mid_lead vss 5f
cw_drain_lead drain_lead vss 15f

* replicas, 1:18
xmr_lag rep_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32            ; 4 of the amplifier's 72 fingers
xmrc_lag ib_lag vcas rep_lag vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16         ; 2 of the cascode's 36 fingers
xmr_lead rep_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmrc_lead ib_lead vcas rep_lead vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_ib_lag ib_lag vss 10f
cw_ib_lead ib_lead vss 10f
cw_rep_lag rep_lag vss 2f
cw_rep_lead rep_lead vss 2f

* cascode gate bias
* Two lvt diodes in weak inversion follow the threshold, which cancels the fall of their
* current at low supply, so the input devices keep 0.3 V across them at every corner.
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=1 l=80         ; 26 kohm, about 25 uA
xmcas vcas vcas cas_x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; wide, so near threshold
xmcas2 cas_x cas_x vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40             ; 3.2 pF, cascode gates at RF ground
cw_vcas vcas vss 20f
cw_cas_x cas_x vss 2f

* bias switches
* The on switch passes the replica's 0.85 V at slow_cold, where a plain nfet with its
* body at vss is nearly off (50 kohm) and the gate took 230 ns to settle, so it is an
* lvt transmission gate.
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
cw_lag_off lag_off vss 3f
cw_lead_off lead_off vss 3f
cw_bias_lag bias_lag vss 5f
cw_bias_lead bias_lead vss 5f

* lag network, pi with the drain capacitance in its first leg
* The DC block sits between lag_b and the junction rather than at the drain, so the
* drain capacitance joins the first shunt leg with nothing in series.
xc1_lag lag_a vss sky130_fd_pr__cap_mim_m3_1 w=9.83 l=9.83      ; 0.20 pF, plus 0.18 pF of drain
xc2_lag lag_b vss sky130_fd_pr__cap_mim_m3_1 w=8.59 l=8.59      ; 0.15 pF
xcblk_lag lag_b rf_out sky130_fd_pr__cap_mim_m3_1 w=89.77 l=89.77   ; 16 pF DC block, solved with the rest
cw_lag_b lag_b vss 10f

* lead network, high-pass T
xc1_lead drain_lead lead_m sky130_fd_pr__cap_mim_m3_1 w=34.02 l=34.02   ; 2.34 pF
xc2_lead lead_m rf_out sky130_fd_pr__cap_mim_m3_1 w=28.96 l=28.96       ; 1.69 pF
cw_lead_m lead_m vss 10f

* junction at 0 V
xrhold rf_out vss vss sky130_fd_pr__res_high_po w=1 l=15       ; 5 kohm, 1% of the port
cw_rf_out rf_out vss 20f
.ends core
