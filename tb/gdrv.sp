* gdrv: rfsw_gdrv into the TX gate line of rfsw_rf, bench sources on vnn (-0.45 V) and vgon (min(VDD, 1.2 V))
.include spice/ind_q.spice
.include spice/rfsw_core.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_gdrv.spice

* a power-up in the blocks' order, run from zero (uic): VDD and vgon in 2 ns, then vnn
* from 0 V down to the generator's worst level -0.45 V in 5-15 ns
Vdd vdd 0 PWL(0 0 2n {vdd})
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

* every net of the driver's devices (tb/stress.py's save_lines), and vnn's current
.save v(gline) v(in) v(vdd) v(vgon) v(vnn) v(vss)
.save v(xd.inb) v(xd.mn) v(xd.mp) v(xd.n1g) v(xd.na) v(xd.p1g)
.save v(xd.s1) v(xd.s10) v(xd.s11) v(xd.s2) v(xd.s3) v(xd.s4)
.save v(xd.s5) v(xd.s6) v(xd.s7) v(xd.s8) v(xd.vcas) v(xd.vhl)
.save v(xd.x) v(xd.x1) v(xd.x1b) v(xd.x2) v(xd.y) v(xd.y1)
.save v(xd.y2)
.save vnn#branch
.control
tran 20p 220n uic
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

* charge into vnn over the fall (120-170 ns) and the rise (20-70 ns), with the bias
* stack still settling from the power-up (a few tens of fC)
meas tran qnn integ vnn#branch from=120n to=170n
meas tran qrise integ vnn#branch from=20n to=70n

