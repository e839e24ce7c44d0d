* wake_rx: wake from power-down into RX, one cycle out of TX
.param sel_from={vdd} sel_to=0
.include tb/wake.inc

.save v(rx) v(pd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* steps of up to 20 ps before the tone. Twice the default truncation tolerance takes a
* quarter fewer steps with the tone, and moved the wake by under 0.1 ns at tt and ss_1p08V_m40C.
option trtol=14
* 80 ns after the wake edge: the channel still drifts by 0.05 dB past 85 ns at
* ss_1p08V_m40C, and the final value must have settled
tran 1p 125.2n 0 20p
wrdata wake.data v(rx) v(pd)
.endc
.end
