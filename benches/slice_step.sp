* GWAPS cascode bias after the trim code steps from 0 to 15 in the lead state

* supply through the package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* thermometer step at 20 ns
vstep step 0 pwl(0 0 20n 0 20.1n {vdd})
rt0 step t0 1k
rt1 step t1 1k
rt2 step t2 1k
rt3 step t3 1k
rt4 step t4 1k
rt5 step t5 1k
rt6 step t6 1k
rt7 step t7 1k
rt8 step t8 1k
rt9 step t9 1k
rt10 step t10 1k
rt11 step t11 1k
rt12 step t12 1k
rt13 step t13 1k
rt14 step t14 1k

* lead state controls
vhalf half 0 0
vlead lead_on 0 {vdd}
vlag lag_on 0 0
vaz az 0 0
vlatch latch 0 0
cdecision decision 0 5f

* RF ports
rin rf_in 0 50
rout rf_out 0 50

* analog top level
.include $ROOT/cells/gwaps.sp
xtop rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog

.control
set num_threads=1
tran 50p 300n 0 200p

* The SAR latches four cycles (160 ns) after it enters the lead state, and its trim lines change
* five cycles before that, so a step in the lead state with 120 ns to settle is the harder case.
meas tran vcas_dip find v(xtop.vcas) at=25n
meas tran vcas_latch find v(xtop.vcas) at=140n
meas tran vcas_final find v(xtop.vcas) at=300n
meas tran supply_latch find i(vsup) at=140n
meas tran supply_final find i(vsup) at=300n
let vcas_dip_mv = (vcas_final - vcas_dip) * 1e3
let vcas_error_mv = abs(vcas_latch - vcas_final) * 1e3
let current_error_pct = abs(supply_latch / supply_final - 1) * 100
echo "vcas_dip_mv = $&vcas_dip_mv"
echo "vcas_error_mv = $&vcas_error_mv"
echo "current_error_pct = $&current_error_pct"
.endc
.end
