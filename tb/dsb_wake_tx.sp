* dsb_wake_tx: wake from power-down into TX, one cycle out of RX, dual-supply variant
.param sel_from=0 sel_to={vdd}
* the bias blocks' start before the clock runs (the slowest corner's ready within it)
.param tstart=1.6u
.include tb/dsb_wake.inc

.save v(tx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* steps of up to 0.5 ns; the error control takes the tone's steps from the wake edge on, 60 ns
option trtol=14
tran 1p 1745.2n 0 0.5n uic
wrdata wake.data v(tx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.endc
.end
