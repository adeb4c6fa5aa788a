module converters_tb;
    reg a;
    wire [2:0] z;
    integer errors;

`ifdef USE_POWER_PINS
    supply1 vdd, vddl;
    supply0 vss;

    cordial_lcmlc_x1 u_lcmlc_x1 (.VDD(vdd), .VDDL(vddl), .VSS(vss), .A(a), .Z(z[0]));
    cordial_lcmlc_x4 u_lcmlc_x4 (.VDD(vdd), .VDDL(vddl), .VSS(vss), .A(a), .Z(z[1]));
    cordial_cmlc_x1 u_cmlc_x1 (.VDD(vdd), .VDDL(vddl), .VSS(vss), .A(a), .Z(z[2]));
`else
    cordial_lcmlc_x1 u_lcmlc_x1 (.A(a), .Z(z[0]));
    cordial_lcmlc_x4 u_lcmlc_x4 (.A(a), .Z(z[1]));
    cordial_cmlc_x1 u_cmlc_x1 (.A(a), .Z(z[2]));
`endif

    // the specify delays reach hundreds of ns, so each level is read 1 us after it is set
    initial begin
        errors = 0;
        a = 1'b0;
        #1000 if (z !== 3'b000) errors = errors + 1;
        a = 1'b1;
        #1000 if (z !== 3'b111) errors = errors + 1;
        a = 1'b0;
        #1000 if (z !== 3'b000) errors = errors + 1;
        if (errors == 0)
            $display("converters_tb pass");
        else
            $display("converters_tb fail: %0d mismatches", errors);
        $finish;
    end
endmodule
