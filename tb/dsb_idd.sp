* dsb_idd: supply current of the dual-supply variant with the clock stopped, TX and power-down, the generator regulating
.include tb/dsb_blocks.inc

.param tper=10n tedge=50p

* Vdd feeds the IP alone; the clock gate has its own supply, so i(Vdd) is the IP's current
Vdd vdd 0 {vdd}
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top
* reservoirs at their regulated levels by .ic (tb/dsb_blocks.inc)

* RF ports, no tone
* ANT through 50 ohm from a silent source, as in the frame bench: with a plain 50 ohm to ground
* ngspice finds no operating point for the .ic'd reservoirs here (a matter of the solver, the
* circuit is the same)
Vsilent gate 0 0
Btone tone 0 V = v(gate) * sin(2 * 3.14159265 * 28e9 * time)
Rtone tone ant 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate, running 0-140 ns and 6000-6030 ns
Vbench vbench 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 {vdd} 140.2n {vdd} {140.2n+tedge} 0 6000.2n 0 {6000.2n+tedge} {vdd} 6030.2n {vdd} {6030.2n+tedge} 0)
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* RX from reset (on at 45 ns at the latest), then TX, RX, TX 30 ns apart: three off-going gates
* lift vnn past the detector's trip, so a regulation cycle runs once the clock has stopped at
* 140 ns, and vgon recovers from the turn-ons' dips; pd rises 0.2 ns after the edge at 6015 ns
* and the TX gate falls at 6025 ns
Vrst rsts 0 PWL(0 0 2n 0 {2n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 6015.2n 0 {6015.2n+tedge} {vdd})
Rpd pds pd 50
Vsel sels 0 PWL(0 0 55.2n 0 {55.2n+tedge} {vdd} 85.2n {vdd} {85.2n+tedge} 0 115.2n 0 {115.2n+tedge} {vdd})
Rsel sels sel_tx 50

.save vdd#branch v(vdd) v(idle) v(xdut.vnn) v(xdut.vgon) v(xdut.gt) v(xdut.gr) v(xdut.xnvg.pump_en)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* from each clock stop: a regulation cycle (about 2 us of slow pumping at tt), then the drift
* of vnn between cycles with vgon settled; steps of 10 ns at most
tran 1n 7500n 0 10n
wrdata idd.data vdd#branch v(vdd) v(idle) v(xdut.vnn) v(xdut.vgon) v(xdut.gt) v(xdut.gr) v(xdut.xnvg.pump_en)
.endc
.end
