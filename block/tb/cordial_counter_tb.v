`timescale 1ns/1ps

module cordial_counter_tb;

    localparam PERIOD = 1000.0;

    // the VDDL-domain inputs change 10 ns after a rising edge, and the converter's delay
    // (231 ns in its model) leaves them settled long before the next one
    localparam INPUT_DELAY = 10.0;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg  [3:0] d = 4'd0;
    reg        load = 1'b0;
    reg        en = 1'b0;
    wire [7:0] q;
    wire       vddl_present;

    reg  [7:0] expected = 8'd0;
    integer    checks = 0;
    integer    mismatches = 0;
    integer    bit_index;

    cordial_counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .d(d),
        .load(load),
        .en(en),
        .q(q),
        .vddl_present(vddl_present)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            expected <= 8'd0;
        else if (load)
            expected <= {4'd0, d};
        else if (en)
            expected <= expected + 8'd1;
    end

    // compare half a period after each rising edge
    always @(negedge clk) begin
        checks = checks + 1;
        if (q !== expected) begin
            mismatches = mismatches + 1;
            $display("gls: MISMATCH at %t: q = %b, expected %b", $realtime, q, expected);
        end
        if (vddl_present !== 1'b1) begin
            mismatches = mismatches + 1;
            $display("gls: MISMATCH at %t: vddl_present = %b, expected 1", $realtime, vddl_present);
        end
    end

    task cycles(input integer count);
        begin
            repeat (count) @(posedge clk);
            #(INPUT_DELAY);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        cycles(2);
        rst_n = 1'b1;
        cycles(1);

        // walking one and walking zero, so that a converter on the wrong bit of d shows
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
            d = 4'd1 << bit_index;
            load = 1'b1;
            cycles(1);
            d = ~(4'd1 << bit_index);
            cycles(1);
        end
        load = 1'b0;

        // load 11
        d = 4'd11;
        load = 1'b1;
        cycles(1);
        load = 1'b0;

        // count, then hold
        en = 1'b1;
        cycles(20);
        en = 1'b0;
        d = 4'd2;
        cycles(5);

        // load takes priority over enable
        d = 4'd15;
        load = 1'b1;
        en = 1'b1;
        cycles(1);
        load = 1'b0;

        // through the wrap from 255 to 0
        cycles(250);

        // asynchronous reset in the middle of a count
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 8);
        if (q !== 8'd0) begin
            mismatches = mismatches + 1;
            $display("gls: MISMATCH at %t: q = %b during reset", $realtime, q);
        end
        cycles(1);
        rst_n = 1'b1;
        cycles(3);
        en = 1'b0;
        cycles(2);

        if (mismatches == 0 && checks > 0)
            $display("gls: PASS: %0d comparisons of q and vddl_present, no mismatch", checks);
        else
            $display("gls: FAIL: %0d mismatches in %0d comparisons", mismatches, checks);
        $finish;
    end

endmodule
