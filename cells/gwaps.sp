* GWAPS top level

* Coils, Q = 10 at 2.4 GHz. They are lumped models outside the core, and the core's
* benches place this same subcircuit.
.subckt coils lag_a lag_b lead_m vss
llag lag_a lag_coil 6.791n
rlag lag_coil lag_b 10.241
llead lead_m lead_coil 11.287n
rlead lead_coil vss 17.020
.ends coils

* The input coil tunes out the gates and the core's wiring at rf_in, which otherwise left S11
* near -6.5 dB on the extracted core. It is common to both states and moves the phase
* difference by under a degree.
.subckt input_coil rf_in vss
lin rf_in in_coil 3.381n
rin in_coil vss 5.098
.ends input_coil

* Output damper
* A series R and C from rf_out to ground keeps the stability factor above 1 near 13 GHz, where
* both ports reflect about 0.9 in the lead state and more so as the trim code adds slices. R is
* near the capacitor's reactance there, which damps hardest for the least loading in the band.
* It costs about 0.3 dB of gain at 2.4 GHz.
.subckt output_damper rf_out vss
xrdamp0 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46   ; eight termination strips, 55 ohm
xrdamp1 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp2 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp3 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp4 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp5 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp6 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xrdamp7 rf_out damp vss sky130_fd_pr__res_high_po_5p73 l=6.46
xcdamp damp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   ; 0.29 pF, 42 ohm at 13 GHz and 230 ohm at 2.4 GHz
.ends output_damper

* Supply decoupling
* The on amplifier's RF current returns through vdd, and the off path's drain load
* passes any vdd ripple to the junction. 80 pF (0.8 ohm at 2.4 GHz) keeps that path
* under 0.15 dB of gain change behind 1 nH of package, where 40 pF allowed 0.3 dB.
.subckt decoupling vdd vss
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends decoupling

* Package
* One model for every bench. The supply comes in through 0.2 ohm and 1 nH. The ground is an
* exposed pad with many downbonds, about 45 pH, which the datasheet asks for: the output
* current returns through it with a phase that differs by 90 degrees between the states, so
* more ground inductance unbalances the two gains.
.subckt package supply board vdd vss ground=45p
rsup supply supply_bond 0.2
lsup supply_bond vdd 1n
lgnd vss board {ground}
.ends package

.subckt gwaps_analog rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss

xcoils lag_a lag_b lead_m vss coils
xinput_coil rf_in vss input_coil

xdecoupling vdd vss decoupling

* blocks
xcore rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss trim_dac
xdet rf_out ib_det vdet vref vdd vss detector
xcmp vdet vref az latch ib_cmp decision vdd vss comparator

* wire loads
cw_lag_a lag_a vss 10f
cw_lag_b lag_b vss 10f
cw_lead_m lead_m vss 10f
cw_rf_out rf_out vss 15f
cw_ib_lag ib_lag vss 20f
cw_ib_lead ib_lead vss 20f
cw_ib_det ib_det vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_vdet vdet vss 10f
cw_vref vref vss 10f

* output damper, last so that mismatch samples draw the blocks as before
xdamper rf_out vss output_damper
.ends gwaps_analog

* GWAPS with its pins
* The SAR runs in d_cosim from build/rtl/cal_sar_cosim.vvp (make rtl), a path that ngspice
* takes from the folder it runs in. Run from the project root, or link build/rtl there as
* the calibration bench does. supply is the pins' nominal level, and the bridges switch at
* half of it.
.include ../rtl/cal_sar_io.sp

.subckt gwaps rf_in rf_out vdd vss clk rst_n sel_lead ready supply=1.8
xanalog rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog
xio clk rst_n sel_lead decision d_clk d_rst_n d_sel_lead d_decision
+ d_lag_on d_lead_on d_t0_n d_t1_n d_t2_n d_t3_n d_t4_n d_t5_n d_t6_n d_t7_n d_t8_n d_t9_n d_t10_n
+ d_t11_n d_t12_n d_t13_n d_t14_n d_half_n d_az d_latch d_ready
+ lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half az latch ready vdd vss
+ cal_sar_io

* logic
* One threshold, because ivlng takes an unknown input between two thresholds as an extra
* clock edge.
abridge_in [d_clk d_rst_n d_sel_lead d_decision] [q_clk q_rst_n q_sel_lead q_decision] to_logic
.model to_logic adc_bridge(in_low={supply / 2} in_high={supply / 2})
asar [q_clk q_rst_n q_sel_lead q_decision]
+ [q_lag_on q_lead_on q_t0_n q_t1_n q_t2_n q_t3_n q_t4_n q_t5_n q_t6_n q_t7_n q_t8_n q_t9_n
+ q_t10_n q_t11_n q_t12_n q_t13_n q_t14_n q_half_n q_az q_latch q_ready] null sar
.model sar d_cosim simulation="ivlng" sim_args=["build/rtl/cal_sar_cosim.vvp"]
abridge_out
+ [q_lag_on q_lead_on q_t0_n q_t1_n q_t2_n q_t3_n q_t4_n q_t5_n q_t6_n q_t7_n q_t8_n q_t9_n
+ q_t10_n q_t11_n q_t12_n q_t13_n q_t14_n q_half_n q_az q_latch q_ready]
+ [d_lag_on d_lead_on d_t0_n d_t1_n d_t2_n d_t3_n d_t4_n d_t5_n d_t6_n d_t7_n d_t8_n d_t9_n
+ d_t10_n d_t11_n d_t12_n d_t13_n d_t14_n d_half_n d_az d_latch d_ready] from_logic
.model from_logic dac_bridge(out_low=0 out_high={supply} t_rise=100p t_fall=100p)
.ends gwaps
