// Written by python -m sarail.counter from sarail/counter/register_rank.toml.
module register_rank (RST, D0, D1, KO, KI, KN, Q0, Q1, K1);
    input RST;
    input [3:0] D0;
    input [3:0] D1;
    output KO;
    input KI;
    input KN;
    output [3:0] Q0;
    output [3:0] Q1;
    output K1;

    wire [3:0] rank1_rail0;
    wire [3:0] rank1_rail1;
    wire rank1_request;
    wire [3:0] rank1_bit_complete;
    wire rank1_complete;
    wire rank2_request;
    wire [3:0] rank2_bit_complete;
    wire rank2_complete;

    // RANK1 RAILS
    sarail__th22d_1 rank1_rail0_bit0 (.A(D0[0]), .B(rank1_request), .RST(RST), .Z(rank1_rail0[0]));
    sarail__th22d_1 rank1_rail0_bit1 (.A(D0[1]), .B(rank1_request), .RST(RST), .Z(rank1_rail0[1]));
    sarail__th22d_1 rank1_rail0_bit2 (.A(D0[2]), .B(rank1_request), .RST(RST), .Z(rank1_rail0[2]));
    sarail__th22d_1 rank1_rail0_bit3 (.A(D0[3]), .B(rank1_request), .RST(RST), .Z(rank1_rail0[3]));
    sarail__th22n_1 rank1_rail1_bit0 (.A(D1[0]), .B(rank1_request), .RST(RST), .Z(rank1_rail1[0]));
    sarail__th22n_1 rank1_rail1_bit1 (.A(D1[1]), .B(rank1_request), .RST(RST), .Z(rank1_rail1[1]));
    sarail__th22n_1 rank1_rail1_bit2 (.A(D1[2]), .B(rank1_request), .RST(RST), .Z(rank1_rail1[2]));
    sarail__th22n_1 rank1_rail1_bit3 (.A(D1[3]), .B(rank1_request), .RST(RST), .Z(rank1_rail1[3]));

    // RANK1 COMPLETION
    sarail__th12_1 rank1_detect_bit0 (.A(rank1_rail0[0]), .B(rank1_rail1[0]), .Z(rank1_bit_complete[0]));
    sarail__th12_1 rank1_detect_bit1 (.A(rank1_rail0[1]), .B(rank1_rail1[1]), .Z(rank1_bit_complete[1]));
    sarail__th12_1 rank1_detect_bit2 (.A(rank1_rail0[2]), .B(rank1_rail1[2]), .Z(rank1_bit_complete[2]));
    sarail__th12_1 rank1_detect_bit3 (.A(rank1_rail0[3]), .B(rank1_rail1[3]), .Z(rank1_bit_complete[3]));
    sarail__th44_1 rank1_detect (.A(rank1_bit_complete[0]), .B(rank1_bit_complete[1]), .C(rank1_bit_complete[2]), .D(rank1_bit_complete[3]), .Z(rank1_complete));
    sky130_fd_sc_hd__inv_1 rank1_invert (.A(rank1_complete), .Y(KO));

    // RANK2 RAILS
    sarail__th22n_1 rank2_rail0_bit0 (.A(rank1_rail0[0]), .B(rank2_request), .RST(RST), .Z(Q0[0]));
    sarail__th22n_1 rank2_rail0_bit1 (.A(rank1_rail0[1]), .B(rank2_request), .RST(RST), .Z(Q0[1]));
    sarail__th22n_1 rank2_rail0_bit2 (.A(rank1_rail0[2]), .B(rank2_request), .RST(RST), .Z(Q0[2]));
    sarail__th22n_1 rank2_rail0_bit3 (.A(rank1_rail0[3]), .B(rank2_request), .RST(RST), .Z(Q0[3]));
    sarail__th22n_1 rank2_rail1_bit0 (.A(rank1_rail1[0]), .B(rank2_request), .RST(RST), .Z(Q1[0]));
    sarail__th22n_1 rank2_rail1_bit1 (.A(rank1_rail1[1]), .B(rank2_request), .RST(RST), .Z(Q1[1]));
    sarail__th22n_1 rank2_rail1_bit2 (.A(rank1_rail1[2]), .B(rank2_request), .RST(RST), .Z(Q1[2]));
    sarail__th22n_1 rank2_rail1_bit3 (.A(rank1_rail1[3]), .B(rank2_request), .RST(RST), .Z(Q1[3]));

    // RANK2 COMPLETION
    sarail__th12_1 rank2_detect_bit0 (.A(Q0[0]), .B(Q1[0]), .Z(rank2_bit_complete[0]));
    sarail__th12_1 rank2_detect_bit1 (.A(Q0[1]), .B(Q1[1]), .Z(rank2_bit_complete[1]));
    sarail__th12_1 rank2_detect_bit2 (.A(Q0[2]), .B(Q1[2]), .Z(rank2_bit_complete[2]));
    sarail__th12_1 rank2_detect_bit3 (.A(Q0[3]), .B(Q1[3]), .Z(rank2_bit_complete[3]));
    sarail__th44_1 rank2_detect (.A(rank2_bit_complete[0]), .B(rank2_bit_complete[1]), .C(rank2_bit_complete[2]), .D(rank2_bit_complete[3]), .Z(rank2_complete));
    sky130_fd_sc_hd__inv_1 rank2_invert (.A(rank2_complete), .Y(rank1_request));

    // RANK2 JOIN
    sarail__th22_2 rank2_join (.A(KI), .B(KN), .Z(rank2_request));

    // CARRY1 BIT0
    sarail__th22_1 carry1_bit0 (.A(Q1[0]), .B(rank2_bit_complete[0]), .Z(K1));
endmodule
