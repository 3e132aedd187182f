* Comparator trip point after auto-zero
.param level=0.57 delta=0 previous=-3m

* supply and package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* bias from the reference
* Its other outputs feed a detector and the first devices of both replicas, so every mirror
* sits where it does in the chip.
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
xmlagload ib_lag ib_lag vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
xmleadload ib_lead ib_lead vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=24 ad=2.9232 as=3.1668 pd=6.96 ps=9.22
rport rf_out 0 25
xdet rf_out ib_det detector_vdet detector_vref vdd vss detector

* comparator phases
* Two SAR steps in 40 ns cycles. The first starts in auto-zero and leaves the preamp swung and
* decision at 0, so the second (the trial) shows any memory. The trial has the lag level from
* 280 ns, auto-zero from 400 to 480 ns, the lead level from 520 ns and the latch from 640 to 680 ns.
vazin azin 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0)
vlatchin latchin 0 pwl(0 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 640n 0 640.1n {vdd} 680n {vdd} 680.1n 0)
xbufaz azin vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xbuflatch latchin vss vss vdd vdd latch sky130_fd_sc_hd__buf_2

* detector-like sources
vdetsrc detsrc 0 pwl(0 {level} 120n {level} 120.5n {level+previous} 280n {level+previous} 280.5n {level} 520n {level} 520.5n {level+delta})
rdet detsrc vdet 3.9k   ; 1/gm of a detector follower
cdet vdet vss 2p   ; its hold cap
vrefsrc refsrc 0 {level}
rref refsrc vref 3.9k
cref vref vss 2p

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

  * A 0.5 ns step limit gives the same trip point as 0.1 ns (tt, sample 2) in a third of the time.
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
