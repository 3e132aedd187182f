* GWAPS merged core against Magic's fingers, least in-band S21 of both states at trim code 8
.include $ROOT/cells/gwaps.sp
.include $ROOT/build/layout/core_fingers.spice
.include $ROOT/benches/core_fixture.sp

.param lag_level=1 lead_level=0

* merged in core_rf's surroundings, ports 1 and 2
vp1 m_rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 m_rf_out 0 dc 0 ac 0 portnum 2 z0 50
xfixture_merged m_rf_in m_rf_out m_lag_a m_lag_b m_lead_m m_ib_lag m_ib_lead m_lag_on m_lead_on
+ m_vcas m_cg0 m_cg1 m_cg2 m_cg3 m_cg4 m_cg5 m_cg6 m_cg7 m_cg8 m_cg9 m_cg10 m_cg11 m_cg12 m_cg13
+ m_cg14 m_cghalf m_vdd m_vss core_fixture
xcore_merged m_rf_in m_rf_out m_lag_a m_lag_b m_lead_m m_ib_lag m_ib_lead m_lag_on m_lead_on
+ m_vcas m_cg0 m_cg1 m_cg2 m_cg3 m_cg4 m_cg5 m_cg6 m_cg7 m_cg8 m_cg9 m_cg10 m_cg11 m_cg12 m_cg13
+ m_cg14 m_cghalf m_vdd m_vss core

* finger by finger in the same surroundings, ports 3 and 4
vp3 f_rf_in 0 dc 0 ac 0 portnum 3 z0 50
vp4 f_rf_out 0 dc 0 ac 0 portnum 4 z0 50
xfixture_fingers f_rf_in f_rf_out f_lag_a f_lag_b f_lead_m f_ib_lag f_ib_lead f_lag_on f_lead_on
+ f_vcas f_cg0 f_cg1 f_cg2 f_cg3 f_cg4 f_cg5 f_cg6 f_cg7 f_cg8 f_cg9 f_cg10 f_cg11 f_cg12 f_cg13
+ f_cg14 f_cghalf f_vdd f_vss core_fixture
xcore_fingers f_rf_in f_rf_out f_lag_a f_lag_b f_lead_m f_ib_lag f_ib_lead f_lag_on f_lead_on
+ f_vcas f_cg0 f_cg1 f_cg2 f_cg3 f_cg4 f_cg5 f_cg6 f_cg7 f_cg8 f_cg9 f_cg10 f_cg11 f_cg12 f_cg13
+ f_cg14 f_cghalf f_vdd f_vss core_fingers

.control
set num_threads=1

* lag state
alterparam lag_level=1
alterparam lead_level=0
reset
sp lin 21 2.3g 2.5g
let merged_lag_db = vecmin(db(s_2_1))
let fingers_lag_db = vecmin(db(s_4_3))
set merged_lag_db = "$&merged_lag_db"
set fingers_lag_db = "$&fingers_lag_db"

* lead state
alterparam lag_level=0
alterparam lead_level=1
reset
sp lin 21 2.3g 2.5g
let merged_lead_db = vecmin(db(s_2_1))
let fingers_lead_db = vecmin(db(s_4_3))
set merged_lead_db = "$&merged_lead_db"
set fingers_lead_db = "$&fingers_lead_db"

let lag_error = abs($merged_lag_db - $fingers_lag_db)
let lead_error = abs($merged_lead_db - $fingers_lead_db)
echo "merged_lag_db = $merged_lag_db"
echo "fingers_lag_db = $fingers_lag_db"
echo "merged_lead_db = $merged_lead_db"
echo "fingers_lead_db = $fingers_lead_db"
* both states under one name, so signoff judges the worse
echo "s21_error_db = $&lag_error"
echo "s21_error_db = $&lead_error"
.endc
.end
