// Reset test of the synthesised sequencer: no output unknown once RST_N has done its work
`timescale 1ns/1ps

module reset_tb;

    logic CLK, RST_N, CE, WE, LP, RESOLVED;
    logic [5:0] A;
    logic [3:0] D;
    wire [3:0] RA;
    wire [1:0] CA;
    wire [3:0] DW;
    wire PRE_B, WL_EN, WDE, SAEF, SAEL, LAT_EN, READY;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .LP(LP), .A(A), .D(D), .RESOLVED(RESOLVED),
        .RA(RA), .CA(CA), .DW(DW), .PRE_B(PRE_B), .WL_EN(WL_EN), .WDE(WDE), .SAEF(SAEF),
        .SAEL(SAEL), .LAT_EN(LAT_EN), .READY(READY)
    );

    wire [16:0] outputs = {RA, CA, DW, PRE_B, WL_EN, WDE, SAEF, SAEL, LAT_EN, READY};
    logic [16:0] unknown = '0;
    logic clock_running = 0;

    function automatic string output_name(input integer index);
        if (index >= 13) return $sformatf("RA[%0d]", index - 13);
        if (index >= 11) return $sformatf("CA[%0d]", index - 11);
        if (index >= 7) return $sformatf("DW[%0d]", index - 7);
        case (index)
            6: return "PRE_B";
            5: return "WL_EN";
            4: return "WDE";
            3: return "SAEF";
            2: return "SAEL";
            1: return "LAT_EN";
            default: return "READY";
        endcase
    endfunction

    task automatic check();
        integer index;
        for (index = 0; index < 17; index = index + 1)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index]) $display("%0.3f ns: %s is %b", $realtime, output_name(index),
                                              outputs[index]);
                unknown[index] = 1'b1;
            end
    endtask

    always begin
        #2.5;
        if (clock_running) CLK = !CLK;
    end

    // outputs sampled every 0.1 ns once the reset has settled
    always begin
        #0.1;
        if ($realtime > 10.0) check();
    end

    // A replica that resolves 2 ns after either enable, enough to end each read.
    always @(SAEF or SAEL) RESOLVED <= #2.0 (SAEF | SAEL);

    // one request at the next edge, then four cycles for it to finish
    task automatic access(input logic write, input logic lowpower);
        #0.5;
        CE = 1;
        WE = write;
        LP = lowpower;
        @(posedge CLK) #0.5;
        CE = 0;
        repeat (4) @(posedge CLK);
    endtask

    // The request inputs stay unknown until RST_N is released, because the request latches
    // must not pass them while READY is low.
    initial begin
        CLK = 0;
        CE = 0;
        RESOLVED = 0;
        WE = 1'bx;
        LP = 1'bx;
        A = 'x;
        D = 'x;
        RST_N = 0;

        // reset with the clock held low, then running
        #20;
        clock_running = 1;
        #21;

        // release in the high phase; READY follows the second falling edge
        @(posedge CLK) #1.2;
        RST_N = 1;
        WE = 0;
        LP = 0;
        A = 6'd37;
        D = 4'd6;
        repeat (3) @(posedge CLK);

        // a write, a fast read and a low-power read, so that state the reset missed shows
        access(1, 0);
        access(0, 0);
        access(0, 1);

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
