* the variant's bias blocks as transistors: reference, generator, clamp and the two gate drivers
* the deck names the drivers' inputs in_t and in_r and loads gate_tx and gate_rx (gt is an operator in ngspice expressions)
XREF vdd 0 ib_nvg ib_vgon rfsw_ref
XNVG vdd 0 vnn vnn_ok arm_ok lost ib_nvg rfsw_nvg
XVGON vdd 0 vgon vgon_ok ib_vgon rfsw_vgon
XDRT in_t gate_tx vgon vdd 0 vnn rfsw_gdrv
XDRR in_r gate_rx vgon vdd 0 vnn rfsw_gdrv
