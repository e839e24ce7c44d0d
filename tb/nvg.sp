* nvg: the variant from a supply ramp: start-up, a TX-to-RX request 1 us after the ramp, an arm change a microsecond for 10 us, vnn regulating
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

.param tramp=RAMP_S tper=100n tedge=50p
* the clock at 10 MHz: each cycle costs the same time points at any rate, and nothing here
* depends on the rate. Clock edges at 50 ns + k 100 ns; inputs move 20 ns after an edge.
* start-up window 9 us after the ramp, with a TX-to-RX request 1 us after it; then one arm change
* a microsecond for 10 us; then the clock stops and vnn regulates alone to the end. 9 us, not 5:
* from a 1 us ramp ready rose between 6 and 7 us at ff_1p32V_m40C (vgon slow to its level) and
* between 7 and 8 us at ss_1p08V_m40C (vnn slow), so a 5 us window gave no figure there
.param treq={tramp+1u+70n} tchg={tramp+9u+70n} tquiet={tramp+19u}

* supply from 0 V, nothing in the circuit set by .ic
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top

* RF ports, no tone
Rant ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate on the bench's own supply: it runs while the window is open and
* vnn_ok is high, as the chip's controller would run it once the generator reports
Vbench vbench 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Vwin wins 0 PWL(0 0 {tramp} 0 {tramp+tedge} {vdd} {tquiet} {vdd} {tquiet+tedge} 0)
Rwin wins window 50
Xen enable window vnn_ok vbench 0 sg13g2_and2_1
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* inputs from the chip's own logic on the ramping supply, through 50 ohm with 50 ps edges:
* rst_n released at 50 ns, pd low, sel_tx asking TX, then RX, then toggling every microsecond
Vrst rsts 0 PWL(0 0 50n 0 {50n+tedge} 1)
Brst rstv 0 V = v(vdd) * v(rsts)
Rrst rstv rst_n 50
Rpd pd 0 50
Vsel sels 0 PWL(0 1 {treq} 1 {treq+tedge} 0
+ {tchg} 0 {tchg+tedge} 1 {tchg+1u} 1 {tchg+1u+tedge} 0 {tchg+2u} 0 {tchg+2u+tedge} 1
+ {tchg+3u} 1 {tchg+3u+tedge} 0 {tchg+4u} 0 {tchg+4u+tedge} 1 {tchg+5u} 1 {tchg+5u+tedge} 0
+ {tchg+6u} 0 {tchg+6u+tedge} 1 {tchg+7u} 1 {tchg+7u+tedge} 0 {tchg+8u} 0 {tchg+8u+tedge} 1
+ {tchg+9u} 1 {tchg+9u+tedge} 0)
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
* the clock's edges set the steps while it runs; 1 ns at most between them
tran 1n STOP_S 0 1n
wrdata DATA_FILE v(vdd) v(vnn_ok) v(sel_tx) v(xdut.ready) v(xdut.vnn) v(xdut.vgon) v(xdut.xnvg.pump_en)
+ v(xdut.gt) v(xdut.gr)
+ v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
+ v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
+ v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
+ v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
+ v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
.endc
.end
