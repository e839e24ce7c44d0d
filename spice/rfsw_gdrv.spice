* rfsw_gdrv: two-level gate driver, g = vgon while in is high, g = vnn while in is low
.subckt rfsw_gdrv in g vgon vdd vss vnn

* input inverter, VDD domain
XMPI inb in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNI inb in vss vss sg13_lv_nmos w=1u l=0.13u
* P1's gate p1g = NAND(in, x1b): P1 turns on only once x1 has fallen, i.e. once the
* shifter has flipped and N1 is turning off (no shoot-through into vnn); off at once;
* the x1 inverter switches high (strong PMOS) to see x1 fall early
XMPS x1b x1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNS x1b x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
* the NAND's pull-ups on vgon, not VDD: its high level is P1's source, so P1 stays off
* while VDD dips under vgon (on VDD it got vgon - VDD of drive and fought N1)
XMPA p1g in  vgon vgon sg13_lv_pmos w=3u l=0.13u
XMPB p1g x1b vgon vgon sg13_lv_pmos w=3u l=0.13u
XMNA p1g in  na  vss sg13_lv_nmos w=3u l=0.13u
XMNB na  x1b vss vss sg13_lv_nmos w=3u l=0.13u
* 6 fF on the NAND's inner node: in's edge couples it 0.2 V under VSS without
XCNA na vss cap_cmim w=2u l=2u

* cascode bias vcas = vnn + 0.75 (vdd - vnn): twelve equal diodes, each body at
* its own source so that they share the voltage evenly; a few nA, long and narrow.
* 0.75: the followers' high level (vcas - Vth) still drives the latch at ss, -40 C,
* and vcas - vnn stays at 1.48 V at 1.32 V and vnn = -0.65 V
XMB1 s1 s1 vnn vnn sg13_lv_nmos w=0.15u l=8u
XMB2 s2 s2 s1 s1 sg13_lv_nmos w=0.15u l=8u
XMB3 s3 s3 s2 s2 sg13_lv_nmos w=0.15u l=8u
XMB4 s4 s4 s3 s3 sg13_lv_nmos w=0.15u l=8u
XMB5 s5 s5 s4 s4 sg13_lv_nmos w=0.15u l=8u
XMB6 s6 s6 s5 s5 sg13_lv_nmos w=0.15u l=8u
XMB7 s7 s7 s6 s6 sg13_lv_nmos w=0.15u l=8u
XMB8 s8 s8 s7 s7 sg13_lv_nmos w=0.15u l=8u
XMB9 vcas vcas s8 s8 sg13_lv_nmos w=0.15u l=8u
XMB10 s10 s10 vcas vcas sg13_lv_nmos w=0.15u l=8u
XMB11 s11 s11 s10 s10 sg13_lv_nmos w=0.15u l=8u
XMB12 vdd vdd s11 s11 sg13_lv_nmos w=0.15u l=8u
* own p-wells; XIBB1 also holds the vnn-bodied devices below
XIBB2 s1 vdd vss isolbox w=3u l=3u
XIBB3 s2 vdd vss isolbox w=3u l=3u
XIBB4 s3 vdd vss isolbox w=3u l=3u
XIBB5 s4 vdd vss isolbox w=3u l=3u
XIBB6 s5 vdd vss isolbox w=3u l=3u
XIBB7 s6 vdd vss isolbox w=3u l=3u
XIBB8 s7 vdd vss isolbox w=3u l=3u
XIBB9 s8 vdd vss isolbox w=3u l=3u
XIBB10 vcas vdd vss isolbox w=3u l=3u
XIBB11 s10 vdd vss isolbox w=3u l=3u
XIBB12 s11 vdd vss isolbox w=3u l=3u
* divider caps in the same 0.75 : 0.25 ratio: vcas follows a fast ramp of vdd or vnn,
* and 1 pF holds it against the cascodes' gate-drain kicks (a few fF each)
XCB1 vcas vnn cap_cmim w=14u l=12u
XCB2 vdd vcas cap_cmim w=22u l=22u

