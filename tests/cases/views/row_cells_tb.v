module row_cells_tb;
`ifdef USE_POWER_PINS
    wire vdd, vddl, vss;

    cordial_fill_vddl_1 u_fill (.VDD(vdd), .VDDL(vddl), .VSS(vss));
    cordial_tap_vddl u_tap (.VDD(vdd), .VDDL(vddl), .VSS(vss));
`else
    cordial_fill_vddl_1 u_fill ();
    cordial_tap_vddl u_tap ();
`endif
endmodule
