* rfsw_nvg_pump: two-phase cross-coupled negative charge pump with its drivers and C_RES
* ck high: C1 charges (n1 to vss); ck low: n1 pumps vnn. ckb runs branch 2 in antiphase.
* phases must not be high together: each bottom node is tied to vss before its top plate rises,
* so no node passes about 0.2 V above vss and every device pair stays within VDD
.subckt rfsw_nvg_pump vdd vss ck ckb vnn
* top-plate drivers: strong fall, slower rise
XMPa1 ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNa1 ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPa2 t1 ckn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNa2 t1 ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPb1 ckbn ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNb1 ckbn ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPb2 t2 ckbn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMNb2 t2 ckbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* flying capacitors, 0.49 pF each
XC1 t1 n1 cap_cmim w=18u l=18u
XC2 t2 n2 cap_cmim w=18u l=18u
* switches to vss: PMOS, gate on the other bottom node, n-well on vss
XMP1 n1 n2 vss vss sg13_lv_pmos w=4u l=0.13u ng=2
XMP2 n2 n1 vss vss sg13_lv_pmos w=4u l=0.13u ng=2
* switches to vnn: NMOS in one isolbox, gate on the other bottom node
XMN1 n1 n2 vnn pb sg13_lv_nmos w=4u l=0.13u ng=2
XMN2 n2 n1 vnn pb sg13_lv_nmos w=4u l=0.13u ng=2
* body to the lower bottom node: pb is the most negative node
XMB1 pb n2 n1 pb sg13_lv_nmos w=0.5u l=0.13u
XMB2 pb n1 n2 pb sg13_lv_nmos w=0.5u l=0.13u
XIBS pb vdd vss isolbox w=12u l=10u
* C_RES: inversion NMOS cap, gate on vss, channel and p-well on vnn; 11.6 fF/um2 at 0.55 V
XCR vnn vss vnn vnn sg13_lv_nmos w=200u l=20u ng=10
* n-wells on vss, not vdd: a supply ramp would couple through the 64 um well into vnn while
* C_RES is small at 0 V and lift vnn above vss; the p-well junction stays reverse biased
* while vnn is at or below vss
XIBR vnn vss vss isolbox w=64u l=64u
.ends rfsw_nvg_pump
