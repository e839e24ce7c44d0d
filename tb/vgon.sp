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

.save v(vdd) v(vgon) v(ok) v(gline) vdd#branch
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
  echo "vgon: vgon_ok rises last at $&tok_us us (ok $&okend V at the turn-on); after the turn-on: dip to $&vdip V, largest $&vmaxon V"
.endc
.end
