* GWAPS bias reference supply rejection into the lag replica
.include $ROOT/cells/gwaps.sp

* supply: ideal source with the test voltage in series, package, on-die decoupling
vsup supply 0 dc {vdd} ac 1
rpkg supply package 1
lpkg package vdd 1n
xcdec vdd 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* reference with every block it feeds
* The ammeter sits between the reference and the core, so only the current that reaches the
* lag replica is counted.
xbias ib_lag ib_dac ib_det ib_cmp vdd 0 bias_ref
vlag ib_lag lag_load 0
xcore rf_in rf_out lag_a lag_b lead_m lag_load ib_lead lag_on lead_on vdd 0 core
xdac ib_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half ib_lead vdd 0 trim_dac
xdet rf_out ib_det vdet vref vdd 0 detector
xcmp vdet vref az latch ib_cmp decision vdd 0 comparator
cdecision decision 0 5f

* the top level's coils, which here only close the DC paths
xcoils lag_a lag_b lead_m 0 coils

* ports
rin rf_in 0 50
rout rf_out 0 50

* lag state, code 8 with the half-step cell on
* The logic runs on the same supply, so high lines are tied to the die's vdd.
rlag_on vdd lag_on 1k
rlead_on lead_on 0 1k
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 vdd t4 1k
rt5 vdd t5 1k
rt6 vdd t6 1k
rt7 vdd t7 1k
rt8 t8 0 1k
rt9 t9 0 1k
rt10 t10 0 1k
rt11 t11 0 1k
rt12 t12 0 1k
rt13 t13 0 1k
rt14 t14 0 1k
rhalf vdd half 1k
raz az 0 1k
rlatch latch 0 1k

.control
set num_threads=1
op
let ib_lag_ua = abs(i(vlag)) * 1e6
let vdd_dc = v(vdd)
set ib_lag_ua = "$&ib_lag_ua"
set vdd_dc = "$&vdd_dc"
echo "ib_lag_ua = $ib_lag_ua"

* rejection is the relative supply change over the relative current change
ac lin 1 1 1
let psrr_dc = real(20 * log10((mag(v(vdd)) / $vdd_dc) / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
echo "psrr_dc_db = $&psrr_dc"

ac lin 1 10meg 10meg
let psrr_10mhz = real(20 * log10((mag(v(vdd)) / $vdd_dc) / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
echo "psrr_10mhz_db = $&psrr_10mhz"
.endc
.end
