* wake_tx: wake from power-down into TX, one cycle out of RX
.param sel_from=0 sel_to={vdd}
.include tb/wake.inc

.save v(tx) v(pd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* steps of up to 20 ps before the tone. Twice the default truncation tolerance takes a
* quarter fewer steps with the tone, and moved the wake by under 0.1 ns at tt and ss_1p08V_m40C.
option trtol=14
tran 1p 105.2n 0 20p
wrdata wake.data v(tx) v(pd)
.endc
.end
