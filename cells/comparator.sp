* Auto-zeroed comparator
.subckt comparator vdet vref az latch ib_cmp decision vdd vss

* preamp and latch
xpreamp vdet vref az ib_cmp outp outn outn outp vdd vss comparator_preamp
xlatch outp outn latch decision vdd vss comparator_latch

* wire loads
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_decision decision vss 15f   ; about 100 um to the logic's input buffer
.ends

* preamp with offset storage
* In auto-zero each input gate is switched to its own drain through loopp and loopn. These are
* ports, tied to outn and outp by the comparator, so that the stability bench can open the loop.
.subckt comparator_preamp vdet vref az ib_cmp outp outn loopp loopn vdd vss

* switch drive
xmazbn az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmazbp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xmazdn az_d az_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmazdp az_d az_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

* tail and pfet bias
xmbias ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21 ps=42  ; 1 uA/um, low Vdsat for the tail
xmtail tail ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21 ps=42
xmbleedn pbias ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; 10 uA for the pfet diode
xmbleedd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4

* offset storage
xcinp vdet gp sky130_fd_pr__cap_mim_m3_1 w=32 l=32     ; 2 pF, 85% of vdet reaches the gate past its Miller cap, and kT/C stays small
xcinn vref gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* input pair and loads
xminp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62  ; weak inversion for gm/Id, lvt for headroom at slow_cold
xminn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=165  ; about 160 kohm, 0.8 V drop at 5 uA
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=165

* pfet current sources
* Each source carries half of its side's current, so the load can be twice as large for the
* same drop and the gain nearly doubles.
xmbleedp outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6   ; 5 uA, long for output resistance
xmbleedm outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* auto-zero switches
* The switches are lvt because the loop sits near 0.8 V at slow_cold, where plain devices
* barely turn on.
xmswpn gp az_d loopp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  ; small, to keep the charge it leaves on gp low
xmswpp gp az_b loopp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmswnn gn az_d loopn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmswnp gn az_b loopn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6

* wire loads
cw_az_b az_b vss 3f
cw_az_d az_d vss 3f
cw_tail tail vss 4f
cw_pbias pbias vss 4f
cw_gp gp vss 3f
cw_gn gn vss 3f
.ends

* StrongARM latch and set-reset latch
.subckt comparator_latch inp inn latch decision vdd vss

* StrongARM stage
xmclk foot latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xmlp dn inp foot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.4 ps=27.6  ; 8 um2, about 2 mV offset sigma with the pairs below
xmln dp inn foot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.4 ps=27.6
xmxn setn resetn dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xmxp resetn setn dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xmyn setn resetn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xmyp resetn setn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xmrsn setn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmrrn resetn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmrdn dn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  ; resets the pair's drains too, so no decision is remembered
xmrdp dp latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* output buffers
* Two inverters on each side keep the set-reset latch's state off the StrongARM
* outputs. Bare NAND inputs load them by different amounts in each state, which
* showed up as an offset that followed the previous decision.
xmba1n setb setn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmba1p setb setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xmba2n seta setb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmba2p seta setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xmbb1n resetb resetn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmbb1p resetb resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xmbb2n reseta resetb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmbb2p reseta resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

* set-reset latch
xmsa1 held seta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsa2 held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsa3 held seta sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsa4 sa heldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsb1 heldb reseta vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsb2 heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsb3 heldb reseta sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsb4 sb held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* decision driver
xmo1n decisionb held vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9
xmo1p decisionb held vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xmo2n decision decisionb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6  ; drives the logic's input
xmo2p decision decisionb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.2 ps=5.2
xmdbn dummyb heldb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9  ; loads heldb like held
xmdbp dummyb heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

* wire loads
cw_foot foot vss 3f
cw_dn dn vss 2f
cw_dp dp vss 2f
cw_setn setn vss 4f
cw_resetn resetn vss 4f
cw_setb setb vss 1f
cw_seta seta vss 2f
cw_resetb resetb vss 1f
cw_reseta reseta vss 2f
cw_held held vss 3f
cw_heldb heldb vss 3f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_decisionb decisionb vss 2f
cw_dummyb dummyb vss 1f
.ends
