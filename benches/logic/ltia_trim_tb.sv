// =============================================================================
// ltia_trim_tb.sv : self-checking bench of the trim search
// =============================================================================

`timescale 1ns / 1ps

module ltia_trim_tb;

    localparam real STEP_MV   = 1.0;
    localparam real NOISE_MV  = 0.8;
    localparam real LIMIT_MV  = 4.0;
    localparam int  SEARCHES  = 200;

    // comparator timing: decision within 8 ns of the strobe, and near the
    // trip point a pulse that can meet the following reset edge
    localparam real DECISION_NS  = 8.0;
    localparam real PULSE_FROM_NS = 9.0;
    localparam real PULSE_TO_NS   = 12.0;
    localparam real TRIP_BAND_MV  = 0.1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] trim_in = '0;
    logic       comp_out = 1'b0;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       comp_clk;
    logic       comp_en;

    real start_widths_ns [4] = '{1.0, 4.0, 9.0, 18.0};

    int failures = 0;
    int unknown_outputs = 0;
    int strobes = 0;
    int seed = 20261219;

    ltia_trim dut (.*);

    always #10 clk = ~clk;

    // -------------------------------------------------------------------------
    // Behavioural front end
    // -------------------------------------------------------------------------
    // Output offset of the TIA in mV at code zero, falling one step a code.
    // The comparator resolves the sign of offset plus Gaussian noise.

    real offset_mv = 0.0;
    real noise_mv = 0.0;

    // scripted comparator for the voted bits: strobes 5 to 14 of a search
    logic       scripted = 1'b0;
    logic [9:0] script = '0;

    // timed comparator: comp_out unknown while it may still move
    logic       timed = 1'b0;

    function automatic real output_mv(input logic [5:0] code);
        return offset_mv - STEP_MV * code;
    endfunction

    function automatic real gaussian();
        real sum = 0.0;
        for (int k = 0; k < 12; k++) sum += $urandom(seed) / 4294967296.0;
        seed = $urandom(seed);
        return sum - 6.0;
    endfunction

    always @(posedge comp_clk) begin
        real input_mv;
        logic decision;

        strobes++;
        if (!comp_en) begin
            failures++;
            $display("FAIL %0t: comparator strobed while disconnected", $time);
        end
        input_mv = output_mv(trim_code) + noise_mv * gaussian();
        decision = scripted && strobes > 4 ? script[14 - strobes] : input_mv > 0.0;

        if (!timed) begin
            comp_out <= decision;
        end else begin
            comp_out <= 1'bx;
            comp_out <= #(DECISION_NS) decision;
            if (input_mv < TRIP_BAND_MV && input_mv > -TRIP_BAND_MV) begin
                comp_out <= #(PULSE_FROM_NS) 1'bx;
                comp_out <= #(PULSE_TO_NS) decision;
            end
        end
    end

    // search time from the start pin to trim_done
    realtime start_time = 0;
    realtime longest_search_ns = 0;

    always @(posedge trim_start) start_time = $realtime;

    always @(posedge trim_done)
        if ($realtime - start_time > longest_search_ns) longest_search_ns = $realtime - start_time;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s (code %0d, done %b)", $time, what, trim_code, trim_done);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [8:0] outputs;
        outputs = {trim_code, trim_done, comp_clk, comp_en};
        for (int k = 0; k < 9; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN %0t: output bit %0d %s", $time, k, when);
            end
    endtask

    task automatic pulse_start();
        @(negedge clk) trim_start = 1'b1;
        repeat (4) @(negedge clk);
        trim_start = 1'b0;
    endtask

    // trim_done stays high from the last search until the next one starts
    task automatic wait_search(input int limit, output int cycles);
        cycles = 0;
        while (!comp_en && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic wait_done(input int limit, output int cycles);
        cycles = 0;
        while (!trim_done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // best code: the largest with a non-negative output, clamped to the range
    function automatic int ideal_code();
        int code = $floor(offset_mv / STEP_MV);
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    int cycles;
    int error;
    int worst_error = 0;
    real residual;
    real worst_residual = 0.0;

    task automatic search_once();
        offset_mv = -4.0 + 71.0 * ($urandom(seed) / 4294967296.0);
        seed = $urandom(seed);
        strobes = 0;
        pulse_start();
        wait_done(40, cycles);
        check(trim_done, "search ended within 40 cycles");
        check(strobes == 14, "four single and two voted bits take 14 strobes");
        repeat (3) @(posedge clk);
        check(!comp_en && !comp_clk, "comparator idle after the search");
    endtask

    initial begin
        // reset asserted from an undriven pin: every output known, no clock needed
        #1 rst_n = 1'b0;
        #2 count_unknown("in reset");
        repeat (3) @(posedge clk);
        count_unknown("in reset after clocks");
        check(trim_code == 6'd32 && !trim_done && !comp_en && !comp_clk, "reset state");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        count_unknown("after reset");

        // noiseless searches over random offsets, saturated ends included
        for (int run = 0; run < SEARCHES; run++) begin
            search_once();
            check(trim_code == ideal_code(), "noiseless search finds the ideal code");
        end

        // with comparator noise a single strobe can be wrong near its threshold,
        // so the check is the residual against the trimmed-offset limit
        noise_mv = NOISE_MV;
        for (int run = 0; run < SEARCHES; run++) begin
            search_once();
            error = trim_code - ideal_code();
            if (error < 0) error = -error;
            if (error > worst_error) worst_error = error;
            residual = output_mv(trim_code);
            if (residual < 0) residual = -residual;
            if (ideal_code() > 0 && ideal_code() < 63) begin
                if (residual > worst_residual) worst_residual = residual;
                check(residual <= LIMIT_MV, "noisy search within the trimmed-offset limit");
            end
        end
        noise_mv = 0.0;

        // majority of five on each voted bit, whatever the order of the votes
        offset_mv = 40.5;
        scripted = 1'b1;
        script = 10'b11000_00111;
        strobes = 0;
        pulse_start();
        wait_done(40, cycles);
        check(trim_code == 6'b101001, "votes 2 of 5 clear bit 1, 3 of 5 keep bit 0");
        script = 10'b00111_11000;
        strobes = 0;
        pulse_start();
        wait_done(40, cycles);
        check(trim_code == 6'b101010, "votes 3 of 5 keep bit 1, 2 of 5 clear bit 0");
        scripted = 1'b0;

        // a start held high past the end of a search starts no second one
        offset_mv = 10.5;
        @(negedge clk) trim_start = 1'b1;
        wait_search(6, cycles);
        wait_done(40, cycles);
        repeat (20) @(posedge clk);
        check(trim_done && !comp_en, "start is taken on its rising edge only");
        @(negedge clk) trim_start = 1'b0;

        // override outside a search, and the loaded code held after release
        @(negedge clk) begin trim_in = 6'd50; trim_load = 1'b1; end
        repeat (4) @(posedge clk);
        check(trim_code == 6'd50, "override drives the code");
        @(negedge clk) trim_load = 1'b0;
        repeat (10) @(posedge clk);
        check(trim_code == 6'd50, "loaded code held after trim_load falls");
        check(trim_done, "override leaves trim_done as it was");

        // start ignored while trim_load is high
        @(negedge clk) begin trim_in = 6'd7; trim_load = 1'b1; end
        pulse_start();
        repeat (30) @(posedge clk);
        check(!comp_en && trim_code == 6'd7, "start ignored under trim_load");
        @(negedge clk) trim_load = 1'b0;

        // trim_load ignored during a search, second start ignored while running
        offset_mv = 20.3;
        pulse_start();
        repeat (2) @(posedge clk);
        @(negedge clk) begin trim_in = 6'd0; trim_load = 1'b1; end
        repeat (3) @(posedge clk);
        pulse_start();
        @(negedge clk) trim_load = 1'b0;
        wait_done(40, cycles);
        check(trim_done && trim_code == 6'd20, "search ignores trim_load and a second start");
        repeat (20) @(posedge clk);
        check(!comp_en, "no second search after the ignored start");

        // trim_in set one period before trim_load falls and changed one period
        // after it, at several phases of the fall against the clock
        for (int phase = 1; phase < 20; phase += 4) begin
            @(posedge clk) #(phase) begin trim_in = 6'd17; trim_load = 1'b1; end
            repeat (5) @(posedge clk);
            #(phase) trim_in = 6'd45;
            #20 trim_load = 1'b0;
            #20 trim_in = 6'd12;
            repeat (6) @(posedge clk);
            check(trim_code == 6'd45, "code held is trim_in at the last edge that saw trim_load");
        end

        // start pulses shorter than a clock period, clear of every rising edge
        offset_mv = 27.4;
        foreach (start_widths_ns[k]) begin
            @(posedge clk) #0.5 trim_start = 1'b1;
            #(start_widths_ns[k]) trim_start = 1'b0;
            wait_search(6, cycles);
            check(comp_en, $sformatf("a %.1f ns start pulse starts a search", start_widths_ns[k]));
            wait_done(40, cycles);
            check(trim_done && trim_code == 6'd27, "search after a short start pulse");
            repeat (4) @(posedge clk);
        end

        // comparator read clear of its decision and of a pulse at the reset
        // edge, with every tested code near the trip point
        timed = 1'b1;
        for (int run = 0; run < SEARCHES; run++) begin
            offset_mv = 1 + $urandom(seed) % 63 + ((run % 2) ? 0.05 : -0.05);
            seed = $urandom(seed);
            strobes = 0;
            pulse_start();
            wait_done(40, cycles);
            check(trim_done, "timed search ended within 40 cycles");
            check(trim_code === 6'(ideal_code()), "timed comparator, search finds the ideal code");
        end
        timed = 1'b0;

        // reset during a search
        pulse_start();
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b0;
        #2 count_unknown("reset during a search");
        check(trim_code == 6'd32 && !trim_done && !comp_en, "reset ends a search");
        @(negedge clk) rst_n = 1'b1;

        $display("longest_search_ns = %.1f", longest_search_ns);
        $display("worst_noisy_code_error = %0d", worst_error);
        $display("worst_noisy_residual_mv = %.3f", worst_residual);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2000000;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
