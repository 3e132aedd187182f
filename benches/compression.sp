* GWAPS input 1 dB compression point at 2.4 GHz, trim code 8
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

* stepped tone from 50 ohm
* Ten levels of nine cycles each, at -30, -20, -16, -13, -11, -9, -7, -5, -3 and -1 dBm available.
* The first level also covers six cycles of start-up, and every step falls on a whole cycle.
venv envelope 0 pwl(0 0.02 6.25n 0.02 6.27n 0.0632456 10n 0.0632456 10.02n 0.100237
+ 13.75n 0.100237 13.77n 0.141589 17.5n 0.141589 17.52n 0.17825 21.25n 0.17825
+ 21.27n 0.224404 25n 0.224404 25.02n 0.282508 28.75n 0.282508 28.77n 0.355656
+ 32.5n 0.355656 32.52n 0.447744 36.25n 0.447744 36.27n 0.563677 40n 0.563677)
btone tone 0 v = v(envelope) * sin(2 * pi * 2.4e9 * time)
rsource tone rf_in 50
rload rf_out 0 50

* analog top level
xchip rf_in rf_out lag_on lead_on t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ half az latch decision vdd vss gwaps_analog

.save v(rf_out)

.control
set num_threads=1
set emf_list = ( 0.02 0.0632456 0.100237 0.141589 0.17825 0.224404 0.282508 0.355656 0.447744 0.563677 )

foreach lag_on_level 1 0
  alterparam lag_level=$lag_on_level
  reset
  tran 10.4167p 40n 0 10.4167p
  linearize v(rf_out)

  * fundamental of each level
  * Each level is read over its last six cycles, at 40 points a cycle.
  let phase = 2 * pi * 2.4e9 * time
  let in_phase = v(rf_out) * cos(phase)
  let quadrature = v(rf_out) * sin(phase)
  let gain_db = vector(10)
  let levels = vector(10)
  let k = 0
  foreach emf_k $emf_list
    let first = 360 * (k + 1)
    let last = first + 239
    let i_k = mean(in_phase[first, last])
    let q_k = mean(quadrature[first, last])
    let gain_db[k] = 20 * log10(4 * sqrt(i_k^2 + q_k^2) / $emf_k)
    let levels[k] = 10 * log10($emf_k^2 / 0.4)
    let k = k + 1
  end
  let compression = gain_db[0] - gain_db

  * interpolated 1 dB point
  let p1db = 0
  let found = 0
  let k = 1
  while k < 10
    if found = 0
      if compression[k] >= 1
        let p1db = levels[k - 1] + (1 - compression[k - 1]) * (levels[k] - levels[k - 1]) / (compression[k] - compression[k - 1])
        let found = 1
      end
    end
    let k = k + 1
  end
  let small_signal = gain_db[0]

  * A state that never compresses by 1 dB prints no figure, so its row fails.
  if $lag_on_level = 1
    echo "s21_tone_lag_db = $&small_signal"
    if found = 1
      echo "ip1db_lag_dbm = $&p1db"
      set p1db_lag = "$&p1db"
    end
  else
    echo "s21_tone_lead_db = $&small_signal"
    if found = 1
      echo "ip1db_lead_dbm = $&p1db"
      set p1db_lead = "$&p1db"
    end
  end
  if found = 0
    echo "compression stayed under 1 dB up to -1 dBm"
  end
end

* both states under the row's name, so signoff judges the lower
if $?p1db_lag
  if $?p1db_lead
    echo "ip1db_min_dbm = $p1db_lag"
    echo "ip1db_min_dbm = $p1db_lead"
  end
end
.endc
.end
