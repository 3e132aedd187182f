* GWAPS bias reference supply rejection into both replicas
.include $ROOT/cells/gwaps.sp

* supply and package
vsup supply 0 dc {vdd} ac 1
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* reference and its loads
* The ammeters sit between the reference and the core, so only the current that reaches each
* replica is counted.
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
vlag ib_lag lag_load 0
vlead ib_lead lead_load 0
xcore rf_in rf_out lag_a lag_b lead_m lag_load lead_load lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss trim_dac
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

* replica currents
op
let ib_lag_ua = abs(i(vlag)) * 1e6
let ib_lead_ua = abs(i(vlead)) * 1e6
let vdd_dc = v(vdd) - v(vss)
set ib_lag_ua = "$&ib_lag_ua"
set ib_lead_ua = "$&ib_lead_ua"
set vdd_dc = "$&vdd_dc"
echo "ib_lag_ua = $ib_lag_ua"
echo "ib_lead_ua = $ib_lead_ua"

* rejection, DC and 10 MHz
* Each current is printed under the row's name, so the worse of the two is judged.
ac lin 1 1 1
let supply_rel = mag(v(vdd) - v(vss)) / $vdd_dc
let psrr_lag = real(20 * log10(supply_rel / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
let psrr_lead = real(20 * log10(supply_rel / (mag(i(vlead)) / ($ib_lead_ua * 1e-6))))
echo "psrr_dc_db = $&psrr_lag"
echo "psrr_dc_db = $&psrr_lead"

ac lin 1 10meg 10meg
let supply_rel = mag(v(vdd) - v(vss)) / $vdd_dc
let psrr_lag = real(20 * log10(supply_rel / (mag(i(vlag)) / ($ib_lag_ua * 1e-6))))
let psrr_lead = real(20 * log10(supply_rel / (mag(i(vlead)) / ($ib_lead_ua * 1e-6))))
echo "psrr_10mhz_db = $&psrr_lag"
echo "psrr_10mhz_db = $&psrr_lead"
.endc
.end
