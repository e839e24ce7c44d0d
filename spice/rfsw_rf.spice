* rfsw_rf: switch core with its lumped inductors and estimated wiring
.subckt rfsw_rf ant tx rx gt ct gr cr vdd vss
XCORE antj txj rxj dt st dr sr gt ct gr cr vdd vss rfsw_core

* matching inductors, tuned on the extracted core for the least band-edge loss
* with return loss above 12 dB at tt; they absorb the 0.6 pF blocking capacitors
* and about 25 fF of plate and lead capacitance around the ANT junction
XLANT ant antj ind_q l=230p
XLTX txj tx ind_q l=233p
XLRX rxj rx ind_q l=233p
* L_IE: 3.1 nH resonates the off stack's C_off with the drawn core's couplings
* across each device (about 10 fF) near 29 GHz; 2.8 nH lowers the loss by only
* 0.01 dB and leaves 25 dB of isolation at the band edge
XLIET dt st ind_q l=3100p
XLIER dr sr ind_q l=3100p

* leads from the core's pins to the coils, outside the drawn core: each about 50 um of
* 6 um TopMetal2, 5 fF (3.2 aF/um2 and 31 aF/um of edge to substrate); the core's own
* wiring comes from its extraction
CLANT antj vss 5f
CLTX txj vss 5f
CLRX rxj vss 5f
CLDT dt vss 5f
CLST st vss 5f
CLDR dr vss 5f
CLSR sr vss 5f
.ends rfsw_rf
