* rfsw_rf: switch core with its lumped inductors and estimated wiring
.subckt rfsw_rf ant tx rx gt ct gr cr vdd vss
XCORE antj txj rxj dt st dr sr gt ct gr cr vdd vss rfsw_core

* matching and isolation-enhancement inductors
XLANT ant antj ind_q l=220p
XLTX txj tx ind_q l=215p
XLRX rxj rx ind_q l=215p
* L_IE: 5 nH lifts the off arm to about 1.6 kohm at 28 GHz; resonating its 3 fF
* C_off would take 10 nH, too large to draw, and costs 0.04 dB of IL and 0.8 dB of RL
XLIET dt st ind_q l=5000p
XLIER dr sr ind_q l=5000p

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
