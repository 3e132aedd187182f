* GWAPS bias reference supply rejection into the lag replica
.include $ROOT/cells/gwaps.sp

* supply and package
vsup supply 0 dc {vdd} ac 1
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* reference and its loads
* The ammeter sits between the reference and the core, so only the current that reaches the
* lag replica is counted.
xbias ib_lag ib_dac ib_det ib_cmp vdd vss bias_ref
vlag ib_lag lag_load 0
xcore rf_in rf_out lag_a lag_b lead_m lag_load ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core
xdac ib_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf ib_lead vdd vss trim_dac
xdet rf_out ib_det vdet vref vdd vss detector
xcmp vdet vref az latch ib_cmp decision vdd vss comparator
cdecision decision vss 5f

* top-level coils, for DC paths
xcoils lag_a lag_b lead_m vss coils

* RF ports
rin rf_in 0 50
rout rf_out 0 50

* lag state at code 8
* The logic runs on the same supply, so its lines are tied to the die's rails.
rlag_on vdd lag_on 1k
rlead_on lead_on vss 1k
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 vdd t4 1k
rt5 vdd t5 1k
rt6 vdd t6 1k
rt7 vdd t7 1k
rt8 t8 vss 1k
rt9 t9 vss 1k
rt10 t10 vss 1k
rt11 t11 vss 1k
rt12 t12 vss 1k
rt13 t13 vss 1k
rt14 t14 vss 1k
rhalf vdd half 1k
raz az vss 1k
rlatch latch vss 1k

.control
set num_threads=1

* lag replica current
op
let ib_lag_ua = abs(i(vlag)) * 1e6
let vdd_dc = v(vdd) - v(vss)
set ib_lag_ua = "$&ib_lag_ua"
set vdd_dc = "$&vdd_dc"
echo "ib_lag_ua = $ib_lag_ua"

* rejection, DC and 10 MHz
ac lin 1 1 1
let psrr_dc = real(20 * log10((mag(v(vdd) - v(vss)) / $vdd_dc) / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
echo "psrr_dc_db = $&psrr_dc"

ac lin 1 10meg 10meg
let psrr_10mhz = real(20 * log10((mag(v(vdd) - v(vss)) / $vdd_dc) / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
echo "psrr_10mhz_db = $&psrr_10mhz"
.endc
.end
