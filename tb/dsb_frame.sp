* dsb_frame: a TDD frame of the dual-supply variant through every state, 1.5 us of arm changes every 20 ns, 28 GHz bursts in the settled states
.include tb/dsb_blocks.inc

* -20 dBm available at 28 GHz in each burst
.param ftone=28e9 atone=63.2m
.param tper=10n tedge=50p

Vdd vdd 0 {vdd}
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top
* reservoirs at their regulated levels by .ic (tb/dsb_blocks.inc)

* RF ports; the burst gate is bench-only
Vburst gate 0 PWL(0 0
+ 46n 0 {46n+tedge} 1 48n 1 {48n+tedge} 0
+ 106n 0 {106n+tedge} 1 108n 1 {108n+tedge} 0
+ 166n 0 {166n+tedge} 1 168n 1 {168n+tedge} 0
+ 226n 0 {226n+tedge} 1 228n 1 {228n+tedge} 0
+ 296n 0 {296n+tedge} 1 298n 1 {298n+tedge} 0
+ 356n 0 {356n+tedge} 1 358n 1 {358n+tedge} 0
+ 436n 0 {436n+tedge} 1 438n 1 {438n+tedge} 0
+ 496n 0 {496n+tedge} 1 498n 1 {498n+tedge} 0
+ 2296n 0 {2296n+tedge} 1 2298n 1 {2298n+tedge} 0)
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
* pd rises at 1 ns, in reset (pd high at the operating point leaves it unsolved)
* reset released at 2 ns; reset pulse 232.5-234 ns, 1 ns before an edge, in TX
Vrst rsts 0 PWL(0 0 2n 0 {2n+tedge} {vdd} 232.5n {vdd} {232.5n+tedge} 0 234n 0 {234n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 1n 0 {1n+tedge} {vdd} 50.2n {vdd} {50.2n+tedge} 0 300.2n 0 {300.2n+tedge} {vdd} 375.2n {vdd} {375.2n+tedge} 0)
Rpd pds pd 50
* as tb/frame.sp to 500 ns; then sel_tx toggles every 2 cycles from 500.2 to 1980.2 ns and asks
* for RX from there, which the bench's last burst at 2296 ns must find settled
Vsel sels 0 PWL(0 0 50.2n 0 {50.2n+tedge} {vdd} 110.2n {vdd} {110.2n+tedge} 0 170.2n 0
+ {170.2n+tedge} {vdd} 300.2n {vdd} {300.2n+tedge} 0 440.2n 0 {440.2n+tedge} {vdd} 500.2n {vdd}
+ {500.2n+tedge} 0 520.2n 0 {520.2n+tedge} {vdd} 540.2n {vdd} {540.2n+tedge} 0 560.2n 0
+ {560.2n+tedge} {vdd} 580.2n {vdd} {580.2n+tedge} 0 600.2n 0 {600.2n+tedge} {vdd} 620.2n {vdd}
+ {620.2n+tedge} 0 640.2n 0 {640.2n+tedge} {vdd} 660.2n {vdd} {660.2n+tedge} 0 680.2n 0
+ {680.2n+tedge} {vdd} 700.2n {vdd} {700.2n+tedge} 0 720.2n 0 {720.2n+tedge} {vdd} 740.2n {vdd}
+ {740.2n+tedge} 0 760.2n 0 {760.2n+tedge} {vdd} 780.2n {vdd} {780.2n+tedge} 0 800.2n 0
+ {800.2n+tedge} {vdd} 820.2n {vdd} {820.2n+tedge} 0 840.2n 0 {840.2n+tedge} {vdd} 860.2n {vdd}
+ {860.2n+tedge} 0 880.2n 0 {880.2n+tedge} {vdd} 900.2n {vdd} {900.2n+tedge} 0 920.2n 0
+ {920.2n+tedge} {vdd} 940.2n {vdd} {940.2n+tedge} 0 960.2n 0 {960.2n+tedge} {vdd} 980.2n {vdd}
+ {980.2n+tedge} 0 1000.2n 0 {1000.2n+tedge} {vdd} 1020.2n {vdd} {1020.2n+tedge} 0 1040.2n 0
+ {1040.2n+tedge} {vdd} 1060.2n {vdd} {1060.2n+tedge} 0 1080.2n 0 {1080.2n+tedge} {vdd}
+ 1100.2n {vdd} {1100.2n+tedge} 0 1120.2n 0 {1120.2n+tedge} {vdd} 1140.2n {vdd}
+ {1140.2n+tedge} 0 1160.2n 0 {1160.2n+tedge} {vdd} 1180.2n {vdd} {1180.2n+tedge} 0 1200.2n 0
+ {1200.2n+tedge} {vdd} 1220.2n {vdd} {1220.2n+tedge} 0 1240.2n 0 {1240.2n+tedge} {vdd}
+ 1260.2n {vdd} {1260.2n+tedge} 0 1280.2n 0 {1280.2n+tedge} {vdd} 1300.2n {vdd}
+ {1300.2n+tedge} 0 1320.2n 0 {1320.2n+tedge} {vdd} 1340.2n {vdd} {1340.2n+tedge} 0 1360.2n 0
+ {1360.2n+tedge} {vdd} 1380.2n {vdd} {1380.2n+tedge} 0 1400.2n 0 {1400.2n+tedge} {vdd}
+ 1420.2n {vdd} {1420.2n+tedge} 0 1440.2n 0 {1440.2n+tedge} {vdd} 1460.2n {vdd}
+ {1460.2n+tedge} 0 1480.2n 0 {1480.2n+tedge} {vdd} 1500.2n {vdd} {1500.2n+tedge} 0 1520.2n 0
+ {1520.2n+tedge} {vdd} 1540.2n {vdd} {1540.2n+tedge} 0 1560.2n 0 {1560.2n+tedge} {vdd}
+ 1580.2n {vdd} {1580.2n+tedge} 0 1600.2n 0 {1600.2n+tedge} {vdd} 1620.2n {vdd}
+ {1620.2n+tedge} 0 1640.2n 0 {1640.2n+tedge} {vdd} 1660.2n {vdd} {1660.2n+tedge} 0 1680.2n 0
+ {1680.2n+tedge} {vdd} 1700.2n {vdd} {1700.2n+tedge} 0 1720.2n 0 {1720.2n+tedge} {vdd}
+ 1740.2n {vdd} {1740.2n+tedge} 0 1760.2n 0 {1760.2n+tedge} {vdd} 1780.2n {vdd}
+ {1780.2n+tedge} 0 1800.2n 0 {1800.2n+tedge} {vdd} 1820.2n {vdd} {1820.2n+tedge} 0 1840.2n 0
+ {1840.2n+tedge} {vdd} 1860.2n {vdd} {1860.2n+tedge} 0 1880.2n 0 {1880.2n+tedge} {vdd}
+ 1900.2n {vdd} {1900.2n+tedge} 0 1920.2n 0 {1920.2n+tedge} {vdd} 1940.2n {vdd}
+ {1940.2n+tedge} 0 1960.2n 0 {1960.2n+tedge} {vdd} 1980.2n {vdd} {1980.2n+tedge} 0)
Rsel sels sel_tx 50

.save v(vdd) v(tx) v(rx) v(gate) v(tone) v(xdut.vnn) v(xdut.vgon)
.save v(xdut.gt) v(xdut.gr)
.save v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
.save v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
.save v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
.save v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
.save v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)

* measured by tb/dsb_frame.py
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* coarse step as tb/frame.sp
tran 20p 2300n
wrdata frame.data v(vdd) v(tx) v(rx) v(gate) v(tone) v(xdut.vnn) v(xdut.vgon)
+ v(xdut.gt) v(xdut.gr)
+ v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
+ v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
+ v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
+ v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
+ v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
.endc
.end
