* dsb_rails: the variant's bias blocks from power-up in the TX state, for the settled vnn and vgon
* charge tolerance of the error control 1 fC, not the default 10 fC: the detector's sense nodes
* carry a few fC (50 nA for tens of ns), and with the default the steps crossed the oscillator's
* edges with those nodes unresolved and ngspice stopped (timestep too small at the sense isolbox);
* this run has no tone, so the tighter tolerance costs little
.option chgtol=1e-15
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice

* supply through 1 ohm of bond wire and grid
Vsupply vsupply 0 PWL(0 0 1u {vdd})
Rsupply vsupply vdd 1

* TX state from tie cells through the sequencer's buffers
XHI hi vdd 0 sg13g2_tiehi
XLO lo vdd 0 sg13g2_tielo
XBT in_t hi vdd 0 sg13g2_buf_4
XBR in_r lo vdd 0 sg13g2_buf_4
.include tb/dsb_bias.inc

XRF ant tx rx gate_tx 0 gate_rx 0 vdd 0 rfsw_rf
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50

.save v(vnn) v(vgon) v(vnn_ok) v(vgon_ok) v(gate_tx) v(gate_rx)
.control
tran 2n RAILS_STOP
meas tran vnn_avg avg v(vnn) from=RAILS_FROM to=RAILS_STOP
meas tran vgon_avg avg v(vgon) from=RAILS_FROM to=RAILS_STOP
meas tran vnn_ok_end find v(vnn_ok) at=RAILS_STOP
meas tran vgon_ok_end find v(vgon_ok) at=RAILS_STOP
echo "rails $&vnn_avg $&vgon_avg $&vnn_ok_end $&vgon_ok_end"
.endc
.end
