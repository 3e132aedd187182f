* GWAPS core alone, S-parameters of both states at trim code 8

.param lag_level=1 lead_level=0

* supply through the package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* replica currents
iblag supply ib_lag 250u
iblead supply ib_lead 250u

* state controls
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k

* cascode gates at code 8
rcg0 cg0 vcas 2k   ; a DAC switch's resistance
rcg1 cg1 vcas 2k
rcg2 cg2 vcas 2k
rcg3 cg3 vcas 2k
rcg4 cg4 vcas 2k
rcg5 cg5 vcas 2k
rcg6 cg6 vcas 2k
rcg7 cg7 vcas 2k
rcghalf cghalf vcas 2k
rcg8 cg8 vss 2k
rcg9 cg9 vss 2k
rcg10 cg10 vss 2k
rcg11 cg11 vss 2k
rcg12 cg12 vss 2k
rcg13 cg13 vss 2k
rcg14 cg14 vss 2k

* RF ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* core with coils and decoupling
.include $ROOT/cells/gwaps.sp
xcoils lag_a lag_b lead_m vss coils
xinput_coil rf_in vss input_coil
xdecoupling vdd vss decoupling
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
