* rfsw_rf: switch core with its lumped inductors and estimated wiring
.subckt rfsw_rf ant tx rx gt ct gr cr vdd vss
XCORE antj txj rxj dt st dr sr gt ct gr cr vdd vss rfsw_core

* matching inductors, tuned on the extracted core for the least band-edge loss
* with return loss above 12 dB at tt; they absorb the 0.6 pF blocking capacitors
* and about 25 fF of plate and lead capacitance around the ANT junction
XLANT ant antj ind_q l=230p
XLTX txj tx ind_q l=233p
XLRX rxj rx ind_q l=233p
* L_IE: 3.1 nH with the off stack's 6.2 fF resonates near 36 GHz, above the band, so in
* band the off tank is inductive and helps match the antenna junction. Resonant in band
* (4.9 nH) the isolation is 44 dB but the loss 0.05 dB higher; 3.1 nH keeps 27 dB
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
