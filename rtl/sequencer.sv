// Pomra access sequencer. The request latches follow A, WE, D and LP while CLK is low and READY
// is high, and close at the rising edge that accepts the request. A read is then self-timed:
// the wordline is a pulse cut by a delay chain, sense enable follows it, and the data latches
// close when a replica sense amplifier has resolved. The access ends at the first rising edge
// after that (a write at the next edge), and READY returns for one cycle of precharge.

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic       LP,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       RESOLVED,
    output logic [3:0] RA,
    output logic [1:0] CA,
    output logic [3:0] DW,
    output logic       PRE_B,
    output logic       WL_EN,
    output logic       WDE,
    output logic       SAEF,
    output logic       SAEL,
    output logic       LAT_EN,
    output logic       READY
);

    // reset synchroniser, clocked only until it has released the sequencer
    logic [1:0] reset_sync;
    logic reset_clock;

    // The synchroniser steps on falling CLK edges through a plain NOR. reset_sync[1] rises
    // while CLK is low, which only shortens the last pulse, and the gated clock then stays low.
    (* keep *) sg13g2_nor2_1 reset_gate (.Y(reset_clock), .A(CLK), .B(reset_sync[1]));

    always_ff @(posedge reset_clock or negedge RST_N)
        if (!RST_N) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], RST_N};

    // request and phase state
    logic [3:0] row;
    logic [1:0] column;
    logic [3:0] data;
    logic write, lowpower;
    logic active, resolved, started, reading;
    logic accept, capture_open, data_open;

    (* keep *) sg13g2_nor2b_1 ready_gate (.Y(READY), .A(active), .B_N(reset_sync[1]));
    assign accept = CE & READY;

    // latch gates
    // READY only changes while CLK is high, so neither gate can glitch. The write data opens on
    // WE itself rather than on the write latch, which still holds the last access's WE for a
    // moment after CLK falls and would let D through on the first read after a write.
    (* keep *) sg13g2_nor2b_1 capture_gate (.Y(capture_open), .A(CLK), .B_N(READY));
    (* keep *) sg13g2_and2_1 data_gate (.X(data_open), .A(capture_open), .B(WE));

    // request latches
    // A, WE and LP reach the decoders and the sense enables during the low phase ahead of the
    // accepting edge, so they have settled before WL_EN rises. They must hold until just after it.
    logic [5:0] address_held;

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : address_latch
        (* keep *) sg13g2_dlhrq_1 latch (.Q(address_held[bit_index]), .D(A[bit_index]),
                                         .GATE(capture_open), .RESET_B(RST_N));
    end
    // A reset in the middle of an access clears the access flop first, and the chain and sense
    // enable follow a few gate delays later. Until then WE and LP must hold, or a low-power read
    // switches to the fast enable and the data latches open while RST_N is low. Sense enable
    // follows LAT_EN, so LAT_EN holds them through a read.
    logic mode_reset_n;

    (* keep *) sg13g2_or3_1 mode_reset (.X(mode_reset_n), .A(RST_N), .B(started), .C(LAT_EN));
    (* keep *) sg13g2_dlhrq_1 write_latch (.Q(write), .D(WE), .GATE(capture_open), .RESET_B(mode_reset_n));
    (* keep *) sg13g2_dlhrq_1 lowpower_latch (.Q(lowpower), .D(LP), .GATE(capture_open),
                                              .RESET_B(mode_reset_n));
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : data_latch
        (* keep *) sg13g2_dlhrq_1 latch (.Q(data[bit_index]), .D(D[bit_index]),
                                         .GATE(data_open), .RESET_B(RST_N));
    end
    assign row = address_held[5:2];
    assign column = address_held[1:0];

    // access phase
    // A write holds for one cycle. A read holds until the first rising edge that finds its latch
    // closed. The read term takes reading rather than the access state itself, which keeps the
    // access flop's fanout within the Liberty's limit of 8, where the flow leaves kept cells
    // alone. RESOLVED is asynchronous to CLK, and a flop that samples it just as it rises only
    // decides between this edge and the next, both of which are correct.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) active <= 1'b0;
        else active <= accept | (reading & ~resolved);

    // wordline pulse
    // WL_EN follows the access state directly. The row decoder's four gates still put the
    // wordline about 0.3 ns behind PRE_B at tt, and a delay cell here cost 44 fJ a read.
    // A tap of the chain cuts WL_EN again, early in a read and later in a write. Every tap is
    // ANDed with the start, so the whole chain clears within a gate delay when the access ends,
    // and the write branch only switches in a write.
    logic pulse_delayed, pulse_end, write_started, write_delayed, write_end;
    logic wordline_cut;
    logic decode_delayed, sense_start;

    assign started = active;
    (* keep *) sg13g2_nor2b_1 read_gate (.Y(reading), .A(write), .B_N(started));
    (* keep *) sg13g2_dlygate4sd1_1 pulse_delay (.X(pulse_delayed), .A(started));
    (* keep *) sg13g2_and2_1 pulse_tap (.X(pulse_end), .A(pulse_delayed), .B(started));
    (* keep *) sg13g2_and2_1 write_branch (.X(write_started), .A(pulse_end), .B(write));
    (* keep *) sg13g2_dlygate4sd3_1 write_delay (.X(write_delayed), .A(write_started));
    (* keep *) sg13g2_and2_1 write_tap (.X(write_end), .A(write_delayed), .B(started));
    (* keep *) sg13g2_mux2_1 wordline_select (.X(wordline_cut), .A0(pulse_end), .A1(write_end),
                                              .S(write));
    (* keep *) sg13g2_nor2b_1 wordline_gate (.Y(WL_EN), .A(wordline_cut), .B_N(started));

    // SAE about one decoder delay after WL_EN falls, so the wordline is down before sensing
    (* keep *) sg13g2_buf_1 decode_delay (.X(decode_delayed), .A(pulse_end));
    (* keep *) sg13g2_and2_1 decode_tap (.X(sense_start), .A(decode_delayed), .B(reading));

    // The replica amplifier's output rises once it has resolved and falls again when its enable
    // does, so it sets a latch that holds until the read's chain clears. The latch takes
    // reading, which is high whenever it may open, rather than a constant 1 from the kit's tie
    // cell: with the tie cell, whole-macro runs stopped in ngspice as this latch opened, for a
    // reason we did not find. No delay cell follows the replica. Its skew was sized for it to
    // resolve after an amplifier with 60 mV, but against the drawn amplifiers it resolves with
    // one that sees 75 to 100 mV (Design review, row R1), and it has no timeout.
    logic latch_closed;

    (* keep *) sg13g2_dlhrq_1 resolve_latch (.Q(latch_closed), .D(reading), .GATE(RESOLVED),
                                             .RESET_B(reading));
    assign resolved = latch_closed;

    // data latches, then sense enable
    (* keep *) sg13g2_nor2b_1 latch_gate (.Y(LAT_EN), .A(latch_closed), .B_N(sense_start));
    logic fast_mode;

    (* keep *) sg13g2_inv_1 mode_invert (.Y(fast_mode), .A(lowpower));
    // Both enables are taken from LAT_EN through the same gate, so SAEL rises as late as SAEF
    // and both fall after the data latches have closed. With an AND gate SAEL was about 0.1 ns
    // earlier and rose before the wordline fell at four corners.
    (* keep *) sg13g2_nor2b_2 fast_enable (.Y(SAEF), .A(lowpower), .B_N(LAT_EN));
    (* keep *) sg13g2_nor2b_2 lowpower_enable (.Y(SAEL), .A(fast_mode), .B_N(LAT_EN));

    (* keep *) sg13g2_and2_1 write_gate (.X(WDE), .A(write), .B(WL_EN));

    // Precharge resumes one delay cell after WL_EN falls in a write, and as soon as the replica
    // has closed the data latches in a read.
    logic write_held, write_closed, finished_n, precharge_on;

    (* keep *) sg13g2_dlygate4sd1_1 write_hold (.X(write_held), .A(write_end));
    (* keep *) sg13g2_and2_1 write_done (.X(write_closed), .A(write_held), .B(write));
    (* keep *) sg13g2_nor2_1 finished_gate (.Y(finished_n), .A(latch_closed), .B(write_closed));
    (* keep *) sg13g2_nand2_1 precharge_gate (.Y(precharge_on), .A(active), .B(finished_n));

    // PRE_B driver, sized for edges under 0.4 ns at ss on the 16 precharge cells
    (* keep *) sg13g2_inv_4 pre_b_driver (.Y(PRE_B), .A(precharge_on));

    // the request latches drive their lines directly
    assign RA = row;
    assign CA = column;
    assign DW = data;

endmodule
