* rfsw_nvg_osc: gated current-starved ring oscillator with non-overlapping two-phase outputs
* pump_en high: runs at about 35 MHz while arm_ok is low or a burst has lasted over about 2.7 us,
* about 1 MHz otherwise; pump_en low: stops with ck high, ckb low, no bias current
* ck and ckb are never high together (both low for about 1 ns at each change)
.subckt rfsw_nvg_osc vdd vss pump_en arm_ok ck ckb
* bias, on only while pump_en: 7.2 Mohm rhigh into a diode NMOS (slow rate)
XMPT vt peb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRB1 vt rb1 vss rhigh w=0.5u l=666u
XRB2 rb1 rb2 vss rhigh w=0.5u l=666u
XRB3 rb2 rb3 vss rhigh w=0.5u l=666u
XRB4 rb3 vbn vss rhigh w=0.5u l=666u
* fast rate while slow is low: 180 kohm in parallel
XMPF rf slow vt vdd sg13_lv_pmos w=1u l=0.13u
XRF rf vbn vss rhigh w=0.5u l=55u
XMNB vbn vbn sb vss sg13_lv_nmos w=0.5u l=1u
XMNE sb pump_en vss vss sg13_lv_nmos w=0.5u l=0.2u
* rate: slow = arm_ok AND NOT long, long once pump_en has been high for about 2.7 us
* (2 Mohm into 2.5 pF, reset at once when pump_en falls)
XMPEp peb pump_en vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMPEn peb pump_en vss vss sg13_lv_nmos w=0.3u l=0.2u
XRT1 pump_en rt vss rhigh w=0.5u l=368u
XRT2 rt tm vss rhigh w=0.5u l=368u
XCT tm vss cap_cmim w=41u l=41u
XMTR tm peb vss vss sg13_lv_nmos w=0.5u l=0.2u
* long, slow-edged input: narrow and long, so its crowbar stays a few uA for part of a burst
XMTp lb tm vdd vdd sg13_lv_pmos w=0.15u l=1u
XMTn lb tm vss vss sg13_lv_nmos w=0.15u l=1u
XMSAa sn arm_ok vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMSAb sn lb vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMSNa sn arm_ok sm vss sg13_lv_nmos w=0.3u l=0.2u
XMSNb sm lb vss vss sg13_lv_nmos w=0.3u l=0.2u
XMSp slow sn vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMSn slow sn vss vss sg13_lv_nmos w=0.3u l=0.2u
* pump_en low: starve gates to vss and the bias cut at the top, ring held static by the NAND.
* Held at vdd, vbn took tens of ns to fall at each burst's start, and the ring's first cycles
* ran at hundreds of MHz and pumped 40 mV before the bias took hold
XMNZ vbn peb vss vss sg13_lv_nmos w=0.3u l=0.2u
* the starved sources held at vss too: left floating, the ring's edges pumped them to 2.1 V
XMZ1 sn1 peb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMZ2 sn2 peb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMZ3 sn3 peb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMZ4 sn4 peb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMZ5 sn5 peb vss vss sg13_lv_nmos w=0.15u l=0.13u
* stage 1: NAND2 (pump_en, r5), pull-down starved
XMP1a r1 pump_en vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMP1b r1 r5 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN1a r1 r5 m1 vss sg13_lv_nmos w=0.3u l=0.2u
XMN1b m1 pump_en sn1 vss sg13_lv_nmos w=0.3u l=0.2u
XMN1s sn1 vbn vss vss sg13_lv_nmos w=0.15u l=4.8u
* stages 2-5: inverters with starved pull-down, 1:4 of the bias on small gates (a 16 um long
* starving gate coupled vbn's steps into its floating source and lifted it to 2.4 V)
XMP2 r2 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN2 r2 r1 sn2 vss sg13_lv_nmos w=0.3u l=0.2u
XMN2s sn2 vbn vss vss sg13_lv_nmos w=0.15u l=4.8u
XMP3 r3 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN3 r3 r2 sn3 vss sg13_lv_nmos w=0.3u l=0.2u
XMN3s sn3 vbn vss vss sg13_lv_nmos w=0.15u l=4.8u
XMP4 r4 r3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN4 r4 r3 sn4 vss sg13_lv_nmos w=0.3u l=0.2u
XMN4s sn4 vbn vss vss sg13_lv_nmos w=0.15u l=4.8u
XMP5 r5 r4 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN5 r5 r4 sn5 vss sg13_lv_nmos w=0.3u l=0.2u
XMN5s sn5 vbn vss vss sg13_lv_nmos w=0.15u l=4.8u
* stage loads, about 10 fF each
XC1 vss r1 vss vss sg13_lv_nmos w=1u l=0.55u
XC2 vss r2 vss vss sg13_lv_nmos w=1u l=0.55u
XC3 vss r3 vss vss sg13_lv_nmos w=1u l=0.55u
XC4 vss r4 vss vss sg13_lv_nmos w=1u l=0.55u
XC5 vss r5 vss vss sg13_lv_nmos w=1u l=0.55u
* square up: a follows r5, ab its inverse
XMP6 ab r5 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN6 ab r5 vss vss sg13_lv_nmos w=0.3u l=0.2u
XMP7 a ab vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMN7 a ab vss vss sg13_lv_nmos w=0.3u l=0.2u
* non-overlap: ck = NOR(ab, ckbd), ckb = NOR(a, ckd); two inverters of delay each way
XMP8a ck8 ab vdd vdd sg13_lv_pmos w=1.2u l=0.2u
XMP8b ck ckbd ck8 vdd sg13_lv_pmos w=1.2u l=0.2u
XMN8a ck ab vss vss sg13_lv_nmos w=0.3u l=0.2u
XMN8b ck ckbd vss vss sg13_lv_nmos w=0.3u l=0.2u
XMP9a ckb9 a vdd vdd sg13_lv_pmos w=1.2u l=0.2u
XMP9b ckb ckd ckb9 vdd sg13_lv_pmos w=1.2u l=0.2u
XMN9a ckb a vss vss sg13_lv_nmos w=0.3u l=0.2u
XMN9b ckb ckd vss vss sg13_lv_nmos w=0.3u l=0.2u
XMP10 ckd1 ck vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN10 ckd1 ck vss vss sg13_lv_nmos w=0.15u l=0.5u
XMP11 ckd ckd1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMN11 ckd ckd1 vss vss sg13_lv_nmos w=0.15u l=0.2u
XMP12 ckbd1 ckb vdd vdd sg13_lv_pmos w=0.3u l=0.2u
XMN12 ckbd1 ckb vss vss sg13_lv_nmos w=0.15u l=0.5u
XMP13 ckbd ckbd1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMN13 ckbd ckbd1 vss vss sg13_lv_nmos w=0.15u l=0.2u
.ends rfsw_nvg_osc
