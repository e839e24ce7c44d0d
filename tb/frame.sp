* frame: a TDD frame through every state, 28 GHz bursts in the settled states
.include spice/rfsw_core.spice
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include build/rfsw_seq.spice
.include spice/rfsw_top.spice

* -20 dBm available at 28 GHz in each burst
.param ftone=28e9 atone=63.2m
.param tper=10n tedge=50p

Vdd vdd 0 {vdd}
Xdut ant tx rx clk rst_n pd sel_tx idle vdd 0 rfsw_top

* RF ports; the burst gate is bench-only
Vburst gate 0 PWL(0 0
+ 46n 0 {46n+tedge} 1 48n 1 {48n+tedge} 0
+ 106n 0 {106n+tedge} 1 108n 1 {108n+tedge} 0
+ 166n 0 {166n+tedge} 1 168n 1 {168n+tedge} 0
+ 226n 0 {226n+tedge} 1 228n 1 {228n+tedge} 0
+ 296n 0 {296n+tedge} 1 298n 1 {298n+tedge} 0
+ 356n 0 {356n+tedge} 1 358n 1 {358n+tedge} 0
+ 436n 0 {436n+tedge} 1 438n 1 {438n+tedge} 0
+ 496n 0 {496n+tedge} 1 498n 1 {498n+tedge} 0)
Btone tone 0 V = v(gate) * {atone} * sin(2 * 3.14159265 * {ftone} * time)
Rtone tone ant 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate on its own supply, stopped from 315 to 365 ns
Vbench vbench 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 {vdd} 310.2n {vdd} {310.2n+tedge} 0 360.2n 0 {360.2n+tedge} {vdd})
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* pd and sel_tx from 50 ohm sources with 50 ps edges, 0.2 ns after a clock edge as a frame controller's flops would move them
* reset released at 2 ns; reset pulse 232.5-234 ns, 1 ns before an edge, in TX
Vrst rsts 0 PWL(0 0 2n 0 {2n+tedge} {vdd} 232.5n {vdd} {232.5n+tedge} 0 234n 0 {234n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 {vdd} 50.2n {vdd} {50.2n+tedge} 0 300.2n 0 {300.2n+tedge} {vdd} 375.2n {vdd} {375.2n+tedge} 0)
Rpd pds pd 50
Vsel sels 0 PWL(0 0 50.2n 0 {50.2n+tedge} {vdd} 110.2n {vdd} {110.2n+tedge} 0 170.2n 0 {170.2n+tedge} {vdd}
+ 300.2n {vdd} {300.2n+tedge} 0 440.2n 0 {440.2n+tedge} {vdd})
Rsel sels sel_tx 50

.save v(vdd) v(tx) v(rx) v(gate) v(tone)
.save v(xdut.gt) v(xdut.ct) v(xdut.gr) v(xdut.cr)
.save v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
.save v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
.save v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
.save v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
.save v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)

* measured by tb/frame.py
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* coarse step: the error control takes about 1.3 ps steps inside a burst, and the burst
* levels agree with an AC run of rfsw_rf within 0.2 dB
tran 20p 500n
wrdata frame.data v(vdd) v(tx) v(rx) v(gate) v(tone)
+ v(xdut.gt) v(xdut.ct) v(xdut.gr) v(xdut.cr)
+ v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
+ v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
+ v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
+ v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
+ v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
.endc
.end
