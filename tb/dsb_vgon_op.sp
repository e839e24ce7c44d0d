* dsb_vgon_op: the clamp's regulated vgon at full supply, from the operating point of the reference and the clamp
.include spice/rfsw_ref.spice
.include spice/rfsw_vgon.spice

Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
XREF vdd 0 ib_nvg ib_vgon rfsw_ref
XIBN ib_nvg ib_nvg 0 0 sg13_lv_nmos w=0.3u l=8u
XVGON vdd 0 vgon vgon_ok ib_vgon rfsw_vgon

.control
op
echo "clamp $&v(vgon) $&v(vgon_ok)"
.endc
.end
