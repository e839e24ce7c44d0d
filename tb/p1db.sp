* p1db: rfsw_rf in the TX state, one fixed-power 28 GHz tone at ANT
.include spice/ind_q.spice
.include spice/rfsw_rf.spice

* available power of the 50 ohm source, set per level by tb/compression.py
.param pin_dbm = 12
.param vsource = {sqrt(8*50*1e-3*10**(pin_dbm/10))}

Vdd vdd 0 {vdd}

* TX state from tie cells through the sequencer's buffers
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XBGT gt hi vdd 0 sg13g2_buf_4
XBCT ct lo vdd 0 sg13g2_buf_4
XBGR gr lo vdd 0 sg13g2_buf_4
XBCR cr hi vdd 0 sg13g2_buf_4

XRF ant tx rx gt ct gr cr vdd 0 rfsw_rf

* the tone ramps up over 2 ns: a full-power step at t = 0 stalls the solver at 24 dBm
BANT pant 0 v = {vsource} * min(time / 2n, 1) * sin(2 * 3.14159265358979 * 28e9 * time)
RANT pant ant 50
RTX tx 0 50
RRX rx 0 50

.save v(pant) v(ant) v(tx) v(rx)
+ v(xrf.dt) v(xrf.xcore.xtx.n1) v(xrf.xcore.xtx.n2) v(xrf.st)
+ v(xrf.xcore.xtx.g1) v(xrf.xcore.xtx.g2) v(xrf.xcore.xtx.g3)
+ v(xrf.xcore.xtx.p1) v(xrf.xcore.xtx.p2) v(xrf.xcore.xtx.p3)
+ v(xrf.dr) v(xrf.xcore.xrx.n1) v(xrf.xcore.xrx.n2) v(xrf.sr)
+ v(xrf.xcore.xrx.g1) v(xrf.xcore.xrx.g2) v(xrf.xcore.xrx.g3)
+ v(xrf.xcore.xrx.p1) v(xrf.xcore.xrx.p2) v(xrf.xcore.xrx.p3)

.control
set wr_singlescale
set wr_vecnames
* hold: the slowest floated nodes are the arm's ends (d and s), two 6.8 kohm R_B
* (3.4 kohm) on the 0.6 pF blocking capacitors and the wells' junctions; the model
* bench fits 6.7 ns to the channel's settling at tt, and 5 x 7.5 ns is 37.5 ns, so
* every level runs 40 ns and keeps its last 5 ns
tran 1p 40n 35n 1p
wrdata p1db_level.txt v(pant) v(ant) v(tx) v(rx)
+ v(xrf.dt) v(xrf.xcore.xtx.n1) v(xrf.xcore.xtx.n2) v(xrf.st)
+ v(xrf.xcore.xtx.g1) v(xrf.xcore.xtx.g2) v(xrf.xcore.xtx.g3)
+ v(xrf.xcore.xtx.p1) v(xrf.xcore.xtx.p2) v(xrf.xcore.xtx.p3)
+ v(xrf.dr) v(xrf.xcore.xrx.n1) v(xrf.xcore.xrx.n2) v(xrf.sr)
+ v(xrf.xcore.xrx.g1) v(xrf.xcore.xrx.g2) v(xrf.xcore.xrx.g3)
+ v(xrf.xcore.xrx.p1) v(xrf.xcore.xrx.p2) v(xrf.xcore.xrx.p3)
.endc
.end
