* GWAPS S-parameters of both states at trim code 8, and their pull by the ground
.include $ROOT/cells/gwaps.sp

.param lag_level=1 lead_level=0 ground=45p

* supply and package ground
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package ground={ground}

* controls as after ready
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k
vhigh high 0 {vdd}
rt0 high t0 1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
rt4 high t4 1k
rt5 high t5 1k
rt6 high t6 1k
rt7 high t7 1k
rt8 t8 0 1k
rt9 t9 0 1k
rt10 t10 0 1k
rt11 t11 0 1k
rt12 t12 0 1k
rt13 t13 0 1k
rt14 t14 0 1k
rhalf high half 1k
raz az 0 1k
rlatch latch 0 1k
cdecision decision 0 5f

* RF ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* analog top level
xchip rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog

.control
set num_threads=1

* lag state
alterparam lag_level=1
alterparam lead_level=0
reset
op
let power_lag_mw = -i(vsup) * v(supply) * 1e3
set power_lag_mw = "$&power_lag_mw"
sp lin 3 2.3g 2.5g
let s21_lag_min_db = vecmin(db(s_2_1))
let s11_lag = vecmax(db(s_1_1))
let s22_lag = vecmax(db(s_2_2))
let lag_re = real(s_2_1[1])
let lag_im = imag(s_2_1[1])
let lag_db = db(s_2_1[1])
set s21_lag_min_db = "$&s21_lag_min_db"
set s11_lag = "$&s11_lag"
set s22_lag = "$&s22_lag"
set lag_re = "$&lag_re"
set lag_im = "$&lag_im"
set lag_db = "$&lag_db"

* lead state
alterparam lag_level=0
alterparam lead_level=1
reset
op
let power_lead_mw = -i(vsup) * v(supply) * 1e3
set power_lead_mw = "$&power_lead_mw"
sp lin 3 2.3g 2.5g
let s21_lead_min_db = vecmin(db(s_2_1))
let s11_lead = vecmax(db(s_1_1))
let s22_lead = vecmax(db(s_2_2))
set s21_lead_min_db = "$&s21_lead_min_db"
set s11_lead = "$&s11_lead"
set s22_lead = "$&s22_lead"

* phase of lead over lag
let ratio = s_2_1[1] / ($lag_re + j($lag_im))
let phase_diff_deg = ph(ratio) * 180 / pi
let balance_db = db(s_2_1[1]) - $lag_db
set phase_diff_deg = "$&phase_diff_deg"
set balance_db = "$&balance_db"

* phase with ideal ground
alterparam ground=1f
alterparam lag_level=1
alterparam lead_level=0
reset
sp lin 3 2.3g 2.5g
let lag_re = real(s_2_1[1])
let lag_im = imag(s_2_1[1])
set lag_re = "$&lag_re"
set lag_im = "$&lag_im"
alterparam lag_level=0
alterparam lead_level=1
reset
sp lin 3 2.3g 2.5g
let ratio = s_2_1[1] / ($lag_re + j($lag_im))
let ground_shift_deg = abs(ph(ratio) * 180 / pi - $phase_diff_deg)

echo "s21_lag_min_db = $s21_lag_min_db"
echo "s21_lead_min_db = $s21_lead_min_db"
* both states under each row's name, so signoff judges the worse
echo "s11_max_db = $s11_lag"
echo "s11_max_db = $s11_lead"
echo "s22_max_db = $s22_lag"
echo "s22_max_db = $s22_lead"
echo "phase_diff_deg = $phase_diff_deg"
echo "ground_shift_deg = $&ground_shift_deg"
echo "balance_db = $balance_db"
echo "power_lag_mw = $power_lag_mw"
echo "power_lead_mw = $power_lead_mw"
.endc
.end