* largest terminal pair of the driver's devices over the run: each pair's peak in
* tb/stress.py's format (control_lines), then the largest of them
let sp0gd = vecmax(abs(v(in) - v(xd.inb)))
let sp0gs = vecmax(abs(v(in) - v(vdd)))
let sp0ds = vecmax(abs(v(xd.inb) - v(vdd)))
let sp0gb = vecmax(abs(v(in) - v(vdd)))
let sp0db = vecmax(abs(v(xd.inb) - v(vdd)))
let sp0sb = 0
echo "stress_pair xd.xmpi $&sp0gd $&sp0gs $&sp0ds $&sp0gb $&sp0db $&sp0sb"
let sp1gd = vecmax(abs(v(in) - v(xd.inb)))
let sp1gs = vecmax(abs(v(in) - v(vss)))
let sp1ds = vecmax(abs(v(xd.inb) - v(vss)))
let sp1gb = vecmax(abs(v(in) - v(vss)))
let sp1db = vecmax(abs(v(xd.inb) - v(vss)))
let sp1sb = 0
echo "stress_pair xd.xmni $&sp1gd $&sp1gs $&sp1ds $&sp1gb $&sp1db $&sp1sb"
let sp2gd = vecmax(abs(v(xd.x1) - v(xd.x1b)))
let sp2gs = vecmax(abs(v(xd.x1) - v(vdd)))
let sp2ds = vecmax(abs(v(xd.x1b) - v(vdd)))
let sp2gb = vecmax(abs(v(xd.x1) - v(vdd)))
let sp2db = vecmax(abs(v(xd.x1b) - v(vdd)))
let sp2sb = 0
echo "stress_pair xd.xmps $&sp2gd $&sp2gs $&sp2ds $&sp2gb $&sp2db $&sp2sb"
let sp3gd = vecmax(abs(v(xd.x1) - v(xd.x1b)))
let sp3gs = vecmax(abs(v(xd.x1) - v(vss)))
let sp3ds = vecmax(abs(v(xd.x1b) - v(vss)))
let sp3gb = vecmax(abs(v(xd.x1) - v(vss)))
let sp3db = vecmax(abs(v(xd.x1b) - v(vss)))
let sp3sb = 0
echo "stress_pair xd.xmns $&sp3gd $&sp3gs $&sp3ds $&sp3gb $&sp3db $&sp3sb"
let sp4gd = vecmax(abs(v(in) - v(xd.p1g)))
let sp4gs = vecmax(abs(v(in) - v(vdd)))
let sp4ds = vecmax(abs(v(xd.p1g) - v(vdd)))
let sp4gb = vecmax(abs(v(in) - v(vdd)))
let sp4db = vecmax(abs(v(xd.p1g) - v(vdd)))
let sp4sb = 0
echo "stress_pair xd.xmpa $&sp4gd $&sp4gs $&sp4ds $&sp4gb $&sp4db $&sp4sb"
let sp5gd = vecmax(abs(v(xd.x1b) - v(xd.p1g)))
let sp5gs = vecmax(abs(v(xd.x1b) - v(vdd)))
let sp5ds = vecmax(abs(v(xd.p1g) - v(vdd)))
let sp5gb = vecmax(abs(v(xd.x1b) - v(vdd)))
let sp5db = vecmax(abs(v(xd.p1g) - v(vdd)))
let sp5sb = 0
echo "stress_pair xd.xmpb $&sp5gd $&sp5gs $&sp5ds $&sp5gb $&sp5db $&sp5sb"
let sp6gd = vecmax(abs(v(in) - v(xd.p1g)))
let sp6gs = vecmax(abs(v(in) - v(xd.na)))
let sp6ds = vecmax(abs(v(xd.p1g) - v(xd.na)))
let sp6gb = vecmax(abs(v(in) - v(vss)))
let sp6db = vecmax(abs(v(xd.p1g) - v(vss)))
let sp6sb = vecmax(abs(v(xd.na) - v(vss)))
echo "stress_pair xd.xmna $&sp6gd $&sp6gs $&sp6ds $&sp6gb $&sp6db $&sp6sb"
let sp7gd = vecmax(abs(v(xd.x1b) - v(xd.na)))
let sp7gs = vecmax(abs(v(xd.x1b) - v(vss)))
let sp7ds = vecmax(abs(v(xd.na) - v(vss)))
let sp7gb = vecmax(abs(v(xd.x1b) - v(vss)))
let sp7db = vecmax(abs(v(xd.na) - v(vss)))
let sp7sb = 0
echo "stress_pair xd.xmnb $&sp7gd $&sp7gs $&sp7ds $&sp7gb $&sp7db $&sp7sb"
let sp8gd = 0
let sp8gs = vecmax(abs(v(xd.s1) - v(vnn)))
let sp8ds = vecmax(abs(v(xd.s1) - v(vnn)))
let sp8gb = vecmax(abs(v(xd.s1) - v(vnn)))
let sp8db = vecmax(abs(v(xd.s1) - v(vnn)))
let sp8sb = 0
echo "stress_pair xd.xmb1 $&sp8gd $&sp8gs $&sp8ds $&sp8gb $&sp8db $&sp8sb"
let sp9gd = 0
let sp9gs = vecmax(abs(v(xd.s2) - v(xd.s1)))
let sp9ds = vecmax(abs(v(xd.s2) - v(xd.s1)))
let sp9gb = vecmax(abs(v(xd.s2) - v(xd.s1)))
let sp9db = vecmax(abs(v(xd.s2) - v(xd.s1)))
let sp9sb = 0
echo "stress_pair xd.xmb2 $&sp9gd $&sp9gs $&sp9ds $&sp9gb $&sp9db $&sp9sb"
let sp10gd = 0
let sp10gs = vecmax(abs(v(xd.s3) - v(xd.s2)))
let sp10ds = vecmax(abs(v(xd.s3) - v(xd.s2)))
let sp10gb = vecmax(abs(v(xd.s3) - v(xd.s2)))
let sp10db = vecmax(abs(v(xd.s3) - v(xd.s2)))
let sp10sb = 0
echo "stress_pair xd.xmb3 $&sp10gd $&sp10gs $&sp10ds $&sp10gb $&sp10db $&sp10sb"
let sp11gd = 0
let sp11gs = vecmax(abs(v(xd.s4) - v(xd.s3)))
let sp11ds = vecmax(abs(v(xd.s4) - v(xd.s3)))
let sp11gb = vecmax(abs(v(xd.s4) - v(xd.s3)))
let sp11db = vecmax(abs(v(xd.s4) - v(xd.s3)))
let sp11sb = 0
echo "stress_pair xd.xmb4 $&sp11gd $&sp11gs $&sp11ds $&sp11gb $&sp11db $&sp11sb"
let sp12gd = 0
let sp12gs = vecmax(abs(v(xd.s5) - v(xd.s4)))
let sp12ds = vecmax(abs(v(xd.s5) - v(xd.s4)))
let sp12gb = vecmax(abs(v(xd.s5) - v(xd.s4)))
let sp12db = vecmax(abs(v(xd.s5) - v(xd.s4)))
let sp12sb = 0
echo "stress_pair xd.xmb5 $&sp12gd $&sp12gs $&sp12ds $&sp12gb $&sp12db $&sp12sb"
let sp13gd = 0
let sp13gs = vecmax(abs(v(xd.s6) - v(xd.s5)))
let sp13ds = vecmax(abs(v(xd.s6) - v(xd.s5)))
let sp13gb = vecmax(abs(v(xd.s6) - v(xd.s5)))
let sp13db = vecmax(abs(v(xd.s6) - v(xd.s5)))
let sp13sb = 0
echo "stress_pair xd.xmb6 $&sp13gd $&sp13gs $&sp13ds $&sp13gb $&sp13db $&sp13sb"
let sp14gd = 0
let sp14gs = vecmax(abs(v(xd.s7) - v(xd.s6)))
let sp14ds = vecmax(abs(v(xd.s7) - v(xd.s6)))
let sp14gb = vecmax(abs(v(xd.s7) - v(xd.s6)))
let sp14db = vecmax(abs(v(xd.s7) - v(xd.s6)))
let sp14sb = 0
echo "stress_pair xd.xmb7 $&sp14gd $&sp14gs $&sp14ds $&sp14gb $&sp14db $&sp14sb"
let sp15gd = 0
let sp15gs = vecmax(abs(v(xd.s8) - v(xd.s7)))
let sp15ds = vecmax(abs(v(xd.s8) - v(xd.s7)))
let sp15gb = vecmax(abs(v(xd.s8) - v(xd.s7)))
let sp15db = vecmax(abs(v(xd.s8) - v(xd.s7)))
let sp15sb = 0
echo "stress_pair xd.xmb8 $&sp15gd $&sp15gs $&sp15ds $&sp15gb $&sp15db $&sp15sb"
let sp16gd = 0
let sp16gs = vecmax(abs(v(xd.vcas) - v(xd.s8)))
let sp16ds = vecmax(abs(v(xd.vcas) - v(xd.s8)))
let sp16gb = vecmax(abs(v(xd.vcas) - v(xd.s8)))
let sp16db = vecmax(abs(v(xd.vcas) - v(xd.s8)))
let sp16sb = 0
echo "stress_pair xd.xmb9 $&sp16gd $&sp16gs $&sp16ds $&sp16gb $&sp16db $&sp16sb"
let sp17gd = 0
let sp17gs = vecmax(abs(v(xd.s10) - v(xd.vcas)))
let sp17ds = vecmax(abs(v(xd.s10) - v(xd.vcas)))
let sp17gb = vecmax(abs(v(xd.s10) - v(xd.vcas)))
let sp17db = vecmax(abs(v(xd.s10) - v(xd.vcas)))
let sp17sb = 0
echo "stress_pair xd.xmb10 $&sp17gd $&sp17gs $&sp17ds $&sp17gb $&sp17db $&sp17sb"
let sp18gd = 0
let sp18gs = vecmax(abs(v(xd.s11) - v(xd.s10)))
let sp18ds = vecmax(abs(v(xd.s11) - v(xd.s10)))
let sp18gb = vecmax(abs(v(xd.s11) - v(xd.s10)))
let sp18db = vecmax(abs(v(xd.s11) - v(xd.s10)))
let sp18sb = 0
echo "stress_pair xd.xmb11 $&sp18gd $&sp18gs $&sp18ds $&sp18gb $&sp18db $&sp18sb"
let sp19gd = 0
let sp19gs = vecmax(abs(v(vdd) - v(xd.s11)))
let sp19ds = vecmax(abs(v(vdd) - v(xd.s11)))
let sp19gb = vecmax(abs(v(vdd) - v(xd.s11)))
let sp19db = vecmax(abs(v(vdd) - v(xd.s11)))
let sp19sb = 0
echo "stress_pair xd.xmb12 $&sp19gd $&sp19gs $&sp19ds $&sp19gb $&sp19db $&sp19sb"
let sp20gd = vecmax(abs(v(in) - v(xd.x1)))
let sp20gs = vecmax(abs(v(in) - v(vdd)))
let sp20ds = vecmax(abs(v(xd.x1) - v(vdd)))
let sp20gb = vecmax(abs(v(in) - v(vdd)))
let sp20db = vecmax(abs(v(xd.x1) - v(vdd)))
let sp20sb = 0
echo "stress_pair xd.xmpx $&sp20gd $&sp20gs $&sp20ds $&sp20gb $&sp20db $&sp20sb"
let sp21gd = vecmax(abs(v(vss) - v(xd.x2)))
let sp21gs = vecmax(abs(v(vss) - v(xd.x1)))
let sp21ds = vecmax(abs(v(xd.x2) - v(xd.x1)))
let sp21gb = vecmax(abs(v(vss) - v(xd.x1)))
let sp21db = vecmax(abs(v(xd.x2) - v(xd.x1)))
let sp21sb = 0
echo "stress_pair xd.xmpcx $&sp21gd $&sp21gs $&sp21ds $&sp21gb $&sp21db $&sp21sb"
let sp22gd = vecmax(abs(v(xd.vcas) - v(xd.x2)))
let sp22gs = vecmax(abs(v(xd.vcas) - v(xd.x)))
let sp22ds = vecmax(abs(v(xd.x2) - v(xd.x)))
let sp22gb = vecmax(abs(v(xd.vcas) - v(xd.x)))
let sp22db = vecmax(abs(v(xd.x2) - v(xd.x)))
let sp22sb = 0
echo "stress_pair xd.xmncx $&sp22gd $&sp22gs $&sp22ds $&sp22gb $&sp22db $&sp22sb"
let sp23gd = vecmax(abs(v(xd.y) - v(xd.x)))
let sp23gs = vecmax(abs(v(xd.y) - v(vnn)))
let sp23ds = vecmax(abs(v(xd.x) - v(vnn)))
let sp23gb = vecmax(abs(v(xd.y) - v(vnn)))
let sp23db = vecmax(abs(v(xd.x) - v(vnn)))
let sp23sb = 0
echo "stress_pair xd.xmnlx $&sp23gd $&sp23gs $&sp23ds $&sp23gb $&sp23db $&sp23sb"
let sp24gd = vecmax(abs(v(xd.inb) - v(xd.y1)))
let sp24gs = vecmax(abs(v(xd.inb) - v(vdd)))
let sp24ds = vecmax(abs(v(xd.y1) - v(vdd)))
let sp24gb = vecmax(abs(v(xd.inb) - v(vdd)))
let sp24db = vecmax(abs(v(xd.y1) - v(vdd)))
let sp24sb = 0
echo "stress_pair xd.xmpy $&sp24gd $&sp24gs $&sp24ds $&sp24gb $&sp24db $&sp24sb"
let sp25gd = vecmax(abs(v(vss) - v(xd.y2)))
let sp25gs = vecmax(abs(v(vss) - v(xd.y1)))
let sp25ds = vecmax(abs(v(xd.y2) - v(xd.y1)))
let sp25gb = vecmax(abs(v(vss) - v(xd.y1)))
let sp25db = vecmax(abs(v(xd.y2) - v(xd.y1)))
let sp25sb = 0
echo "stress_pair xd.xmpcy $&sp25gd $&sp25gs $&sp25ds $&sp25gb $&sp25db $&sp25sb"
let sp26gd = vecmax(abs(v(xd.vcas) - v(xd.y2)))
let sp26gs = vecmax(abs(v(xd.vcas) - v(xd.y)))
let sp26ds = vecmax(abs(v(xd.y2) - v(xd.y)))
let sp26gb = vecmax(abs(v(xd.vcas) - v(xd.y)))
let sp26db = vecmax(abs(v(xd.y2) - v(xd.y)))
let sp26sb = 0
echo "stress_pair xd.xmncy $&sp26gd $&sp26gs $&sp26ds $&sp26gb $&sp26db $&sp26sb"
let sp27gd = vecmax(abs(v(xd.x) - v(xd.y)))
let sp27gs = vecmax(abs(v(xd.x) - v(vnn)))
let sp27ds = vecmax(abs(v(xd.y) - v(vnn)))
let sp27gb = vecmax(abs(v(xd.x) - v(vnn)))
let sp27db = vecmax(abs(v(xd.y) - v(vnn)))
let sp27sb = 0
echo "stress_pair xd.xmnly $&sp27gd $&sp27gs $&sp27ds $&sp27gb $&sp27db $&sp27sb"
let sp28gd = vecmax(abs(v(xd.vcas) - v(vdd)))
let sp28gs = vecmax(abs(v(xd.vcas) - v(xd.vhl)))
let sp28ds = vecmax(abs(v(vdd) - v(xd.vhl)))
let sp28gb = vecmax(abs(v(xd.vcas) - v(xd.vhl)))
let sp28db = vecmax(abs(v(vdd) - v(xd.vhl)))
let sp28sb = 0
echo "stress_pair xd.xmnf $&sp28gd $&sp28gs $&sp28ds $&sp28gb $&sp28db $&sp28sb"
let sp29gd = vecmax(abs(v(xd.y) - v(xd.n1g)))
let sp29gs = vecmax(abs(v(xd.y) - v(xd.vhl)))
let sp29ds = vecmax(abs(v(xd.n1g) - v(xd.vhl)))
let sp29gb = vecmax(abs(v(xd.y) - v(xd.vhl)))
let sp29db = vecmax(abs(v(xd.n1g) - v(xd.vhl)))
let sp29sb = 0
echo "stress_pair xd.xmpd $&sp29gd $&sp29gs $&sp29ds $&sp29gb $&sp29db $&sp29sb"
let sp30gd = vecmax(abs(v(xd.y) - v(xd.n1g)))
let sp30gs = vecmax(abs(v(xd.y) - v(vnn)))
let sp30ds = vecmax(abs(v(xd.n1g) - v(vnn)))
let sp30gb = vecmax(abs(v(xd.y) - v(vnn)))
let sp30db = vecmax(abs(v(xd.n1g) - v(vnn)))
let sp30sb = 0
echo "stress_pair xd.xmnd $&sp30gd $&sp30gs $&sp30ds $&sp30gb $&sp30db $&sp30sb"
let sp31gd = vecmax(abs(v(xd.p1g) - v(xd.mp)))
let sp31gs = vecmax(abs(v(xd.p1g) - v(vgon)))
let sp31ds = vecmax(abs(v(xd.mp) - v(vgon)))
let sp31gb = vecmax(abs(v(xd.p1g) - v(vgon)))
let sp31db = vecmax(abs(v(xd.mp) - v(vgon)))
let sp31sb = 0
echo "stress_pair xd.xmp1 $&sp31gd $&sp31gs $&sp31ds $&sp31gb $&sp31db $&sp31sb"
let sp32gd = vecmax(abs(v(vss) - v(gline)))
let sp32gs = vecmax(abs(v(vss) - v(xd.mp)))
let sp32ds = vecmax(abs(v(gline) - v(xd.mp)))
let sp32gb = vecmax(abs(v(vss) - v(xd.mp)))
let sp32db = vecmax(abs(v(gline) - v(xd.mp)))
let sp32sb = 0
echo "stress_pair xd.xmp2 $&sp32gd $&sp32gs $&sp32ds $&sp32gb $&sp32db $&sp32sb"
let sp33gd = vecmax(abs(v(xd.vcas) - v(gline)))
let sp33gs = vecmax(abs(v(xd.vcas) - v(xd.mn)))
let sp33ds = vecmax(abs(v(gline) - v(xd.mn)))
let sp33gb = vecmax(abs(v(xd.vcas) - v(xd.mn)))
let sp33db = vecmax(abs(v(gline) - v(xd.mn)))
let sp33sb = 0
echo "stress_pair xd.xmn2 $&sp33gd $&sp33gs $&sp33ds $&sp33gb $&sp33db $&sp33sb"
let sp34gd = vecmax(abs(v(xd.n1g) - v(xd.mn)))
let sp34gs = vecmax(abs(v(xd.n1g) - v(vnn)))
let sp34ds = vecmax(abs(v(xd.mn) - v(vnn)))
let sp34gb = vecmax(abs(v(xd.n1g) - v(vnn)))
let sp34db = vecmax(abs(v(xd.mn) - v(vnn)))
let sp34sb = 0
echo "stress_pair xd.xmn1 $&sp34gd $&sp34gs $&sp34ds $&sp34gb $&sp34db $&sp34sb"
let worst = 0
let t = larger(larger(larger(larger(larger(sp0gd, sp0gs), sp0ds), sp0gb), sp0db), sp0sb)
if t > worst
  let worst = t
  set wdev = xd.xmpi
