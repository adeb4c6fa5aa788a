module cordial_counter (
    input  wire       clk,
    input  wire       rst_n,
    (* cordial_supply = "VDDL" *)
    input  wire [3:0] d,
    (* cordial_supply = "VDDL" *)
    input  wire       load,
    (* cordial_supply = "VDDL" *)
    input  wire       en,
    output reg  [7:0] q,
    output wire       vddl_present
);

    wire [3:0] d_core;
    wire       load_core;
    wire       en_core;
    wire       tie_vddl;

    // VDDL-domain inputs, each through its own converter
    cordial_lcmlc_x1 lc_d0   (.A(d[0]), .Z(d_core[0]));
    cordial_lcmlc_x1 lc_d1   (.A(d[1]), .Z(d_core[1]));
    cordial_lcmlc_x1 lc_d2   (.A(d[2]), .Z(d_core[2]));
    cordial_lcmlc_x1 lc_d3   (.A(d[3]), .Z(d_core[3]));
    cordial_lcmlc_x1 lc_load (.A(load), .Z(load_core));
    cordial_lcmlc_x1 lc_en   (.A(en),   .Z(en_core));

    // VDDL presence flag
    cordial_tiehi_vddl tie_present (.Y(tie_vddl));
    cordial_lcmlc_x1   lc_present  (.A(tie_vddl), .Z(vddl_present));

    // counter
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 8'd0;
        else if (load_core)
            q <= {4'd0, d_core};
        else if (en_core)
            q <= q + 8'd1;
    end

endmodule
