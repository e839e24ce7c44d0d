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

* vnn's reservoir at its regulated level; every bench that includes this file starts regulating.
* vgon is not set: with VDD at 0 V the clamp's dip sink (XMBK) drains vgon's reservoir within
* 1 ps, and its start at 1.18 V only kicked every other node in the first femtoseconds (both arms'
* gates 0.12 mV over their channels at 10 fs in the frame at tt); vgon starts at 0 V and the
* clamp charges it before the clock runs
.param vnn0=-0.58
* nothing else by .ic: the benches start from a supply ramp, every other node at 0 V
.ic v(xdut.vnn)={vnn0}
