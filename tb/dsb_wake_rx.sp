* dsb_wake_rx: wake from power-down into RX, one cycle out of TX, dual-supply variant
.param sel_from={vdd} sel_to=0
.include tb/dsb_wake.inc

.save v(rx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* as tb/wake_rx.sp: steps of up to 20 ps before the tone, 80 ns after the wake edge
option trtol=14
tran 1p 165.2n 0 20p
wrdata wake.data v(rx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.endc
.end