end
let t = larger(larger(larger(larger(larger(sp1gd, sp1gs), sp1ds), sp1gb), sp1db), sp1sb)
if t > worst
  let worst = t
  set wdev = xd.xmni
end
let t = larger(larger(larger(larger(larger(sp2gd, sp2gs), sp2ds), sp2gb), sp2db), sp2sb)
if t > worst
  let worst = t
  set wdev = xd.xmps
end
let t = larger(larger(larger(larger(larger(sp3gd, sp3gs), sp3ds), sp3gb), sp3db), sp3sb)
if t > worst
  let worst = t
  set wdev = xd.xmns
end
let t = larger(larger(larger(larger(larger(sp4gd, sp4gs), sp4ds), sp4gb), sp4db), sp4sb)
if t > worst
  let worst = t
  set wdev = xd.xmpa
end
let t = larger(larger(larger(larger(larger(sp5gd, sp5gs), sp5ds), sp5gb), sp5db), sp5sb)
if t > worst
  let worst = t
  set wdev = xd.xmpb
end
let t = larger(larger(larger(larger(larger(sp6gd, sp6gs), sp6ds), sp6gb), sp6db), sp6sb)
if t > worst
  let worst = t
  set wdev = xd.xmna
end
let t = larger(larger(larger(larger(larger(sp7gd, sp7gs), sp7ds), sp7gb), sp7db), sp7sb)
if t > worst
  let worst = t
  set wdev = xd.xmnb
