* dsb_wake_tx: wake from power-down into TX, one cycle out of RX, dual-supply variant
.param sel_from=0 sel_to={vdd}
.include tb/dsb_wake.inc

.save v(tx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* as tb/wake_tx.sp: steps of up to 20 ps before the tone, 80 ns after the wake edge
option trtol=14
tran 1p 165.2n 0 20p
wrdata wake.data v(tx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.endc
.end
