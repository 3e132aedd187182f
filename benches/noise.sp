* GWAPS noise figure at 2.4 GHz, trim code 8
.include $ROOT/cells/gwaps.sp

.param lag_level=1
.param lead_level={1 - lag_level}

vsup vdd 0 {vdd}

* controls through a driver's resistance, code 8 with the half step off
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
rhalf half 0 1k
raz az 0 1k
rlatch latch 0 1k
cdecision decision 0 5f

* 50 ohm source at 290 K and a noiseless 50 ohm load
* The row runs at 27 C alone, so a shift of -10.15 K puts the source at 290 K. Under
* ngbehavior=hsa an instance temp is taken as a shift as well, so it is not used here.
vsource tone 0 dc 0 ac 1
rsource tone rf_in 50 dtemp=-10.15
rload rf_out 0 50 noisy=0

xchip rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd 0 gwaps

.control
set num_threads=1
option sparse

* Each part's output noise power over the source's gives its share of F - 1. The
* spectrum of each run is the current plot right after it.
* lag state
alterparam lag_level=1
reset
noise v(rf_out) vsource lin 1 2.4g 2.4g 1
let source = onoise_rsource^2
let nf_db = 10 * log10(onoise_spectrum^2 / source)
let termination = (onoise_r.xchip.xcore.xrterm.rbody^2 + onoise_r.xchip.xcore.xrterm.rhead^2) / source
let load_on = (onoise_r.xchip.xcore.xrd_lag.rbody^2 + onoise_r.xchip.xcore.xrd_lag.rhead^2) / source
let load_off = (onoise_r.xchip.xcore.xrd_lead.rbody^2 + onoise_r.xchip.xcore.xrd_lead.rhead^2) / source
let device = onoise.m.xchip.xcore.xm_lag.msky130_fd_pr__nfet_01v8^2 / source
let gate_bias = (onoise_r.xchip.xcore.xrb_lag.rbody^2 + onoise_r.xchip.xcore.xrb_lag.rhead^2 + onoise_r.xchip.xcore.xrb_lead.rbody^2 + onoise_r.xchip.xcore.xrb_lead.rhead^2) / source
let coils = (onoise_r.xchip.xcoils.rlag^2 + onoise_r.xchip.xcoils.rlead^2) / source
echo "nf_lag_db = $&nf_db"
echo "f_termination_lag = $&termination"
echo "f_load_on_lag = $&load_on"
echo "f_load_off_lag = $&load_off"
echo "f_device_lag = $&device"
echo "f_gate_bias_lag = $&gate_bias"
echo "f_coils_lag = $&coils"
set nf_lag = "$&nf_db"

* lead state
alterparam lag_level=0
reset
noise v(rf_out) vsource lin 1 2.4g 2.4g 1
let source = onoise_rsource^2
let nf_db = 10 * log10(onoise_spectrum^2 / source)
let termination = (onoise_r.xchip.xcore.xrterm.rbody^2 + onoise_r.xchip.xcore.xrterm.rhead^2) / source
let load_on = (onoise_r.xchip.xcore.xrd_lead.rbody^2 + onoise_r.xchip.xcore.xrd_lead.rhead^2) / source
let load_off = (onoise_r.xchip.xcore.xrd_lag.rbody^2 + onoise_r.xchip.xcore.xrd_lag.rhead^2) / source
let device = onoise.m.xchip.xcore.xm_lead.msky130_fd_pr__nfet_01v8^2 / source
let gate_bias = (onoise_r.xchip.xcore.xrb_lag.rbody^2 + onoise_r.xchip.xcore.xrb_lag.rhead^2 + onoise_r.xchip.xcore.xrb_lead.rbody^2 + onoise_r.xchip.xcore.xrb_lead.rhead^2) / source
let coils = (onoise_r.xchip.xcoils.rlag^2 + onoise_r.xchip.xcoils.rlead^2) / source
echo "nf_lead_db = $&nf_db"
echo "f_termination_lead = $&termination"
echo "f_load_on_lead = $&load_on"
echo "f_load_off_lead = $&load_off"
echo "f_device_lead = $&device"
echo "f_gate_bias_lead = $&gate_bias"
echo "f_coils_lead = $&coils"
set nf_lead = "$&nf_db"

let nf_max_db = $nf_lag
if $nf_lead > $nf_lag
  let nf_max_db = $nf_lead
end
echo "nf_max_db = $&nf_max_db"
.endc
.end