end
let t = larger(larger(larger(larger(larger(sp8gd, sp8gs), sp8ds), sp8gb), sp8db), sp8sb)
if t > worst
  let worst = t
  set wdev = xd.xmb1
end
let t = larger(larger(larger(larger(larger(sp9gd, sp9gs), sp9ds), sp9gb), sp9db), sp9sb)
if t > worst
  let worst = t
  set wdev = xd.xmb2
end
let t = larger(larger(larger(larger(larger(sp10gd, sp10gs), sp10ds), sp10gb), sp10db), sp10sb)
if t > worst
  let worst = t
  set wdev = xd.xmb3
end
let t = larger(larger(larger(larger(larger(sp11gd, sp11gs), sp11ds), sp11gb), sp11db), sp11sb)
if t > worst
  let worst = t
  set wdev = xd.xmb4
end
let t = larger(larger(larger(larger(larger(sp12gd, sp12gs), sp12ds), sp12gb), sp12db), sp12sb)
if t > worst
  let worst = t
  set wdev = xd.xmb5
end
let t = larger(larger(larger(larger(larger(sp13gd, sp13gs), sp13ds), sp13gb), sp13db), sp13sb)
if t > worst
  let worst = t
  set wdev = xd.xmb6
end
let t = larger(larger(larger(larger(larger(sp14gd, sp14gs), sp14ds), sp14gb), sp14db), sp14sb)
if t > worst
  let worst = t
  set wdev = xd.xmb7
