* rfsw_nvg_det: vnn level detector by current comparison, with hysteresis
* sense: NMOS gate on vss, two Vgs plus I*R above vnn; I(vnn) grows as vnn falls
* pump_en high while vnn above about -0.55 V; arm_ok (and vnn_ok) high below about -0.45 V;
* lost high above about -0.25 V
.subckt rfsw_nvg_det vdd vss vnn ib pump_en arm_ok vnn_ok lost
* ratios from unit devices: NMOS w=0.25u l=4u, PMOS w=0.5u l=0.5u (small gates: vps settles in tens of ns;
* the NMOS unit was w=1u l=16u, whose 4 pF of gates on vb1 at 50 nA settled over 2 to 3 us after
* a supply ramp and held arm_ok low that long)
* bias: ib (50 nA) into four NMOS units and their cascode; each sink unit carries ib/4
XMNDC ib ib vb1 vss sg13_lv_nmos w=1u l=1u
XMND vb1 vb1 vss vss sg13_lv_nmos w=1u l=4u ng=4
* sense branch vdd -> PMOS diode (4 units) -> two NMOS -> 4 Mohm -> vnn; 50 nA at -0.55 V
XMPS vps vps vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4
XMS1 vps vss s1 s1 sg13_lv_nmos w=1u l=1u
XMS2 s1 s1 s2 s2 sg13_lv_nmos w=1u l=1u
* 2 Vgs (CTAT) plus I*R (PTAT) set the level
XRS1 s2 rs1 vss rhigh w=0.5u l=309u
XRS2 rs1 rs2 vss rhigh w=0.5u l=309u
XRS3 rs2 rs3 vss rhigh w=0.5u l=309u
XRS4 rs3 vnn vss rhigh w=0.5u l=309u
* no speed-up capacitor from s2 to vnn: one holds I*R (0.2 V) and recharges only through the
* 4 Mohm, so the level it set drifted by 0.15 V for over 10 us after start-up; s2 follows vnn
* through the chain's own RC (about 0.2 us)
* each sense NMOS in its own isolbox, p-well on its source
XIS1 s1 vdd vss isolbox w=3.5u l=3.5u
XIS2 s2 vdd vss isolbox w=3.5u l=3.5u
* 14 fF on s1: no bare p-well node
XCS1 s1 vss cap_cmim w=3u l=3u
* sinks cascoded by small devices (a long cascode loads n with its channel)
* levels as I(vnn)/ib: pump_en 1.0, arm_ok 0.6, lost 0.14
* pump_en: copy 8 units (2 I) against sink 8 units (2 ib), twice the current for speed
XMC3 n3 vps vdd vdd sg13_lv_pmos w=4u l=0.5u ng=8
XMK3 k3 vb1 vss vss sg13_lv_nmos w=2u l=4u ng=8
XMK3C n3 ib k3 vss sg13_lv_nmos w=1u l=1u
* arm_ok: copy 5 units (5/4 I) against sink 3 units (3/4 ib): I = 0.6 ib
XMC2 n2 vps vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=5
XMK2 k2 vb1 vss vss sg13_lv_nmos w=0.75u l=4u ng=3
XMK2C n2 ib k2 vss sg13_lv_nmos w=1u l=1u
* lost: copy 7 units (7/4 I) against sink 1 unit (ib/4): I = 0.14 ib
XMC1 n1 vps vdd vdd sg13_lv_pmos w=3.5u l=0.5u ng=7
XMK1 k1 vb1 vss vss sg13_lv_nmos w=0.25u l=4u
XMK1C n1 ib k1 vss sg13_lv_nmos w=1u l=1u
* hysteresis: a tenth of a unit by W/L more sink while y is high; narrow, since the gate of a
* 160 um long device coupled each switching into vb1 and pulsed lost as pump_en rose
XMH3 h3 vb1 vss vss sg13_lv_nmos w=0.15u l=24u
XMHS3 n3 y3 h3 vss sg13_lv_nmos w=0.3u l=0.5u
XMH2 h2 vb1 vss vss sg13_lv_nmos w=0.15u l=24u
XMHS2 n2 y2 h2 vss sg13_lv_nmos w=1u l=0.5u
XMH1 h1 vb1 vss vss sg13_lv_nmos w=0.15u l=24u
XMHS1 n1 y1 h1 vss sg13_lv_nmos w=1u l=0.5u
* first inverters, pull-down starved at ib: no crowbar beyond 50 nA on a slow node
XMY3p y3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMY3n y3 n3 f3 vss sg13_lv_nmos w=0.3u l=0.5u
XMY3s f3 vb1 vss vss sg13_lv_nmos w=1u l=4u ng=4
XMY2p y2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMY2n y2 n2 f2 vss sg13_lv_nmos w=0.3u l=0.5u
XMY2s f2 vb1 vss vss sg13_lv_nmos w=1u l=4u ng=4
XMY1p y1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMY1n y1 n1 f1 vss sg13_lv_nmos w=0.3u l=0.5u
XMY1s f1 vb1 vss vss sg13_lv_nmos w=1u l=4u ng=4
* output buffers to full logic levels; pump_en and lost follow y, arm_ok and vnn_ok invert it
XMZ3p z3 y3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMZ3n z3 y3 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMO3p pump_en z3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMO3n pump_en z3 vss vss sg13_lv_nmos w=0.3u l=0.2u
XMO2p arm_ok y2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMO2n arm_ok y2 vss vss sg13_lv_nmos w=0.3u l=0.2u
* vnn_ok: arm_ok's level on a buffer of its own, a status pin
XMS2p vnn_ok y2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMS2n vnn_ok y2 vss vss sg13_lv_nmos w=0.3u l=0.2u
XMZ1p z1 y1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMZ1n z1 y1 vss vss sg13_lv_nmos w=0.3u l=0.3u
XMO1p lost z1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMO1n lost z1 vss vss sg13_lv_nmos w=0.3u l=0.2u
.ends rfsw_nvg_det
