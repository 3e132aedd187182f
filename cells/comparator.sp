* Auto-zeroed comparator
.subckt comparator vdet vref az latch ib_cmp decision vdd vss

* preamp and latch
xpreamp vdet vref az ib_cmp outp outn outn outp vdd vss comparator_preamp
xlatch outp outn latch decision vdd vss comparator_latch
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
* Each 2 pF is two units, interleaved with the other side's in the layout. The bottom plates
* sit on the detector's side, whose own 2 pF hold cap takes their substrate capacitance.
xcinp0 gp vdet sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57   ; two give 2.07 pF as one 32 um square, 85% of vdet reaches the gate past its Miller cap, and kT/C stays small
xcinp1 gp vdet sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
xcinn0 gn vref sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
xcinn1 gn vref sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57

* input pair and loads
xminp outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62  ; weak inversion for gm/Id, lvt for headroom at slow_cold
xminn outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41 ps=62
* Each load is four strips in series, common-centroid with the other side's in the layout.
xrloadn0 vdd loadn1 vss sky130_fd_pr__res_high_po_0p35 l=40.5   ; 165 kohm in all, 0.8 V drop at 5 uA
xrloadn1 loadn1 loadn2 vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadn2 loadn2 loadn3 vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadn3 loadn3 outn vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadp0 vdd loadp1 vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadp1 loadp1 loadp2 vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadp2 loadp2 loadp3 vss sky130_fd_pr__res_high_po_0p35 l=40.5
xrloadp3 loadp3 outp vss sky130_fd_pr__res_high_po_0p35 l=40.5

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
.ends