end
let t = larger(larger(larger(larger(larger(sp15gd, sp15gs), sp15ds), sp15gb), sp15db), sp15sb)
if t > worst
  let worst = t
  set wdev = xd.xmb8
end
let t = larger(larger(larger(larger(larger(sp16gd, sp16gs), sp16ds), sp16gb), sp16db), sp16sb)
if t > worst
  let worst = t
  set wdev = xd.xmb9
end
let t = larger(larger(larger(larger(larger(sp17gd, sp17gs), sp17ds), sp17gb), sp17db), sp17sb)
if t > worst
  let worst = t
  set wdev = xd.xmb10
end
let t = larger(larger(larger(larger(larger(sp18gd, sp18gs), sp18ds), sp18gb), sp18db), sp18sb)
if t > worst
  let worst = t
  set wdev = xd.xmb11
end
let t = larger(larger(larger(larger(larger(sp19gd, sp19gs), sp19ds), sp19gb), sp19db), sp19sb)
if t > worst
  let worst = t
  set wdev = xd.xmb12
end
let t = larger(larger(larger(larger(larger(sp20gd, sp20gs), sp20ds), sp20gb), sp20db), sp20sb)
if t > worst
  let worst = t
  set wdev = xd.xmpx
end
let t = larger(larger(larger(larger(larger(sp21gd, sp21gs), sp21ds), sp21gb), sp21db), sp21sb)
if t > worst
  let worst = t
  set wdev = xd.xmpcx
