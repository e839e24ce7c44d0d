* dsb_idd: supply current of the dual-supply variant with the clock stopped, TX and power-down, the generator regulating
.include tb/dsb_blocks.inc

.param tper=10n tedge=50p
* the bias blocks' start before the clock runs
.param tstart=1.6u

* supply up from 0 V in 10 ns; the reservoirs start at their levels by .ic (tb/dsb_blocks.inc),
* every other node from 0 V, so the run starts from the initial conditions (uic). Vdd feeds the
* IP alone; the clock gate has its own supply, so i(Vdd) is the IP's current
Vdd vdd 0 PWL(0 0 10n {vdd})
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top

* RF ports, no tone
Rtone ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate, running from tstart for 110 ns and again for 30 ns at 2.5 us
Vbench vbench 0 PWL(0 0 10n {vdd})
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 0 {tstart+0.2n} 0 {tstart+0.2n+tedge} {vdd} {tstart+110.2n} {vdd} {tstart+110.2n+tedge} 0
+ {tstart+2500.2n} 0 {tstart+2500.2n+tedge} {vdd} {tstart+2530.2n} {vdd} {tstart+2530.2n+tedge} 0)
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* TX from reset, then RX and TX 30 ns apart: two off-going gates lift vnn past the detector's trip,
* so a regulation cycle runs once the clock has stopped at 110 ns; pd rises 0.2 ns after the
* edge at 2515 ns and the TX gate falls at 2525 ns
Vrst rsts 0 PWL(0 0 {tstart+2n} 0 {tstart+2n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 {tstart+2515.2n} 0 {tstart+2515.2n+tedge} {vdd})
Rpd pds pd 50
Vsel sels 0 PWL(0 0 10n {vdd} {tstart+55.2n} {vdd} {tstart+55.2n+tedge} 0 {tstart+85.2n} 0 {tstart+85.2n+tedge} {vdd})
Rsel sels sel_tx 50

.save vdd#branch v(vdd) v(idle) v(xdut.vnn) v(xdut.vgon) v(xdut.gt) v(xdut.gr) v(xdut.xnvg.pump_en)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* from each clock stop: a regulation cycle, then the drift of vnn between cycles; steps of 10 ns
* at most
tran 1n 5730n 0 10n uic
wrdata idd.data vdd#branch v(vdd) v(idle) v(xdut.vnn) v(xdut.vgon) v(xdut.gt) v(xdut.gr) v(xdut.xnvg.pump_en)
rusage all
.endc
.end
