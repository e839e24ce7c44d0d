* cell pin orders for the netlist writer's tests, as on the kit's .subckt lines
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK
+ D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
