* ref: rfsw_ref start-up from a slow (10 us) and a fast (50 ns) supply ramp, and from a dead core
.include spice/rfsw_ref.spice

.param tr_slow=10u tr_fast=50n

* each instance feeds its two outputs into diode NMOS as its consumers do; 0 V sources read the currents
Vdds vdds 0 PWL(0 0 {tr_slow} {vdd})
Xrs vdds 0 os1 os2 rfsw_ref
Vas1 os1 ds1 0
Vas2 os2 ds2 0
Xds1 ds1 ds1 0 0 sg13_lv_nmos w=1u l=4u
Xds2 ds2 ds2 0 0 sg13_lv_nmos w=1u l=4u

Vddf vddf 0 PWL(0 0 {tr_fast} {vdd})
Xrf vddf 0 of1 of2 rfsw_ref
Vaf1 of1 df1 0
Vaf2 of2 df2 0
Xdf1 df1 df1 0 0 sg13_lv_nmos w=1u l=4u
Xdf2 df2 df2 0 0 sg13_lv_nmos w=1u l=4u

* supply already up, core held in its zero-current state at t = 0
Vddz vddz 0 {vdd}
Xrz vddz 0 oz1 oz2 rfsw_ref
Vaz1 oz1 dz1 0
Vaz2 oz2 dz2 0
Xdz1 dz1 dz1 0 0 sg13_lv_nmos w=1u l=4u
Xdz2 dz2 dz2 0 0 sg13_lv_nmos w=1u l=4u
.ic v(xrz.vbn)=0 v(xrz.vbp)={vdd} v(xrz.rs)=0 v(xrz.x)={vdd}

.save vdds#branch vddf#branch vddz#branch vas1#branch vas2#branch vaf1#branch vaf2#branch vaz1#branch vaz2#branch
.control
tran 2n 40u
define larger(a, b) (a + b + abs(a - b)) / 2

meas tran is1 avg i(vas1) from=35u to=40u
meas tran is2 avg i(vas2) from=35u to=40u
meas tran if1 avg i(vaf1) from=35u to=40u
meas tran if2 avg i(vaf2) from=35u to=40u
meas tran iz1 avg i(vaz1) from=35u to=40u
let es1 = abs(i(vas1) / is1 - 1)
let es2 = abs(i(vas2) / is2 - 1)
let ef1 = abs(i(vaf1) / if1 - 1)
let ef2 = abs(i(vaf2) / if2 - 1)
let ez1 = abs(i(vaz1) / iz1 - 1)
* last time each output is 10% off its final value
meas tran ts1 when es1=0.1 cross=last
meas tran ts2 when es2=0.1 cross=last
meas tran tf1 when ef1=0.1 cross=last
meas tran tf2 when ef2=0.1 cross=last
meas tran tz1 when ez1=0.1 cross=last
let startup_slow_us = 1e6 * larger(ts1, ts2)
let startup_fast_us = 1e6 * larger(tf1, tf2)
let startup_dead_us = 1e6 * tz1
let iref_na = 1e9 * is1
let iref2_na = 1e9 * is2
let iref_dead_na = 1e9 * iz1
* whole reference supply current, settled
meas tran iddr avg i(vdds) from=35u to=40u
let idd_ref_na = -1e9 * iddr
echo "startup_slow_us = $&startup_slow_us"
echo "startup_fast_us = $&startup_fast_us"
echo "startup_dead_us = $&startup_dead_us"
echo "iref_na = $&iref_na"
echo "iref2_na = $&iref2_na"
echo "iref_dead_na = $&iref_dead_na"
echo "idd_ref_na = $&idd_ref_na"
.endc
.end
