module small (clk,
    q,
    d);
 input clk;
 output q;
 input [1:0] d;

 wire \state[0] ;
 wire _1_;

 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_inv_1 _7_ (.Y(_1_),
    .A(d[1]));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_1_),
    .RESET_B(d[0]),
    .Q(\state[0] ));
 sg13g2_inv_1 output1 (.A(\state[0] ),
    .Y(q));
 sg13g2_antennanp ANTENNA_1 (.A(d[1]));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
