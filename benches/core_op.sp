* GWAPS core operating point and transconductance of the on amplifier
.include $ROOT/cells/gwaps.sp

.param lag_level=0 lead_level=0 ib_step=0

* supply and replica currents
* The reference and the trim DAC run from their own supply, so i(vsup) holds only the core's
* draw. Each replica gets the reference's own current at the corner, and the gm step is a
* small current beside it.
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package
vbias vbias 0 {vdd}
xbias ib_lag ib_lead vbias vbias ib_det ib_cmp vbias vss bias_ref
ilagstep vbias ib_lag {ib_step}
ileadstep vbias ib_lead {ib_step}

* the reference's other loads
xmdetload ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41 ps=62
xmcmpload ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21 ps=42

* state controls
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k

* ports and coils
rin rf_in 0 50
rout rf_out 0 50
xcoils lag_a lag_b lead_m vss coils

* trim DAC at code 8, before calibration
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
rhalf half 0 1k
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vbias vss trim_dac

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
