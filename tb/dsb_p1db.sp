* dsb_p1db: the variant with its bias blocks as transistors, one fixed-power 28 GHz tone at ANT
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice

* available power of the 50 ohm source, set per level
.param pin_dbm = 12
.param vsource = {sqrt(8*50*1e-3*10**(pin_dbm/10))}

Vdd vdd 0 {vdd}

* drivers' inputs from tie cells through the sequencer's buffers: IN_T and IN_R name the state
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XBT in_t IN_T vdd 0 sg13g2_buf_4
XBR in_r IN_R vdd 0 sg13g2_buf_4
.include tb/dsb_bias.inc

* the reservoirs start at their regulated levels; the gate lines at the rails they are driven to
.ic v(vnn)=VNN_IC v(vgon)=VGON_IC v(gt)=GT_IC v(gr)=GR_IC

XRF ant tx rx gt 0 gr 0 vdd 0 rfsw_rf

* the tone ramps up over 2 ns: a full-power step at t = 0 stalls the solver at 24 dBm
BANT pant 0 v = {vsource} * min(time / 2n, 1) * sin(2 * 3.14159265358979 * 28e9 * time)
RANT pant ant 50
RTX tx 0 50
RRX rx 0 50

.save v(pant) v(ant) v(tx) v(rx) v(vnn) v(vgon)
STRESS_SAVES

.control
set wr_singlescale
set wr_vecnames
* 40 ns a level, the last 5 ns kept, as the cross-biased bench: the floated channel nodes
* settle with about 7 ns
tran 1p 40n 35n 1p
wrdata p1db_level.txt v(pant) v(ant) v(tx) v(rx)
meas tran vnn_level avg v(vnn)
meas tran vgon_level avg v(vgon)
echo "rails $&vnn_level $&vgon_level"
.endc
.end
