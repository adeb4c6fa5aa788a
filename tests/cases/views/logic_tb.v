module logic_tb;
    reg a, b, c;
    wire inv, inv_postfix, tielo, and2, or2, xor2, aoi21;
    integer code, errors;

    case_inv u_inv (.A(a), .Z(inv));
    case_inv_postfix u_inv_postfix (.A(a), .Z(inv_postfix));
    case_tielo u_tielo (.Y(tielo));
    case_and2 u_and2 (.A(a), .B(b), .Z(and2));
    case_or2 u_or2 (.A(a), .B(b), .Z(or2));
    case_xor2 u_xor2 (.A(a), .B(b), .Z(xor2));
    case_aoi21 u_aoi21 (.A(a), .B(b), .C(c), .Z(aoi21));

    initial begin
        errors = 0;
        for (code = 0; code < 8; code = code + 1) begin
            {c, b, a} = code[2:0];
            #1;
            if (inv !== !a) errors = errors + 1;
            if (inv_postfix !== !a) errors = errors + 1;
            if (tielo !== 1'b0) errors = errors + 1;
            if (and2 !== (a && b)) errors = errors + 1;
            if (or2 !== (a || b)) errors = errors + 1;
            if (xor2 !== (a != b)) errors = errors + 1;
            if (aoi21 !== !((a && b) || c)) errors = errors + 1;
        end
        if (errors == 0)
            $display("logic_tb pass");
        else
            $display("logic_tb fail: %0d mismatches", errors);
        $finish;
    end
endmodule
