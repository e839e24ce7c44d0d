* vgon_refill: the gate-on clamp with both gate drivers and rfsw_rf, one arm change per microsecond
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice

* full supply from t = 0 through 1 ohm of bond wire and grid; vnn from a bench source at the
* generator's level through 100 ohm, as the reservoir would hold it over a change
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vnns vnns 0 -0.55
Rnn vnns vnn 100

* arm changes every microsecond from 0.5 us, the off-going input 20 ns ahead of the on-going one
Vit it 0 PWL(0 0 0.5u 0 0.5001u {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0
+ 4.5u 0 4.5001u {vdd} 5.5u {vdd} 5.5001u 0 6.5u 0 6.5001u {vdd} 7.5u {vdd} 7.5001u 0)
Vir ir 0 PWL(0 {vdd} 0.48u {vdd} 0.4801u 0 1.52u 0 1.5201u {vdd} 2.48u {vdd} 2.4801u 0 3.52u 0 3.5201u {vdd}
+ 4.48u {vdd} 4.4801u 0 5.52u 0 5.5201u {vdd} 6.48u {vdd} 6.4801u 0 7.52u 0 7.5201u {vdd})
XBT in_t it vdd 0 sg13g2_buf_4
XBR in_r ir vdd 0 sg13g2_buf_4

XREF vdd 0 ib_nvg ib_vgon rfsw_ref
XIBN ib_nvg ib_nvg 0 0 sg13_lv_nmos w=0.3u l=8u
XVGON vdd 0 vgon vgon_ok ib_vgon rfsw_vgon
XDRT in_t gate_tx vgon vdd 0 vnn rfsw_gdrv
XDRR in_r gate_rx vgon vdd 0 vnn rfsw_gdrv
XRF ant tx rx gate_tx 0 gate_rx 0 vdd 0 rfsw_rf
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50

* the reservoir at the clamp's level, the gate lines at their rails (RX on at the start)
.ic v(vgon)=VGON_IC v(gate_tx)=-0.55 v(gate_rx)=VGON_IC

.save v(vgon) v(vgon_ok) v(gate_tx) v(gate_rx) vsupply#branch vnns#branch
.control
tran 0.5n 8u
meas tran vgon_before avg v(vgon) from=0.3u to=0.48u
meas tran vgon_min min v(vgon) from=1u to=8u
meas tran vgon_max max v(vgon) from=1u to=8u
meas tran vgon_end avg v(vgon) from=7.3u to=7.48u
meas tran idd_avg avg vsupply#branch from=1.48u to=7.48u
meas tran q_nn integ vnns#branch from=1.48u to=7.48u
echo "vgon before the changes $&vgon_before, over them $&vgon_min to $&vgon_max, at the end $&vgon_end"
echo "supply current over six changes $&idd_avg A, charge into vnn $&q_nn C"
.endc
.end
