* dsb_sparam: the variant's rfsw_rf in the TX and RX states through its gate drivers, each port driven in turn, AC 20-40 GHz
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_gdrv.spice

* the drivers' rails at the levels that dsb_rails settled to: an oscillating pump has no DC
* operating point, so these two bench sources are the bench's one stand-in for a block
.param vnn_set = VNN_SET
.param vgon_set = VGON_SET
Vdd vdd 0 {vdd}
Vvnn vnn 0 {vnn_set}
Vvgon vgon 0 {vgon_set}

* drivers' inputs from tie cells through the sequencer's buffers
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XBGT_T ing_t hi vdd 0 sg13g2_buf_4
XBGR_T inr_t lo vdd 0 sg13g2_buf_4
XBGT_R ing_r lo vdd 0 sg13g2_buf_4
XBGR_R inr_r hi vdd 0 sg13g2_buf_4
XDGT_T ing_t gt_t vgon vdd 0 vnn rfsw_gdrv
XDGR_T inr_t gr_t vgon vdd 0 vnn rfsw_gdrv
XDGT_R ing_r gt_r vgon vdd 0 vnn rfsw_gdrv
XDGR_R inr_r gr_r vgon vdd 0 vnn rfsw_gdrv

* channels on VSS in every state
XTXS ant_t tx_t rx_t gt_t 0 gr_t 0 vdd 0 rfsw_rf
VANT_T pant_t 0 dc 0 ac 0
RANT_T pant_t ant_t 50
VTX_T ptx_t 0 dc 0 ac 0
RTX_T ptx_t tx_t 50
VRX_T prx_t 0 dc 0 ac 0
RRX_T prx_t rx_t 50

XRXS ant_r tx_r rx_r gt_r 0 gr_r 0 vdd 0 rfsw_rf
VANT_R pant_r 0 dc 0 ac 0
RANT_R pant_r ant_r 50
VTX_R ptx_r 0 dc 0 ac 0
RTX_R ptx_r tx_r 50
VRX_R prx_r 0 dc 0 ac 0
RRX_R prx_r rx_r 50

.control
set wr_singlescale
set wr_vecnames

* at ss_1p08V_m40C the four drivers' operating point fails in gmin and source stepping (NaN) and
* in ngspice's default transient operating point (2 ns); this one ramps the supplies over 100 ns
* and runs 1 us, used only where the usual iterations fail
optran 0 1 1 1n 1u 100n
* each port's AC below starts with reset: a failed source stepping leaves ngspice's sources scaled
* to zero, and the next analysis's own operating point, from gmin stepping, then solved the
* circuit unpowered (every node at 0 V, both arms off: 27.45 dB of loss at ss_1p08V_m40C); after
* reset each AC's operating point takes the first one's path, and the other ports' AC sources are
* back at 0
op
echo "tx gt $&v(gt_t) ct 0 gr $&v(gr_t) cr 0" > sparam_levels.txt
echo "rx gt $&v(gt_r) ct 0 gr $&v(gr_r) cr 0" >> sparam_levels.txt

* port 1 (ANT)
reset
alter @vant_t[acmag] = 1
alter @vant_r[acmag] = 1
ac lin 161 20e9 40e9
wrdata sparam_tx_ant.txt v(ant_t) v(tx_t) v(rx_t) i(vant_t) i(vtx_t) i(vrx_t)
wrdata sparam_rx_ant.txt v(ant_r) v(tx_r) v(rx_r) i(vant_r) i(vtx_r) i(vrx_r)

* port 2 (TX)
reset
alter @vtx_t[acmag] = 1
alter @vtx_r[acmag] = 1
ac lin 161 20e9 40e9
wrdata sparam_tx_tx.txt v(ant_t) v(tx_t) v(rx_t) i(vant_t) i(vtx_t) i(vrx_t)
wrdata sparam_rx_tx.txt v(ant_r) v(tx_r) v(rx_r) i(vant_r) i(vtx_r) i(vrx_r)

* port 3 (RX)
reset
alter @vrx_t[acmag] = 1
alter @vrx_r[acmag] = 1
ac lin 161 20e9 40e9
wrdata sparam_tx_rx.txt v(ant_t) v(tx_t) v(rx_t) i(vant_t) i(vtx_t) i(vrx_t)
wrdata sparam_rx_rx.txt v(ant_r) v(tx_r) v(rx_r) i(vant_r) i(vtx_r) i(vrx_r)
.endc
.end
