* Comparator alone: trip point after auto-zero
.param det_level=0.58 ref_level=0.64 delta=0 previous=-3m

* Detector swing at a change of state, from the whole chip at tt (lag to lead, code 8, -15 dBm):
* vdet - vref falls by 20 mV within 25 ns and is back within 0.1 mV after 120 ns.
.subckt excursion_det plus minus start=0
vshape plus minus pwl(0 0 5n -3.8m 10n -8.6m 15n -11.3m 20n -12.7m 25n -12.6m 30n -11.1m
+ 35n -8.9m 40n -6.6m 45n -4.8m 50n -3.4m 55n -2.3m 60n -1.6m 70n -0.8m 80n -0.4m 100n -0.2m
+ 120n -0.2m 140n -0.1m 159n 0) td={start}
.ends
.subckt excursion_ref plus minus start=0
vshape plus minus pwl(0 0 5n 5.6m 10n 5.9m 15n 6.4m 20n 7.1m 25n 7.2m 30n 6.6m 35n 5.5m
+ 40n 4.3m 45n 3.2m 50n 2.4m 55n 1.7m 60n 1.1m 70n 0.5m 80n 0.2m 100n -0.1m 120n -0.1m
+ 140n -0.05m 159n 0) td={start}
.ends

* supply
vsup vdd 0 {vdd}
vground vss 0 0

* bias from the reference
* A cascoded pfet output of the reference gives 20 uA at 7.7 Mohm and 11 fF (tt), and its line
* to the comparator adds about 20 fF.
ibias vdd ib_cmp 20u
rbias vdd ib_cmp 7.7meg
cbias ib_cmp vss 31f

* comparator phases
* Two SAR steps of rtl/cal_sar.sv at 25 MHz. The first starts in auto-zero, takes the lead level
* at 80 ns and latches from 240 to 280 ns, which leaves the preamp swung and decision at 0,
* so that the second (the trial) shows any memory. The trial has the lag level from 280 ns,
* auto-zero from 360 to 440 ns, the lead level from 480 ns and the latch from 640 to 680 ns.
vazin azin 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 360n 0 360.1n {vdd} 440n {vdd} 440.1n 0)
vlatchin latchin 0 pwl(0 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0)
xbufaz azin vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xbuflatch latchin vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* detector outputs
* Each level passes the detector's swing at every change of state, then the follower's output
* resistance (3.9 kohm, as res_high_po) and its 2 pF hold cap. The lead level of the first step
* is 3 mV quieter, and the trial's is delta louder.
vdetlevel detlevel 0 pwl(0 {det_level} 80n {det_level} 80.5n {det_level+previous}
+ 280n {det_level+previous} 280.5n {det_level} 480n {det_level} 480.5n {det_level+delta})
xdetswing1 detswing1 detlevel excursion_det start=80n
xdetswing2 detswing2 detswing1 excursion_det start=280n
xdetswing3 detsrc detswing2 excursion_det start=480n
xrdet detsrc vdet vss sky130_fd_pr__res_high_po_1p41 l=15.7
xcdet vdet vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
vreflevel reflevel 0 {ref_level}
xrefswing1 refswing1 reflevel excursion_ref start=80n
xrefswing2 refswing2 refswing1 excursion_ref start=280n
xrefswing3 refsrc refswing2 excursion_ref start=480n
xrref refsrc vref vss sky130_fd_pr__res_high_po_1p41 l=15.7
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* comparator and logic load
xcmp vdet vref az latch ib_cmp decision vdd vss comparator
xload decision vss vss vdd vdd logic_in sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* bisection for the trip point
* Numbers live in shell variables, because each tran starts a new plot. A trial
* in which neither StrongARM output fell counts as a miss, since decision would
* then only show the state left by the operating point.
set low = -5e-3
set high = 5e-3
set misses = 0
set bracket = 1

* Trials 1 and 2 check that the range brackets the trip point.
foreach trial 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $trial eq 1
    set delta = $low
  else
    if $trial eq 2
      set delta = $high
    else
      let middle = ($low + $high)/2
      set delta = "$&middle"
    end
  end
  alterparam delta = $delta
  reset

  tran 0.1n 700n 0 0.5n
  let half = 0.5*v(vdd)[0]
  meas tran decided find v(decision) at=695n
  meas tran set_low min v(xcmp.xlatch.setn) from=640n to=685n
  meas tran reset_low min v(xcmp.xlatch.resetn) from=640n to=685n
  if (set_low gt half) and (reset_low gt half)
    let count = $misses + 1
    set misses = "$&count"
  end
  if $trial eq 1
    if decided gt half
      set bracket = 0
    end
  else
    if $trial eq 2
      if decided lt half
        set bracket = 0
      end
    else
      if decided gt half
        set high = $delta
      else
        set low = $delta
      end
    end
  end
end

* trip point or failure
if ($bracket eq 1) and ($misses eq 0)
  let trip_mv = 1e3*($low + $high)/2
  echo "cmp_trip_mv = $&trip_mv"
else
  echo "no trip point: bracket $bracket, trials without a decision $misses"
end
.endc
.end
