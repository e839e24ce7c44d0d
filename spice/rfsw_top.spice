* rfsw_top: RF switch with its sequencer
.subckt rfsw_top ant tx rx clk rst_n pd sel_tx idle vdd vss
Xrf ant tx rx gt ct gr cr vdd vss rfsw_rf
Xseq clk rst_n pd sel_tx gt ct gr cr idle vdd vss rfsw_seq
.ends rfsw_top
