* Detector slope and settling near -15 dBm
.param pin_dbm=-15 gain_db=1 f0=2.4e9
.param peak={sqrt(2*50*pow(10, (pin_dbm - 30)/10))*pow(10, gain_db/20)}
.param down={pow(10, -1/20)} up={pow(10, 1/20)}

vdd vdd 0 {vdd}
ibdet vdd ibdet 10u

* The core's output (50 ohm) drives the 50 ohm load, so the open-circuit tone
* is twice the 63 mV peak wanted at rf_out. Off to 50 ns, then the nominal
* level, 1 dB less from 250 ns and 1 dB more from 400 ns.
btone tone 0 v = 2*peak*pwl(time, 0,0, 50n,0, 50.01n,1, 250n,1, 250.01n,down, 400n,down, 400.01n,up, 550n,up)*sin(2*pi*f0*time)
rcore tone rf_out 50
rload rf_out 0 50

xdet rf_out ibdet vdet vref vdd 0 detector

* comparator as the load, out of auto-zero before the tone starts, as it is
* while the states settle
ibcmp vdd ibcmp 20u
vaz az 0 pwl(0 {vdd} 40n {vdd} 40.5n 0)
xcmp vdet vref az 0 ibcmp decision vdd 0 comparator

* a second detector for the load it puts on rf_out
vport port 0 dc 0 ac 1
ibdetload vdd ibdetload 10u
xdetload port ibdetload vdetload vrefload vdd 0 detector

* probe filter for the settling measure, two 0.5 ns poles
edifference difference 0 vdet vref 1
rprobe1 difference probe1 1k
cprobe1 probe1 0 0.5p
ebuffer buffered 0 probe1 0 1
rprobe2 buffered probe2 1k
cprobe2 probe2 0 0.5p

.control
set num_threads=1
tran 10p 550n 0 10p

let shift = v(vdet) - v(vref)
meas tran level_nominal avg shift from=230n to=250n
meas tran level_down avg shift from=380n to=400n
meas tran level_up avg shift from=530n to=550n
meas tran ripple pp v(vdet) from=230n to=250n
let slope = (level_up - level_down)/2
let tolerance = 0.05*slope

* settled once the filtered shift stays within 0.05 dB of its final level
let rise_error = abs(v(probe2) - level_nominal)*(time lt 250n)
meas tran rise_done when rise_error=tolerance cross=last
let fall_error = abs(v(probe2) - level_down)*(time gt 250n)*(time lt 400n)
meas tran fall_done when fall_error=tolerance cross=last

meas tran bias_v find v(ibdet) at=40n
let slope_mv = 1e3*slope
let shift_mv = 1e3*level_nominal
let ripple_mv = 1e3*ripple
let rise_ns = 1e9*(rise_done - 50n)
let fall_ns = 1e9*(fall_done - 250n)
let settle_ns = max(rise_ns, fall_ns)
echo "det_slope_mv_per_db = $&slope_mv"
echo "det_shift_mv = $&shift_mv"
echo "det_ripple_mv = $&ripple_mv"
echo "det_rise_ns = $&rise_ns"
echo "det_fall_ns = $&fall_ns"
echo "det_settle_ns = $&settle_ns"
echo "det_bias_v = $&bias_v"

ac lin 1 2.4e9 2.4e9
let admittance = -i(vport)
let load_ff = 1e15*imag(admittance)/(2*pi*frequency)
let load_kohm = 1e-3/real(admittance)
echo "det_load_ff = $&load_ff"
echo "det_load_kohm = $&load_kohm"
.endc
.end
