* rfsw_por: power-on reset, por_n low from the start of a supply ramp until VDD is up
.subckt rfsw_por vdd vss por_n

* level: q = vdd - Vsg(P diode) over 1 Mohm, so x's pull-down turns on once VDD is past
* about |Vtp| + Vtn; the branch runs only while por_n is low
XMPE e por_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPQ q q e vdd sg13_lv_pmos w=1u l=0.5u
XRQ q vss vss rhigh w=0.5u l=368u
* q held near vss on a fast ramp, so release waits for the branch
XCQ q vss cap_cmim w=5u l=5u

* x high (reset) until the pull-down overpowers the weak pull-up
XMNX x q vss vss sg13_lv_nmos w=1u l=0.5u
XMPX x por_n vdd vdd sg13_lv_pmos w=0.15u l=2u
* once released, x is kept low and the branch and the pull-up are off: no static current
XMKX x por_n vss vss sg13_lv_nmos w=0.15u l=1u
* x follows a fast ramp through 40 fF to vdd, so the reset holds from the ramp's start
XCX x vdd cap_cmim w=5u l=5u

* output
XMIp por_n x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMIn por_n x vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends rfsw_por
