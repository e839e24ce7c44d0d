* idd: static supply current with the clock stopped, TX and power-down
.include spice/rfsw_core.spice
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include build/rfsw_seq.spice
.include spice/rfsw_top.spice

.param tper=10n tedge=50p

* Vdd feeds the IP alone; the clock gate has its own supply, so i(Vdd) is the IP's current
Vdd vdd 0 {vdd}
Xdut ant tx rx clk rst_n pd sel_tx idle vdd 0 rfsw_top

* RF ports, no tone
Rant ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate, running 0-30 ns and 430-460 ns
Vbench vbench 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 {vdd} 30.2n {vdd} {30.2n+tedge} 0 430.2n 0 {430.2n+tedge} {vdd} 460.2n {vdd} {460.2n+tedge} 0)
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* TX from reset; pd rises 0.2 ns after the edge at 445 ns
Vrst rsts 0 PWL(0 0 2n 0 {2n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 445.2n 0 {445.2n+tedge} {vdd})
Rpd pds pd 50
Vsel sels 0 {vdd}
Rsel sels sel_tx 50

.save vdd#branch v(vdd) v(xdut.gt) v(xdut.ct) v(xdut.gr) v(xdut.cr) v(idle)
.control
tran 1n 860n
define larger(a, b) (a + b + abs(a - b)) / 2

* windows start 300 ns after the clock stops
meas tran iactive avg i(vdd) from=330n to=430n
meas tran ipd avg i(vdd) from=760n to=860n

* the figures stand only if the controls sat on the table in each window
meas tran vs find v(vdd) at=430n
meas tran gtx find v(xdut.gt) at=430n
meas tran ctx find v(xdut.ct) at=430n
meas tran grx find v(xdut.gr) at=430n
meas tran crx find v(xdut.cr) at=430n
let txerror = larger(larger(abs(vs - gtx), abs(ctx)), larger(abs(grx), abs(vs - crx)))
meas tran gtx find v(xdut.gt) at=860n
meas tran ctx find v(xdut.ct) at=860n
meas tran grx find v(xdut.gr) at=860n
meas tran crx find v(xdut.cr) at=860n
meas tran idlepd find v(idle) at=860n
let pderror = larger(larger(larger(abs(gtx), abs(vs - ctx)), larger(abs(grx), abs(vs - crx))), abs(vs - idlepd))
let active_ua = -1e6 * iactive
let pd_ua = -1e6 * ipd
if txerror < 0.1 * vs
  echo "active_ua = $&active_ua"
else
  echo "idd: controls off the TX table by $&txerror V, no active figure"
end
if pderror < 0.1 * vs
  echo "pd_ua = $&pd_ua"
else
  echo "idd: controls off the power-down table by $&pderror V, no power-down figure"
end
.endc
.end
