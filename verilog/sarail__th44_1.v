// written by python -m sarail.views.verilog from cells/th44_1/topology.toml, with delays from the typical Liberty sarail__tt_025C_1v80.lib at input slew point 2 (0.0531 ns) and load point 2 (0.0034 pF) of cell_rise and cell_fall, the greatest over each pin's timing groups
`timescale 1ns / 1ps

primitive sarail__th44_1__Z (Z, A, B, C, D);
    output Z;
    input A;
    input B;
    input C;
    input D;
    reg Z;

    table
    //  A B C D : Z : Z+
        0 0 0 0 : ? : 0 ;
        ? ? 0 1 : ? : - ;
        ? ? 1 0 : ? : - ;
        ? 0 ? 1 : ? : - ;
        ? 1 ? 0 : ? : - ;
        0 ? ? 1 : ? : - ;
        1 ? ? 0 : ? : - ;
        1 1 1 1 : ? : 1 ;
    endtable
endprimitive

`celldefine
module sarail__th44_1 (A, B, C, D, Z);
    input A;
    input B;
    input C;
    input D;
    output Z;

    sarail__th44_1__Z udp_Z (Z, A, B, C, D);

    specify
        (A => Z) = (0.234, 0.530);
        (B => Z) = (0.232, 0.528);
        (C => Z) = (0.232, 0.511);
        (D => Z) = (0.234, 0.476);
    endspecify
endmodule
`endcelldefine
