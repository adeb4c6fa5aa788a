module lcmlc_x1_tb;
    reg a;
    wire z;
    integer errors;

`ifdef USE_POWER_PINS
    supply1 vdd, vddl;
    supply0 vss;

    cordial_lcmlc_x1 u_lc (.VDD(vdd), .VDDL(vddl), .VSS(vss), .A(a), .Z(z));
`else
    cordial_lcmlc_x1 u_lc (.A(a), .Z(z));
`endif

    initial begin
        errors = 0;
        a = 1'b0;
        #1 if (z !== 1'b0) errors = errors + 1;
        a = 1'b1;
        #1 if (z !== 1'b1) errors = errors + 1;
        a = 1'b0;
        #1 if (z !== 1'b0) errors = errors + 1;
        if (errors == 0)
            $display("lcmlc_x1_tb pass");
        else
            $display("lcmlc_x1_tb fail: %0d mismatches", errors);
        $finish;
    end
endmodule
