* dual-supply wake benches' common part: rfsw_dsb_top from a supply ramp, woken with a 28 GHz tone one cycle out of the other arm
* the deck sets sel_from (sel_tx from reset) and sel_to (from the power-down cycle on)
.include tb/dsb_blocks.inc

* -20 dBm available at 28 GHz: 63.2 mV open circuit behind 50 ohm
.param ftone=28e9 atone=63.2m
.param tper=10n tedge=50p

* supply up from 0 V in 10 ns; the reservoirs start at their levels by .ic (tb/dsb_blocks.inc),
* every other node from 0 V, so the run starts from the initial conditions (uic)
Vdd vdd 0 PWL(0 0 10n {vdd})
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top

* RF ports; the tone ramps in over the 4 ns before the wake edge and stops with the run
.param twake={tstart+85.2n} tonestart={twake-4n} toneramp=4n
Btone tone 0 V = {atone} * 0.5 * (1 - cos(3.14159265 * min(max((time - {tonestart}) / {toneramp}, 0), 1)))
+ * sin(2 * 3.14159265 * {ftone} * time)
Rtone tone ant 50
Rtx tx 0 50
Rrx rx 0 50

* clock through a kit clock gate on the bench's own supply: stopped while the bias blocks start
* and once the woken arm is on, running from tstart to 30 ns after the wake edge
Vbench vbench 0 PWL(0 0 10n {vdd})
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clkfree 50
Ven ens 0 PWL(0 0 {tstart+0.2n} 0 {tstart+0.2n+tedge} {vdd} {twake+30n} {vdd} {twake+30n+tedge} 0)
Ren ens enable 50
Xgate clk clkfree enable vbench 0 sg13g2_lgcp_1

* pd and sel_tx from 50 ohm sources with 50 ps edges, 0.2 ns after a clock edge as a frame
* controller's flops would move them; reset held from the ramp and released 2 ns after the clock
* starts: ready's two flops and the sequencer's arm_ok synchroniser let the other arm on within
* 45 ns; pd high for the cycle from tstart + 75 ns, wake edge tstart + 85.2 ns
Vrst rsts 0 PWL(0 0 {tstart+2n} 0 {tstart+2n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 {tstart+75.2n} 0 {tstart+75.2n+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
Rpd pds pd 50
Vsel sels 0 PWL(0 0 10n {sel_from} {tstart+75.2n} {sel_from} {tstart+75.2n+tedge} {sel_to})
Rsel sels sel_tx 50
