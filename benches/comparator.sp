* Comparator trip point after auto-zero
.param delta=0 previous=-3m

* Detector swing at a change of state, from the whole chip at tt (lag to lead, code 8, -15 dBm):
* vdet - vref falls by 20 mV within 25 ns and is back within 0.1 mV after 120 ns. Each copy is
* placed in series with one detector output from its start time on.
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

* supply and package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* bias from the reference
* Its other outputs feed the detector and the first devices of both replicas, so every mirror
* sits where it does in the chip.
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
xmlagload ib_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
xmleadload ib_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22

* detector
* The detector sees the core's output and the port as 25 ohm, with no tone, and its outputs
* give the levels, its output resistance and its hold caps.
rport rf_out 0 25
xdet rf_out ib_det det_vdet det_vref vdd vss detector

* comparator phases
* Two SAR steps of rtl/cal_sar.sv at 25 MHz, 40 ns a cycle. The first starts in auto-zero, which
* opens at 40 ns (cycle 4), takes the lead level at 80 ns (cycle 5) and latches from 240 to
* 280 ns (cycle 9). It leaves the preamp swung and decision at 0, so the second step, the
* trial, shows any memory. The trial has the lag level from 280 ns (cycle 0), auto-zero from
* 360 to 440 ns (cycles 2 and 3), the lead level from 480 ns (cycle 5) and the latch from 640
* to 680 ns (cycle 9).
vazin azin 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 360n 0 360.1n {vdd} 440n {vdd} 440.1n 0)
vlatchin latchin 0 pwl(0 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0)
xbufaz azin vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xbuflatch latchin vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* levels of the search
* Each detector output passes the swing at every change of state (80, 280 and 480 ns), and
* vdet also the level steps: the first step's lead level is 3 mV quieter than its lag level,
* and the trial's is delta louder.
xdetswing1 detswing1 det_vdet excursion_det start=80n
xdetswing2 detswing2 detswing1 excursion_det start=280n
xdetswing3 detswing3 detswing2 excursion_det start=480n
vdetstep vdet detswing3 pwl(0 0 80n 0 80.5n {previous} 280n {previous} 280.5n 0 480n 0 480.5n {delta})
xrefswing1 refswing1 det_vref excursion_ref start=80n
xrefswing2 refswing2 refswing1 excursion_ref start=280n
xrefswing3 vref refswing2 excursion_ref start=480n

* comparator and logic load
xcmp vdet vref az latch ib_cmp decision vdd vss comparator
xload decision vss vss vdd vdd logic_in sky130_fd_sc_hd__buf_2

.include $ROOT/cells/gwaps.sp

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
