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
* the pump between bursts (a running oscillator has no operating point); the detector's sense
* nodes near their levels; vnn0 just past the detector's trip (pump_en low), else no operating point
.ic v(xdut.vnn)={vnn0} v(xdut.vgon)={vgon0} v(xdut.xnvg.pump_en)=0
* the ready latch set, as the regulating reservoirs imply; without it there is no operating point
.ic v(xdut.ready)={vdd} v(xdut.ready_m)={vdd} v(xdut.ready_s)={vdd}
.ic v(xdut.xnvg.xdet.s2)={vnn0+0.218} v(xdut.xnvg.xdet.s1)={vnn0+0.41}
