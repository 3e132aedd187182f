* Comparator preamp stability in auto-zero
.param inject_v=1 inject_i=0

vdd vdd 0 {vdd}
vaz az 0 {vdd}
vlatch latch 0 0

* detectors with no tone, as the comparator inputs see them
rport1 rf1 0 25
ibdet1 vdd ibdet1 10u
xdet1 rf1 ibdet1 vdet1 vref1 vdd 0 detector
rport2 rf2 0 25
ibdet2 vdd ibdet2 10u
xdet2 rf2 ibdet2 vdet2 vref2 vdd 0 detector

* the cell itself, for its operating point
ibcmp1 vdd ibcmp1 20u
xcmp vdet1 vref1 az latch ibcmp1 decision vdd 0 comparator

* the cell's preamp and latch with the auto-zero loop opened
* Middlebrook's double injection at the preamp output (a voltage run, then a
* current run) gives the loop gain with every real load left in place. Both
* halves are driven in antiphase, so this is the differential loop.
ibcmp2 vdd ibcmp2 20u
xpre vdet2 vref2 az ibcmp2 outp outn loopp loopn vdd 0 comparator_preamp
xlat outp outn latch decision2 vdd 0 comparator_latch
cwoutp outp 0 8f   ; the comparator's own wire loads on these nets
cwoutn outn 0 8f
vprobep loopp outn dc 0 ac {inject_v}
vproben loopn outp dc 0 ac {-inject_v}
iprobep 0 loopp dc 0 ac {inject_i}
iproben 0 loopn dc 0 ac {-inject_i}

.control
set num_threads=1
op
let out_v = v(xcmp.outp)
let tail_v = v(xcmp.xpreamp.tail)
echo "preamp_out_v = $&out_v"
echo "preamp_tail_v = $&tail_v"

ac dec 40 1e3 1e10
let vforward = v(loopp)
let vreturn = v(outn)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 1e3 1e10
let iprobe = -i(vprobep)
let tv = -ac1.vreturn/ac1.vforward
let ti = -iprobe/(iprobe + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let gain_dc = mag(loop[0])
let pm = 180 + crossover_deg
echo "preamp_gain = $&gain_dc"
let crossover_mhz = crossover_hz/1e6
echo "preamp_crossover_mhz = $&crossover_mhz"
echo "preamp_pm_deg = $&pm"
.endc
.end
