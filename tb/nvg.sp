* nvg: the variant from a supply ramp: start-up, a TX-to-RX request 1 us after the ramp, vnn settled and its droop at an arm change
* tb/nvg.py runs it once a ramp: RAMP_S is the ramp's length, the rest follows it; the corner's
* header and netlist (rfsw_core) come in front
.include build/rfsw_seq.spice
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice
.include spice/rfsw_por.spice
.include spice/rfsw_dsb_top.spice

.param tramp=RAMP_S tper=10n tedge=50p
* TX-to-RX request 1 us after the ramp; the clock stops 0.5 us later for 60 us, so that vnn
* regulates for whole cycles at little cost; RX-to-TX change for the droop 0.2 us after it restarts
.param treq={tramp+1u+5.2n} tquiet={tramp+1.5u+2n} trun={tramp+61.5u+2n} tchange={tramp+61.7u+5.2n}

* supply from 0 V, nothing in the circuit set by .ic
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top

* RF ports, no tone
Rant ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* inputs from the chip's own logic on the ramping supply, through 50 ohm with 50 ps edges:
* the clock from the ramp's end (as from a clock source on the same supply; stopped low in the
* quiet time), rst_n released at 50 ns, pd low, sel_tx asking TX, then RX, then TX
Vclk clks 0 PULSE(0 1 {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Ven ens 0 PWL(0 0 {tramp} 0 {tramp+tedge} 1 {tquiet} 1 {tquiet+tedge} 0 {trun} 0 {trun+tedge} 1)
Bclk clkv 0 V = v(vdd) * v(clks) * v(ens)
Rclk clkv clk 50
Vrst rsts 0 PWL(0 0 50n 0 {50n+tedge} 1)
Brst rstv 0 V = v(vdd) * v(rsts)
Rrst rstv rst_n 50
Rpd pd 0 50
Vsel sels 0 PWL(0 1 {treq} 1 {treq+tedge} 0 {tchange} 0 {tchange+tedge} 1)
Bsel selv 0 V = v(vdd) * v(sels)
Rsel selv sel_tx 50

.save v(vdd) v(vnn_ok) v(sel_tx) v(xdut.ready) v(xdut.vnn) v(xdut.vgon) v(xdut.xnvg.pump_en)
.save v(xdut.gt) v(xdut.gr)
.save v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
.save v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
.save v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
.save v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
.save v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
STRESS_SAVES

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* the clock's edges set the steps while it runs; 20 ns at most between them
tran 1n STOP_S 0 20n
wrdata DATA_FILE v(vdd) v(vnn_ok) v(sel_tx) v(xdut.ready) v(xdut.vnn) v(xdut.vgon) v(xdut.xnvg.pump_en)
+ v(xdut.gt) v(xdut.gr)
+ v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
+ v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
+ v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
+ v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
+ v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
.endc
.end
