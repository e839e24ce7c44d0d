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

* estimated wire loads, removed once the core is drawn
CWANT antj vss 20f
CWTX txj vss 10f
CWRX rxj vss 10f
CWDT dt vss 8f
CWST st vss 8f
CWDR dr vss 8f
CWSR sr vss 8f
.ends rfsw_rf
