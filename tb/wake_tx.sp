* wake_tx: wake from power-down into TX, one cycle out of RX
.param sel_from=0 sel_to={vdd}
.include tb/wake.inc

.save v(tx) v(pd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1p 105.2n 0 1p
wrdata wake.data v(tx) v(pd)
.endc
.end
