/* a divide-by-two with its reset gated by EN, in the form that OpenROAD writes */
module toggle (CLK,
    EN,
    RST_N,
    Q);
 input CLK;
 input EN;
 input RST_N;
 output Q;

 wire [1:0] state;
 wire \clear.n ;
 wire q_next;

 // pins in Verilog order, which is not the subcircuit order
 sg13g2_nand2_1 _1_ (.Y(q_next),
    .B(state[1]),
    .A(\clear.n ));
 sg13g2_inv_1 _2_ (.A(RST_N),
    .Y(state[0]));
 sg13g2_dfrbp_1 \state[1]$_DFF_PN0_  (.RESET_B(EN),
    .D(q_next),
    .Q(state[1]),
    .Q_N(),
    .CLK(CLK));
 sg13g2_nand2_1 _3_ (.A(EN), .B(state[0]), .Y(\clear.n ));
 sg13g2_antennanp ANTENNA_1 (.A(CLK));
 sg13g2_fill_1 FILLER_0_0 ();
 assign Q = state[1];
endmodule
