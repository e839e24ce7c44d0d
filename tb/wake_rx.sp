* wake_rx: wake from power-down into RX, one cycle out of TX
.param sel_from={vdd} sel_to=0
.include tb/wake.inc

.save v(rx) v(pd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1p 105.2n 0 1p
wrdata wake.data v(rx) v(pd)
.endc
.end
