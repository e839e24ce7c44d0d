* rfsw_vgon: gate-on clamp, vgon = min(VDD, V_GON) with sourcing and sinking paths, and vgon_ok
.subckt rfsw_vgon vdd vss vgon vgon_ok ib

* reference current ib (about 50 nA, sourced in), ended in a diode; long devices
* keep the mirrors' drain-voltage error near 15%
XMIB ib ib vss vss sg13_lv_nmos w=0.3u l=8u
* PMOS bias pb: 2 ib mirrored into a PMOS diode (W/L = 1 carries 2 ib); the
* mirrors' gates on pb are kept to about 0.3 pF, so pb settles within about 2 us
XMB0 pb ib vss vss sg13_lv_nmos w=0.6u l=8u
XMB1 pb pb vdd vdd sg13_lv_pmos w=2u l=2u

* V_GON: three long diodes on vgon draw ib at 1.16 V (tt, 27 C); moderate
* inversion: -1.1 mV/K, and ib of 30 or 70 nA moves it by -150 or +120 mV
XMS3 vgon vgon t2 vss sg13_lv_nmos w=0.15u l=14u
XMS2 t2 t2 t1 vss sg13_lv_nmos w=0.15u l=14u
XMS1 t1 t1 vss vss sg13_lv_nmos w=0.15u l=14u
* caps across the diodes: t1 follows a fast step of vgon at once by 0.3 of it,
* the diodes' DC share at V_GON; 0.5 pF outweighs the 60 fF of gates on t1
XCS3 vgon t2 cap_cmim w=18u l=18u
XCS2 t2 t1 cap_cmim w=18u l=18u
XCS1 t1 vss cap_cmim w=18u l=21u

