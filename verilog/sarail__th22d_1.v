// written by python -m sarail.views.verilog from cells/th22d_1/topology.toml, with delays from the typical Liberty sarail__tt_025C_1v80.lib at input slew point 2 (0.0531 ns) and load point 2 (0.0034 pF) of cell_rise and cell_fall, the greatest over each pin's timing groups
`timescale 1ns / 1ps

primitive sarail__th22d_1__Z (Z, A, B, RST);
    output Z;
    input A;
    input B;
    input RST;
    reg Z;

    table
    //  A B RST : Z : Z+
        0 0 0   : ? : 0 ;
        ? ? 1   : ? : 1 ;
        0 1 0   : ? : - ;
        1 0 0   : ? : - ;
        1 1 ?   : ? : 1 ;
    endtable
endprimitive

`celldefine
module sarail__th22d_1 (A, B, RST, Z);
    input A;
    input B;
    input RST;
    output Z;

    sarail__th22d_1__Z udp_Z (Z, A, B, RST);

    specify
        (A => Z) = (0.191, 0.503);
        (B => Z) = (0.195, 0.534);
        (RST => Z) = (0.138, 0.416);
    endspecify
endmodule
`endcelldefine
