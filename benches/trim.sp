* GWAPS trim DAC span and step in the lead state

.param code=8

* supply through the package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* thermometer lines at the code
vt0 t0_src 0 {code > 0 ? vdd : 0}
rt0 t0_src t0 1k
vt1 t1_src 0 {code > 1 ? vdd : 0}
rt1 t1_src t1 1k
vt2 t2_src 0 {code > 2 ? vdd : 0}
rt2 t2_src t2 1k
vt3 t3_src 0 {code > 3 ? vdd : 0}
rt3 t3_src t3 1k
vt4 t4_src 0 {code > 4 ? vdd : 0}
rt4 t4_src t4 1k
vt5 t5_src 0 {code > 5 ? vdd : 0}
rt5 t5_src t5 1k
vt6 t6_src 0 {code > 6 ? vdd : 0}
rt6 t6_src t6 1k
vt7 t7_src 0 {code > 7 ? vdd : 0}
rt7 t7_src t7 1k
vt8 t8_src 0 {code > 8 ? vdd : 0}
rt8 t8_src t8 1k
vt9 t9_src 0 {code > 9 ? vdd : 0}
rt9 t9_src t9 1k
vt10 t10_src 0 {code > 10 ? vdd : 0}
rt10 t10_src t10 1k
vt11 t11_src 0 {code > 11 ? vdd : 0}
rt11 t11_src t11 1k
vt12 t12_src 0 {code > 12 ? vdd : 0}
rt12 t12_src t12 1k
vt13 t13_src 0 {code > 13 ? vdd : 0}
rt13 t13_src t13 1k
vt14 t14_src 0 {code > 14 ? vdd : 0}
rt14 t14_src t14 1k

* lead state as after ready
vhalf half_src 0 vdd
rhalf half_src half 1k
vlead_on lead_on_src 0 vdd
rlead_on lead_on_src lead_on 1k
vlag_on lag_on_src 0 0
rlag_on lag_on_src lag_on 1k
vaz az_src 0 0
raz az_src az 1k
vlatch latch_src 0 0
rlatch latch_src latch 1k
cdecision decision 0 5f

* RF ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* analog top level
.include $ROOT/cells/gwaps.sp
xtop rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half az latch decision vdd vss gwaps_analog

.control
set num_threads=1

* S21 at every code
setplot const
let s21_db = vector(16)
let code_now = 0
while code_now < 16
  alterparam code = $&code_now
  reset
  sp lin 1 2.4g 2.4g
  let gain = real(db(s_2_1))
  let const.s21_db[const.code_now] = gain
  echo "code $&const.code_now: lead S21 $&gain dB"
  let const.code_now = const.code_now + 1
end
setplot const

* chip power at code 15
let power_code15 = 0
alterparam code = 15
reset
op
let const.power_code15 = -i(vsup) * v(supply) * 1e3
setplot const
echo "power_code15_mw = $&power_code15"

* span and every step
* Each step is printed under the row's name, and signoff judges the largest.
let trim_up = s21_db[15] - s21_db[8]
let trim_down = s21_db[8] - s21_db[0]
echo "trim_up_db = $&trim_up"
echo "trim_down_db = $&trim_down"
let k = 0
while k < 15
  let step = abs(s21_db[k + 1] - s21_db[k])
  echo "trim_step_max_db = $&step"
  let k = k + 1
end
.endc
.end
