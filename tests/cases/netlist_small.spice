* arm_case: gate netlist on kit standard cells, generated from a Yosys netlist
.subckt arm_case clk rst_n enable request on off ready vdd vss
Xcell1 net9 enable request vdd vss sg13g2_nor2b_1
Xcell2 ready cell2_Q_N_open clk tie_high rst_n vdd vss sg13g2_dfrbp_1
Xstate state_on state_off clk net9 rst_n vdd vss sg13g2_dfrbp_1
Xon_driver on state_on vdd vss sg13g2_buf_4
Xoff_driver off state_off vdd vss sg13g2_buf_4
Xtie_high tie_high vdd vss sg13g2_tiehi
.ends arm_case
