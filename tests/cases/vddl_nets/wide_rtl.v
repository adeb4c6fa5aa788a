module cordial_wide #(
    parameter WIDTH = 6
) (
    input  wire             clk,
    (* cordial_supply = "VDDL" *)
    input  wire [WIDTH-1:0] d,
    output reg  [WIDTH-1:0] q
);

    wire [WIDTH-1:0] d_core;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : gen_lc
            cordial_lcmlc_x1 lc (.A(d[bit_index]), .Z(d_core[bit_index]));
        end
    endgenerate

    always @(posedge clk)
        q <= d_core;

endmodule
