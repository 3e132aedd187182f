* Ideal GWAPS bit behind a ground inductance
* 45-degree sections of 100 ohm image impedance at 2.4 GHz, gm = 50 mS, matched input.

.param turn={8 * atan(1)}
.param omega={turn * 2.4e9} image=100 theta={turn / 8}
.param lag_gm=0.05 lead_gm=0 ground=1n

vs source 0 dc 0 ac 2
rs source in 50
rterm in chip 50

* lag path
glag lag_a chip in chip {lag_gm}
rlag lag_a chip {image}
c1lag lag_a chip {tan(theta / 2) / (image * omega)}
llag lag_a lag_b {image * sin(theta) / omega}
c2lag lag_b chip {tan(theta / 2) / (image * omega)}
cblock lag_b out 1m

* lead path
glead lead_d chip in chip {lead_gm}
rlead lead_d chip {image}
c1lead lead_d lead_m {1 / (omega * image * tan(theta / 2))}
llead lead_m chip {image / (omega * sin(theta))}
c2lead lead_m out {1 / (omega * image * tan(theta / 2))}

rload out 0 50
lground chip 0 {ground}

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let lag_db = db(v(out))
let lag_deg = 180 / pi * ph(v(out))
alterparam lag_gm=0
alterparam lead_gm=0.05
reset
ac lin 1 2.4g 2.4g
let lead_db = db(v(out))
let lead_deg = 180 / pi * ph(v(out))
echo "lag_db = $&ac1.lag_db"
echo "lag_deg = $&ac1.lag_deg"
echo "lead_db = $&lead_db"
echo "lead_deg = $&lead_deg"
.endc
.end
