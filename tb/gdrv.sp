* gdrv: rfsw_gdrv into the TX gate line of rfsw_rf, bench sources on vnn (-0.45 V) and vgon (min(VDD, 1.2 V))
.include spice/ind_q.spice
.include spice/rfsw_core.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_gdrv.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* the rails the generator and the clamp would give, as bench sources
Vnn vnn 0 -0.45
Vgon vgon 0 {min(vdd, 1.2)}

* input through a kit buffer from a 100 ps edge: high 20-120 ns, low after
Vins ins 0 PWL(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Xbuf in ins vdd vss sg13g2_buf_4

Xd in gline vgon vdd vss vnn rfsw_gdrv

* load: rfsw_rf's TX gate line (gt); the RX gate at vnn, channels at VSS, ports into 50 ohm
Xrf ant tx rx gline vss vnn vss vdd vss rfsw_rf
Rant ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* output resistance: a 20 uA test current into gline, stepped on the settled output
* (into the driver high at 80 ns, out of it low at 180 ns); rout = dV / 20 uA,
* read 35 ns after each step, 5 gate-line time constants
Itest vss gline PWL(0 0 80n 0 80.1n 20u 100n 20u 100.1n 0 180n 0 180.1n -20u 200n -20u 200.1n 0)

.save v(in) v(gline) v(vnn) v(vgon) v(vdd) v(vss) vnn#branch vdd#branch vgon#branch
+ v(xd.inb) v(xd.mp) v(xd.mn) v(xd.x) v(xd.x1) v(xd.x2) v(xd.y) v(xd.y1) v(xd.y2) v(xd.vcas)
+ v(xd.vhl) v(xd.n1g) v(xd.p1g) v(xd.x1b) v(xd.na) v(xd.s1) v(xd.s2) v(xd.s3) v(xd.s4) v(xd.s5) v(xd.s6) v(xd.s8) v(xd.s9)
.control
tran 20p 220n
define larger(a, b) (a + b + abs(a - b)) / 2

* output resistance both ways
meas tran vhi0 avg v(gline) from=70n to=79n
meas tran vhi1 avg v(gline) from=95n to=99n
meas tran vlo0 avg v(gline) from=170n to=179n
meas tran vlo1 avg v(gline) from=195n to=199n
let rout_up_ohm = abs(vhi1 - vhi0) / 20u
let rout_down_ohm = abs(vlo1 - vlo0) / 20u
* fall of the gate line, 10-90% between its settled levels
let vfall10 = vlo0 + 0.1 * (vhi0 - vlo0)
let vfall90 = vlo0 + 0.9 * (vhi0 - vlo0)
meas tran tf90 when v(gline)=vfall90 fall=1 td=120n
meas tran tf10 when v(gline)=vfall10 fall=1 td=120n
let fall_ns = 1e9 * (tf10 - tf90)
meas tran trise90 when v(gline)=vfall90 rise=1 td=20n
meas tran trise_ref when v(in)=0.5*vdd rise=1 td=10n
meas tran tn1off when v(xd.n1g)=0 fall=1 td=20n
meas tran tp1on when v(xd.p1g)=0.5*vdd fall=1 td=20n
meas tran tn1on when v(xd.n1g)=0 rise=1 td=120n
meas tran tinf when v(in)=0.5*vdd fall=1 td=100n
let rise_ns = 1e9 * (trise90 - trise_ref)

* static currents: into vnn (out of its source's + node), from vdd and vgon; g high, then low
meas tran innhi avg vnn#branch from=70n to=79n
meas tran iddhi avg vdd#branch from=70n to=79n
meas tran igonhi avg vgon#branch from=70n to=79n
meas tran innlo avg vnn#branch from=170n to=179n
meas tran iddlo avg vdd#branch from=170n to=179n
meas tran igonlo avg vgon#branch from=170n to=179n
* charge dumped into vnn by the fall, 120-170 ns, minus the static part
meas tran qnn integ vnn#branch from=120n to=170n
meas tran qrise integ vnn#branch from=20n to=70n

* largest terminal pair of the driver's devices over the run
let worst = 0
let t = larger(larger(vecmax(abs(v(in)-v(xd.inb))), vecmax(abs(v(in)-v(vdd)))), vecmax(abs(v(vdd)-v(xd.inb))))
if t > worst
  let worst = t
  set wdev = XMPI
end
let t = larger(larger(vecmax(abs(v(in)-v(xd.inb))), vecmax(abs(v(in)-v(vss)))), vecmax(abs(v(vss)-v(xd.inb))))
if t > worst
  let worst = t
  set wdev = XMNI
end
let t = larger(larger(vecmax(abs(v(xd.x1)-v(xd.x1b))), vecmax(abs(v(vdd)-v(xd.x1)))), vecmax(abs(v(vdd)-v(xd.x1b))))
if t > worst
  let worst = t
  set wdev = XMPS
end
let t = larger(larger(vecmax(abs(v(xd.x1)-v(xd.x1b))), vecmax(abs(v(vss)-v(xd.x1)))), vecmax(abs(v(vss)-v(xd.x1b))))
if t > worst
  let worst = t
  set wdev = XMNS
end
let t = larger(larger(vecmax(abs(v(in)-v(xd.p1g))), vecmax(abs(v(in)-v(vdd)))), vecmax(abs(v(vdd)-v(xd.p1g))))
if t > worst
  let worst = t
  set wdev = XMPA
end
let t = larger(larger(vecmax(abs(v(xd.p1g)-v(xd.x1b))), vecmax(abs(v(vdd)-v(xd.x1b)))), vecmax(abs(v(vdd)-v(xd.p1g))))
if t > worst
  let worst = t
  set wdev = XMPB
end
let t = larger(larger(larger(larger(larger(vecmax(abs(v(in)-v(xd.p1g))), vecmax(abs(v(in)-v(xd.na)))), vecmax(abs(v(in)-v(vss)))), vecmax(abs(v(xd.na)-v(xd.p1g)))), vecmax(abs(v(vss)-v(xd.p1g)))), vecmax(abs(v(vss)-v(xd.na))))
if t > worst
  let worst = t
  set wdev = XMNA
end
let t = larger(larger(vecmax(abs(v(xd.na)-v(xd.x1b))), vecmax(abs(v(vss)-v(xd.x1b)))), vecmax(abs(v(vss)-v(xd.na))))
if t > worst
  let worst = t
  set wdev = XMNB
end
let t = vecmax(abs(v(vnn)-v(xd.s1)))
if t > worst
  let worst = t
  set wdev = XMB1
end
let t = vecmax(abs(v(xd.s1)-v(xd.s2)))
if t > worst
  let worst = t
  set wdev = XMB2
end
let t = vecmax(abs(v(xd.s2)-v(xd.s3)))
if t > worst
  let worst = t
  set wdev = XMB3
end
let t = vecmax(abs(v(xd.s3)-v(xd.s4)))
if t > worst
  let worst = t
  set wdev = XMB4
end
let t = vecmax(abs(v(xd.s4)-v(xd.s5)))
if t > worst
  let worst = t
  set wdev = XMB5
end
let t = vecmax(abs(v(xd.s5)-v(xd.s6)))
if t > worst
  let worst = t
  set wdev = XMB6
end
let t = vecmax(abs(v(xd.s6)-v(xd.vcas)))
if t > worst
  let worst = t
  set wdev = XMB7
end
let t = vecmax(abs(v(xd.s8)-v(xd.vcas)))
if t > worst
  let worst = t
  set wdev = XMB8
end
let t = vecmax(abs(v(xd.s8)-v(xd.s9)))
if t > worst
  let worst = t
  set wdev = XMB9
end
let t = vecmax(abs(v(vdd)-v(xd.s9)))
if t > worst
  let worst = t
  set wdev = XMB10
end
let t = larger(larger(vecmax(abs(v(in)-v(xd.x1))), vecmax(abs(v(in)-v(vdd)))), vecmax(abs(v(vdd)-v(xd.x1))))
if t > worst
  let worst = t
  set wdev = XMPX
end
let t = larger(larger(vecmax(abs(v(vss)-v(xd.x2))), vecmax(abs(v(vss)-v(xd.x1)))), vecmax(abs(v(xd.x1)-v(xd.x2))))
if t > worst
  let worst = t
  set wdev = XMPCX
end
let t = larger(larger(vecmax(abs(v(xd.vcas)-v(xd.x2))), vecmax(abs(v(xd.vcas)-v(xd.x)))), vecmax(abs(v(xd.x)-v(xd.x2))))
if t > worst
  let worst = t
  set wdev = XMNCX
end
let t = larger(larger(vecmax(abs(v(xd.x)-v(xd.y))), vecmax(abs(v(vnn)-v(xd.y)))), vecmax(abs(v(vnn)-v(xd.x))))
if t > worst
  let worst = t
  set wdev = XMNLX
end
let t = larger(larger(vecmax(abs(v(xd.inb)-v(xd.y1))), vecmax(abs(v(vdd)-v(xd.inb)))), vecmax(abs(v(vdd)-v(xd.y1))))
if t > worst
  let worst = t
  set wdev = XMPY
end
let t = larger(larger(vecmax(abs(v(vss)-v(xd.y2))), vecmax(abs(v(vss)-v(xd.y1)))), vecmax(abs(v(xd.y1)-v(xd.y2))))
if t > worst
  let worst = t
  set wdev = XMPCY
end
let t = larger(larger(vecmax(abs(v(xd.vcas)-v(xd.y2))), vecmax(abs(v(xd.vcas)-v(xd.y)))), vecmax(abs(v(xd.y)-v(xd.y2))))
if t > worst
  let worst = t
  set wdev = XMNCY
end
let t = larger(larger(vecmax(abs(v(xd.x)-v(xd.y))), vecmax(abs(v(vnn)-v(xd.x)))), vecmax(abs(v(vnn)-v(xd.y))))
if t > worst
  let worst = t
  set wdev = XMNLY
end
let t = larger(larger(vecmax(abs(v(vdd)-v(xd.vcas))), vecmax(abs(v(xd.vcas)-v(xd.vhl)))), vecmax(abs(v(vdd)-v(xd.vhl))))
if t > worst
  let worst = t
  set wdev = XMNF
end
let t = larger(larger(vecmax(abs(v(xd.n1g)-v(xd.y))), vecmax(abs(v(xd.vhl)-v(xd.y)))), vecmax(abs(v(xd.n1g)-v(xd.vhl))))
if t > worst
  let worst = t
  set wdev = XMPD
end
let t = larger(larger(vecmax(abs(v(xd.n1g)-v(xd.y))), vecmax(abs(v(vnn)-v(xd.y)))), vecmax(abs(v(vnn)-v(xd.n1g))))
if t > worst
  let worst = t
  set wdev = XMND
end
let t = larger(larger(vecmax(abs(v(xd.mp)-v(xd.p1g))), vecmax(abs(v(vgon)-v(xd.p1g)))), vecmax(abs(v(vgon)-v(xd.mp))))
if t > worst
  let worst = t
  set wdev = XMP1
end
let t = larger(larger(vecmax(abs(v(gline)-v(vss))), vecmax(abs(v(vss)-v(xd.mp)))), vecmax(abs(v(gline)-v(xd.mp))))
if t > worst
  let worst = t
  set wdev = XMP2
end
let t = larger(larger(vecmax(abs(v(gline)-v(xd.vcas))), vecmax(abs(v(xd.mn)-v(xd.vcas)))), vecmax(abs(v(gline)-v(xd.mn))))
if t > worst
  let worst = t
  set wdev = XMN2
end
let t = larger(larger(vecmax(abs(v(xd.mn)-v(xd.n1g))), vecmax(abs(v(vnn)-v(xd.n1g)))), vecmax(abs(v(vnn)-v(xd.mn))))
if t > worst
  let worst = t
  set wdev = XMN1
end
let vstress_v = worst
echo "rout_up_ohm = $&rout_up_ohm"
echo "rout_down_ohm = $&rout_down_ohm"
echo "fall_ns = $&fall_ns"
echo "vstress_v = $&vstress_v"
echo "gdrv: rise to 90% $&rise_ns ns after in; largest pair on $wdev"
echo "gdrv: g high $&vhi0 V, g low $&vlo0 V; into vnn $&innhi A (high), $&innlo A (low)"
echo "gdrv: from vdd $&iddhi A (high), $&iddlo A (low); from vgon $&igonhi A (high), $&igonlo A (low); fall charge into vnn $&qnn C, rise charge $&qrise C"
.endc
.end
