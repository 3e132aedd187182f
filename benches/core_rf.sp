* GWAPS core alone, S-parameters of both states at trim code 8
.include $ROOT/cells/gwaps.sp
.include $ROOT/benches/core_fixture.sp

.param lag_level=1 lead_level=0

* RF ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* core in its surroundings
xfixture rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core_fixture
xcore rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core

.control
set num_threads=1

* lag state
alterparam lag_level=1
alterparam lead_level=0
reset
sp lin 1 2.4g 2.4g
let lag_re = real(s_2_1)
let lag_im = imag(s_2_1)
let s21_lag_db = db(s_2_1)
set lag_re = "$&lag_re"
set lag_im = "$&lag_im"
set s21_lag_db = "$&s21_lag_db"

* lead state
alterparam lag_level=0
alterparam lead_level=1
reset
sp lin 1 2.4g 2.4g
let s21_lead_db = db(s_2_1)

* phase of lead over lag
let ratio = s_2_1 / ($lag_re + j($lag_im))
let phase_diff_deg = ph(ratio) * 180 / pi
echo "phase_diff_deg = $&phase_diff_deg"
echo "s21_lag_db = $s21_lag_db"
echo "s21_lead_db = $&s21_lead_db"
.endc
.end
