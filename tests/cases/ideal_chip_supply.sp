* Ideal GWAPS bit with its drain loads on a decoupled vdd behind a package
* As ideal_chip.sp, with 20 pF and 0.5 ohm of decoupling, 0.2 ohm and 1 nH of supply lead and
* 45 pH of ground.

.param turn={8 * atan(1)}
.param omega={turn * 2.4e9} image=100 theta={turn / 8}
.param lag_gm=0.05 lead_gm=0 ground=45p

vs source 0 dc 0 ac 2
rs source in 50
rterm in chip 50

* lag path
glag lag_a chip in chip {lag_gm}
rlag lag_a vdd {image}
c1lag lag_a chip {tan(theta / 2) / (image * omega)}
llag lag_a lag_b {image * sin(theta) / omega}
c2lag lag_b chip {tan(theta / 2) / (image * omega)}
cblock lag_b out 1m

* lead path
glead lead_d chip in chip {lead_gm}
rlead lead_d vdd {image}
c1lead lead_d lead_m {1 / (omega * image * tan(theta / 2))}
llead lead_m chip {image / (omega * sin(theta))}
c2lead lead_m out {1 / (omega * image * tan(theta / 2))}

* supply
rdec vdd decoupling 0.5
cdec decoupling chip 20p
rsup vdd lead 0.2
lsup lead 0 1n

rload out 0 50
lground chip 0 {ground}

* Noise at 290 K, the source's alone from the difference, and the load's left out as the noise
* figure does.
.temp 16.85

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let lag_db = db(v(out))
let lag_deg = 180 / pi * ph(v(out))
echo "lag_db = $&lag_db"
echo "lag_deg = $&lag_deg"
alter rload noisy=0
noise v(out) vs lin 1 2.4g 2.4g
echo "lag_noise_total = $&onoise_spectrum"
alter rs noisy=0
noise v(out) vs lin 1 2.4g 2.4g
echo "lag_noise_circuit = $&onoise_spectrum"
alterparam lag_gm=0
alterparam lead_gm=0.05
reset
ac lin 1 2.4g 2.4g
let lead_db = db(v(out))
let lead_deg = 180 / pi * ph(v(out))
echo "lead_db = $&lead_db"
echo "lead_deg = $&lead_deg"
.endc
.end
