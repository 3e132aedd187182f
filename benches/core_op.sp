* GWAPS core operating point and transconductance of the on amplifier
.include $ROOT/cells/gwaps.sp

.param lag_level=0 lead_level=0 ib_step=0

* supply and replica currents
* The replica currents come from their own source, so i(vsup) holds only the core's draw.
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package
vbias vbias 0 {vdd}
ilag vbias ib_lag {250u + ib_step}
ilead vbias ib_lead {250u + ib_step}

* state controls
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k

* ports and coils
rin rf_in 0 50
rout rf_out 0 50
xcoils lag_a lag_b lead_m vss coils

* cascode gates at code 8
rcg0 vcas cg0 2k   ; a DAC switch's resistance
rcg1 vcas cg1 2k
rcg2 vcas cg2 2k
rcg3 vcas cg3 2k
rcg4 vcas cg4 2k
rcg5 vcas cg5 2k
rcg6 vcas cg6 2k
rcg7 vcas cg7 2k
rcg8 cg8 vss 2k
rcg9 cg9 vss 2k
rcg10 cg10 vss 2k
rcg11 cg11 vss 2k
rcg12 cg12 vss 2k
rcg13 cg13 vss 2k
rcg14 cg14 vss 2k
rcghalf cghalf vss 2k

* core under test
xcore rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core

.control
set num_threads=1

* both amplifiers off
alterparam lag_level=0
alterparam lead_level=0
alterparam ib_step=0
reset
op
let idle = -i(vsup)
set idle = "$&idle"

* lag amplifier
* The gate sits at the replica's gate voltage, so a small step of the replica current
* gives gm as the change in supply current over the change in v(ib_lag).
alterparam lag_level=1
reset
op
let id_lag_ma = (-i(vsup) - $idle) * 1e3
echo "id_lag_ma = $&id_lag_ma"
echo "vcas_v = $&v(vcas)"
echo "vmid_lag_v = $&v(xcore.mid_lag)"
echo "vdrain_lag_v = $&v(lag_a)"
alterparam ib_step=5u
reset
op
let i_up = -i(vsup)
let v_up = v(ib_lag)
set i_up = "$&i_up"
set v_up = "$&v_up"
alterparam ib_step=-5u
reset
op
let gm_lag_ms = ($i_up + i(vsup)) / ($v_up - v(ib_lag)) * 1e3
echo "gm_lag_ms = $&gm_lag_ms"

* lead amplifier
alterparam lag_level=0
alterparam lead_level=1
alterparam ib_step=0
reset
op
let id_lead_ma = (-i(vsup) - $idle) * 1e3
echo "id_lead_ma = $&id_lead_ma"
echo "vmid_lead_v = $&v(xcore.mid_lead)"
echo "vdrain_lead_v = $&v(xcore.drain_lead)"
alterparam ib_step=5u
reset
op
let i_up = -i(vsup)
let v_up = v(ib_lead)
set i_up = "$&i_up"
set v_up = "$&v_up"
alterparam ib_step=-5u
reset
op
let gm_lead_ms = ($i_up + i(vsup)) / ($v_up - v(ib_lead)) * 1e3
echo "gm_lead_ms = $&gm_lead_ms"
let idle_ua = $idle * 1e6
echo "idle_ua = $&idle_ua"
.endc
.end
