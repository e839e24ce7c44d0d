* dsb_settle: the variant with its bias blocks as transistors from power-up through TX, RX and power-down, no tone
* charge tolerance of the error control 1 fC, not the default 10 fC: the detector's sense nodes
* carry a few fC (50 nA for tens of ns), and with the default the steps crossed the oscillator's
* edges with those nodes unresolved and ngspice stopped (timestep too small at the sense isolbox);
* this run has no tone, so the tighter tolerance costs little
.option chgtol=1e-15
.include spice/ind_q.spice
.include spice/rfsw_rf.spice
.include spice/rfsw_ref.spice
.include spice/rfsw_nvg_det.spice
.include spice/rfsw_nvg_osc.spice
.include spice/rfsw_nvg_pump.spice
.include spice/rfsw_nvg.spice
.include spice/rfsw_vgon.spice
.include spice/rfsw_gdrv.spice

* supply up in 50 ns from 0 V through 1 ohm of bond wire and grid, run from zero (uic): ngspice
* finds no operating point for the whole variant in some states, so each state's runs start
* from every node as this run leaves it; the reference, the detector and the clamp settle by
* 2.5 us
Vsupply vsupply 0 PWL(0 0 50n {vdd})
Rsupply vsupply vdd 1

* the reservoirs brought up with the supply and held at their regulated levels through 1 kohm
* for this run alone, so that every node settles as it will be while the generator and the
* clamp regulate; the runs that measure hold nothing (the pump would otherwise run from a dead
* detector while the reference starts, and the 50 ns ramp would leave vgon at VDD)
Vnnhold vnn_hold 0 PWL(0 0 50n VNN_SET)
Rnnhold vnn_hold vnn 1k
Vgonhold vgon_hold 0 PWL(0 0 50n VGON_SET)
Rgonhold vgon_hold vgon 1k

* TX until 3.0 us, RX from 3.02 us (the sequencer's dead time), power-down from 3.1 us
Vst st_s 0 PWL(0 0 50n {vdd} 3u {vdd} 3.0002u 0)
Rst st_s st 100
Vsr sr_s 0 PWL(0 0 3.02u 0 3.0202u {vdd} 3.1u {vdd} 3.1002u 0)
Rsr sr_s sr 100
XBT in_t st vdd 0 sg13g2_buf_4
XBR in_r sr vdd 0 sg13g2_buf_4
.include tb/dsb_bias.inc

XRF ant tx rx gate_tx 0 gate_rx 0 vdd 0 rfsw_rf
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50

* every node, stored over the states' last 0.25 us
.save all
.control
set filetype=ascii
tran 1n 3.2u 2.95u MAX_STEP uic
write dsb_settle.raw
.endc
.end