* comparator A: z high while the stack draws less than 1.05 ib (vgon under V_GON, 1.17 V at
* tt): 14 mV over the stack's own level, so that a turn-on's dip from the bottom of the
* trickle's ripple stays above 1.15 V
XMZP z pb vdd vdd sg13_lv_pmos w=1.05u l=2u
XMZN z t1 vss vss sg13_lv_nmos w=0.15u l=14u
* pg low (trickle on) while z is high
XMGN pg z vss vss sg13_lv_nmos w=0.5u l=0.13u
XMGP pg pb vdd vdd sg13_lv_pmos w=1u l=2u
* trickle path, about 50 ib (2.5 uA) at tt: it refills a turn-on in about 0.3 us, and it is
* on only below V_GON, so the quiescent current is the stack's alone; wide, because at tt it
* has only VDD - V_GON (about 30 mV) across it, in fingers of 5 um (a single 25 um finger
* carries a fifth of the current in the kit's model); switch in an n-well at its source
XMCT pt pb vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPT vgon pg pt pt sg13_lv_pmos w=2u l=0.13u

* comparator F: zf high while the stack draws less than 0.7 ib (vgon 100 mV
* under V_GON): the fast path charges only up to there, and a turn-on's
* dip stays above it, so the trickle alone refills it
XMFP zf pb vdd vdd sg13_lv_pmos w=0.7u l=2u
XMFN zf t1 vss vss sg13_lv_nmos w=0.15u l=14u
* pf low (fast path on) while zf is high; 2 ib pull-up, drawn only while the
* fast path is on (charging, or VDD under V_GON)
XMGFN pf zf vss vss sg13_lv_nmos w=1u l=0.13u
XMGFP pf pb vdd vdd sg13_lv_pmos w=1u l=1u
* fast path: limit about 200 ib (10 uA) by the mirror ratio (soft start: vgon climbs at
* most 0.2 V/us at tt into C_VGON); short, so its gate loads pb little; switch in an
* n-well at its source
XMCS pm pb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XMP vgon pf pm pm sg13_lv_pmos w=8u l=0.13u ng=2

* comparator B: u low while the stack draws more than 1.2 ib (vgon over V_GON + 55 mV)
XMUP u pb vdd vdd sg13_lv_pmos w=1.2u l=2u
XMUN u t1 vss vss sg13_lv_nmos w=0.15u l=14u
* sinking path: PMOS switch on vgon (n-well at its source), limit 20 ib (1 uA)
XMH h u vgon vgon sg13_lv_pmos w=1u l=0.13u
XMHL h ib vss vss sg13_lv_nmos w=6u l=8u ng=2

* reservoir C_VGON, 50 pF: a turn-on takes 0.5 to 0.8 pC within the gate line's few ns,
* far faster than any nA-biased source can follow, so the dip is that charge over C_VGON
* (10 to 16 mV) whatever the source; a class-AB source would need a fast loop and its
* bias, so the reservoir is larger instead (20 pF dipped 30 to 40 mV, under 1.15 V)
XCV1 vgon vss cap_cmim w=129u l=129u
XCV2 vgon vss cap_cmim w=129u l=129u

* sink to VSS once VDD falls more than |Vtp| under vgon (a supply dip), so that vgon
* follows VDD down and the on arm's gate-body pair is not left at the full V_GON
XMBK vss vdd vgon vgon sg13_lv_pmos w=1u l=0.5u

* vgon_ok = NOT busy AND vgon up AND (vgon near V_GON OR VDD under V_GON)
* busy (k high): the fast path is current-limited, pm a |Vtp| under VDD
XMK k pm vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMKN k ib vss vss sg13_lv_nmos w=0.3u l=8u
* VDD under V_GON (w high): a stack like the sense stack, 4x longer, on VDD,
* drawing less than about 0.25 ib (VDD under 1.11 V, V_GON - 45 mV, at tt)
XMR3 vdd vdd r2 vss sg13_lv_nmos w=0.15u l=56u
XMR2 r2 r2 r1 vss sg13_lv_nmos w=0.15u l=56u
XMR1 r1 r1 vss vss sg13_lv_nmos w=0.15u l=56u
XMWP w pb vdd vdd sg13_lv_pmos w=1u l=8u
XMWN w r1 vss vss sg13_lv_nmos w=0.15u l=56u
* vgon up (a low): vgon over about Vtn, against 0.2 ib; keeps vgon_ok low while
* VDD is too low for the busy check (under about 0.7 V)
XMAN a vgon vss vss sg13_lv_nmos w=0.3u l=1u
XMAP a pb vdd vdd sg13_lv_pmos w=1u l=10u
XMAIP ab a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMAIN ab a vss vss sg13_lv_nmos w=0.3u l=0.13u
* logic: kb = NOT k, wb = NOT w, n1 = NAND(zf, wb), n2 = NAND(kb, n1, ab), vgon_ok = NOT n2
XMI1P kb k vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMI1N kb k vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI2P wb w vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMI2N wb w vss vss sg13_lv_nmos w=0.3u l=0.13u
XMN1PA n1 zf vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN1PB n1 wb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN1NA n1 zf n1s vss sg13_lv_nmos w=0.5u l=0.13u
XMN1NB n1s wb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN2PA n2 kb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN2PB n2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN2PC n2 ab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN2NA n2 kb n2s vss sg13_lv_nmos w=0.6u l=0.13u
XMN2NB n2s n1 n2t vss sg13_lv_nmos w=0.6u l=0.13u
XMN2NC n2t ab vss vss sg13_lv_nmos w=0.6u l=0.13u
* 6 fF on each inner node of the NAND: its inputs' edges couple them 0.18 V under VSS without
XCN2S n2s vss cap_cmim w=2u l=2u
XCN2T n2t vss cap_cmim w=2u l=2u
* 40 fF holds n2 at VDD (vgon_ok low) on a fast supply ramp, before the checks work
XCN2 n2 vdd cap_cmim w=5u l=5u
XMI3P vgon_ok n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI3N vgon_ok n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends rfsw_vgon
