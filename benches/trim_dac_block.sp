* GWAPS trim DAC alone, cascode-gate settling after every slice switches on and off

vsup vdd 0 {vdd}
vgnd vss 0 0

* cascode bias as the core draws it
xrcas vdd vcas vss sky130_fd_pr__res_high_po_2p85 l=54.93
xmcas vcas vcas cas_x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcas2 cas_x cas_x vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* lead replica for the slices' gate bias
iib vdd ib_lead dc 250u
xmr rep ib_lead vss vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=22 ad=2.6796 as=2.9232 pd=6.38 ps=8.64
xmrc ib_lead vcas rep vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16

* slices: input device, cascode and gate capacitor as in the core, drains on the supply
.subckt slice cg gate vdd vss nf_in=9 nf_cas=5
xm mid gate vss vss sky130_fd_pr__nfet_01v8 w={0.84*nf_in} l=0.15 nf={nf_in} ad={0.1218*nf_in} as={0.1218*nf_in} pd={0.29*nf_in} ps={0.29*nf_in+0.58}
xmc vdd cg mid vss sky130_fd_pr__nfet_01v8 w={0.84*nf_cas} l=0.15 nf={nf_cas} ad={0.1218*nf_cas} as={0.1218*nf_cas} pd={0.29*nf_cas} ps={0.29*nf_cas+0.58}
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends slice
xs0 cg0 ib_lead vdd vss slice nf_in=9 nf_cas=5
xs1 cg1 ib_lead vdd vss slice nf_in=9 nf_cas=5
xs2 cg2 ib_lead vdd vss slice nf_in=10 nf_cas=5
xs3 cg3 ib_lead vdd vss slice nf_in=10 nf_cas=5
xs4 cg4 ib_lead vdd vss slice nf_in=10 nf_cas=5
xs5 cg5 ib_lead vdd vss slice nf_in=11 nf_cas=6
xs6 cg6 ib_lead vdd vss slice nf_in=11 nf_cas=6
xs7 cg7 ib_lead vdd vss slice nf_in=11 nf_cas=6
xs8 cg8 ib_lead vdd vss slice nf_in=12 nf_cas=6
xs9 cg9 ib_lead vdd vss slice nf_in=12 nf_cas=6
xs10 cg10 ib_lead vdd vss slice nf_in=13 nf_cas=7
xs11 cg11 ib_lead vdd vss slice nf_in=13 nf_cas=7
xs12 cg12 ib_lead vdd vss slice nf_in=13 nf_cas=7
xs13 cg13 ib_lead vdd vss slice nf_in=14 nf_cas=7
xs14 cg14 ib_lead vdd vss slice nf_in=15 nf_cas=8
xshalf cghalf ib_lead vdd vss slice nf_in=6 nf_cas=3

* thermometer drivers
* Every line switches at once, code 0 to 15 with the half slice at 20 ns and back at 260 ns,
* which is the largest charge that vcas gives or takes. The logic's active-low outputs come
* through the same inverters and 15 fF of wire as on the chip.
vstep step 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 260n 0 260.1n {vdd})
xd0 step vss vss vdd vdd in0 sky130_fd_sc_hd__inv_1
xd1 step vss vss vdd vdd in1 sky130_fd_sc_hd__inv_1
xd2 step vss vss vdd vdd in2 sky130_fd_sc_hd__inv_1
xd3 step vss vss vdd vdd in3 sky130_fd_sc_hd__inv_1
xd4 step vss vss vdd vdd in4 sky130_fd_sc_hd__inv_1
xd5 step vss vss vdd vdd in5 sky130_fd_sc_hd__inv_1
xd6 step vss vss vdd vdd in6 sky130_fd_sc_hd__inv_1
xd7 step vss vss vdd vdd in7 sky130_fd_sc_hd__inv_1
xd8 step vss vss vdd vdd in8 sky130_fd_sc_hd__inv_1
xd9 step vss vss vdd vdd in9 sky130_fd_sc_hd__inv_1
xd10 step vss vss vdd vdd in10 sky130_fd_sc_hd__inv_1
xd11 step vss vss vdd vdd in11 sky130_fd_sc_hd__inv_1
xd12 step vss vss vdd vdd in12 sky130_fd_sc_hd__inv_1
xd13 step vss vss vdd vdd in13 sky130_fd_sc_hd__inv_1
xd14 step vss vss vdd vdd in14 sky130_fd_sc_hd__inv_1
xdhalf step vss vss vdd vdd inhalf sky130_fd_sc_hd__inv_1
cw0 in0 vss 15f
cw1 in1 vss 15f
cw2 in2 vss 15f
cw3 in3 vss 15f
cw4 in4 vss 15f
cw5 in5 vss 15f
cw6 in6 vss 15f
cw7 in7 vss 15f
cw8 in8 vss 15f
cw9 in9 vss 15f
cw10 in10 vss 15f
cw11 in11 vss 15f
cw12 in12 vss 15f
cw13 in13 vss 15f
cw14 in14 vss 15f
cwhalf inhalf vss 15f

xdac in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 inhalf vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss trim_dac

.save v(vdd) v(vcas) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10)
+ v(in11) v(in12) v(in13) v(in14) v(inhalf) v(cg0) v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(cg6) v(cg7)
+ v(cg8) v(cg9) v(cg10) v(cg11) v(cg12) v(cg13) v(cg14) v(cghalf)

.control
set num_threads=1
tran 20p 500n 0 50p

* Each line is timed from its own thermometer input crossing half the supply to the last time it
* is more than 2 mV from its target: vcas at that moment with the switch on, ground with it off.
* vcas itself recovers from the slices' charge over some tens of ns, which slice_settling judges on
* the whole circuit, so it is printed apart.
let threshold = v(vdd)[0] / 2
meas tran vcas_on find v(vcas) at=255n
meas tran vcas_dip min v(vcas) from=20n to=60n
let vcas_error = abs(v(vcas) - vcas_on) * (time gt 20n) * (time lt 260n)
meas tran vcas_done when vcas_error=2m cross=last
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 half
  meas tran rise_$s when v(in$s)=$&threshold rise=1
  meas tran fall_$s when v(in$s)=$&threshold fall=1
  let error_on = abs(v(cg$s) - v(vcas)) * (time gt rise_$s) * (time lt 260n)
  meas tran on_$s when error_on=2m cross=last
  let error_off = abs(v(cg$s)) * (time gt fall_$s)
  meas tran off_$s when error_off=2m cross=last
  let on_ns = 1e9 * (on_$s - rise_$s)
  let off_ns = 1e9 * (off_$s - fall_$s)
  echo "cg_settle_ns = $&on_ns"
  echo "cg_settle_ns = $&off_ns"
end
let dip_mv = 1e3 * (vcas_on - vcas_dip)
let vcas_ns = 1e9 * (vcas_done - rise_0)
echo "vcas_dip_mv = $&dip_mv"
echo "vcas_settle_ns = $&vcas_ns"
.endc
.end
