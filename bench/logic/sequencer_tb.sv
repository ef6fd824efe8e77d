// Self-checking bench of the synthesised sequencer against the access model
`timescale 1ns/1ps

module sequencer_tb;

    // timing of the bench within a cycle, from the rising edge
    localparam realtime LAUNCH = 0.5;
    localparam realtime SAMPLE = 0.1;
    localparam realtime RESET_SETTLE = 1.5;
    localparam realtime RESOLVED_FALL = 0.2;

    // An LP change at 0.15 ns lands after the capture gate has closed (about 0.05 ns) and
    // before READY falls (about 0.24 ns), which is the window that must not change the access.
    localparam realtime LP_EARLY = 0.15;

    // RESOLVED is kept out of the last 0.7 ns before a rising edge. Inside that window the
    // access flop may take either edge, which the design allows, and the model would have to guess.
    localparam realtime RESOLVE_GUARD = 0.7;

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

    wire ready, reading, writing, lowpower, accepted, sensing;
    wire [3:0] row;
    wire [1:0] column;
    wire [3:0] data;

    sequence_model model (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .LP(LP), .A(A), .D(D), .RESOLVED(RESOLVED),
        .ready(ready), .row(row), .column(column), .data(data), .reading(reading),
        .writing(writing), .lowpower(lowpower), .accepted(accepted), .sensing(sensing)
    );

    // failure counts
    integer output_errors = 0;
    integer order_errors = 0;
    integer bench_errors = 0;
    integer reported = 0;

    // cases exercised
    integer fast_reads = 0, lowpower_reads = 0, writes = 0, long_reads = 0;
    integer resets = 0, resets_in_access = 0, early_lp_changes = 0;
    integer read_cycles;

    task automatic report(input string message);
        if (reported < 40) $display("%0.3f ns: %s", $realtime, message);
        reported = reported + 1;
    endtask

    task automatic compare(input string name, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            output_errors = output_errors + 1;
            report($sformatf("%s is %0h, model %0h", name, got, want));
        end
    endtask

    task automatic order_error(input string message);
        order_errors = order_errors + 1;
        report(message);
    endtask

    task automatic bench_error(input string message);
        bench_errors = bench_errors + 1;
        report(message);
    endtask

    // clock grid, kept by step
    realtime period = 5.0;
    realtime last_edge = 0.0;

    // replica sense amplifier
    // It resolves 1.5 to 4 ns after a fast enable and 7 to 15 ns after a low-power one, and
    // returns to zero when its enable falls.
    integer replica_seed = 20411;
    wire sense_enable = SAEF | SAEL;

    function automatic realtime spread(input integer draw, input realtime low, input realtime high);
        if (draw < 0) draw = -draw;
        return low + (high - low) * (draw % 10000) / 10000.0;
    endfunction

    function automatic realtime clear_of_edges(input realtime moment);
        realtime next_edge;
        next_edge = last_edge + period * $ceil((moment - last_edge) / period);
        if (next_edge - moment < RESOLVE_GUARD) return next_edge + 0.1;
        return moment;
    endfunction

    always @(posedge sense_enable) begin : replica
        realtime resolve_at;
        if (SAEL === 1'b1) resolve_at = $realtime + spread($random(replica_seed), 7.0, 15.0);
        else resolve_at = $realtime + spread($random(replica_seed), 1.5, 4.0);
        resolve_at = clear_of_edges(resolve_at);
        #(resolve_at - $realtime) RESOLVED = 1'b1;
    end

    always @(negedge sense_enable) begin
        disable replica;
        RESOLVED <= #(RESOLVED_FALL) 1'b0;
    end

    // rises of the phase outputs in the current cycle
    integer wordline_rises, write_rises, fast_rises, lowpower_rises, latch_rises, precharge_off_rises;
    logic reset_in_cycle;

    // A reset abandons the access, so no phase may begin while RST_N is low.
    task automatic rose(input string name);
        if (RST_N === 1'b0) begin
            output_errors = output_errors + 1;
            report($sformatf("%s rose while RST_N was low", name));
        end
    endtask

    always @(posedge WL_EN) begin
        wordline_rises = wordline_rises + 1;
        rose("WL_EN");
    end
    always @(posedge WDE) begin
        write_rises = write_rises + 1;
        rose("WDE");
    end
    always @(posedge SAEF) begin
        fast_rises = fast_rises + 1;
        rose("SAEF");
    end
    always @(posedge SAEL) begin
        lowpower_rises = lowpower_rises + 1;
        rose("SAEL");
    end
    always @(posedge LAT_EN) begin
        latch_rises = latch_rises + 1;
        rose("LAT_EN");
    end
    always @(posedge PRE_B) begin
        precharge_off_rises = precharge_off_rises + 1;
        rose("PRE_B");
    end

    // edge order
    // While RST_N is low the access is abandoned and sleep_ctrl clamps every wordline, so the
    // order is checked only out of reset, and reset is judged by the values it leaves.
    wire sense_with_wordline = sense_enable & WL_EN;
    wire precharge_with_wordline = !PRE_B & WL_EN;

    always @(posedge sense_with_wordline)
        if (RST_N === 1'b1) order_error("SAE rose while WL_EN was high");

    always @(posedge precharge_with_wordline)
        if (RST_N === 1'b1) order_error("PRE_B fell while WL_EN was high");

    always @(negedge SAEF or negedge SAEL)
        if (RST_N === 1'b1 && LAT_EN !== 1'b0) order_error("SAE fell before LAT_EN closed");

    always @(posedge WDE)
        if (RST_N === 1'b1 && writing !== 1'b1) order_error("WDE rose outside a write");

    // reset values
    always @(negedge RST_N) begin
        reset_in_cycle = 1;
        resets = resets + 1;
        if (reading || writing) resets_in_access = resets_in_access + 1;
        #(RESET_SETTLE);
        if (RST_N === 1'b0) begin
            compare("READY in reset", READY, 0);
            compare("RA in reset", RA, 0);
            compare("CA in reset", CA, 0);
            compare("DW in reset", DW, 0);
            compare("WL_EN in reset", WL_EN, 0);
            compare("WDE in reset", WDE, 0);
            compare("SAEF in reset", SAEF, 0);
            compare("SAEL in reset", SAEL, 0);
            compare("LAT_EN in reset", LAT_EN, 0);
            compare("PRE_B in reset", PRE_B, 0);
        end
    end

    // accesses for the summary
    always @(posedge CLK) begin
        if (accepted === 1'b1) begin
            if (writing) writes = writes + 1;
            else if (lowpower) lowpower_reads = lowpower_reads + 1;
            else fast_reads = fast_reads + 1;
            read_cycles = 1;
        end else if (reading === 1'b1) begin
            read_cycles = read_cycles + 1;
            if (read_cycles == 3) long_reads = long_reads + 1;
        end
    end

    // cycle-by-cycle comparison with the model
    task automatic check_cycle();
        compare("READY", READY, ready);
        compare("RA", RA, row);
        compare("CA", CA, column);
        compare("DW", DW, data);
        compare("WL_EN", WL_EN, 0);
        compare("WDE", WDE, 0);
        compare("SAEF", SAEF, sensing && !lowpower);
        compare("SAEL", SAEL, sensing && lowpower);
        compare("LAT_EN", LAT_EN, sensing);
        compare("PRE_B", PRE_B, sensing);

        // An accepted access gives one pulse of each of its phases, and no other cycle has any.
        if (!reset_in_cycle) begin
            compare("WL_EN pulses", wordline_rises, accepted);
            compare("WDE pulses", write_rises, accepted && writing);
            compare("SAEF pulses", fast_rises, accepted && reading && !lowpower);
            compare("SAEL pulses", lowpower_rises, accepted && reading && lowpower);
            compare("LAT_EN pulses", latch_rises, accepted && reading);
            compare("PRE_B rises", precharge_off_rises, accepted);
        end
    endtask

    // requests, taken in order as READY allows
    typedef struct packed {
        logic write;
        logic lowpower;
        logic early_lp;
        logic [5:0] address;
        logic [3:0] data;
    } request_t;

    logic [$bits(request_t)-1:0] requests[$];
    request_t head, following;
    logic random_mode = 0;
    integer stimulus_seed = 7193;
    integer reset_seed = 5309;

    task automatic request(input logic write, input logic lowpower, input logic [5:0] address,
                           input logic [3:0] write_data, input logic early_lp = 0);
        requests.push_back({write, lowpower, early_lp, address, write_data});
    endtask

    // The request after an early_lp one has its LP driven just after the edge that accepts it.
    task automatic change_lp_early();
        if (accepted !== 1'b1 || requests.size() < 2) return;
        head = requests[0];
        following = requests[1];
        if (head.early_lp) begin
            if (READY !== 1'b1) bench_error("READY fell before the early LP change");
            LP = following.lowpower;
            early_lp_changes = early_lp_changes + 1;
        end
    endtask

    task automatic drive_inputs();
        integer draw;
        if (random_mode) begin
            // CE 70%, WE 50%, LP 30%
            draw = $random(stimulus_seed);
            CE = (draw & 255) < 180;
            WE = draw[8];
            LP = (draw[15:12] < 5);
            A = draw[21:16];
            D = draw[27:24];
        end else begin
            if (accepted === 1'b1 && requests.size() > 0) void'(requests.pop_front());
            if (requests.size() > 0) begin
                head = requests[0];
                CE = 1;
                WE = head.write;
                LP = head.lowpower;
                A = head.address;
                D = head.data;
            end else begin
                CE = 0;
            end
        end
    endtask

    // one clock cycle, from a rising edge to just before the next
    realtime reset_at = -1.0, release_at = -1.0;

    task step();
        wordline_rises = 0;
        write_rises = 0;
        fast_rises = 0;
        lowpower_rises = 0;
        latch_rises = 0;
        precharge_off_rises = 0;
        reset_in_cycle = 0;
        last_edge = $realtime;
        CLK = 1;
        fork
            #(LP_EARLY) change_lp_early();
            #(LAUNCH) drive_inputs();
            if (reset_at >= 0) #(reset_at) RST_N = 0;
            if (release_at >= 0) #(release_at) RST_N = 1;
            #(period / 2) CLK = 0;
            #(period - SAMPLE) check_cycle();
        join
        #(SAMPLE);
        reset_at = -1.0;
        release_at = -1.0;
    endtask

    // steps until every request is taken and the model is idle
    task drain();
        integer count;
        count = 0;
        while (!(requests.size() == 0 && ready === 1'b1)) begin
            step();
            count = count + 1;
            if (count > 40) begin
                bench_error("the model did not return to idle within 40 cycles");
                requests.delete();
                count = 0;
                reset_pulse(0.3, period * 0.3);
            end
        end
    endtask

    task clock_period(input realtime new_period);
        drain();
        period = new_period;
    endtask

    // reset for two cycles from an offset in the next one, released at an offset in the third
    task reset_pulse(input realtime assert_offset, input realtime release_offset);
        reset_at = assert_offset;
        step();
        step();
        release_at = release_offset;
        step();
    endtask

    task random_cycles(input integer count);
        integer index, draw;
        random_mode = 1;
        for (index = 0; index < count; index = index + 1) begin
            draw = $random(reset_seed);
            if (draw[27:20] < 3) begin
                random_mode = 0;
                reset_pulse(spread($random(stimulus_seed), 0.3, period - SAMPLE - RESET_SETTLE - 0.1),
                            draw[10] ? period * 0.25 : period * 0.75);
                random_mode = 1;
            end
            step();
        end
        random_mode = 0;
        drain();
    endtask

    // directed cases
    task written_words();
        integer index;
        for (index = 0; index < 8; index = index + 1)
            request(1, 0, 6'(index * 9 + 3), 4'(index * 5 + 1));
        drain();
    endtask

    task read_words(input logic lowpower_mode);
        integer index;
        for (index = 0; index < 8; index = index + 1)
            request(0, lowpower_mode, 6'(index * 9 + 3), 4'(index));
        drain();
    endtask

    task mixed_words();
        integer index;
        for (index = 0; index < 12; index = index + 1)
            request(index % 2 == 0, index % 3 == 0, 6'(index * 23), 4'(15 - index));
        drain();
    endtask

    task early_lp_cases();
        request(0, 0, 6'd17, 4'd0, 1);
        request(0, 1, 6'd18, 4'd0, 1);
        request(0, 0, 6'd19, 4'd0, 1);
        request(1, 1, 6'd20, 4'd9, 1);
        request(0, 0, 6'd20, 4'd0);
        drain();
    endtask

    // a write cut in its wordline pulse, reads cut while sensing, a write cut in its low phase
    task resets_in_accesses();
        request(1, 0, 6'd40, 4'd12);
        while (!(ready === 1'b1 && CE === 1'b1)) step();
        reset_pulse(0.6, period * 0.3);
        drain();

        request(0, 0, 6'd41, 4'd0);
        while (!(ready === 1'b1 && CE === 1'b1)) step();
        reset_pulse(1.3, period * 0.7);
        drain();

        request(0, 1, 6'd42, 4'd0);
        while (!(ready === 1'b1 && CE === 1'b1)) step();
        step();
        reset_pulse(1.0, period * 0.2);
        drain();

        request(1, 1, 6'd43, 4'd5);
        while (!(ready === 1'b1 && CE === 1'b1)) step();
        reset_pulse(3.0, period * 0.8);
        drain();
    endtask

    task directed_cases();
        written_words();
        read_words(0);
        read_words(1);
        mixed_words();
        early_lp_cases();
    endtask

    initial begin
        #20e6;
        $display("the bench did not finish");
        $fatal(1);
    end

    initial begin
        CLK = 0;
        CE = 0;
        WE = 0;
        LP = 0;
        A = 0;
        D = 0;
        RESOLVED = 0;
        #1 RST_N = 0;
        #4;

        // power-up reset with the clock running
        period = 5.0;
        repeat (3) step();
        release_at = 1.2;
        step();

        // 200 MHz
        directed_cases();
        resets_in_accesses();
        random_cycles(800);

        // 20 MHz
        clock_period(50.0);
        directed_cases();
        random_cycles(150);

        // 32 kHz
        clock_period(31250.0);
        written_words();
        read_words(0);
        read_words(1);
        early_lp_cases();

        // back to 200 MHz
        clock_period(5.0);
        random_cycles(300);
        drain();

        $display("reads %0d fast, %0d low power, %0d over two cycles; writes %0d", fast_reads,
                 lowpower_reads, long_reads, writes);
        $display("resets %0d, %0d of them in an access; early LP changes %0d", resets, resets_in_access,
                 early_lp_changes);
        if (fast_reads == 0 || lowpower_reads == 0 || writes == 0 || long_reads == 0 ||
            resets_in_access < 4 || early_lp_changes < 4)
            bench_error("a case was not exercised");
        $display("output mismatches %0d, broken edge orders %0d, bench errors %0d", output_errors,
                 order_errors, bench_errors);
        $display("failures = %0d", output_errors + order_errors + bench_errors);
        $finish;
    end

endmodule
