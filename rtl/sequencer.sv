// Pomra access sequencer. A request is captured at a rising edge of CLK while READY is high,
// and the access then runs in half-cycles: PRE_B, WL_EN and WDE in phase 1, SAE and LAT_EN from
// the falling edge (held LP_WAIT more cycles in a low-power read), then one cycle of precharge
// with READY high. The output stage is instanced cells, so the order of the control edges is set
// by structure and delay cells rather than by the mapper.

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

    (* keep *) sg13g2_lgcp_1 reset_gate (.GCLK(reset_clock), .CLK(CLK), .GATE(~reset_sync[1]));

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

    logic ready, accept, waiting, hold;
    logic request_clock, data_clock, wait_clock;

    assign ready = reset_sync[1] & ~active;
    assign accept = CE & ready;
    assign waiting = active & lowpower & ~write;
    assign hold = waiting & (wait_count != WaitBits'(LP_WAIT));

    // clock gates
    (* keep *) sg13g2_lgcp_1 request_gate (.GCLK(request_clock), .CLK(CLK), .GATE(accept));
    (* keep *) sg13g2_lgcp_1 data_gate (.GCLK(data_clock), .CLK(request_clock), .GATE(WE));
    (* keep *) sg13g2_lgcp_1 wait_gate (.GCLK(wait_clock), .CLK(CLK), .GATE(waiting));

    // request registers
    always_ff @(posedge request_clock or negedge RST_N)
        if (!RST_N) begin
            row      <= '0;
            column   <= '0;
            write    <= 1'b0;
            lowpower <= 1'b0;
        end else begin
            row      <= A[5:2];
            column   <= A[1:0];
            write    <= WE;
            lowpower <= LP;
        end

    always_ff @(posedge data_clock or negedge RST_N)
        if (!RST_N) data <= '0;
        else data <= D;

    // low-power wait counter
    always_ff @(posedge wait_clock or negedge RST_N)
        if (!RST_N) wait_count <= '0;
        else if (wait_count == WaitBits'(LP_WAIT)) wait_count <= '0;
        else wait_count <= wait_count + 1'b1;

    // access phase
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) active <= 1'b0;
        else active <= accept | hold;

    // a latch open while CLK is low costs less clock energy than a falling-edge flop
    (* keep *) sg13g2_dllrq_1 sense_latch (.Q(sense), .D(active & ~write), .GATE_N(CLK), .RESET_B(RST_N));

    // control edges
    logic latch_on, active_late0, active_late1, drive, latch_held, wordline_on;
    logic sense_on, write_on, wordline_held, precharge_off;

    (* keep *) sg13g2_and2_1 latch_gate (.X(latch_on), .A(sense), .B(active));

    // WL_EN and WDE rise two delay cells after the access starts, so the new row and column
    // decodes (about 0.3 ns downstream) have settled before a cell or a data line is driven
    (* keep *) sg13g2_dlygate4sd3_1 start_delay0 (.X(active_late0), .A(active));
    (* keep *) sg13g2_dlygate4sd3_1 start_delay1 (.X(active_late1), .A(active_late0));
    (* keep *) sg13g2_and2_1 drive_gate (.X(drive), .A(active), .B(active_late1));

    // the wordline and SAE are held one delay cell past LAT_EN falling, so Q is latched before
    // the bitlines move
    (* keep *) sg13g2_dlygate4sd3_1 latch_delay (.X(latch_held), .A(LAT_EN));
    (* keep *) sg13g2_or2_1 wordline_gate (.X(wordline_on), .A(drive), .B(latch_held));
    (* keep *) sg13g2_and2_1 sense_gate (.X(sense_on), .A(sense), .B(wordline_on));
    (* keep *) sg13g2_and2_1 write_gate (.X(write_on), .A(write), .B(drive));

    // precharge resumes one delay cell after WL_EN falls, to let the wordline drivers turn off
    (* keep *) sg13g2_dlygate4sd3_1 precharge_delay (.X(wordline_held), .A(WL_EN));
    (* keep *) sg13g2_or2_1 precharge_gate (.X(precharge_off), .A(active), .B(wordline_held));

    // output drivers
    (* keep *) sg13g2_buf_8 pre_b_driver (.X(PRE_B), .A(precharge_off));
    (* keep *) sg13g2_buf_4 sae_driver (.X(SAE), .A(sense_on));
    (* keep *) sg13g2_buf_2 lat_en_driver (.X(LAT_EN), .A(latch_on));
    (* keep *) sg13g2_buf_2 wl_en_driver (.X(WL_EN), .A(wordline_on));
    (* keep *) sg13g2_buf_2 wde_driver (.X(WDE), .A(write_on));
    (* keep *) sg13g2_buf_2 ready_driver (.X(READY), .A(ready));
    (* keep *) sg13g2_buf_1 lps_driver (.X(LPS), .A(lowpower));

    for (genvar i = 0; i < 4; i++) begin : g_row
        (* keep *) sg13g2_buf_2 ra_driver (.X(RA[i]), .A(row[i]));
        (* keep *) sg13g2_buf_1 dw_driver (.X(DW[i]), .A(data[i]));
    end

    for (genvar i = 0; i < 2; i++) begin : g_column
        (* keep *) sg13g2_buf_2 ca_driver (.X(CA[i]), .A(column[i]));
    end

endmodule
