* dual-supply benches' common part: the variant's blocks and its top
.include spice/rfsw_core.spice
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include build/rfsw_seq.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice
.include spice/rfsw_por.spice
.include spice/rfsw_dsb_top.spice

* regulated levels of the reservoirs; every bench that includes this file starts regulating
.param vnn0=-0.58 vgon0={min(vdd, 1.18)}
* nothing else by .ic: the benches start from a supply ramp, every other node at 0 V
.ic v(xdut.vnn)={vnn0} v(xdut.vgon)={vgon0}