end
let t = larger(larger(larger(larger(larger(sp22gd, sp22gs), sp22ds), sp22gb), sp22db), sp22sb)
if t > worst
  let worst = t
  set wdev = xd.xmncx
end
let t = larger(larger(larger(larger(larger(sp23gd, sp23gs), sp23ds), sp23gb), sp23db), sp23sb)
if t > worst
  let worst = t
  set wdev = xd.xmnlx
end
let t = larger(larger(larger(larger(larger(sp24gd, sp24gs), sp24ds), sp24gb), sp24db), sp24sb)
if t > worst
  let worst = t
  set wdev = xd.xmpy
end
let t = larger(larger(larger(larger(larger(sp25gd, sp25gs), sp25ds), sp25gb), sp25db), sp25sb)
if t > worst
  let worst = t
  set wdev = xd.xmpcy
end
let t = larger(larger(larger(larger(larger(sp26gd, sp26gs), sp26ds), sp26gb), sp26db), sp26sb)
if t > worst
  let worst = t
  set wdev = xd.xmncy
end
let t = larger(larger(larger(larger(larger(sp27gd, sp27gs), sp27ds), sp27gb), sp27db), sp27sb)
if t > worst
  let worst = t
  set wdev = xd.xmnly
end
let t = larger(larger(larger(larger(larger(sp28gd, sp28gs), sp28ds), sp28gb), sp28db), sp28sb)
if t > worst
  let worst = t
  set wdev = xd.xmnf
