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

.save v(vdd) v(tx) v(rx)
.save v(xdut.gt) v(xdut.ct) v(xdut.gr) v(xdut.cr)
.save v(xdut.xrf.dt) v(xdut.xrf.st) v(xdut.xrf.dr) v(xdut.xrf.sr)
.save v(xdut.xrf.xcore.xtx.g1) v(xdut.xrf.xcore.xtx.g2) v(xdut.xrf.xcore.xtx.g3)
.save v(xdut.xrf.xcore.xtx.n1) v(xdut.xrf.xcore.xtx.n2)
.save v(xdut.xrf.xcore.xrx.g1) v(xdut.xrf.xcore.xrx.g2) v(xdut.xrf.xcore.xrx.g3)
.save v(xdut.xrf.xcore.xrx.n1) v(xdut.xrf.xcore.xrx.n2)

.control
* coarse step: the error control takes about 1.3 ps steps inside a burst, and the burst
* levels agree with an AC run of rfsw_rf within 0.2 dB
tran 20p 500n

define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* offness: least (channel - gate) over the stack's three devices
let vs = v(vdd)
let tg1 = v(xdut.xrf.xcore.xtx.g1)
let tg2 = v(xdut.xrf.xcore.xtx.g2)
let tg3 = v(xdut.xrf.xcore.xtx.g3)
let td = v(xdut.xrf.dt)
let tn1 = v(xdut.xrf.xcore.xtx.n1)
let tn2 = v(xdut.xrf.xcore.xtx.n2)
let ts = v(xdut.xrf.st)
let rg1 = v(xdut.xrf.xcore.xrx.g1)
let rg2 = v(xdut.xrf.xcore.xrx.g2)
let rg3 = v(xdut.xrf.xcore.xrx.g3)
let rd = v(xdut.xrf.dr)
let rn1 = v(xdut.xrf.xcore.xrx.n1)
let rn2 = v(xdut.xrf.xcore.xrx.n2)
let rs = v(xdut.xrf.sr)
let offtx = smaller(smaller(smaller(td, tn1) - tg1, smaller(tn1, tn2) - tg2), smaller(tn2, ts) - tg3)
let offrx = smaller(smaller(smaller(rd, rn1) - rg1, smaller(rn1, rn2) - rg2), smaller(rn2, rs) - rg3)
let worst = vecmin(larger(offtx, offrx))
let margin_mv = 1000 * worst

* control table: gates high and channels low on an on arm, the reverse on an off arm
let tgmax = larger(larger(larger(tg1, tg2), tg3), v(xdut.gt))
let tgmin = smaller(smaller(smaller(tg1, tg2), tg3), v(xdut.gt))
let tcmax = larger(larger(larger(larger(td, tn1), tn2), ts), v(xdut.ct))
let tcmin = smaller(smaller(smaller(smaller(td, tn1), tn2), ts), v(xdut.ct))
let rgmax = larger(larger(larger(rg1, rg2), rg3), v(xdut.gr))
let rgmin = smaller(smaller(smaller(rg1, rg2), rg3), v(xdut.gr))
let rcmax = larger(larger(larger(larger(rd, rn1), rn2), rs), v(xdut.cr))
let rcmin = smaller(smaller(smaller(smaller(rd, rn1), rn2), rs), v(xdut.cr))
let tonerror = larger(vs - tgmin, tcmax)
let tofferror = larger(tgmax, vs - tcmin)
let ronerror = larger(vs - rgmin, rcmax)
let rofferror = larger(rgmax, vs - rcmin)
let biaspd = larger(tofferror, rofferror) / vs
let biastx = larger(tonerror, rofferror) / vs
let biasrx = larger(tofferror, ronerror) / vs

* tone amplitude by I/Q over the burst's last nanosecond, 28 whole periods;
* bias taken as the worst of the nanosecond before the burst
let txcos = v(tx) * cos(2 * pi * 28e9 * time)
let txsin = v(tx) * sin(2 * pi * 28e9 * time)
let rxcos = v(rx) * cos(2 * pi * 28e9 * time)
let rxsin = v(rx) * sin(2 * pi * 28e9 * time)
let incident = 63.2e-3 / 2

* burst starts and states: 0 power-down, 1 TX, 2 RX
compose bursts values 46n 106n 166n 226n 296n 356n 436n 496n
compose modes values 0 1 2 1 1 0 2 1
let mode_errors = 0
let k = 0
while k < 8
  let tfrom = bursts[k] + 1n
  let tto = bursts[k] + 2n
  let inside = (time ge tfrom) * (time le tto)
  let before = (time ge bursts[k] - 1n) * (time le bursts[k])
  let itx = integ(txcos * inside)
  let qtx = integ(txsin * inside)
  let irx = integ(rxcos * inside)
  let qrx = integ(rxsin * inside)
  let last = length(time) - 1
  let atx = 2e9 * sqrt(itx[last]^2 + qtx[last]^2)
  let arx = 2e9 * sqrt(irx[last]^2 + qrx[last]^2)
  let txdb = 20 * log10(atx / incident)
  let rxdb = 20 * log10(arx / incident)
  let mode = modes[k]
  let bad = 0
  if mode = 0
    let bias = vecmax(biaspd * before)
    if txdb > -18
      let bad = 1
    end
    if rxdb > -18
      let bad = 1
    end
  end
  if mode = 1
    let bias = vecmax(biastx * before)
    if txdb < -3
      let bad = 1
    end
    if rxdb - txdb > -18
      let bad = 1
    end
  end
  if mode = 2
    let bias = vecmax(biasrx * before)
    if rxdb < -3
      let bad = 1
    end
    if txdb - rxdb > -18
      let bad = 1
    end
  end
  if bias > 0.1
    let bad = 1
  end
  echo "state $&k mode $&mode: tx $&txdb dB rx $&rxdb dB, bias error $&bias of VDD, bad $&bad"
  let mode_errors = mode_errors + bad
  let k = k + 1
end
echo "mode_errors = $&mode_errors"
echo "margin_mv = $&margin_mv"
.endc
.end
