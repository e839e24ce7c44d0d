* vgon: rfsw_vgon from a supply ramp, then one driver's turn-on; bench sources for ib (50 nA) and vnn (-0.55 V)
.include spice/ind_q.spice
.include spice/rfsw_core.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_gdrv.spice
.include spice/rfsw_vgon.spice

.param tr=1u ton={tr + 12u}

* the clamp alone on vdd; the driver, its buffer and ib on their own copies of the ramp
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Vdrv vdrv 0 PWL(0 0 {tr} {vdd})
Vss vss 0 0
Vnn vnn 0 -0.55
* ib as the reference's PMOS mirror gives it, from the supply
Iref vdrv ib 50n

Xc vdd vss vgon ok ib rfsw_vgon

* one driver into rfsw_rf's TX gate line (gt), turned on at ton through a kit buffer
Vins ins 0 PWL(0 0 {ton} 0 {ton + 0.1n} {vdd})
Xbuf in ins vdrv vss sg13g2_buf_4
Xd in gline vgon vdrv vss vnn rfsw_gdrv
Xrf ant tx rx gline vss vnn vss vdrv vss rfsw_rf
Rant ant 0 50
Rtx tx 0 50
Rrx rx 0 50

* every net of the clamp's devices (tb/stress.py's save_lines); the largest pair over
* both runs is read from the log by python3 tb/stress.py
.save v(ib) v(ok) v(vdd) v(vgon) v(vss) v(xc.a)
.save v(xc.ab) v(xc.h) v(xc.k) v(xc.kb) v(xc.n1) v(xc.n1s)
.save v(xc.n2) v(xc.n2s) v(xc.n2t) v(xc.pb) v(xc.pf) v(xc.pg)
.save v(xc.pm) v(xc.pt) v(xc.r1) v(xc.r2) v(xc.t1) v(xc.t2)
.save v(xc.u) v(xc.w) v(xc.wb) v(xc.z) v(xc.zf)
.save v(gline) vdd#branch
.control
let trk = 1u
let ramp_us = 1e6 * trk
let tstop = trk + 20u
let tonk = trk + 12u
let ta = tonk - 2u
let tb = tonk + 8u
tran 10n $&tstop uic
  meas tran vmax max v(vgon)
  meas tran vmaxon max v(vgon) from=$&tonk to=$&tb
  meas tran vset avg v(vgon) from=$&ta to=$&tonk
  meas tran vdip min v(vgon) from=$&tonk to=$&tb
  meas tran iclamp avg vdd#branch from=$&ta to=$&tonk
  meas tran tok when v(ok)=0.6 rise=last
  meas tran okend find v(ok) at=$&tonk
  let tok_us = 1e6 * tok
  let iclamp_na = -1e9 * iclamp
  echo "vgon: ramp $&ramp_us us: largest $&vmax V, settled $&vset V, static $&iclamp_na nA from vdd"
  let sp0gd = 0
  let sp0gs = vecmax(abs(v(ib) - v(vss)))
  let sp0ds = vecmax(abs(v(ib) - v(vss)))
  let sp0gb = vecmax(abs(v(ib) - v(vss)))
  let sp0db = vecmax(abs(v(ib) - v(vss)))
  let sp0sb = 0
  echo "stress_pair xc.xmib $&sp0gd $&sp0gs $&sp0ds $&sp0gb $&sp0db $&sp0sb"
  let sp1gd = vecmax(abs(v(ib) - v(xc.pb)))
  let sp1gs = vecmax(abs(v(ib) - v(vss)))
  let sp1ds = vecmax(abs(v(xc.pb) - v(vss)))
  let sp1gb = vecmax(abs(v(ib) - v(vss)))
  let sp1db = vecmax(abs(v(xc.pb) - v(vss)))
  let sp1sb = 0
  echo "stress_pair xc.xmb0 $&sp1gd $&sp1gs $&sp1ds $&sp1gb $&sp1db $&sp1sb"
  let sp2gd = 0
  let sp2gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2ds = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2db = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2sb = 0
  echo "stress_pair xc.xmb1 $&sp2gd $&sp2gs $&sp2ds $&sp2gb $&sp2db $&sp2sb"
  let sp3gd = 0
  let sp3gs = vecmax(abs(v(vgon) - v(xc.t2)))
  let sp3ds = vecmax(abs(v(vgon) - v(xc.t2)))
  let sp3gb = vecmax(abs(v(vgon) - v(vss)))
  let sp3db = vecmax(abs(v(vgon) - v(vss)))
  let sp3sb = vecmax(abs(v(xc.t2) - v(vss)))
  echo "stress_pair xc.xms3 $&sp3gd $&sp3gs $&sp3ds $&sp3gb $&sp3db $&sp3sb"
  let sp4gd = 0
  let sp4gs = vecmax(abs(v(xc.t2) - v(xc.t1)))
  let sp4ds = vecmax(abs(v(xc.t2) - v(xc.t1)))
  let sp4gb = vecmax(abs(v(xc.t2) - v(vss)))
  let sp4db = vecmax(abs(v(xc.t2) - v(vss)))
  let sp4sb = vecmax(abs(v(xc.t1) - v(vss)))
  echo "stress_pair xc.xms2 $&sp4gd $&sp4gs $&sp4ds $&sp4gb $&sp4db $&sp4sb"
  let sp5gd = 0
  let sp5gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5ds = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5db = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5sb = 0
  echo "stress_pair xc.xms1 $&sp5gd $&sp5gs $&sp5ds $&sp5gb $&sp5db $&sp5sb"
  let sp6gd = vecmax(abs(v(xc.pb) - v(xc.z)))
  let sp6gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp6ds = vecmax(abs(v(xc.z) - v(vdd)))
  let sp6gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp6db = vecmax(abs(v(xc.z) - v(vdd)))
  let sp6sb = 0
  echo "stress_pair xc.xmzp $&sp6gd $&sp6gs $&sp6ds $&sp6gb $&sp6db $&sp6sb"
  let sp7gd = vecmax(abs(v(xc.t1) - v(xc.z)))
  let sp7gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp7ds = vecmax(abs(v(xc.z) - v(vss)))
  let sp7gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp7db = vecmax(abs(v(xc.z) - v(vss)))
  let sp7sb = 0
  echo "stress_pair xc.xmzn $&sp7gd $&sp7gs $&sp7ds $&sp7gb $&sp7db $&sp7sb"
  let sp8gd = vecmax(abs(v(xc.z) - v(xc.pg)))
  let sp8gs = vecmax(abs(v(xc.z) - v(vss)))
  let sp8ds = vecmax(abs(v(xc.pg) - v(vss)))
  let sp8gb = vecmax(abs(v(xc.z) - v(vss)))
  let sp8db = vecmax(abs(v(xc.pg) - v(vss)))
  let sp8sb = 0
  echo "stress_pair xc.xmgn $&sp8gd $&sp8gs $&sp8ds $&sp8gb $&sp8db $&sp8sb"
  let sp9gd = vecmax(abs(v(xc.pb) - v(xc.pg)))
  let sp9gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp9ds = vecmax(abs(v(xc.pg) - v(vdd)))
  let sp9gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp9db = vecmax(abs(v(xc.pg) - v(vdd)))
  let sp9sb = 0
  echo "stress_pair xc.xmgp $&sp9gd $&sp9gs $&sp9ds $&sp9gb $&sp9db $&sp9sb"
  let sp10gd = vecmax(abs(v(xc.pb) - v(xc.pt)))
  let sp10gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp10ds = vecmax(abs(v(xc.pt) - v(vdd)))
  let sp10gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp10db = vecmax(abs(v(xc.pt) - v(vdd)))
  let sp10sb = 0
  echo "stress_pair xc.xmct $&sp10gd $&sp10gs $&sp10ds $&sp10gb $&sp10db $&sp10sb"
  let sp11gd = vecmax(abs(v(xc.pg) - v(vgon)))
  let sp11gs = vecmax(abs(v(xc.pg) - v(xc.pt)))
  let sp11ds = vecmax(abs(v(vgon) - v(xc.pt)))
  let sp11gb = vecmax(abs(v(xc.pg) - v(xc.pt)))
  let sp11db = vecmax(abs(v(vgon) - v(xc.pt)))
  let sp11sb = 0
  echo "stress_pair xc.xmpt $&sp11gd $&sp11gs $&sp11ds $&sp11gb $&sp11db $&sp11sb"
  let sp12gd = vecmax(abs(v(xc.pb) - v(xc.zf)))
  let sp12gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp12ds = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp12gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp12db = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp12sb = 0
  echo "stress_pair xc.xmfp $&sp12gd $&sp12gs $&sp12ds $&sp12gb $&sp12db $&sp12sb"
  let sp13gd = vecmax(abs(v(xc.t1) - v(xc.zf)))
  let sp13gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp13ds = vecmax(abs(v(xc.zf) - v(vss)))
  let sp13gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp13db = vecmax(abs(v(xc.zf) - v(vss)))
  let sp13sb = 0
  echo "stress_pair xc.xmfn $&sp13gd $&sp13gs $&sp13ds $&sp13gb $&sp13db $&sp13sb"
  let sp14gd = vecmax(abs(v(xc.zf) - v(xc.pf)))
  let sp14gs = vecmax(abs(v(xc.zf) - v(vss)))
  let sp14ds = vecmax(abs(v(xc.pf) - v(vss)))
  let sp14gb = vecmax(abs(v(xc.zf) - v(vss)))
  let sp14db = vecmax(abs(v(xc.pf) - v(vss)))
  let sp14sb = 0
  echo "stress_pair xc.xmgfn $&sp14gd $&sp14gs $&sp14ds $&sp14gb $&sp14db $&sp14sb"
  let sp15gd = vecmax(abs(v(xc.pb) - v(xc.pf)))
  let sp15gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp15ds = vecmax(abs(v(xc.pf) - v(vdd)))
  let sp15gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp15db = vecmax(abs(v(xc.pf) - v(vdd)))
  let sp15sb = 0
  echo "stress_pair xc.xmgfp $&sp15gd $&sp15gs $&sp15ds $&sp15gb $&sp15db $&sp15sb"
  let sp16gd = vecmax(abs(v(xc.pb) - v(xc.pm)))
  let sp16gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp16ds = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp16gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp16db = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp16sb = 0
  echo "stress_pair xc.xmcs $&sp16gd $&sp16gs $&sp16ds $&sp16gb $&sp16db $&sp16sb"
  let sp17gd = vecmax(abs(v(xc.pf) - v(vgon)))
  let sp17gs = vecmax(abs(v(xc.pf) - v(xc.pm)))
  let sp17ds = vecmax(abs(v(vgon) - v(xc.pm)))
  let sp17gb = vecmax(abs(v(xc.pf) - v(xc.pm)))
  let sp17db = vecmax(abs(v(vgon) - v(xc.pm)))
  let sp17sb = 0
  echo "stress_pair xc.xmp $&sp17gd $&sp17gs $&sp17ds $&sp17gb $&sp17db $&sp17sb"
  let sp18gd = vecmax(abs(v(xc.pb) - v(xc.u)))
  let sp18gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp18ds = vecmax(abs(v(xc.u) - v(vdd)))
  let sp18gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp18db = vecmax(abs(v(xc.u) - v(vdd)))
  let sp18sb = 0
  echo "stress_pair xc.xmup $&sp18gd $&sp18gs $&sp18ds $&sp18gb $&sp18db $&sp18sb"
  let sp19gd = vecmax(abs(v(xc.t1) - v(xc.u)))
  let sp19gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp19ds = vecmax(abs(v(xc.u) - v(vss)))
  let sp19gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp19db = vecmax(abs(v(xc.u) - v(vss)))
  let sp19sb = 0
  echo "stress_pair xc.xmun $&sp19gd $&sp19gs $&sp19ds $&sp19gb $&sp19db $&sp19sb"
  let sp20gd = vecmax(abs(v(xc.u) - v(xc.h)))
  let sp20gs = vecmax(abs(v(xc.u) - v(vgon)))
  let sp20ds = vecmax(abs(v(xc.h) - v(vgon)))
  let sp20gb = vecmax(abs(v(xc.u) - v(vgon)))
  let sp20db = vecmax(abs(v(xc.h) - v(vgon)))
  let sp20sb = 0
  echo "stress_pair xc.xmh $&sp20gd $&sp20gs $&sp20ds $&sp20gb $&sp20db $&sp20sb"
  let sp21gd = vecmax(abs(v(ib) - v(xc.h)))
  let sp21gs = vecmax(abs(v(ib) - v(vss)))
  let sp21ds = vecmax(abs(v(xc.h) - v(vss)))
  let sp21gb = vecmax(abs(v(ib) - v(vss)))
  let sp21db = vecmax(abs(v(xc.h) - v(vss)))
  let sp21sb = 0
  echo "stress_pair xc.xmhl $&sp21gd $&sp21gs $&sp21ds $&sp21gb $&sp21db $&sp21sb"
  let sp22gd = vecmax(abs(v(xc.pm) - v(xc.k)))
  let sp22gs = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp22ds = vecmax(abs(v(xc.k) - v(vdd)))
  let sp22gb = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp22db = vecmax(abs(v(xc.k) - v(vdd)))
  let sp22sb = 0
  echo "stress_pair xc.xmk $&sp22gd $&sp22gs $&sp22ds $&sp22gb $&sp22db $&sp22sb"
  let sp23gd = vecmax(abs(v(ib) - v(xc.k)))
  let sp23gs = vecmax(abs(v(ib) - v(vss)))
  let sp23ds = vecmax(abs(v(xc.k) - v(vss)))
  let sp23gb = vecmax(abs(v(ib) - v(vss)))
  let sp23db = vecmax(abs(v(xc.k) - v(vss)))
  let sp23sb = 0
  echo "stress_pair xc.xmkn $&sp23gd $&sp23gs $&sp23ds $&sp23gb $&sp23db $&sp23sb"
  let sp24gd = 0
  let sp24gs = vecmax(abs(v(vdd) - v(xc.r2)))
  let sp24ds = vecmax(abs(v(vdd) - v(xc.r2)))
  let sp24gb = vecmax(abs(v(vdd) - v(vss)))
  let sp24db = vecmax(abs(v(vdd) - v(vss)))
  let sp24sb = vecmax(abs(v(xc.r2) - v(vss)))
  echo "stress_pair xc.xmr3 $&sp24gd $&sp24gs $&sp24ds $&sp24gb $&sp24db $&sp24sb"
  let sp25gd = 0
  let sp25gs = vecmax(abs(v(xc.r2) - v(xc.r1)))
  let sp25ds = vecmax(abs(v(xc.r2) - v(xc.r1)))
  let sp25gb = vecmax(abs(v(xc.r2) - v(vss)))
  let sp25db = vecmax(abs(v(xc.r2) - v(vss)))
  let sp25sb = vecmax(abs(v(xc.r1) - v(vss)))
  echo "stress_pair xc.xmr2 $&sp25gd $&sp25gs $&sp25ds $&sp25gb $&sp25db $&sp25sb"
  let sp26gd = 0
  let sp26gs = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26ds = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26gb = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26db = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26sb = 0
  echo "stress_pair xc.xmr1 $&sp26gd $&sp26gs $&sp26ds $&sp26gb $&sp26db $&sp26sb"
  let sp27gd = vecmax(abs(v(xc.pb) - v(xc.w)))
  let sp27gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp27ds = vecmax(abs(v(xc.w) - v(vdd)))
  let sp27gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp27db = vecmax(abs(v(xc.w) - v(vdd)))
  let sp27sb = 0
  echo "stress_pair xc.xmwp $&sp27gd $&sp27gs $&sp27ds $&sp27gb $&sp27db $&sp27sb"
  let sp28gd = vecmax(abs(v(xc.r1) - v(xc.w)))
  let sp28gs = vecmax(abs(v(xc.r1) - v(vss)))
  let sp28ds = vecmax(abs(v(xc.w) - v(vss)))
  let sp28gb = vecmax(abs(v(xc.r1) - v(vss)))
  let sp28db = vecmax(abs(v(xc.w) - v(vss)))
  let sp28sb = 0
  echo "stress_pair xc.xmwn $&sp28gd $&sp28gs $&sp28ds $&sp28gb $&sp28db $&sp28sb"
  let sp29gd = vecmax(abs(v(vgon) - v(xc.a)))
  let sp29gs = vecmax(abs(v(vgon) - v(vss)))
  let sp29ds = vecmax(abs(v(xc.a) - v(vss)))
  let sp29gb = vecmax(abs(v(vgon) - v(vss)))
  let sp29db = vecmax(abs(v(xc.a) - v(vss)))
  let sp29sb = 0
  echo "stress_pair xc.xman $&sp29gd $&sp29gs $&sp29ds $&sp29gb $&sp29db $&sp29sb"
  let sp30gd = vecmax(abs(v(xc.pb) - v(xc.a)))
  let sp30gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp30ds = vecmax(abs(v(xc.a) - v(vdd)))
  let sp30gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp30db = vecmax(abs(v(xc.a) - v(vdd)))
  let sp30sb = 0
  echo "stress_pair xc.xmap $&sp30gd $&sp30gs $&sp30ds $&sp30gb $&sp30db $&sp30sb"
  let sp31gd = vecmax(abs(v(xc.a) - v(xc.ab)))
  let sp31gs = vecmax(abs(v(xc.a) - v(vdd)))
  let sp31ds = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp31gb = vecmax(abs(v(xc.a) - v(vdd)))
  let sp31db = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp31sb = 0
  echo "stress_pair xc.xmaip $&sp31gd $&sp31gs $&sp31ds $&sp31gb $&sp31db $&sp31sb"
  let sp32gd = vecmax(abs(v(xc.a) - v(xc.ab)))
  let sp32gs = vecmax(abs(v(xc.a) - v(vss)))
  let sp32ds = vecmax(abs(v(xc.ab) - v(vss)))
  let sp32gb = vecmax(abs(v(xc.a) - v(vss)))
  let sp32db = vecmax(abs(v(xc.ab) - v(vss)))
  let sp32sb = 0
  echo "stress_pair xc.xmain $&sp32gd $&sp32gs $&sp32ds $&sp32gb $&sp32db $&sp32sb"
  let sp33gd = vecmax(abs(v(xc.k) - v(xc.kb)))
  let sp33gs = vecmax(abs(v(xc.k) - v(vdd)))
  let sp33ds = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp33gb = vecmax(abs(v(xc.k) - v(vdd)))
  let sp33db = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp33sb = 0
  echo "stress_pair xc.xmi1p $&sp33gd $&sp33gs $&sp33ds $&sp33gb $&sp33db $&sp33sb"
  let sp34gd = vecmax(abs(v(xc.k) - v(xc.kb)))
  let sp34gs = vecmax(abs(v(xc.k) - v(vss)))
  let sp34ds = vecmax(abs(v(xc.kb) - v(vss)))
  let sp34gb = vecmax(abs(v(xc.k) - v(vss)))
  let sp34db = vecmax(abs(v(xc.kb) - v(vss)))
  let sp34sb = 0
  echo "stress_pair xc.xmi1n $&sp34gd $&sp34gs $&sp34ds $&sp34gb $&sp34db $&sp34sb"
  let sp35gd = vecmax(abs(v(xc.w) - v(xc.wb)))
  let sp35gs = vecmax(abs(v(xc.w) - v(vdd)))
  let sp35ds = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp35gb = vecmax(abs(v(xc.w) - v(vdd)))
  let sp35db = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp35sb = 0
  echo "stress_pair xc.xmi2p $&sp35gd $&sp35gs $&sp35ds $&sp35gb $&sp35db $&sp35sb"
  let sp36gd = vecmax(abs(v(xc.w) - v(xc.wb)))
  let sp36gs = vecmax(abs(v(xc.w) - v(vss)))
  let sp36ds = vecmax(abs(v(xc.wb) - v(vss)))
  let sp36gb = vecmax(abs(v(xc.w) - v(vss)))
  let sp36db = vecmax(abs(v(xc.wb) - v(vss)))
  let sp36sb = 0
  echo "stress_pair xc.xmi2n $&sp36gd $&sp36gs $&sp36ds $&sp36gb $&sp36db $&sp36sb"
  let sp37gd = vecmax(abs(v(xc.zf) - v(xc.n1)))
  let sp37gs = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp37ds = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp37gb = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp37db = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp37sb = 0
  echo "stress_pair xc.xmn1pa $&sp37gd $&sp37gs $&sp37ds $&sp37gb $&sp37db $&sp37sb"
  let sp38gd = vecmax(abs(v(xc.wb) - v(xc.n1)))
  let sp38gs = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp38ds = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp38gb = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp38db = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp38sb = 0
  echo "stress_pair xc.xmn1pb $&sp38gd $&sp38gs $&sp38ds $&sp38gb $&sp38db $&sp38sb"
  let sp39gd = vecmax(abs(v(xc.zf) - v(xc.n1)))
  let sp39gs = vecmax(abs(v(xc.zf) - v(xc.n1s)))
  let sp39ds = vecmax(abs(v(xc.n1) - v(xc.n1s)))
  let sp39gb = vecmax(abs(v(xc.zf) - v(vss)))
  let sp39db = vecmax(abs(v(xc.n1) - v(vss)))
  let sp39sb = vecmax(abs(v(xc.n1s) - v(vss)))
  echo "stress_pair xc.xmn1na $&sp39gd $&sp39gs $&sp39ds $&sp39gb $&sp39db $&sp39sb"
  let sp40gd = vecmax(abs(v(xc.wb) - v(xc.n1s)))
  let sp40gs = vecmax(abs(v(xc.wb) - v(vss)))
  let sp40ds = vecmax(abs(v(xc.n1s) - v(vss)))
  let sp40gb = vecmax(abs(v(xc.wb) - v(vss)))
  let sp40db = vecmax(abs(v(xc.n1s) - v(vss)))
  let sp40sb = 0
  echo "stress_pair xc.xmn1nb $&sp40gd $&sp40gs $&sp40ds $&sp40gb $&sp40db $&sp40sb"
  let sp41gd = vecmax(abs(v(xc.kb) - v(xc.n2)))
  let sp41gs = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp41ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp41gb = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp41db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp41sb = 0
  echo "stress_pair xc.xmn2pa $&sp41gd $&sp41gs $&sp41ds $&sp41gb $&sp41db $&sp41sb"
  let sp42gd = vecmax(abs(v(xc.n1) - v(xc.n2)))
  let sp42gs = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp42ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp42gb = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp42db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp42sb = 0
  echo "stress_pair xc.xmn2pb $&sp42gd $&sp42gs $&sp42ds $&sp42gb $&sp42db $&sp42sb"
  let sp43gd = vecmax(abs(v(xc.ab) - v(xc.n2)))
  let sp43gs = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp43ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp43gb = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp43db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp43sb = 0
  echo "stress_pair xc.xmn2pc $&sp43gd $&sp43gs $&sp43ds $&sp43gb $&sp43db $&sp43sb"
  let sp44gd = vecmax(abs(v(xc.kb) - v(xc.n2)))
  let sp44gs = vecmax(abs(v(xc.kb) - v(xc.n2s)))
  let sp44ds = vecmax(abs(v(xc.n2) - v(xc.n2s)))
  let sp44gb = vecmax(abs(v(xc.kb) - v(vss)))
  let sp44db = vecmax(abs(v(xc.n2) - v(vss)))
  let sp44sb = vecmax(abs(v(xc.n2s) - v(vss)))
  echo "stress_pair xc.xmn2na $&sp44gd $&sp44gs $&sp44ds $&sp44gb $&sp44db $&sp44sb"
  let sp45gd = vecmax(abs(v(xc.n1) - v(xc.n2s)))
  let sp45gs = vecmax(abs(v(xc.n1) - v(xc.n2t)))
  let sp45ds = vecmax(abs(v(xc.n2s) - v(xc.n2t)))
  let sp45gb = vecmax(abs(v(xc.n1) - v(vss)))
  let sp45db = vecmax(abs(v(xc.n2s) - v(vss)))
  let sp45sb = vecmax(abs(v(xc.n2t) - v(vss)))
  echo "stress_pair xc.xmn2nb $&sp45gd $&sp45gs $&sp45ds $&sp45gb $&sp45db $&sp45sb"
  let sp46gd = vecmax(abs(v(xc.ab) - v(xc.n2t)))
  let sp46gs = vecmax(abs(v(xc.ab) - v(vss)))
  let sp46ds = vecmax(abs(v(xc.n2t) - v(vss)))
  let sp46gb = vecmax(abs(v(xc.ab) - v(vss)))
  let sp46db = vecmax(abs(v(xc.n2t) - v(vss)))
  let sp46sb = 0
  echo "stress_pair xc.xmn2nc $&sp46gd $&sp46gs $&sp46ds $&sp46gb $&sp46db $&sp46sb"
  let sp47gd = vecmax(abs(v(xc.n2) - v(ok)))
  let sp47gs = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp47ds = vecmax(abs(v(ok) - v(vdd)))
  let sp47gb = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp47db = vecmax(abs(v(ok) - v(vdd)))
  let sp47sb = 0
  echo "stress_pair xc.xmi3p $&sp47gd $&sp47gs $&sp47ds $&sp47gb $&sp47db $&sp47sb"
  let sp48gd = vecmax(abs(v(xc.n2) - v(ok)))
  let sp48gs = vecmax(abs(v(xc.n2) - v(vss)))
  let sp48ds = vecmax(abs(v(ok) - v(vss)))
  let sp48gb = vecmax(abs(v(xc.n2) - v(vss)))
  let sp48db = vecmax(abs(v(ok) - v(vss)))
  let sp48sb = 0
  echo "stress_pair xc.xmi3n $&sp48gd $&sp48gs $&sp48ds $&sp48gb $&sp48db $&sp48sb"
  echo "vgon: vgon_ok rises last at $&tok_us us (ok $&okend V at the turn-on); after the turn-on: dip to $&vdip V, largest $&vmaxon V"
