* GWAPS detector alone, slope at the rf_out level of -15 dBm at rf_in

* The tone comes from 25 ohm, the core's output in parallel with the 50 ohm port, at the level
* that benches/detector.sp finds at rf_out for -15.5 dBm at rf_in in the lag state at code 8.
* That level moves with the core's gain, so it is set per corner, which the supply identifies.
.param f0=2.4e9
.param level_dbm={vdd < 1.7 ? -15.141 : (vdd > 1.9 ? -15.308 : -15.416)}
.param emf_low={sqrt(2*50*pow(10, (level_dbm - 30)/10))}

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias from the bench
iib vdd ib_det dc 10u

* tone, 0.5 dB under -15 dBm from 20 ns and 0.5 dB over it from 140 ns, on whole cycles
btone tone 0 v = emf_low*pwl(time, 0,0, 20n,0, 20.01n,1, 140n,1, 140.01n,1.122018, 260n,1.122018)*sin(2*pi*f0*time)
rsource tone rf_out 25

xdet rf_out ib_det vdet vref vdd vss detector

* comparator inputs
* The offset capacitors feed the preamp's input gates, whose tail is a virtual ground for the
* opposite swings of vdet and vref. 1 Gohm holds the gates at their auto-zeroed level.
xcinp vdet gp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcinn vref gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xminp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62
xminn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62
vtail tail 0 0.25
voutn outn 0 1.0
voutp outp 0 1.0
vgate gate_bias 0 0.65
rgp gp gate_bias 1g
rgn gn gate_bias 1g

.save v(vdet) v(vref) v(rf_out) v(ib_det)

.control
set num_threads=1
tran 10.4167p 260n 0 10.4167p

* level at rf_out from the fundamental
let phase = 2 * pi * 2.4e9 * time
let in_phase = v(rf_out) * cos(phase)
let quadrature = v(rf_out) * sin(phase)
meas tran i_low avg in_phase from=120n to=140n
meas tran q_low avg quadrature from=120n to=140n
meas tran i_high avg in_phase from=240n to=260n
meas tran q_high avg quadrature from=240n to=260n
let out_low_dbm = 10 * log10(4 * (i_low^2 + q_low^2) / 100 / 1e-3)
let out_high_dbm = 10 * log10(4 * (i_high^2 + q_high^2) / 100 / 1e-3)

* slope
let shift = v(vdet) - v(vref)
meas tran level_low avg shift from=120n to=140n
meas tran level_high avg shift from=240n to=260n
meas tran bias_v find v(ib_det) at=15n
let slope_mv = 1e3 * (level_high - level_low) / (out_high_dbm - out_low_dbm)
let shift_mv = 1e3 * (level_low + level_high) / 2
echo "det_slope_mv_per_db = $&slope_mv"
echo "det_shift_mv = $&shift_mv"
echo "det_bias_v = $&bias_v"
echo "det_out_low_dbm = $&out_low_dbm"
echo "det_out_high_dbm = $&out_high_dbm"
.endc
.end
