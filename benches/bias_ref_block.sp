* GWAPS bias reference alone, supply rejection of ib_lead at DC
.include $ROOT/cells/gwaps.sp

* supply and package
vsup supply 0 dc {vdd} ac 1
xpackage supply 0 vdd vss package
xdecoupling vdd vss decoupling

* reference, with the 180-degree bit's outputs tied to vdd as in the 1-bit top level
xbias ib_lag ib_lead vdd vdd ib_det ib_cmp vdd vss bias_ref
vlag ib_lag lag_load 0
vlead ib_lead lead_load 0

* replicas and their cascodes, copies of the core's
xmr_lag rep_lag lag_load vss vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=22 ad=2.6796 as=2.9232 pd=6.38 ps=8.64
xmrc_lag lag_load vcas rep_lag vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16
xmr_lead rep_lead lead_load vss vss sky130_fd_pr__nfet_01v8 w=18.48 l=0.15 nf=22 ad=2.6796 as=2.9232 pd=6.38 ps=8.64
xmrc_lead lead_load vcas rep_lead vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11 ad=1.4616 as=1.4616 pd=3.48 ps=5.16

* cascode gate bias, as in the core
xrcas vdd vcas vss sky130_fd_pr__res_high_po_2p85 l=54.93
xmcas vcas vcas cas_x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcas2 cas_x cas_x vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* detector's bias input
xmtop ib_det ib_det mid mid sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41 ps=62
xmbot mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcbias ib_det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* comparator's bias input
xmbias ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21 ps=42

.control
set num_threads=1

op
let ib_lead_ua = abs(i(vlead)) * 1e6
let ib_lag_ua = abs(i(vlag)) * 1e6
let vdd_dc = v(vdd) - v(vss)
set ib_lead_ua = "$&ib_lead_ua"
set vdd_dc = "$&vdd_dc"
echo "ib_lead_ua = $ib_lead_ua"
echo "ib_lag_ua = $&ib_lag_ua"
echo "ib_det_v = $&v(ib_det)"
echo "ib_cmp_v = $&v(ib_cmp)"

* The rejection is normalised by the die's own DC supply, read from the operating point.
ac lin 1 1 1
let supply_rel = mag(v(vdd) - v(vss)) / $vdd_dc
let psrr_lead = real(20 * log10(supply_rel / (mag(i(vlead)) / ($ib_lead_ua * 1e-6))))
echo "psrr_dc_db = $&psrr_lead"
.endc
.end
