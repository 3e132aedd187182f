* GWAPS detector slope at rf_out, -15 dBm at rf_in, lag state at trim code 8
.include $ROOT/cells/gwaps.sp

.param f0=2.4e9
.param emf_low={2*sqrt(2*50*pow(10, (-15.5 - 30)/10))}

* supply and package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* lag state at code 8
vhigh high 0 {vdd}
rlag high lag_on 1k
rlead lead_on 0 1k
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

* comparator out of auto-zero
vazin azin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbufaz azin vss vss vdd vdd az sky130_fd_sc_hd__buf_2
rlatch latch 0 1k
xbufdecision decision vss vss vdd vdd decision_logic sky130_fd_sc_hd__buf_2

* tone from 50 ohm
* The tone is 0.5 dB under -15 dBm from 20 ns and 0.5 dB over it from 140 ns, and both steps fall
* on whole cycles.
btone tone 0 v = emf_low*pwl(time, 0,0, 20n,0, 20.01n,1, 140n,1, 140.01n,1.122018, 260n,1.122018)*sin(2*pi*f0*time)
rsource tone rf_in 50
rload rf_out 0 50

* analog top level
xchip rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog

* probe filter for settling
edifference difference 0 xchip.vdet xchip.vref 1
rprobe1 difference probe1 1k
cprobe1 probe1 0 0.5p
ebuffer buffered 0 probe1 0 1
rprobe2 buffered probe2 1k
cprobe2 probe2 0 0.5p

.save v(xchip.vdet) v(xchip.vref) v(probe2) v(rf_out) v(xchip.ib_det)

.control
set num_threads=1
tran 10.4167p 260n 0 10.4167p

* output level from the fundamental
let phase = 2 * pi * 2.4e9 * time
let in_phase = v(rf_out) * cos(phase)
let quadrature = v(rf_out) * sin(phase)
meas tran i_low avg in_phase from=120n to=140n
meas tran q_low avg quadrature from=120n to=140n
meas tran i_high avg in_phase from=240n to=260n
meas tran q_high avg quadrature from=240n to=260n
let out_low_dbm = 10 * log10(4 * (i_low^2 + q_low^2) / 100 / 1e-3)
let out_high_dbm = 10 * log10(4 * (i_high^2 + q_high^2) / 100 / 1e-3)
let gain_db = out_low_dbm + 15.5

* detector slope
let shift = v(xchip.vdet) - v(xchip.vref)
meas tran level_low avg shift from=120n to=140n
meas tran level_high avg shift from=240n to=260n
meas tran ripple pp v(xchip.vdet) from=240n to=260n
let slope = (level_high - level_low) / (out_high_dbm - out_low_dbm)
let tolerance = 0.05 * slope

* settling within 0.05 dB
let rise_error = abs(v(probe2) - level_low) * (time lt 140n)
meas tran rise_done when rise_error=tolerance cross=last
let step_error = abs(v(probe2) - level_high) * (time gt 140n)
meas tran step_done when step_error=tolerance cross=last

meas tran bias_v find v(xchip.ib_det) at=15n
let slope_mv = 1e3 * slope
let shift_mv = 1e3 * (level_low + level_high) / 2
let ripple_mv = 1e3 * ripple
let rise_ns = 1e9 * (rise_done - 20n)
let step_ns = 1e9 * (step_done - 140n)
echo "det_slope_mv_per_db = $&slope_mv"
echo "det_shift_mv = $&shift_mv"
echo "det_ripple_mv = $&ripple_mv"
echo "det_rise_ns = $&rise_ns"
echo "det_step_ns = $&step_ns"
echo "det_bias_v = $&bias_v"
echo "det_out_low_dbm = $&out_low_dbm"
echo "det_out_high_dbm = $&out_high_dbm"
echo "det_core_gain_db = $&gain_db"
.endc
.end
