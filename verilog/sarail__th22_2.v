// written by python -m sarail.views.verilog from cells/th22_2/topology.toml, with delays from the typical Liberty sarail__tt_025C_1v80.lib at input slew point 2 (0.0531 ns) and load point 2 (0.0034 pF) of cell_rise and cell_fall, the greatest over each pin's timing groups
`timescale 1ns / 1ps

primitive sarail__th22_2__Z (Z, A, B);
    output Z;
    input A;
    input B;
    reg Z;

    table
    //  A B : Z : Z+
        0 0 : ? : 0 ;
        0 1 : ? : - ;
        1 0 : ? : - ;
        1 1 : ? : 1 ;
    endtable
endprimitive

`celldefine
module sarail__th22_2 (A, B, Z);
    input A;
    input B;
    output Z;

    sarail__th22_2__Z udp_Z (Z, A, B);

    specify
        (A => Z) = (0.173, 0.439);
        (B => Z) = (0.173, 0.439);
    endspecify
endmodule
`endcelldefine
