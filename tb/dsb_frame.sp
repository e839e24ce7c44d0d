* dsb_frame: a TDD frame of the dual-supply variant from a supply ramp through every state, a run of arm changes every 20 ns and the recovery after it
.include tb/dsb_blocks.inc

* -20 dBm available at 28 GHz in each burst
.param ftone=28e9 atone=63.2m
.param tper=10n tedge=50p
* the bias blocks' start before the clock runs
.param tstart=1.6u

* supply up from 0 V in 10 ns; the reservoirs start at their levels by .ic (tb/dsb_blocks.inc),
* every other node from 0 V, so the run starts from the initial conditions (uic)
Vdd vdd 0 PWL(0 0 10n {vdd})
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top

* RF ports; 1.45 ns bursts of tone, the last 20 periods measured; the burst gate is bench-only
Vburst gate 0 PWL(0 0
+ {tstart+40n} 0 {tstart+40n+tedge} 1 {tstart+41.45n} 1 {tstart+41.45n+tedge} 0
+ {tstart+110n} 0 {tstart+110n+tedge} 1 {tstart+111.45n} 1 {tstart+111.45n+tedge} 0
+ {tstart+236n} 0 {tstart+236n+tedge} 1 {tstart+237.45n} 1 {tstart+237.45n+tedge} 0
+ {tstart+1056n} 0 {tstart+1056n+tedge} 1 {tstart+1057.45n} 1 {tstart+1057.45n+tedge} 0)
Btone tone 0 V = v(gate) * {atone} * sin(2 * 3.14159265 * {ftone} * time)
Rtone tone ant 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate on the bench's own supply: stopped while the bias blocks start,
* and in power-down from 30 to 50 ns
Vbench vbench 0 PWL(0 0 10n {vdd})
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 0 {tstart+0.2n} 0 {tstart+0.2n+tedge} {vdd} {tstart+30.2n} {vdd} {tstart+30.2n+tedge} 0
+ {tstart+50.2n} 0 {tstart+50.2n+tedge} {vdd})
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* pd and sel_tx from 50 ohm sources with 50 ps edges, 0.2 ns after a clock edge as a frame
* controller's flops would move them; times from tstart, when the clock starts
* reset held from the ramp, released at 2 ns; a reset pulse in TX at 172.5-174 ns, 1 ns before an edge
Vrst rsts 0 PWL(0 0 {tstart+2n} 0 {tstart+2n+tedge} {vdd} {tstart+172.5n} {vdd} {tstart+172.5n+tedge} 0
+ {tstart+174n} 0 {tstart+174n+tedge} {vdd})
Rrst rsts rst_n 50
* power-down from the ramp to 60 ns, the wake into RX
Vpd pds 0 PWL(0 0 10n {vdd} {tstart+60.2n} {vdd} {tstart+60.2n+tedge} 0)
Rpd pds pd 50
* RX from the wake, TX at 120 ns; from 240 ns 21 requests every 20 ns, the last one for RX
* at 640.2 ns, which the last burst at 1056 ns must find settled
Vsel sels 0 PWL(0 0 {tstart+120.2n} 0 {tstart+120.2n+tedge} {vdd}
+ {tstart+240.2n} {vdd} {tstart+240.2n+tedge} 0 {tstart+260.2n} 0 {tstart+260.2n+tedge} {vdd}
+ {tstart+280.2n} {vdd} {tstart+280.2n+tedge} 0 {tstart+300.2n} 0 {tstart+300.2n+tedge} {vdd}
+ {tstart+320.2n} {vdd} {tstart+320.2n+tedge} 0 {tstart+340.2n} 0 {tstart+340.2n+tedge} {vdd}
+ {tstart+360.2n} {vdd} {tstart+360.2n+tedge} 0 {tstart+380.2n} 0 {tstart+380.2n+tedge} {vdd}
+ {tstart+400.2n} {vdd} {tstart+400.2n+tedge} 0 {tstart+420.2n} 0 {tstart+420.2n+tedge} {vdd}
+ {tstart+440.2n} {vdd} {tstart+440.2n+tedge} 0 {tstart+460.2n} 0 {tstart+460.2n+tedge} {vdd}
+ {tstart+480.2n} {vdd} {tstart+480.2n+tedge} 0 {tstart+500.2n} 0 {tstart+500.2n+tedge} {vdd}
+ {tstart+520.2n} {vdd} {tstart+520.2n+tedge} 0 {tstart+540.2n} 0 {tstart+540.2n+tedge} {vdd}
+ {tstart+560.2n} {vdd} {tstart+560.2n+tedge} 0 {tstart+580.2n} 0 {tstart+580.2n+tedge} {vdd}
+ {tstart+600.2n} {vdd} {tstart+600.2n+tedge} 0 {tstart+620.2n} 0 {tstart+620.2n+tedge} {vdd}
+ {tstart+640.2n} {vdd} {tstart+640.2n+tedge} 0)
Rsel sels sel_tx 50

.save v(vdd) v(tx) v(rx) v(gate) v(tone) v(sel_tx) v(xdut.vnn) v(xdut.vgon)
.save v(xdut.gt) v(xdut.gr) v(xdut.xseq.arm_ok_sync) v(xdut.seq_rst_n)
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
* steps of up to 0.5 ns; the error control takes the tone's steps in the bursts
tran 1p 2658n 0 0.5n uic
wrdata frame.data v(vdd) v(tx) v(rx) v(gate) v(tone) v(sel_tx) v(xdut.vnn) v(xdut.vgon)
+ v(xdut.gt) v(xdut.gr) v(xdut.xseq.arm_ok_sync) v(xdut.seq_rst_n)
+ v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
+ v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
+ v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
+ v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
+ v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)
rusage all
.endc
.end
