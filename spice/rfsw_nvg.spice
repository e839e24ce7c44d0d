* rfsw_nvg: negative voltage generator, detector + gated oscillator + charge pump
* runs from power-up and never stops; regulates vnn near -0.55 V with bursts
* ib: about 50 nA sourced by rfsw_ref (ib_nvg)
.subckt rfsw_nvg vdd vss vnn vnn_ok arm_ok lost ib
Xdet vdd vss vnn ib pump_en arm_ok vnn_ok lost rfsw_nvg_det
* fast pumping until arm_ok or in a long burst, slow bursts in regulation (small ripple)
Xosc vdd vss pump_en arm_ok ck ckb rfsw_nvg_osc
Xpump vdd vss ck ckb vnn rfsw_nvg_pump
.ends rfsw_nvg
