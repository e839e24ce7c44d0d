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
.include spice/rfsw_dsb_top.spice

* regulated levels of the reservoirs, set by .ic in every bench that starts regulating
.param vnn0=-0.55 vgon0={min(vdd, 1.18)}
