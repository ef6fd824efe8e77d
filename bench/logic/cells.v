// sg13g2 cells of the synthesised sequencer, with typical delays, for the logic bench
//
// The kit's Verilog models give every arc zero delay, which collapses the self-timed wordline
// pulse and leaves the order of WL_EN, SAE, LAT_EN and PRE_B to the simulator's event queue.
// Every cell that the netlist uses is therefore modelled here, with the kit's functions and its
// latch and flip-flop primitives, and a specify block (iverilog -gspecify). Each pair is
// (cell_rise, cell_fall) in ns from sg13g2_stdcell_typ_1p20V_25C.lib at the table point named
// beside it (input transition, output load). Every arc is read at the same point, the second
// transition and the lightest load, because the bench knows no wire loads.
`timescale 1ns/1ps

// gates

module sg13g2_and2_1 (output X, input A, B);
    and (X, A, B);
    specify
        (A => X) = (0.098, 0.090);  // 0.0966 ns, 0.001 pF
        (B => X) = (0.102, 0.097);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_or3_1 (output X, input A, B, C);
    or (X, A, B, C);
    specify
        (A => X) = (0.105, 0.160);  // 0.0966 ns, 0.001 pF
        (B => X) = (0.101, 0.156);  // 0.0966 ns, 0.001 pF
        (C => X) = (0.093, 0.141);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_buf_1 (output X, input A);
    buf (X, A);
    specify
        (A => X) = (0.083, 0.085);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_inv_1 (output Y, input A);
    not (Y, A);
    specify
        (A => Y) = (0.040, 0.040);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_inv_4 (output Y, input A);
    not (Y, A);
    specify
        (A => Y) = (0.031, 0.032);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_mux2_1 (output X, input A0, A1, S);
    ihp_mux2 select (X, A0, A1, S);
    specify
        (A0 => X) = (0.113, 0.129);  // 0.0966 ns, 0.001 pF
        (A1 => X) = (0.107, 0.129);  // 0.0966 ns, 0.001 pF
        (S => X) = (0.113, 0.139);   // 0.0966 ns, 0.001 pF, the arc without a when condition
    endspecify
endmodule

module sg13g2_nand2_1 (output Y, input A, B);
    nand (Y, A, B);
    specify
        (A => Y) = (0.044, 0.053);  // 0.0966 ns, 0.001 pF
        (B => Y) = (0.052, 0.060);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_nand2b_1 (output Y, input A_N, B);
    wire a;
    not (a, A_N);
    nand (Y, a, B);
    specify
        (A_N => Y) = (0.085, 0.095);  // 0.0966 ns, 0.001 pF
        (B => Y) = (0.052, 0.061);    // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_nor2_1 (output Y, input A, B);
    nor (Y, A, B);
    specify
        (A => Y) = (0.066, 0.051);  // 0.0966 ns, 0.001 pF
        (B => Y) = (0.058, 0.043);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_nor2b_1 (output Y, input A, B_N);
    wire b;
    not (b, B_N);
    nor (Y, A, b);
    specify
        (A => Y) = (0.058, 0.043);    // 0.0966 ns, 0.001 pF
        (B_N => Y) = (0.105, 0.092);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_nor2b_2 (output Y, input A, B_N);
    wire b;
    not (b, B_N);
    nor (Y, A, b);
    specify
        (A => Y) = (0.051, 0.039);    // 0.0966 ns, 0.001 pF
        (B_N => Y) = (0.117, 0.107);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_o21ai_1 (output Y, input A1, A2, B1);
    wire either;
    or (either, A1, A2);
    nand (Y, either, B1);
    specify
        (A1 => Y) = (0.095, 0.073);  // 0.0966 ns, 0.001 pF
        (A2 => Y) = (0.088, 0.063);  // 0.0966 ns, 0.001 pF
        (B1 => Y) = (0.050, 0.051);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

// delay cells

module sg13g2_dlygate4sd1_1 (output X, input A);
    buf (X, A);
    specify
        (A => X) = (0.149, 0.174);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_dlygate4sd3_1 (output X, input A);
    buf (X, A);
    specify
        (A => X) = (0.386, 0.402);  // 0.0966 ns, 0.001 pF
    endspecify
endmodule

// latch and flip-flop with low-active reset
// The reset arcs are clear arcs, which have a cell_fall table only.

module sg13g2_dlhrq_1 (output Q, input D, GATE, RESET_B);
    wire clear, state;
    not (clear, RESET_B);
    ihp_latch_r latch (state, 1'b0, GATE, D, clear);
    buf (Q, state);
    specify
        (D => Q) = (0.221, 0.198);     // 0.0966 ns, 0.001 pF
        (GATE => Q) = (0.203, 0.207);  // 0.0966 ns, 0.001 pF
        (RESET_B => Q) = 0.102;        // 0.0966 ns, 0.001 pF
    endspecify
endmodule

module sg13g2_dfrbpq_1 (output Q, input CLK, D, RESET_B);
    wire clear, state;
    not (clear, RESET_B);
    ihp_dff_r flop (state, 1'b0, CLK, D, clear, 1'b0);
    buf (Q, state);
    specify
        (CLK => Q) = (0.194, 0.192);  // 0.0966 ns, 0.001 pF
        (RESET_B => Q) = 0.265;       // 0.0966 ns, 0.001 pF
    endspecify
endmodule

// tie cells, in case the mapper places a constant

module sg13g2_tiehi (output L_HI);
    assign L_HI = 1'b1;
endmodule

module sg13g2_tielo (output L_LO);
    assign L_LO = 1'b0;
endmodule
