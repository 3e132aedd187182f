* GWAPS core bench surroundings at trim code 8, switched by the deck's lag_level and lead_level
.subckt core_fixture rf_in rf_out lag_a lag_b lead_m ib_lag ib_lead lag_on lead_on vcas
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cghalf vdd vss

* supply through the package
vsup supply 0 {vdd}
xpackage supply 0 vdd vss package

* replica currents
iblag supply ib_lag 250u
iblead supply ib_lead 250u

* state controls
vlag lag_src 0 {lag_level * vdd}
rlag lag_src lag_on 1k
vlead lead_src 0 {lead_level * vdd}
rlead lead_src lead_on 1k

* cascode gates at code 8
rcg0 cg0 vcas 2k   ; a DAC switch's resistance
rcg1 cg1 vcas 2k
rcg2 cg2 vcas 2k
rcg3 cg3 vcas 2k
rcg4 cg4 vcas 2k
rcg5 cg5 vcas 2k
rcg6 cg6 vcas 2k
rcg7 cg7 vcas 2k
rcghalf cghalf vcas 2k
rcg8 cg8 vss 2k
rcg9 cg9 vss 2k
rcg10 cg10 vss 2k
rcg11 cg11 vss 2k
rcg12 cg12 vss 2k
rcg13 cg13 vss 2k
rcg14 cg14 vss 2k

* coils and decoupling
xcoils lag_a lag_b lead_m vss coils
xinput_coil rf_in vss input_coil
xdecoupling vdd vss decoupling
.ends core_fixture
