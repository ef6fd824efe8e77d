// Behavioural model of the macro's access sequence, as seen at the sequencer's pins
`timescale 1ns/1ps

module sequence_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic       LP,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       RESOLVED,
    output logic       ready,
    output logic [3:0] row,
    output logic [1:0] column,
    output logic [3:0] data,
    output logic       reading,
    output logic       writing,
    output logic       lowpower,
    output logic       accepted,
    output logic       sensing
);

    logic [1:0] release_edges;
    logic [5:0] address;
    logic [3:0] write_data;
    logic resolved;

    assign ready = RST_N && release_edges == 2 && !reading && !writing;
    assign sensing = reading && !resolved;

    // request latches, open while CLK is low and READY is high
    assign row = (ready && !CLK) ? A[5:2] : address[5:2];
    assign column = (ready && !CLK) ? A[1:0] : address[1:0];
    assign data = (ready && !CLK && WE) ? D : write_data;

    // reset, and READY at the second falling edge after its release
    always @(negedge RST_N) begin
        release_edges = 0;
        address = '0;
        write_data = '0;
        reading = 0;
        writing = 0;
        lowpower = 0;
        accepted = 0;
        resolved = 0;
    end

    always @(negedge CLK)
        if (RST_N && release_edges < 2) release_edges = release_edges + 1;

    // accesses
    // A write lasts one cycle. A read ends at the first rising edge after RESOLVED has risen.
    always @(posedge CLK) begin
        logic was_ready;
        was_ready = ready;
        accepted = 0;
        if (RST_N) begin
            if (was_ready) begin
                address = A;
                if (WE) write_data = D;
                if (CE) begin
                    accepted = 1;
                    reading = !WE;
                    writing = WE;
                    lowpower = LP;
                    resolved = 0;
                end
            end else if (writing) begin
                writing = 0;
            end else if (reading && resolved) begin
                reading = 0;
            end
        end
    end

    always @(posedge RESOLVED)
        if (reading) resolved = 1;

endmodule
