* GWAPS trim DAC
.subckt trim_dac ib_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half ib_lead vdd vss

* input diode and base
xmdiode ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16   ; 1 um per uA at l = 4, 1.0 V at slow_cold
xmbase base_mid ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=177.5 l=4 nf=18 ad=51.475 as=51.475 pd=365.44 ps=365.44   ; 178 uA, the code 0 current
xmswbase ib_lead vss base_mid vdd sky130_fd_pr__pfet_01v8 w=35.5 l=0.15 nf=7 ad=10.295 as=10.295 pd=75.06 ps=75.06   ; always on, so the base sees the same drop as a switched cell

* thermometer cells
* Each width was read off the simulated curve of lead S21 against ib_lead at tt, so that
* every cell adds 0.23 dB. The cells therefore grow from 7.4 uA to 26 uA. Switch widths
* follow the cell current so every source sees the same drop.
xmsrc0 mid0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.4 l=4 ad=2.146 as=2.146 pd=15.38 ps=15.38   ; l = 4 keeps sigma of the smallest cell near 1.2%
xmsw0 ib_lead t0_n mid0 vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.15 ad=0.429 as=0.429 pd=3.54 ps=3.54   ; 20% of the source width
xminvp0 t0_n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; minimum inverter
xminvn0 t0_n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc1 mid1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.82 l=4 ad=2.268 as=2.268 pd=16.22 ps=16.22
xmsw1 ib_lead t1_n mid1 vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.452 as=0.452 pd=3.7 ps=3.7
xminvp1 t1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn1 t1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc2 mid2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.29 l=4 ad=2.404 as=2.404 pd=17.16 ps=17.16
xmsw2 ib_lead t2_n mid2 vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 ad=0.481 as=0.481 pd=3.9 ps=3.9
xminvp2 t2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn2 t2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc3 mid3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=4 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsw3 ib_lead t3_n mid3 vdd sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1
xminvp3 t3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn3 t3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc4 mid4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.37 l=4 ad=2.717 as=2.717 pd=19.32 ps=19.32
xmsw4 ib_lead t4_n mid4 vdd sky130_fd_pr__pfet_01v8 w=1.87 l=0.15 ad=0.542 as=0.542 pd=4.32 ps=4.32
xminvp4 t4_n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn4 t4_n t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc5 mid5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw5 ib_lead t5_n mid5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvp5 t5_n t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn5 t5_n t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc6 mid6 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.72 l=4 ad=3.109 as=3.109 pd=22.02 ps=22.02
xmsw6 ib_lead t6_n mid6 vdd sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.621 as=0.621 pd=4.86 ps=4.86
xminvp6 t6_n t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn6 t6_n t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc7 mid7 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.54 l=4 ad=3.347 as=3.347 pd=23.66 ps=23.66
xmsw7 ib_lead t7_n mid7 vdd sky130_fd_pr__pfet_01v8 w=2.31 l=0.15 ad=0.67 as=0.67 pd=5.2 ps=5.2
xminvp7 t7_n t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn7 t7_n t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc8 mid8 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.47 l=4 ad=3.616 as=3.616 pd=25.52 ps=25.52
xmsw8 ib_lead t8_n mid8 vdd sky130_fd_pr__pfet_01v8 w=2.49 l=0.15 ad=0.722 as=0.722 pd=5.56 ps=5.56
xminvp8 t8_n t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn8 t8_n t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc9 mid9 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.57 l=4 ad=3.935 as=3.935 pd=27.72 ps=27.72
xmsw9 ib_lead t9_n mid9 vdd sky130_fd_pr__pfet_01v8 w=2.71 l=0.15 ad=0.786 as=0.786 pd=6 ps=6
xminvp9 t9_n t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn9 t9_n t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc10 mid10 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.89 l=4 ad=4.318 as=4.318 pd=30.36 ps=30.36
xmsw10 ib_lead t10_n mid10 vdd sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.864 as=0.864 pd=6.54 ps=6.54
xminvp10 t10_n t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn10 t10_n t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc11 mid11 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.56 l=4 nf=2 ad=4.802 as=4.802 pd=34.28 ps=34.28
xmsw11 ib_lead t11_n mid11 vdd sky130_fd_pr__pfet_01v8 w=3.31 l=0.15 ad=0.96 as=0.96 pd=7.2 ps=7.2
xminvp11 t11_n t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn11 t11_n t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc12 mid12 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.66 l=4 nf=2 ad=5.411 as=5.411 pd=38.48 ps=38.48
xmsw12 ib_lead t12_n mid12 vdd sky130_fd_pr__pfet_01v8 w=3.73 l=0.15 ad=1.082 as=1.082 pd=8.04 ps=8.04
xminvp12 t12_n t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn12 t12_n t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc13 mid13 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.52 l=4 nf=2 ad=6.241 as=6.241 pd=44.2 ps=44.2
xmsw13 ib_lead t13_n mid13 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xminvp13 t13_n t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn13 t13_n t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xmsrc14 mid14 ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.93 l=4 nf=3 ad=7.52 as=7.52 pd=53.6 ps=53.6
xmsw14 ib_lead t14_n mid14 vdd sky130_fd_pr__pfet_01v8 w=5.19 l=0.15 ad=1.505 as=1.505 pd=10.96 ps=10.96
xminvp14 t14_n t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvn14 t14_n t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half-step cell
* Half of the step at code 8. It is on once calibration is done, which centres the held
* error on the search result.
xmsrchalf midhalf ib_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmswhalf ib_lead half_n midhalf vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xminvphalf half_n half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xminvnhalf half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_base_mid base_mid vss 5f
cw_mid0 mid0 vss 2f
cw_t0_n t0_n vss 2f
cw_mid1 mid1 vss 2f
cw_t1_n t1_n vss 2f
cw_mid2 mid2 vss 2f
cw_t2_n t2_n vss 2f
cw_mid3 mid3 vss 2f
cw_t3_n t3_n vss 2f
cw_mid4 mid4 vss 2f
cw_t4_n t4_n vss 2f
cw_mid5 mid5 vss 2f
cw_t5_n t5_n vss 2f
cw_mid6 mid6 vss 2f
cw_t6_n t6_n vss 2f
cw_mid7 mid7 vss 2f
cw_t7_n t7_n vss 2f
cw_mid8 mid8 vss 2f
cw_t8_n t8_n vss 2f
cw_mid9 mid9 vss 2f
cw_t9_n t9_n vss 2f
cw_mid10 mid10 vss 2f
cw_t10_n t10_n vss 2f
cw_mid11 mid11 vss 2f
cw_t11_n t11_n vss 2f
cw_mid12 mid12 vss 2f
cw_t12_n t12_n vss 2f
cw_mid13 mid13 vss 2f
cw_t13_n t13_n vss 2f
cw_mid14 mid14 vss 2f
cw_t14_n t14_n vss 2f
cw_midhalf midhalf vss 2f
cw_half_n half_n vss 2f
.ends trim_dac
