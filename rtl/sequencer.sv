// Pomra access sequencer. The request latches follow A and WE while CLK is low and READY is
// high, and close at the rising edge that accepts the request. The access then runs in
// half-cycles: PRE_B, WL_EN and WDE in phase 1, SAE and LAT_EN from the falling edge (held
// LP_WAIT more cycles in a low-power read), then one cycle of precharge with READY high. The
// output stage is instanced cells, so the order of the control edges is set by structure and
// delay cells rather than by the mapper.

module sequencer #(
    parameter int LP_WAIT = 2
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic       LP,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] RA,
    output logic [1:0] CA,
    output logic [3:0] DW,
    output logic       LPS,
    output logic       PRE_B,
    output logic       WL_EN,
    output logic       WDE,
    output logic       SAE,
    output logic       LAT_EN,
    output logic       READY
);

    localparam int WaitBits = $clog2(LP_WAIT + 1);

    // reset synchroniser, clocked only until it has released the sequencer
    logic [1:0] reset_sync;
    logic reset_clock;

    // The synchroniser steps on falling CLK edges through a plain NOR. reset_sync[1] rises
    // while CLK is low, which only shortens the last pulse, and the gated clock then stays low.
    (* keep *) sg13g2_nor2_1 reset_gate (.Y(reset_clock), .A(CLK), .B(reset_sync[1]));

    always_ff @(posedge reset_clock or negedge RST_N)
        if (!RST_N) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    // request and phase state
    logic [3:0] row;
    logic [1:0] column;
    logic [3:0] data;
    logic write, lowpower;
    logic active, sense;
    logic [WaitBits-1:0] wait_count;

    logic accept, waiting, hold;
    logic capture_open, data_open, wait_clock;

    (* keep *) sg13g2_nor2b_1 ready_gate (.Y(READY), .A(active), .B_N(reset_sync[1]));
    assign accept = CE & READY;
    assign waiting = active & lowpower & ~write;
    assign hold = waiting & (wait_count != '0);

    // latch gates
    // READY only changes while CLK is high, so neither gate can glitch. The write data opens on
    // WE itself rather than on the write latch, which still holds the last access's WE for a
    // moment after CLK falls and would let D through on the first read after a write.
    (* keep *) sg13g2_nor2b_1 capture_gate (.Y(capture_open), .A(CLK), .B_N(READY));
    (* keep *) sg13g2_and2_1 data_gate (.X(data_open), .A(capture_open), .B(WE));

    // The wait counter steps on falling edges through a plain NOR, because waiting only
    // changes while CLK is high. It counts 1, 2, 0 at the falling edges of a low-power read,
    // and the access ends at the rising edge that finds it back at 0.
    (* keep *) sg13g2_nor2_1 wait_gate (.Y(wait_clock), .A(CLK), .B(~waiting));

    // request latches
    // A and WE reach the decoders during the low phase ahead of the accepting edge, so the
    // decode has settled before WL_EN rises. They must hold until just after that edge.
    logic [5:0] address_held;

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : address_latch
        (* keep *) sg13g2_dlhrq_1 latch (.Q(address_held[bit_index]), .D(A[bit_index]),
                                         .GATE(capture_open), .RESET_B(RST_N));
    end
    (* keep *) sg13g2_dlhrq_1 write_latch (.Q(write), .D(WE), .GATE(capture_open), .RESET_B(RST_N));
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : data_latch
        (* keep *) sg13g2_dlhrq_1 latch (.Q(data[bit_index]), .D(D[bit_index]),
                                         .GATE(data_open), .RESET_B(RST_N));
    end
    assign row = address_held[5:2];
    assign column = address_held[1:0];

    // low-power wait counter
    always_ff @(posedge wait_clock or negedge RST_N)
        if (!RST_N) wait_count <= '0;
        else if (wait_count == WaitBits'(LP_WAIT)) wait_count <= '0;
        else wait_count <= wait_count + 1'b1;

    // access phase
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) active <= 1'b0;
        else active <= accept | hold;

    // A latch open while CLK is low costs less clock energy than a falling-edge flop. Its input
    // takes READY for ~active, which saves an inverter on the busiest net.
    (* keep *) sg13g2_dllrq_1 sense_latch (.Q(sense), .D(~(READY | write)), .GATE_N(CLK), .RESET_B(RST_N));

    // control edges
    logic wordline_held, precharge_on;

    (* keep *) sg13g2_and2_1 latch_gate (.X(LAT_EN), .A(sense), .B(active));

    // WL_EN is the access state delayed by one cell. The decodes have settled before the edge,
    // so the delay only has to put its rise after PRE_B and its fall after LAT_EN, which falls
    // straight from the state, so Q is latched before the bitlines move. SAE and WDE follow it.
    (* keep *) sg13g2_dlygate4sd3_1 wordline_delay (.X(WL_EN), .A(active));
    (* keep *) sg13g2_and2_2 sense_gate (.X(SAE), .A(sense), .B(WL_EN));
    (* keep *) sg13g2_and2_1 write_gate (.X(WDE), .A(write), .B(WL_EN));

    // precharge resumes one delay cell after WL_EN falls, to let the wordline drivers turn off
    (* keep *) sg13g2_dlygate4sd1_1 precharge_delay (.X(wordline_held), .A(WL_EN));
    (* keep *) sg13g2_nor2_1 precharge_gate (.Y(precharge_on), .A(active), .B(wordline_held));

    // PRE_B driver, sized for edges under 0.4 ns at ss on the 16 precharge cells
    (* keep *) sg13g2_inv_4 pre_b_driver (.Y(PRE_B), .A(precharge_on));

    // LP may only change while READY is high, so it is not latched
    assign lowpower = LP;
    (* keep *) sg13g2_buf_1 lowpower_buffer (.X(LPS), .A(LP));

    // the request latches drive their lines directly
    assign RA = row;
    assign CA = column;
    assign DW = data;

endmodule
