module cordial_wide (clk,
    d,
    q);
 input clk;
 input [5:0] d;
 output [5:0] q;

 wire \d_core[0] ;
 wire \d_core[1] ;
 wire \d_core[2] ;
 wire \d_core[3] ;
 wire \d_core[4] ;
 wire \d_core[5] ;

 cordial_lcmlc_x1 \gen_lc[0].lc  (.A(d[0]),
    .Z(\d_core[0] ));
 cordial_lcmlc_x1 \gen_lc[1].lc  (.A(d[1]),
    .Z(\d_core[1] ));
 cordial_lcmlc_x1 \gen_lc[2].lc  (.A(d[2]),
    .Z(\d_core[2] ));
 cordial_lcmlc_x1 \gen_lc[3].lc  (.A(d[3]),
    .Z(\d_core[3] ));
 cordial_lcmlc_x1 \gen_lc[4].lc  (.A(d[4]),
    .Z(\d_core[4] ));
 cordial_lcmlc_x1 \gen_lc[5].lc  (.A(d[5]),
    .Z(\d_core[5] ));
 sg13g2_dfrbpq_1 \q[0]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[0] ),
    .Q(q[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[1]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[1] ),
    .Q(q[1]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[2]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[2] ),
    .Q(q[2]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[3]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[3] ),
    .Q(q[3]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[4]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[4] ),
    .Q(q[4]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[5]$_DFF_P_  (.RESET_B(1'b1),
    .D(\d_core[5] ),
    .Q(q[5]),
    .CLK(clk));
endmodule
