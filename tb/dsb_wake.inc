* dual-supply wake benches' common part: rfsw_dsb_top with a 28 GHz tone, woken one cycle out of the other arm
* the deck sets sel_from (sel_tx from reset) and sel_to (from the power-down cycle on)
.include tb/dsb_blocks.inc

* -20 dBm available at 28 GHz: 63.2 mV open circuit behind 50 ohm
.param ftone=28e9 atone=63.2m
.param tper=10n tedge=50p

Vdd vdd 0 {vdd}
Xdut ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd 0 rfsw_dsb_top
* reservoirs at their regulated levels by .ic (tb/dsb_blocks.inc)

* RF ports; the tone ramps in over the 4 ns before the wake edge, so that the run before it
* has no tone and takes coarse steps
.param tonestart=81.2n toneramp=4n
Btone tone 0 V = {atone} * 0.5 * (1 - cos(3.14159265 * min(max((time - {tonestart}) / {toneramp}, 0), 1)))
+ * sin(2 * 3.14159265 * {ftone} * time)
Rtone tone ant 50
Rtx tx 0 50
Rrx rx 0 50

* clock rises at 5 ns + k 10 ns
Vclk clks 0 PULSE(0 {vdd} {0.5*tper-0.5*tedge} {tedge} {tedge} {0.5*tper-tedge} {tper})
Rclk clks clk 50

* pd and sel_tx from 50 ohm sources with 50 ps edges, 0.2 ns after a clock edge as a frame controller's flops would move them
* reset released at 2 ns; ready's two flops and the sequencer's arm_ok synchroniser let the other
* arm on at 45 ns at the latest; pd high for the cycle after 75 ns, wake edge at 85.2 ns
Vrst rsts 0 PWL(0 0 2n 0 {2n+tedge} {vdd})
Rrst rsts rst_n 50
Vpd pds 0 PWL(0 0 75.2n 0 {75.2n+tedge} {vdd} 85.2n {vdd} {85.2n+tedge} 0)
Rpd pds pd 50
Vsel sels 0 PWL(0 {sel_from} 75.2n {sel_from} {75.2n+tedge} {sel_to})
Rsel sels sel_tx 50
