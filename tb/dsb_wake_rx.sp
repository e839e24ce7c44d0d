* dsb_wake_rx: wake from power-down into RX, one cycle out of TX, dual-supply variant
.param sel_from={vdd} sel_to=0
* the bias blocks' start before the clock runs (the slowest corner's ready within it)
.param tstart=1.6u
.include tb/dsb_wake.inc

.save v(rx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* steps of up to 0.5 ns; the error control takes the tone's steps from the wake edge on, 60 ns
option trtol=14
tran 1p 1745.2n 0 0.5n uic
wrdata wake.data v(rx) v(pd) v(xdut.gt) v(xdut.gr) v(xdut.vnn) v(xdut.vgon)
.endc
.end
