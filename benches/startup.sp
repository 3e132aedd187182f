* GWAPS bias reference start-up from a supply ramp
.include $ROOT/cells/gwaps.sp

.param tramp=0.2u

* ramped supply and package
* The op uses the DC value and the transients use the ramp.
vsup supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* reference and its loads
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
vlag ib_lag lag_load 0
xcore rf_in rf_out lag_a lag_b lead_m lag_load ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss core
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 half vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss trim_dac
xdet rf_out ib_det vdet vref vdd vss detector
xcmp vdet vref az latch ib_cmp decision vdd vss comparator
cdecision decision vss 5f

* top-level coils, for DC paths
xcoils lag_a lag_b lead_m vss coils

* RF ports
rin rf_in 0 50
rout rf_out 0 50

* logic held in reset
* The logic runs on the same supply, so its lines follow the die's rails.
rlag_on vdd lag_on 1k
rlead_on lead_on vss 1k
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 vdd t4 1k
rt5 vdd t5 1k
rt6 vdd t6 1k
rt7 vdd t7 1k
rt8 t8 vss 1k
rt9 t9 vss 1k
rt10 t10 vss 1k
rt11 t11 vss 1k
rt12 t12 vss 1k
rt13 t13 vss 1k
rt14 t14 vss 1k
rhalf half vss 1k
raz az vss 1k
rlatch latch vss 1k

* Guide the operating point to the started state, so that a reference which never starts
* in the transients is caught by its final current.
.nodeset v(xbias.ngate)=0.7 v(xbias.ncas)=1.0 v(xbias.start)=0

.control
set num_threads=1
save v(supply) i(vlag)

* started current at full supply
op
let i_on = abs(i(vlag))
set i_on = "$&i_on"

* both supply ramps
* Each ramp prints under the rows' names, and signoff judges the worse.
foreach ramp 0.2e-6 20e-6
  alterparam tramp = $ramp
  reset
  let t_stop = $ramp + 2e-6
  let t_max = $ramp / 200
  if t_max > 20e-9
    let t_max = 20e-9
  end
  tran $&t_max $&t_stop 0 $&t_max

  * The crossing is taken 0.1 mV under 1.62 V, because at slow_cold the ramp ends exactly there.
  let cross_s = -1
  meas tran cross_s when v(supply)=1.6199 rise=1
  let i_lag = abs(i(vlag))
  let i_end = i_lag[length(i_lag) - 1]
  let settle_s = -1
  if i_end > 1e-6
    let band_error = abs(i_lag - i_end) / i_end
    meas tran settle_s when band_error=0.02 cross=last
  end

  * A crossing or settling time that is not found counts as a failure.
  if cross_s < 0 | settle_s < 0
    let start_ns = 1e6
  else
    let start_ns = (settle_s - cross_s) * 1e9
    if start_ns < 0
      let start_ns = 0
    end
  end
  let final_error = abs(i_end - $i_on) / $i_on * 100
  echo "ramp $ramp s: final current $&i_end A"
  echo "ref_start_ns = $&start_ns"
  echo "ref_final_error_pct = $&final_error"
end
.endc
.end
