* GWAPS trim DAC
.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss

* slice switches
* Each slice's cascode gate swings between vcas and ground. The second inverter runs from vcas,
* so it needs no level shift, and its pfet is lvt with its well on vcas to turn on with 0.9 V.
xminvp0 t0_n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; minimum inverter
xminvn0 t0_n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp0 cg0 t0_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 2 kohm, 0.1 ns into the slice's 60 fF of gate and MIM
xmcgn0 cg0 t0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp1 t1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn1 t1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp1 cg1 t1_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn1 cg1 t1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp2 t2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn2 t2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp2 cg2 t2_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn2 cg2 t2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp3 t3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn3 t3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp3 cg3 t3_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn3 cg3 t3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp4 t4_n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn4 t4_n t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp4 cg4 t4_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn4 cg4 t4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp5 t5_n t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn5 t5_n t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp5 cg5 t5_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn5 cg5 t5_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp6 t6_n t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn6 t6_n t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp6 cg6 t6_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn6 cg6 t6_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp7 t7_n t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn7 t7_n t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp7 cg7 t7_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn7 cg7 t7_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp8 t8_n t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn8 t8_n t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp8 cg8 t8_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn8 cg8 t8_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp9 t9_n t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn9 t9_n t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp9 cg9 t9_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn9 cg9 t9_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp10 t10_n t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn10 t10_n t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp10 cg10 t10_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn10 cg10 t10_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp11 t11_n t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn11 t11_n t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp11 cg11 t11_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn11 cg11 t11_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp12 t12_n t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn12 t12_n t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp12 cg12 t12_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn12 cg12 t12_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp13 t13_n t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn13 t13_n t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp13 cg13 t13_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn13 cg13 t13_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xminvp14 t14_n t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn14 t14_n t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgp14 cg14 t14_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgn14 cg14 t14_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half slice
xminvphalf half_n half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvnhalf half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcgphalf cghalf half_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgnhalf cghalf half_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_dac