* level shifter into the vnn domain: x high (near vcas, a follower) while in is low
* PMOS input, PMOS cascode at VSS (keeps x1 above |Vtp|), NMOS cascode at vcas
* (keeps x2's swing off the latch), weak latch at vnn that the input overpowers
XMPX  x1 in  vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPCX x2 vss x1  x1  sg13_lv_pmos w=2u l=0.13u
XMNCX x2 vcas x  x   sg13_lv_nmos w=3u l=0.13u
XMNLX x  y   vnn vnn sg13_lv_nmos w=0.3u l=0.5u
XMPY  y1 inb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPCY y2 vss y1  y1  sg13_lv_pmos w=2u l=0.13u
XMNCY y2 vcas y  y   sg13_lv_nmos w=3u l=0.13u
XMNLY y  x   vnn vnn sg13_lv_nmos w=0.3u l=0.5u
XIBX x vdd vss isolbox w=4u l=4u
* 14 fF on x1 and y1: the input's edge, through the input device's gate-drain
* overlap, lifts them about 0.18 V over VDD without (1.5 V to PCX's gate at ff)
XCX1 x1 vss cap_cmim w=3u l=3u
XCY1 y1 vss cap_cmim w=3u l=3u
XIBY y vdd vss isolbox w=4u l=4u

* vnn-domain rail vhl (about vcas, follower from vdd, no static load) and an
* inverter on it driving N1's gate, so the latch sees two small gates only
XMNF vdd vcas vhl vhl sg13_lv_nmos w=4u l=0.13u
XIBF vhl vdd vss isolbox w=5u l=5u
* 2 pF: N1's gate charge (about 30 fC) droops vhl by 15 mV. On VSS, not vnn: on vnn, vhl's rise
* in a 1 us supply ramp pushed its charge into vnn before the pump runs; vnn peaked at +58 mV,
* and at +25 mV with the capacitor on VSS
XCF vhl vss cap_cmim w=36u l=36u
XMPD n1g y vhl vhl sg13_lv_pmos w=4u l=0.13u
XMND n1g y vnn vnn sg13_lv_nmos w=2u l=0.13u
* 60 fF from VDD: while VDD ramps, vhl (a follower of vcas) is too low to turn N1 on, and the
* off gates floated up over their channels although vnn was at -0.57 V (frame at tt, 10 ns
* ramp: 2.7 mV at 7.5 ns). The capacitor, about twice N1's gate, lifts n1g with VDD, so that
* N1 holds the gate at vnn early in the ramp (the same frame: the margin positive from 10 ps on).
* Once up, XMPD clamps n1g at vhl or XMND holds it at vnn. Its cost: each turn-on dumps its
* charge into vnn, about 0.05 pC more a change, and after the frame's run of arm changes every
* 20 ns vnn ends at -0.336 V at ss_1p08V_125C, over the table's -0.35 V (an open trade)
XCKN vdd n1g cap_cmim w=6.3u l=6.3u

* output: pull-up P1 from vgon, cascode P2 at VSS; pull-down N1 to vnn, cascode N2 at vcas
* sized for under 1 kohm each way at ss, -40 C, vnn = -0.45 V
XMP1 mp p1g vgon vgon sg13_lv_pmos w=12u l=0.13u ng=4
XMP2 g  vss mp   mp   sg13_lv_pmos w=12u l=0.13u ng=4
* mp to VSS while P1 is off (P1 and N3 form an inverter on p1g): mp no longer floats,
* and a falling g first discharges through P2 towards |Vtp| before N1 takes it to vnn,
* which returns part of the gate's charge to VSS instead of the pump
XMN3 mp p1g vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMN2 g  vcas mn  mn   sg13_lv_nmos w=8u l=0.13u ng=4
XMN1 mn n1g vnn  vnn  sg13_lv_nmos w=16u l=0.13u ng=8
* N2's p-well in an n-well on vgon, not VDD: mn stays under vgon (at most vcas - Vth, about
* 0.5 V), and vgon rises only once the pump runs; on VDD a 1 us supply ramp coupled through the
* well into mn and the off gate while N1 was still off: the gate 109 mV over vnn at 0.7 us
XIBN2 mn vgon vss isolbox w=8u l=6u
* p-well at vnn: N1, the latch and the bottom bias diode; its n-well on VSS, not VDD, so
* that a supply ramp does not couple into vnn through the well junction (VSS keeps the
* junction reverse biased for any vnn at or below 0 V)
XIBB1 vnn vss vss isolbox w=12u l=8u
.ends rfsw_gdrv
