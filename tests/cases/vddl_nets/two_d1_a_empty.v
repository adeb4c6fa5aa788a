module cordial_counter (clk,
    load,
    rst_n,
    vddl_present,
    d1_seen,
    d,
    q);
 input clk;
 input load;
 input rst_n;
 output vddl_present;
 output d1_seen;
 input [1:0] d;
 output [1:0] q;

 wire _0_;
 wire _1_;
 wire \d_core[0] ;
 wire \d_core[1] ;
 wire load_core;
 wire tie_vddl;

 cordial_lcmlc_x1 lc_d0 (.A(d[0]),
    .Z(\d_core[0] ));
 cordial_lcmlc_x1 lc_d1 (.A(),
    .Z(\d_core[1] ));
 cordial_lcmlc_x1 lc_load (.A(load),
    .Z(load_core));
 cordial_lcmlc_x1 lc_d1_far (.A(d[1]),
    .Z(d1_seen));
 cordial_tiehi_vddl tie_present (.Y(tie_vddl));
 cordial_lcmlc_x1 lc_present (.A(tie_vddl),
    .Z(vddl_present));
 sg13g2_mux2_1 _2_ (.A0(q[0]),
    .A1(\d_core[0] ),
    .S(load_core),
    .X(_0_));
 sg13g2_mux2_1 _3_ (.A0(q[1]),
    .A1(\d_core[1] ),
    .S(load_core),
    .X(_1_));
 sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(q[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_1_),
    .Q(q[1]),
    .CLK(clk));
endmodule
