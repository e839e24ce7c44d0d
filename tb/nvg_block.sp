* nvg_block: rfsw_ref + rfsw_nvg from a supply ramp, a gate driver's arm changes on vnn
* a development deck for tb/stress_bench.py (it fills STRESS_SAVES)
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_gdrv.spice

.param tramp=1u

* supply ramp from 0; vgon as a bench source, min(VDD, 1.2 V)
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vgon vgon 0 PWL(0 0 {tramp} {min(vdd, 1.2)})

* reference: ib_nvg into the generator, ib_vgon into a diode NMOS as the clamp loads it
Xr vdd 0 ib ibv rfsw_ref
Xdv ibv ibv 0 0 sg13_lv_nmos w=1u l=4u
Xn vdd 0 vnn vnn_ok arm_ok lost ib rfsw_nvg

* vnn's load: 40 nA from vss (leakage and the drivers' bias stacks), rising with the supply
Iload 0 vnn PWL(0 0 {tramp} 40n)

* one arm change: a driver turns its 0.76 pF gate on at 30 us and off at 40 us
Vins ins 0 PWL(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0)
Xbuf in ins vdd 0 sg13g2_buf_4
Xd in g vgon vdd 0 vnn rfsw_gdrv
Xcg g 0 cap_cmim w=22.5u l=22.5u

STRESS_SAVES
.save vnn vnn_ok arm_ok xn.pump_en g vdd#branch
.control
tran 1n 50u 0 5n
define larger(a, b) (a + b + abs(a - b)) / 2
* start-up: ramp start to vnn_ok and arm_ok
meas tran tok when v(vnn_ok)=0.6 rise=1
meas tran taok when v(arm_ok)=0.6 rise=1
let startup_us = 1e6 * tok
let arm_ok_us = 1e6 * taok
* regulation before the arm change: 12-30 us
meas tran vtop max v(vnn) from=12u to=30u
meas tran vbot min v(vnn) from=12u to=30u
meas tran vavg avg v(vnn) from=12u to=30u
let vnn_v = vavg
let ripple_mv = 1e3 * (vtop - vbot)
* droop at the gate's fall (the larger dump), and where vnn is 1 us later
meas tran vpre find v(vnn) at=40u
meas tran vpeak max v(vnn) from=40u to=42u
meas tran vpost find v(vnn) at=41.01u
let droop_mv = 1e3 * (vpeak - vpre)
let back_mv = 1e3 * (vpost - vpre)
* supply current: settled, 12-30 us, and the pump's bursts in it
meas tran iavg avg vdd#branch from=12u to=30u
let idd_ua = -1e6 * iavg
* and over one whole regulation cycle, between the second and third burst starts
meas tran tb2 when v(xn.pump_en)=0.6 rise=2
meas tran tb3 when v(xn.pump_en)=0.6 rise=3
meas tran icyc avg vdd#branch from=tb2 to=tb3
let idd_cycle_ua = -1e6 * icyc
let cycle_us = 1e6 * (tb3 - tb2)
* arm_ok never clears after start-up
meas tran aokmin min v(arm_ok) from=5u to=50u
echo "startup_us = $&startup_us"
echo "arm_ok_us = $&arm_ok_us"
echo "vnn_v = $&vnn_v"
echo "ripple_mv = $&ripple_mv"
echo "droop_mv = $&droop_mv"
echo "back_mv = $&back_mv"
echo "idd_ua = $&idd_ua"
echo "idd_cycle_ua = $&idd_cycle_ua"
echo "cycle_us = $&cycle_us"
echo "arm_ok_min_v = $&aokmin"
.endc
.end
