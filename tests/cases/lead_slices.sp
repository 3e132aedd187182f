* lead amplifier's input devices, three trim slices
.subckt lead_test gate drain cg0 cg1 cg2 cghalf vss
xm_lead mid gate vss vss sky130_fd_pr__nfet_01v8 w=285.6 l=0.15 nf=340 ad=41.412 as=41.6556   ; 340 fingers
xmc_lead drain vss mid vss sky130_fd_pr__nfet_01v8 w=142.8 l=0.15 nf=170
xm_lead0 mid0 gate vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=9
xmc_lead0 drain cg0 mid0 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5
xm_lead1 mid1 gate vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=10
xmc_lead1 drain cg1 mid1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5
xm_lead2 mid2 gate vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=11
xmc_lead2 drain cg2 mid2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=5
xm_leadh midh gate vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=6   ; half slice
xmc_leadh drain cghalf midh vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=3
.ends lead_test
