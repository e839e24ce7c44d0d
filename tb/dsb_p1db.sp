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

* full supply from t = 0 through 1 ohm of bond wire and grid, so that the operating point
* holds the reservoirs at their regulated levels in the kept windows
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* drivers' inputs from tie cells through the sequencer's buffers
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XBT in_t IN_T vdd 0 sg13g2_buf_4
XBR in_r IN_R vdd 0 sg13g2_buf_4
.include tb/dsb_bias.inc

* every node as the settling run left it in this state (tb/dsb_settle.sp): ngspice finds no
* operating point for the whole variant in some states without them
OPERATING_POINT

XRF ant tx rx gate_tx 0 gate_rx 0 vdd 0 rfsw_rf

* the tone's peak open-circuit voltage against time, one step a level; a full-power step
* stalls the solver, so each level ramps up from the one before
BANT pant 0 v = pwl(time, TONE_PWL) * sin(2 * 3.14159265358979 * 28e9 * time)
RANT pant ant 50
RTX tx 0 50
RRX rx 0 50

.save v(pant) v(ant) v(tx) v(rx) v(vnn) v(vgon)
STRESS_SAVES

.control
set wr_singlescale
set wr_vecnames
* stored from the first kept window on; the stress peaks are taken over the stored run
tran 1p RUN_STOP RUN_FROM 1p
wrdata p1db_level.txt v(pant) v(ant) v(tx) v(rx)
meas tran vnn_level avg v(vnn) from=RAILS_FROM to=RUN_STOP
meas tran vgon_level avg v(vgon) from=RAILS_FROM to=RUN_STOP
echo "rails $&vnn_level $&vgon_level"
.endc
.end
