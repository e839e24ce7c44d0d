// arm_case as a routed netlist: generated names escaped, one output left open, a filler
module arm_case (clk,
    enable,
    off,
    on,
    ready,
    request,
    rst_n);
 input clk;
 input enable;
 output off;
 output on;
 output ready;
 input request;
 input rst_n;

 wire _0_;
 wire \state.on ;
 wire state_off;
 wire tie;

 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_nor2b_1 \$abc$12$auto$blifparse.cc:397$3  (.Y(_0_),
    .B_N(request),
    .A(enable));
 sg13g2_dfrbp_1 \$auto$ff.cc:337:slice$9  (.CLK(clk),
    .D(tie),
    .RESET_B(rst_n),
    .Q(ready),
    .Q_N());
 sg13g2_dfrbp_1 state (.RESET_B(rst_n),
    .Q_N(state_off),
    .Q(\state.on ),
    .D(_0_),
    .CLK(clk));
 sg13g2_buf_4 on_driver (.X(on),
    .A(\state.on ));
 sg13g2_buf_4 off_driver (.A(state_off),
    .X(off));
 sg13g2_tiehi tie_high (.L_HI(tie));
endmodule
