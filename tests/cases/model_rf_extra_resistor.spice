* rfsw_rf with a resistor across the RX port, which the model's network has no place for
.subckt rfsw_rf ant tx rx gt ct gr cr vdd vss
XCORE antj txj rxj dt st dr sr gt ct gr cr vdd vss rfsw_core
XLANT ant antj ind_q l=230p
XLTX txj tx ind_q l=233p
XLRX rxj rx ind_q l=233p
XLIET dt st ind_q l=3100p
XLIER dr sr ind_q l=3100p
RLOAD rx vss 1k
CLANT antj vss 5f
.ends rfsw_rf
