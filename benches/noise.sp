* GWAPS noise figure at 2.4 GHz, trim code 8
.include $ROOT/cells/gwaps.sp

.param lag_level=1
.param lead_level={1 - lag_level}

* supply and package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* controls at code 8
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k
vhigh high 0 {vdd}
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
raz az 0 1k
rlatch latch 0 1k
cdecision decision vss 5f

* source at 290 K
* The row runs at 27 C only, so a dtemp of -10.15 K puts the source at 290 K. We avoid an
* instance temp, because ngbehavior=hsa takes it as a shift too.
vsource tone 0 dc 0 ac 1
rsource tone rf_in 50 dtemp=-10.15
rload rf_out 0 50 noisy=0

* analog top level
xchip rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog

.control
set num_threads=1
option sparse

* noise figure per state
* The coils' output noise power over the source's gives their share of F - 1. The spectrum of
* each run is the current plot right after it. Both states print under the row's name, and
* signoff judges the worse.
foreach lag_on 1 0
  alterparam lag_level=$lag_on
  if $lag_on = 1
    set state = lag
  else
    set state = lead
  end
  reset
  noise v(rf_out) vsource lin 1 2.4g 2.4g 1
  let source = onoise_rsource^2
  let nf_db = 10 * log10(onoise_spectrum^2 / source)

  * Only the coils are broken out, because the extracted core's device names follow the layout.
  let coils = onoise_r.xchip.xcoils.rlag^2 + onoise_r.xchip.xcoils.rlead^2 + onoise_r.xchip.xinput_coil.rin^2
  let coils = coils / source
  echo "nf_{$state}_db = $&nf_db"
  echo "nf_max_db = $&nf_db"
  echo "f_coils_{$state} = $&coils"
end
.endc
.end
