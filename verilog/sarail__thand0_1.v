// written by python -m sarail.views.verilog from cells/thand0_1/topology.toml, with delays from the typical Liberty sarail__tt_025C_1v80.lib at input slew point 2 (0.0531 ns) and load point 2 (0.0034 pF) of cell_rise and cell_fall, the greatest over each pin's timing groups
`timescale 1ns / 1ps

primitive sarail__thand0_1__Z (Z, A, B, C, D);
    output Z;
    input A;
    input B;
    input C;
    input D;
    reg Z;

    table
    //  A B C D : Z : Z+
        0 0 0 0 : ? : 0 ;
        0 0 ? 1 : ? : - ;
        0 0 1 ? : ? : - ;
        0 1 0 0 : ? : - ;
        0 1 1 0 : ? : 1 ;
        1 0 0 0 : ? : - ;
        1 0 0 1 : ? : 1 ;
        1 1 0 0 : ? : 1 ;
    endtable
endprimitive

`celldefine
module sarail__thand0_1 (A, B, C, D, Z);
    input A;
    input B;
    input C;
    input D;
    output Z;

    sarail__thand0_1__Z udp_Z (Z, A, B, C, D);

    specify
        (A => Z) = (0.262, 0.609);
        (B => Z) = (0.217, 0.760);
        (C => Z) = (0.240, 0.526);
        (D => Z) = (0.241, 0.726);
    endspecify
endmodule
`endcelldefine
