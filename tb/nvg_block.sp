* nvg_block: the generator regulating alone from a supply ramp, loaded as in the top
* charge tolerance of the error control 1 fC, not the default 10 fC: the detector's sense nodes
* carry a few fC (50 nA for tens of ns), and with the default the steps crossed the oscillator's
* edges with those nodes unresolved and ngspice stopped (timestep too small at the sense isolbox)
.option chgtol=1e-15
* tb/nvg.py runs it beside tb/nvg.sp for vnn and its ripple over whole regulation cycles, which
* take about 20 us each at tt and would cost the whole circuit most of its time
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice

.param tramp=RAMP_S

* supply from 0 V, nothing set by .ic
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Xref vdd 0 ib_nvg ib_vgon rfsw_ref
Xnvg vdd 0 vnn vnn_ok arm_ok lost ib_nvg rfsw_nvg
Xvgon vdd 0 vgon vgon_ok ib_vgon rfsw_vgon

* both drivers, TX on and RX off, each into an arm's 0.76 pF of gate
Xtxin tx_in vdd 0 sg13g2_tiehi
Xrxin rx_in vdd 0 sg13g2_tielo
Xdtx tx_in gt vgon vdd 0 vnn rfsw_gdrv
Xdrx rx_in gr vgon vdd 0 vnn rfsw_gdrv
Xcgt gt 0 cap_cmim w=22.5u l=22.5u
Xcgr gr 0 cap_cmim w=22.5u l=22.5u
* wiring as in rfsw_dsb_top
CWVNN vnn 0 8f
CWVGON vgon 0 8f

.save v(vdd) v(vnn) v(xnvg.pump_en)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1n STOP_S 0 1n
wrdata DATA_FILE v(vdd) v(vnn) v(xnvg.pump_en)
.endc
.end
