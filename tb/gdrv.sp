* gdrv: rfsw_gdrv into the TX gate line of rfsw_rf, bench sources on vnn (-0.45 V) and vgon (min(VDD, 1.2 V))
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_gdrv.spice

* a power-up in the blocks' order, run from zero (uic): VDD and vgon in 2 ns, then vnn
* from 0 V down to the generator's worst level -0.45 V in 5-15 ns; after the two changes
* VDD dips to 0.6 V (300-500 ns) with vgon held, the driver off
Vdd vdd 0 PWL(0 0 2n {vdd} 250n {vdd} 300n 0.6 500n 0.6 550n {vdd})
Vss vss 0 0
* the rails the generator and the clamp would give, as bench sources
Vnn vnn 0 PWL(0 0 5n 0 15n -0.45)
Vgon vgon 0 PWL(0 0 2n {min(vdd, 1.2)})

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

* every net of the driver's devices comes from tb/stress_bench.py, and vnn's current
STRESS_SAVES
.save vnn#branch vgon#branch
.control
tran 20p 650n uic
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
* break-before-make on the rise: N1's gate through 0 V, then P1's gate through VDD/2
meas tran tn1off when v(xd.n1g)=0 fall=1 td=20n
meas tran tp1on when v(xd.p1g)=0.5*vdd fall=1 td=20n
let rise_ns = 1e9 * (trise90 - trise_ref)
let n1off_ns = 1e9 * (tn1off - trise_ref)
let p1on_ns = 1e9 * (tp1on - trise_ref)

* charge of each change from vgon and into vnn, over the rise (20-70 ns) and the fall
* (120-170 ns), with the bias stack still settling from the power-up (a few tens of fC)
meas tran qnn_rise integ vnn#branch from=20n to=70n
meas tran qnn_fall integ vnn#branch from=120n to=170n
meas tran qgon_rise integ vgon#branch from=20n to=70n
meas tran qgon_fall integ vgon#branch from=120n to=170n
let q_vgon_rise_pc = -1e12 * qgon_rise
let q_vgon_fall_pc = -1e12 * qgon_fall
let q_vnn_rise_pc = 1e12 * qnn_rise
let q_vnn_fall_pc = 1e12 * qnn_fall

* VDD dip with the driver off: P1's largest source-gate voltage, and the charge into vnn
* from the dip's start to 50 ns after VDD is back, net of the same time's leakage before it
let p1_vsg = v(vgon) - v(xd.p1g)
meas tran p1_vsg_dip max p1_vsg from=250n to=600n
meas tran qnn_dip integ vnn#branch from=250n to=600n
meas tran qnn_quiet integ vnn#branch from=200n to=250n
let p1_vsg_dip_v = p1_vsg_dip
let q_vnn_dip_pc = 1e12 * (qnn_dip - 7 * qnn_quiet)
meas tran g_dip max v(gline) from=250n to=600n

echo "rout_up_ohm = $&rout_up_ohm"
echo "rout_down_ohm = $&rout_down_ohm"
echo "fall_ns = $&fall_ns"
echo "gdrv: rise to 90% $&rise_ns ns after in (N1 off at $&n1off_ns ns, P1 on at $&p1on_ns ns)"
echo "gdrv: g high $&vhi0 V, g low $&vlo0 V"
echo "q_vgon_rise_pc = $&q_vgon_rise_pc"
echo "q_vgon_fall_pc = $&q_vgon_fall_pc"
echo "q_vnn_rise_pc = $&q_vnn_rise_pc"
echo "q_vnn_fall_pc = $&q_vnn_fall_pc"
echo "p1_vsg_dip_v = $&p1_vsg_dip_v"
echo "q_vnn_dip_pc = $&q_vnn_dip_pc"
echo "gdrv: g at most $&g_dip V during the dip"
.endc
.end
