* GWAPS calibration logic, pad and driver cells

* The SAR runs in d_cosim, and the bridges meet it at the d_* nets. Every line between the logic
* and the analog blocks passes a transistor-level sky130_fd_sc_hd cell on vdd, so the logic's
* edges and supply current are real.
.subckt cal_sar_io clk rst_n sel_lead decision d_clk d_rst_n d_sel_lead d_decision
+ d_lag_on d_lead_on d_t0_n d_t1_n d_t2_n d_t3_n d_t4_n d_t5_n d_t6_n d_t7_n d_t8_n d_t9_n d_t10_n
+ d_t11_n d_t12_n d_t13_n d_t14_n d_half_n d_az d_latch d_ready
+ lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch ready vdd vss

* input buffers
* A single clkbuf_4 drives the SAR's clock tree, because a clkbuf_16 after it adds 40 transistors
* to every timepoint of the calibration transient.
xclk clk vss vss vdd vdd d_clk sky130_fd_sc_hd__clkbuf_4
xrst rst_n vss vss vdd vdd d_rst_n sky130_fd_sc_hd__buf_2
xsel sel_lead vss vss vdd vdd d_sel_lead sky130_fd_sc_hd__buf_2
xdec decision vss vss vdd vdd d_decision sky130_fd_sc_hd__buf_2

* SAR clock tree load
cw_clk_tree d_clk vss 132f   ; 22 flip-flops at about 6 fF of pin and wire each

* bias switch drivers
xlag d_lag_on vss vss vdd vdd lag_on sky130_fd_sc_hd__buf_4   ; each drives two gates and their switch
xlead d_lead_on vss vss vdd vdd lead_on sky130_fd_sc_hd__buf_4

* trim lines
* The logic hands over each trim line inverted, so that an inv_1 of two transistors drives it
* in place of a buf_1 of four, which the calibration transient evaluates at every timepoint.
xt0 d_t0_n vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xt1 d_t1_n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xt2 d_t2_n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt3 d_t3_n vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xt4 d_t4_n vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xt5 d_t5_n vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
xt6 d_t6_n vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1
xt7 d_t7_n vss vss vdd vdd t7 sky130_fd_sc_hd__inv_1
xt8 d_t8_n vss vss vdd vdd t8 sky130_fd_sc_hd__inv_1
xt9 d_t9_n vss vss vdd vdd t9 sky130_fd_sc_hd__inv_1
xt10 d_t10_n vss vss vdd vdd t10 sky130_fd_sc_hd__inv_1
xt11 d_t11_n vss vss vdd vdd t11 sky130_fd_sc_hd__inv_1
xt12 d_t12_n vss vss vdd vdd t12 sky130_fd_sc_hd__inv_1
xt13 d_t13_n vss vss vdd vdd t13 sky130_fd_sc_hd__inv_1
xt14 d_t14_n vss vss vdd vdd t14 sky130_fd_sc_hd__inv_1
xhalf d_half_n vss vss vdd vdd half sky130_fd_sc_hd__inv_1

* comparator phases
xaz d_az vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xlatch d_latch vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* ready pad driver
xready d_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

* routing to the blocks
cw_lag_on lag_on vss 15f   ; about 100 um each
cw_lead_on lead_on vss 15f
cw_t0 t0 vss 15f
cw_t1 t1 vss 15f
cw_t2 t2 vss 15f
cw_t3 t3 vss 15f
cw_t4 t4 vss 15f
cw_t5 t5 vss 15f
cw_t6 t6 vss 15f
cw_t7 t7 vss 15f
cw_t8 t8 vss 15f
cw_t9 t9 vss 15f
cw_t10 t10 vss 15f
cw_t11 t11 vss 15f
cw_t12 t12 vss 15f
cw_t13 t13 vss 15f
cw_t14 t14 vss 15f
cw_half half vss 15f
cw_az az vss 15f
cw_latch latch vss 15f
.ends cal_sar_io
