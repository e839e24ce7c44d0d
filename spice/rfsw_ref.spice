* rfsw_ref: self-biased nA current reference (beta multiplier) with leakage-held start-up
* ib_nvg, ib_vgon: PMOS mirror outputs, each sourcing about 50 nA into a diode NMOS to vss
.subckt rfsw_ref vdd vss ib_nvg ib_vgon
* core: K = 8, weak inversion, I = n*Ut*ln(K)/R
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
XMN2 vbp vbn rs vss sg13_lv_nmos w=8u l=4u ng=4
* 1.6 Mohm rhigh sets 50 nA at tt
XR1 rs r1 vss rhigh w=0.5u l=122u
XR2 r1 r2 vss rhigh w=0.5u l=122u
XR3 r2 r3 vss rhigh w=0.5u l=122u
XR4 r3 vss vss rhigh w=0.5u l=122u
* PMOS mirror, long L for output resistance
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* outputs 1:1
XMP3 ib_nvg vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
XMP4 ib_vgon vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1
* start-up: x held high by leakage and coupling while the core is dead
XMS vbp x vss vss sg13_lv_nmos w=0.5u l=1u ng=1
* core alive: x pulled to vss by about 8 I, only while x is high (triode, no current once x is
* down); at I/4 the start-up device kept ib high for 2 to 3 us after a fast supply ramp
XMX x vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
* off PMOS leaker, pA, holds x high when dead
XML x vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCX vdd x cap_cmim w=5u l=5u
.ends rfsw_ref
