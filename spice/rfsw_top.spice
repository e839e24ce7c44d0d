* rfsw_top: RF switch with its sequencer
.subckt rfsw_top ant tx rx clk rst_n pd sel_tx idle vdd vss
Xrf ant tx rx gt ct gr cr vdd vss rfsw_rf
* arm_ok high: no negative supply to wait for
Xseq clk rst_n pd sel_tx vdd gt ct gr cr idle vdd vss rfsw_seq
.ends rfsw_top
