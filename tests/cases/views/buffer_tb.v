module buffer_tb;
    reg a;
    wire z, y;
    integer errors;

    case_buf u_buf (.A(a), .Z(z));
    case_tiehi u_tiehi (.Y(y));

    initial begin
        errors = 0;
        a = 1'b0;
        #1 if (z !== 1'b0 || y !== 1'b1) errors = errors + 1;
        a = 1'b1;
        #1 if (z !== 1'b1 || y !== 1'b1) errors = errors + 1;
        if (errors == 0)
            $display("buffer_tb pass");
        else
            $display("buffer_tb fail: %0d mismatches", errors);
        $finish;
    end
endmodule