alterparam tr=10u
reset
let trk = 10u
let ramp_us = 1e6 * trk
let tstop = trk + 20u
let tonk = trk + 12u
let ta = tonk - 2u
let tb = tonk + 8u
tran 10n $&tstop uic
  meas tran vmax max v(vgon)
  meas tran vmaxon max v(vgon) from=$&tonk to=$&tb
  meas tran vset avg v(vgon) from=$&ta to=$&tonk
  meas tran vdip min v(vgon) from=$&tonk to=$&tb
  meas tran iclamp avg vdd#branch from=$&ta to=$&tonk
  meas tran tok when v(ok)=0.6 rise=last
  meas tran okend find v(ok) at=$&tonk
  let tok_us = 1e6 * tok
  let iclamp_na = -1e9 * iclamp
  echo "vgon: ramp $&ramp_us us: largest $&vmax V, settled $&vset V, static $&iclamp_na nA from vdd"
  let sp0gd = 0
  let sp0gs = vecmax(abs(v(ib) - v(vss)))
  let sp0ds = vecmax(abs(v(ib) - v(vss)))
  let sp0gb = vecmax(abs(v(ib) - v(vss)))
  let sp0db = vecmax(abs(v(ib) - v(vss)))
  let sp0sb = 0
  echo "stress_pair xc.xmib $&sp0gd $&sp0gs $&sp0ds $&sp0gb $&sp0db $&sp0sb"
  let sp1gd = vecmax(abs(v(ib) - v(xc.pb)))
  let sp1gs = vecmax(abs(v(ib) - v(vss)))
  let sp1ds = vecmax(abs(v(xc.pb) - v(vss)))
  let sp1gb = vecmax(abs(v(ib) - v(vss)))
  let sp1db = vecmax(abs(v(xc.pb) - v(vss)))
  let sp1sb = 0
  echo "stress_pair xc.xmb0 $&sp1gd $&sp1gs $&sp1ds $&sp1gb $&sp1db $&sp1sb"
  let sp2gd = 0
  let sp2gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2ds = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2db = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp2sb = 0
  echo "stress_pair xc.xmb1 $&sp2gd $&sp2gs $&sp2ds $&sp2gb $&sp2db $&sp2sb"
  let sp3gd = 0
  let sp3gs = vecmax(abs(v(vgon) - v(xc.t2)))
  let sp3ds = vecmax(abs(v(vgon) - v(xc.t2)))
  let sp3gb = vecmax(abs(v(vgon) - v(vss)))
  let sp3db = vecmax(abs(v(vgon) - v(vss)))
  let sp3sb = vecmax(abs(v(xc.t2) - v(vss)))
  echo "stress_pair xc.xms3 $&sp3gd $&sp3gs $&sp3ds $&sp3gb $&sp3db $&sp3sb"
  let sp4gd = 0
  let sp4gs = vecmax(abs(v(xc.t2) - v(xc.t1)))
  let sp4ds = vecmax(abs(v(xc.t2) - v(xc.t1)))
  let sp4gb = vecmax(abs(v(xc.t2) - v(vss)))
  let sp4db = vecmax(abs(v(xc.t2) - v(vss)))
  let sp4sb = vecmax(abs(v(xc.t1) - v(vss)))
  echo "stress_pair xc.xms2 $&sp4gd $&sp4gs $&sp4ds $&sp4gb $&sp4db $&sp4sb"
  let sp5gd = 0
  let sp5gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5ds = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5db = vecmax(abs(v(xc.t1) - v(vss)))
  let sp5sb = 0
  echo "stress_pair xc.xms1 $&sp5gd $&sp5gs $&sp5ds $&sp5gb $&sp5db $&sp5sb"
  let sp6gd = vecmax(abs(v(xc.pb) - v(xc.z)))
  let sp6gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp6ds = vecmax(abs(v(xc.z) - v(vdd)))
  let sp6gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp6db = vecmax(abs(v(xc.z) - v(vdd)))
  let sp6sb = 0
  echo "stress_pair xc.xmzp $&sp6gd $&sp6gs $&sp6ds $&sp6gb $&sp6db $&sp6sb"
  let sp7gd = vecmax(abs(v(xc.t1) - v(xc.z)))
  let sp7gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp7ds = vecmax(abs(v(xc.z) - v(vss)))
  let sp7gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp7db = vecmax(abs(v(xc.z) - v(vss)))
  let sp7sb = 0
  echo "stress_pair xc.xmzn $&sp7gd $&sp7gs $&sp7ds $&sp7gb $&sp7db $&sp7sb"
  let sp8gd = vecmax(abs(v(xc.z) - v(xc.pg)))
  let sp8gs = vecmax(abs(v(xc.z) - v(vss)))
  let sp8ds = vecmax(abs(v(xc.pg) - v(vss)))
  let sp8gb = vecmax(abs(v(xc.z) - v(vss)))
  let sp8db = vecmax(abs(v(xc.pg) - v(vss)))
  let sp8sb = 0
  echo "stress_pair xc.xmgn $&sp8gd $&sp8gs $&sp8ds $&sp8gb $&sp8db $&sp8sb"
  let sp9gd = vecmax(abs(v(xc.pb) - v(xc.pg)))
  let sp9gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp9ds = vecmax(abs(v(xc.pg) - v(vdd)))
  let sp9gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp9db = vecmax(abs(v(xc.pg) - v(vdd)))
  let sp9sb = 0
  echo "stress_pair xc.xmgp $&sp9gd $&sp9gs $&sp9ds $&sp9gb $&sp9db $&sp9sb"
  let sp10gd = vecmax(abs(v(xc.pb) - v(xc.pt)))
  let sp10gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp10ds = vecmax(abs(v(xc.pt) - v(vdd)))
  let sp10gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp10db = vecmax(abs(v(xc.pt) - v(vdd)))
  let sp10sb = 0
  echo "stress_pair xc.xmct $&sp10gd $&sp10gs $&sp10ds $&sp10gb $&sp10db $&sp10sb"
  let sp11gd = vecmax(abs(v(xc.pg) - v(vgon)))
  let sp11gs = vecmax(abs(v(xc.pg) - v(xc.pt)))
  let sp11ds = vecmax(abs(v(vgon) - v(xc.pt)))
  let sp11gb = vecmax(abs(v(xc.pg) - v(xc.pt)))
  let sp11db = vecmax(abs(v(vgon) - v(xc.pt)))
  let sp11sb = 0
  echo "stress_pair xc.xmpt $&sp11gd $&sp11gs $&sp11ds $&sp11gb $&sp11db $&sp11sb"
  let sp12gd = vecmax(abs(v(xc.pb) - v(xc.zf)))
  let sp12gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp12ds = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp12gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp12db = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp12sb = 0
  echo "stress_pair xc.xmfp $&sp12gd $&sp12gs $&sp12ds $&sp12gb $&sp12db $&sp12sb"
  let sp13gd = vecmax(abs(v(xc.t1) - v(xc.zf)))
  let sp13gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp13ds = vecmax(abs(v(xc.zf) - v(vss)))
  let sp13gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp13db = vecmax(abs(v(xc.zf) - v(vss)))
  let sp13sb = 0
  echo "stress_pair xc.xmfn $&sp13gd $&sp13gs $&sp13ds $&sp13gb $&sp13db $&sp13sb"
  let sp14gd = vecmax(abs(v(xc.zf) - v(xc.pf)))
  let sp14gs = vecmax(abs(v(xc.zf) - v(vss)))
  let sp14ds = vecmax(abs(v(xc.pf) - v(vss)))
  let sp14gb = vecmax(abs(v(xc.zf) - v(vss)))
  let sp14db = vecmax(abs(v(xc.pf) - v(vss)))
  let sp14sb = 0
  echo "stress_pair xc.xmgfn $&sp14gd $&sp14gs $&sp14ds $&sp14gb $&sp14db $&sp14sb"
  let sp15gd = vecmax(abs(v(xc.pb) - v(xc.pf)))
  let sp15gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp15ds = vecmax(abs(v(xc.pf) - v(vdd)))
  let sp15gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp15db = vecmax(abs(v(xc.pf) - v(vdd)))
  let sp15sb = 0
  echo "stress_pair xc.xmgfp $&sp15gd $&sp15gs $&sp15ds $&sp15gb $&sp15db $&sp15sb"
  let sp16gd = vecmax(abs(v(xc.pb) - v(xc.pm)))
  let sp16gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp16ds = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp16gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp16db = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp16sb = 0
  echo "stress_pair xc.xmcs $&sp16gd $&sp16gs $&sp16ds $&sp16gb $&sp16db $&sp16sb"
  let sp17gd = vecmax(abs(v(xc.pf) - v(vgon)))
  let sp17gs = vecmax(abs(v(xc.pf) - v(xc.pm)))
  let sp17ds = vecmax(abs(v(vgon) - v(xc.pm)))
  let sp17gb = vecmax(abs(v(xc.pf) - v(xc.pm)))
  let sp17db = vecmax(abs(v(vgon) - v(xc.pm)))
  let sp17sb = 0
  echo "stress_pair xc.xmp $&sp17gd $&sp17gs $&sp17ds $&sp17gb $&sp17db $&sp17sb"
  let sp18gd = vecmax(abs(v(xc.pb) - v(xc.u)))
  let sp18gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp18ds = vecmax(abs(v(xc.u) - v(vdd)))
  let sp18gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp18db = vecmax(abs(v(xc.u) - v(vdd)))
  let sp18sb = 0
  echo "stress_pair xc.xmup $&sp18gd $&sp18gs $&sp18ds $&sp18gb $&sp18db $&sp18sb"
  let sp19gd = vecmax(abs(v(xc.t1) - v(xc.u)))
  let sp19gs = vecmax(abs(v(xc.t1) - v(vss)))
  let sp19ds = vecmax(abs(v(xc.u) - v(vss)))
  let sp19gb = vecmax(abs(v(xc.t1) - v(vss)))
  let sp19db = vecmax(abs(v(xc.u) - v(vss)))
  let sp19sb = 0
  echo "stress_pair xc.xmun $&sp19gd $&sp19gs $&sp19ds $&sp19gb $&sp19db $&sp19sb"
  let sp20gd = vecmax(abs(v(xc.u) - v(xc.h)))
  let sp20gs = vecmax(abs(v(xc.u) - v(vgon)))
  let sp20ds = vecmax(abs(v(xc.h) - v(vgon)))
  let sp20gb = vecmax(abs(v(xc.u) - v(vgon)))
  let sp20db = vecmax(abs(v(xc.h) - v(vgon)))
  let sp20sb = 0
  echo "stress_pair xc.xmh $&sp20gd $&sp20gs $&sp20ds $&sp20gb $&sp20db $&sp20sb"
  let sp21gd = vecmax(abs(v(ib) - v(xc.h)))
  let sp21gs = vecmax(abs(v(ib) - v(vss)))
  let sp21ds = vecmax(abs(v(xc.h) - v(vss)))
  let sp21gb = vecmax(abs(v(ib) - v(vss)))
  let sp21db = vecmax(abs(v(xc.h) - v(vss)))
  let sp21sb = 0
  echo "stress_pair xc.xmhl $&sp21gd $&sp21gs $&sp21ds $&sp21gb $&sp21db $&sp21sb"
  let sp22gd = vecmax(abs(v(xc.pm) - v(xc.k)))
  let sp22gs = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp22ds = vecmax(abs(v(xc.k) - v(vdd)))
  let sp22gb = vecmax(abs(v(xc.pm) - v(vdd)))
  let sp22db = vecmax(abs(v(xc.k) - v(vdd)))
  let sp22sb = 0
  echo "stress_pair xc.xmk $&sp22gd $&sp22gs $&sp22ds $&sp22gb $&sp22db $&sp22sb"
  let sp23gd = vecmax(abs(v(ib) - v(xc.k)))
  let sp23gs = vecmax(abs(v(ib) - v(vss)))
  let sp23ds = vecmax(abs(v(xc.k) - v(vss)))
  let sp23gb = vecmax(abs(v(ib) - v(vss)))
  let sp23db = vecmax(abs(v(xc.k) - v(vss)))
  let sp23sb = 0
  echo "stress_pair xc.xmkn $&sp23gd $&sp23gs $&sp23ds $&sp23gb $&sp23db $&sp23sb"
  let sp24gd = 0
  let sp24gs = vecmax(abs(v(vdd) - v(xc.r2)))
  let sp24ds = vecmax(abs(v(vdd) - v(xc.r2)))
  let sp24gb = vecmax(abs(v(vdd) - v(vss)))
  let sp24db = vecmax(abs(v(vdd) - v(vss)))
  let sp24sb = vecmax(abs(v(xc.r2) - v(vss)))
  echo "stress_pair xc.xmr3 $&sp24gd $&sp24gs $&sp24ds $&sp24gb $&sp24db $&sp24sb"
  let sp25gd = 0
  let sp25gs = vecmax(abs(v(xc.r2) - v(xc.r1)))
  let sp25ds = vecmax(abs(v(xc.r2) - v(xc.r1)))
  let sp25gb = vecmax(abs(v(xc.r2) - v(vss)))
  let sp25db = vecmax(abs(v(xc.r2) - v(vss)))
  let sp25sb = vecmax(abs(v(xc.r1) - v(vss)))
  echo "stress_pair xc.xmr2 $&sp25gd $&sp25gs $&sp25ds $&sp25gb $&sp25db $&sp25sb"
  let sp26gd = 0
  let sp26gs = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26ds = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26gb = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26db = vecmax(abs(v(xc.r1) - v(vss)))
  let sp26sb = 0
  echo "stress_pair xc.xmr1 $&sp26gd $&sp26gs $&sp26ds $&sp26gb $&sp26db $&sp26sb"
  let sp27gd = vecmax(abs(v(xc.pb) - v(xc.w)))
  let sp27gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp27ds = vecmax(abs(v(xc.w) - v(vdd)))
  let sp27gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp27db = vecmax(abs(v(xc.w) - v(vdd)))
  let sp27sb = 0
  echo "stress_pair xc.xmwp $&sp27gd $&sp27gs $&sp27ds $&sp27gb $&sp27db $&sp27sb"
  let sp28gd = vecmax(abs(v(xc.r1) - v(xc.w)))
  let sp28gs = vecmax(abs(v(xc.r1) - v(vss)))
  let sp28ds = vecmax(abs(v(xc.w) - v(vss)))
  let sp28gb = vecmax(abs(v(xc.r1) - v(vss)))
  let sp28db = vecmax(abs(v(xc.w) - v(vss)))
  let sp28sb = 0
  echo "stress_pair xc.xmwn $&sp28gd $&sp28gs $&sp28ds $&sp28gb $&sp28db $&sp28sb"
  let sp29gd = vecmax(abs(v(vgon) - v(xc.a)))
  let sp29gs = vecmax(abs(v(vgon) - v(vss)))
  let sp29ds = vecmax(abs(v(xc.a) - v(vss)))
  let sp29gb = vecmax(abs(v(vgon) - v(vss)))
  let sp29db = vecmax(abs(v(xc.a) - v(vss)))
  let sp29sb = 0
  echo "stress_pair xc.xman $&sp29gd $&sp29gs $&sp29ds $&sp29gb $&sp29db $&sp29sb"
  let sp30gd = vecmax(abs(v(xc.pb) - v(xc.a)))
  let sp30gs = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp30ds = vecmax(abs(v(xc.a) - v(vdd)))
  let sp30gb = vecmax(abs(v(xc.pb) - v(vdd)))
  let sp30db = vecmax(abs(v(xc.a) - v(vdd)))
  let sp30sb = 0
  echo "stress_pair xc.xmap $&sp30gd $&sp30gs $&sp30ds $&sp30gb $&sp30db $&sp30sb"
  let sp31gd = vecmax(abs(v(xc.a) - v(xc.ab)))
  let sp31gs = vecmax(abs(v(xc.a) - v(vdd)))
  let sp31ds = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp31gb = vecmax(abs(v(xc.a) - v(vdd)))
  let sp31db = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp31sb = 0
  echo "stress_pair xc.xmaip $&sp31gd $&sp31gs $&sp31ds $&sp31gb $&sp31db $&sp31sb"
  let sp32gd = vecmax(abs(v(xc.a) - v(xc.ab)))
  let sp32gs = vecmax(abs(v(xc.a) - v(vss)))
  let sp32ds = vecmax(abs(v(xc.ab) - v(vss)))
  let sp32gb = vecmax(abs(v(xc.a) - v(vss)))
  let sp32db = vecmax(abs(v(xc.ab) - v(vss)))
  let sp32sb = 0
  echo "stress_pair xc.xmain $&sp32gd $&sp32gs $&sp32ds $&sp32gb $&sp32db $&sp32sb"
  let sp33gd = vecmax(abs(v(xc.k) - v(xc.kb)))
  let sp33gs = vecmax(abs(v(xc.k) - v(vdd)))
  let sp33ds = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp33gb = vecmax(abs(v(xc.k) - v(vdd)))
  let sp33db = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp33sb = 0
  echo "stress_pair xc.xmi1p $&sp33gd $&sp33gs $&sp33ds $&sp33gb $&sp33db $&sp33sb"
  let sp34gd = vecmax(abs(v(xc.k) - v(xc.kb)))
  let sp34gs = vecmax(abs(v(xc.k) - v(vss)))
  let sp34ds = vecmax(abs(v(xc.kb) - v(vss)))
  let sp34gb = vecmax(abs(v(xc.k) - v(vss)))
  let sp34db = vecmax(abs(v(xc.kb) - v(vss)))
  let sp34sb = 0
  echo "stress_pair xc.xmi1n $&sp34gd $&sp34gs $&sp34ds $&sp34gb $&sp34db $&sp34sb"
  let sp35gd = vecmax(abs(v(xc.w) - v(xc.wb)))
  let sp35gs = vecmax(abs(v(xc.w) - v(vdd)))
  let sp35ds = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp35gb = vecmax(abs(v(xc.w) - v(vdd)))
  let sp35db = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp35sb = 0
  echo "stress_pair xc.xmi2p $&sp35gd $&sp35gs $&sp35ds $&sp35gb $&sp35db $&sp35sb"
  let sp36gd = vecmax(abs(v(xc.w) - v(xc.wb)))
  let sp36gs = vecmax(abs(v(xc.w) - v(vss)))
  let sp36ds = vecmax(abs(v(xc.wb) - v(vss)))
  let sp36gb = vecmax(abs(v(xc.w) - v(vss)))
  let sp36db = vecmax(abs(v(xc.wb) - v(vss)))
  let sp36sb = 0
  echo "stress_pair xc.xmi2n $&sp36gd $&sp36gs $&sp36ds $&sp36gb $&sp36db $&sp36sb"
  let sp37gd = vecmax(abs(v(xc.zf) - v(xc.n1)))
  let sp37gs = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp37ds = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp37gb = vecmax(abs(v(xc.zf) - v(vdd)))
  let sp37db = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp37sb = 0
  echo "stress_pair xc.xmn1pa $&sp37gd $&sp37gs $&sp37ds $&sp37gb $&sp37db $&sp37sb"
  let sp38gd = vecmax(abs(v(xc.wb) - v(xc.n1)))
  let sp38gs = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp38ds = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp38gb = vecmax(abs(v(xc.wb) - v(vdd)))
  let sp38db = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp38sb = 0
  echo "stress_pair xc.xmn1pb $&sp38gd $&sp38gs $&sp38ds $&sp38gb $&sp38db $&sp38sb"
  let sp39gd = vecmax(abs(v(xc.zf) - v(xc.n1)))
  let sp39gs = vecmax(abs(v(xc.zf) - v(xc.n1s)))
  let sp39ds = vecmax(abs(v(xc.n1) - v(xc.n1s)))
  let sp39gb = vecmax(abs(v(xc.zf) - v(vss)))
  let sp39db = vecmax(abs(v(xc.n1) - v(vss)))
  let sp39sb = vecmax(abs(v(xc.n1s) - v(vss)))
  echo "stress_pair xc.xmn1na $&sp39gd $&sp39gs $&sp39ds $&sp39gb $&sp39db $&sp39sb"
  let sp40gd = vecmax(abs(v(xc.wb) - v(xc.n1s)))
  let sp40gs = vecmax(abs(v(xc.wb) - v(vss)))
  let sp40ds = vecmax(abs(v(xc.n1s) - v(vss)))
  let sp40gb = vecmax(abs(v(xc.wb) - v(vss)))
  let sp40db = vecmax(abs(v(xc.n1s) - v(vss)))
  let sp40sb = 0
  echo "stress_pair xc.xmn1nb $&sp40gd $&sp40gs $&sp40ds $&sp40gb $&sp40db $&sp40sb"
  let sp41gd = vecmax(abs(v(xc.kb) - v(xc.n2)))
  let sp41gs = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp41ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp41gb = vecmax(abs(v(xc.kb) - v(vdd)))
  let sp41db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp41sb = 0
  echo "stress_pair xc.xmn2pa $&sp41gd $&sp41gs $&sp41ds $&sp41gb $&sp41db $&sp41sb"
  let sp42gd = vecmax(abs(v(xc.n1) - v(xc.n2)))
  let sp42gs = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp42ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp42gb = vecmax(abs(v(xc.n1) - v(vdd)))
  let sp42db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp42sb = 0
  echo "stress_pair xc.xmn2pb $&sp42gd $&sp42gs $&sp42ds $&sp42gb $&sp42db $&sp42sb"
  let sp43gd = vecmax(abs(v(xc.ab) - v(xc.n2)))
  let sp43gs = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp43ds = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp43gb = vecmax(abs(v(xc.ab) - v(vdd)))
  let sp43db = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp43sb = 0
  echo "stress_pair xc.xmn2pc $&sp43gd $&sp43gs $&sp43ds $&sp43gb $&sp43db $&sp43sb"
  let sp44gd = vecmax(abs(v(xc.kb) - v(xc.n2)))
  let sp44gs = vecmax(abs(v(xc.kb) - v(xc.n2s)))
  let sp44ds = vecmax(abs(v(xc.n2) - v(xc.n2s)))
  let sp44gb = vecmax(abs(v(xc.kb) - v(vss)))
  let sp44db = vecmax(abs(v(xc.n2) - v(vss)))
  let sp44sb = vecmax(abs(v(xc.n2s) - v(vss)))
  echo "stress_pair xc.xmn2na $&sp44gd $&sp44gs $&sp44ds $&sp44gb $&sp44db $&sp44sb"
  let sp45gd = vecmax(abs(v(xc.n1) - v(xc.n2s)))
  let sp45gs = vecmax(abs(v(xc.n1) - v(xc.n2t)))
  let sp45ds = vecmax(abs(v(xc.n2s) - v(xc.n2t)))
  let sp45gb = vecmax(abs(v(xc.n1) - v(vss)))
  let sp45db = vecmax(abs(v(xc.n2s) - v(vss)))
  let sp45sb = vecmax(abs(v(xc.n2t) - v(vss)))
  echo "stress_pair xc.xmn2nb $&sp45gd $&sp45gs $&sp45ds $&sp45gb $&sp45db $&sp45sb"
  let sp46gd = vecmax(abs(v(xc.ab) - v(xc.n2t)))
  let sp46gs = vecmax(abs(v(xc.ab) - v(vss)))
  let sp46ds = vecmax(abs(v(xc.n2t) - v(vss)))
  let sp46gb = vecmax(abs(v(xc.ab) - v(vss)))
  let sp46db = vecmax(abs(v(xc.n2t) - v(vss)))
  let sp46sb = 0
  echo "stress_pair xc.xmn2nc $&sp46gd $&sp46gs $&sp46ds $&sp46gb $&sp46db $&sp46sb"
  let sp47gd = vecmax(abs(v(xc.n2) - v(ok)))
  let sp47gs = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp47ds = vecmax(abs(v(ok) - v(vdd)))
  let sp47gb = vecmax(abs(v(xc.n2) - v(vdd)))
  let sp47db = vecmax(abs(v(ok) - v(vdd)))
  let sp47sb = 0
  echo "stress_pair xc.xmi3p $&sp47gd $&sp47gs $&sp47ds $&sp47gb $&sp47db $&sp47sb"
  let sp48gd = vecmax(abs(v(xc.n2) - v(ok)))
  let sp48gs = vecmax(abs(v(xc.n2) - v(vss)))
  let sp48ds = vecmax(abs(v(ok) - v(vss)))
  let sp48gb = vecmax(abs(v(xc.n2) - v(vss)))
  let sp48db = vecmax(abs(v(ok) - v(vss)))
  let sp48sb = 0
  echo "stress_pair xc.xmi3n $&sp48gd $&sp48gs $&sp48ds $&sp48gb $&sp48db $&sp48sb"
  echo "vgon: vgon_ok rises last at $&tok_us us (ok $&okend V at the turn-on); after the turn-on: dip to $&vdip V, largest $&vmaxon V"
.endc
.end