end
let t = larger(larger(larger(larger(larger(sp29gd, sp29gs), sp29ds), sp29gb), sp29db), sp29sb)
if t > worst
  let worst = t
  set wdev = xd.xmpd
end
let t = larger(larger(larger(larger(larger(sp30gd, sp30gs), sp30ds), sp30gb), sp30db), sp30sb)
if t > worst
  let worst = t
  set wdev = xd.xmnd
end
let t = larger(larger(larger(larger(larger(sp31gd, sp31gs), sp31ds), sp31gb), sp31db), sp31sb)
if t > worst
  let worst = t
  set wdev = xd.xmp1
end
let t = larger(larger(larger(larger(larger(sp32gd, sp32gs), sp32ds), sp32gb), sp32db), sp32sb)
if t > worst
  let worst = t
  set wdev = xd.xmp2
end
let t = larger(larger(larger(larger(larger(sp33gd, sp33gs), sp33ds), sp33gb), sp33db), sp33sb)
if t > worst
  let worst = t
  set wdev = xd.xmn2
end
let t = larger(larger(larger(larger(larger(sp34gd, sp34gs), sp34ds), sp34gb), sp34db), sp34sb)
if t > worst
  let worst = t
  set wdev = xd.xmn1
end
let vstress_v = worst
echo "rout_up_ohm = $&rout_up_ohm"
echo "rout_down_ohm = $&rout_down_ohm"
echo "fall_ns = $&fall_ns"
echo "vstress_v = $&vstress_v"
echo "gdrv: rise to 90% $&rise_ns ns after in (N1 off at $&n1off_ns ns, P1 on at $&p1on_ns ns); largest pair on $wdev"
echo "gdrv: g high $&vhi0 V, g low $&vlo0 V"
echo "gdrv: charge into vnn over the fall $&qnn C, over the rise $&qrise C"
.endc
.end
