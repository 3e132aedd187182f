* Comparator preamp stability in auto-zero
.param inject_v=1 inject_i=0 port_ac=0

* lag and lead replica inputs
.subckt reference_loads ib_lag ib_lead vdd vss
xmlag ib_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
xmlead ib_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
.ends

* supply and controls
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling
vaz az 0 {vdd}
vlatch latch 0 0

* comparator for the operating point
xbias1 ib_lag1 ib_lead1 vdd vdd ib_det1 ib_cmp1 vdd vss bias_ref
xloads1 ib_lag1 ib_lead1 vdd vss reference_loads
rport1 rf1 0 25   ; the core's output and the 50 ohm port in parallel
xdet1 rf1 ib_det1 vdet1 vref1 vdd vss detector
xcmp vdet1 vref1 az latch ib_cmp1 decision vdd vss comparator
xbufdecision decision vss vss vdd vdd decision_logic sky130_fd_sc_hd__buf_2

* preamp with the loop opened
* Middlebrook's double injection at the preamp output (a voltage run, then a
* current run) gives the loop gain with every real load left in place. Both
* halves are driven in antiphase, so this is the differential loop.
xbias2 ib_lag2 ib_lead2 vdd vdd ib_det2 ib_cmp2 vdd vss bias_ref
xloads2 ib_lag2 ib_lead2 vdd vss reference_loads
vport2 rf2_port 0 dc 0 ac {port_ac}
rport2 rf2_port rf2 25
xdet2 rf2 ib_det2 vdet2 vref2 vdd vss detector
xpre vdet2 vref2 az ib_cmp2 outp outn loopp loopn vdd vss comparator_preamp
xlat outp outn latch decision2 vdd vss comparator_latch
cwoutp outp vss 8f   ; the comparator's own wire loads on these nets
cwoutn outn vss 8f
vprobep loopp outn dc 0 ac {inject_v}
vproben loopn outp dc 0 ac {-inject_v}
iprobep vss loopp dc 0 ac {inject_i}
iproben vss loopn dc 0 ac {-inject_i}

.include $ROOT/cells/gwaps.sp

.control
set num_threads=1

* operating point
op
let out_v = v(xcmp.outp)
let tail_v = v(xcmp.xpreamp.tail)
echo "preamp_out_v = $&out_v"
echo "preamp_tail_v = $&tail_v"

* loop gain by double injection
ac dec 40 1e3 1e10
let vforward = v(loopp)
let vreturn = v(outn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 1e3 1e10
let iprobe = -i(vprobep)
let tv = -ac1.vreturn/ac1.vforward
let ti = -iprobe/(iprobe + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let gain_dc = mag(loop[0])
let pm = 180 + crossover_deg
echo "preamp_gain = $&gain_dc"
let crossover_mhz = crossover_hz/1e6
echo "preamp_crossover_mhz = $&crossover_mhz"
echo "preamp_pm_deg = $&pm"

* detector load on rf_out
alterparam inject_i=0
alterparam port_ac=1
reset
ac lin 1 2.4e9 2.4e9
let admittance = -i(vport2) / v(rf2)
let load_ff = 1e15 * imag(admittance) / (2 * pi * frequency)
let load_kohm = 1e-3 / real(admittance)
echo "det_load_ff = $&load_ff"
echo "det_load_kohm = $&load_kohm"
.endc
.end
