module cordial_counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [1:0] d,
    input  wire       load,
    output reg  [1:0] q,
    output wire       vddl_present
);

    wire [1:0] d_core;
    wire       load_core;
    wire       tie_vddl;

    cordial_lcmlc_x1 lc_d0   (.A(d[0]), .Z(d_core[0]));
    cordial_lcmlc_x1 lc_d1   (.A(d[1]), .Z(d_core[1]));
    cordial_lcmlc_x1 lc_load (.A(load), .Z(load_core));

    cordial_tiehi_vddl tie_present (.Y(tie_vddl));
    cordial_lcmlc_x1   lc_present  (.A(tie_vddl), .Z(vddl_present));

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 2'd0;
        else if (load_core)
            q <= d_core;
    end

endmodule
