// =============================================================================
// ltia_trim_tb.sv : self-checking bench of the trim search on ltia_model
// =============================================================================

`timescale 1ns / 1ps

// The model's noise density is a parameter, so the noisy searches run in a
// second elaboration (NOISY = 1) and the other cases in the first.
module ltia_trim_tb #(
    parameter bit  NOISY      = 1'b0,
    parameter real TIME_STEP  = 20e-12,
    parameter int  NOISE_SEED = 1
);

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real DAC_STEP      = 0.2e-6;
    localparam real LIMIT_MV      = 4.0;

    // 8 pA/rtHz gives about 0.9 mV rms at the output, 127 nA at the input
    // over 250 MHz
    localparam real NOISE_DENSITY = 8.0e-12;
    localparam real BUDGET_MV     = 0.8;
    localparam int  NOISE_SAMPLES = 2000;
    localparam int  MEAN_SAMPLES  = 200;
    localparam int  NOISY_RUNS    = 100;

    // comparator held unknown until its decision, and near the trip point
    // pulsed unknown across the reset edge of comp_clk
    localparam real DECISION_NS   = 8.0;
    localparam real PULSE_FROM_NS = 9.0;
    localparam real PULSE_TO_NS   = 12.0;
    localparam real TRIP_BAND_MV  = 0.1;
    localparam real NEAR_STEPS    = 0.05;

    real        i_pd = 0.0;
    real        v_out;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim_start = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] trim_in = '0;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       comp_clk;
    logic       comp_en;
    logic       comp_out;

    real start_widths_ns [4] = '{1.0, 4.0, 9.0, 18.0};

    int failures = 0;
    int unknown_outputs = 0;
    int strobes = 0;
    int seed = 20261219;

    ltia_model #(
        .DT            (TIME_STEP),
        .DAC_STEP      (DAC_STEP),
        .NOISE_DENSITY (NOISY ? NOISE_DENSITY : 0.0),
        .SEED          (NOISE_SEED)
    ) front (
        .i_pd       (i_pd),
        .v_out      (v_out),
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .trim_code  (trim_code),
        .trim_done  (trim_done),
        .comp_clk   (comp_clk),
        .comp_en    (comp_en),
        .comp_out   (comp_out)
    );

    always #10 clk = ~clk;

    // -------------------------------------------------------------------------
    // Input offset
    // -------------------------------------------------------------------------

    // The offset is set by the code at which the output crosses zero during
    // the search, with the centring unit on: i_pd = DAC_STEP (trip - 32).
    real trip_point = 0.0;

    task automatic set_trip(input real position);
        trip_point = position;
        i_pd = DAC_STEP * (position - 32.0);
    endtask

    // Largest code whose output is positive by the model's DAC equation, or
    // zero. COMP_OFFSET is left at zero, so the comparator trips exactly
    // where the input current changes sign.
    function automatic int ideal_code();
        for (int code = 63; code > 0; code--)
            if (i_pd + DAC_STEP * (31.5 - code + 0.5) > 0.0) return code;
        return 0;
    endfunction

    function automatic real uniform();
        real value = $urandom(seed) / 4294967296.0;
        seed = $urandom(seed);
        return value;
    endfunction

    // -------------------------------------------------------------------------
    // Comparator strobes
    // -------------------------------------------------------------------------

    // The scripted and timed comparators force the comparator net at the
    // logic's pin, never the model's own comp_out variable. A released net
    // returns to the model's decision at once, while a released variable would
    // keep the forced value until the next strobe.

    // scripted comparator for the voted bits, strobes 5 to 14 of a search
    logic       scripted = 1'b0;
    logic [9:0] script = '0;
    logic       script_value = 1'b0;
    logic       model_decision = 1'b0;

    always @(posedge comp_clk) begin
        strobes++;
        model_decision = v_out > 0.0;
        if (!comp_en) begin
            failures++;
            $display("FAIL %0t: comparator strobed while disconnected", $time);
        end
        if (scripted && strobes > 4) begin
            script_value = script[14 - strobes];
            force front.trim.comp_out = script_value;
        end
    end

    // timed comparator on top of the model
    logic timed = 1'b0;
    int   near_trip_strobes = 0;
    real  longest_decision_ns = 0.0;

    always @(posedge comp_clk)
        if (timed) begin
            real delay, unknown_ns;
            logic near;

            delay = front.decision_delay(v_out);
            if (delay > longest_decision_ns) longest_decision_ns = delay;
            unknown_ns = (delay > DECISION_NS) ? delay : DECISION_NS;
            near = (v_out < TRIP_BAND_MV * 1e-3) && (v_out > -TRIP_BAND_MV * 1e-3);
            if (near) near_trip_strobes++;

            force front.trim.comp_out = 1'bx;
            if (near && unknown_ns < PULSE_FROM_NS) begin
                #(unknown_ns) release front.trim.comp_out;
                #(PULSE_FROM_NS - unknown_ns) force front.trim.comp_out = 1'bx;
                #(PULSE_TO_NS - PULSE_FROM_NS) release front.trim.comp_out;
            end else if (near) begin
                #((unknown_ns > PULSE_TO_NS) ? unknown_ns : PULSE_TO_NS);
                release front.trim.comp_out;
            end else begin
                #(unknown_ns) release front.trim.comp_out;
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
            $display("FAIL %0t: %s (trip %.2f, code %0d, ideal %0d, done %b)",
                     $time, what, trip_point, trim_code, ideal_code(), trim_done);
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

    int cycles;

    task automatic search_once();
        strobes = 0;
        pulse_start();
        wait_done(40, cycles);
        check(trim_done, "search ended within 40 cycles");
        check(strobes == 14, "four single and two voted bits take 14 strobes");
        repeat (3) @(posedge clk);
        check(!comp_en && !comp_clk, "comparator idle after the search");
    endtask

    // The force is released after every scripted search, because it would
    // otherwise hold the last vote through the unvoted strobes of the next.
    task automatic scripted_search(input logic [9:0] votes);
        script = votes;
        scripted = 1'b1;
        search_once();
        scripted = 1'b0;
        release front.trim.comp_out;
        #1 check(front.trim.comp_out === model_decision, "released comparator gives the model's decision");
    endtask

    // output after the search, averaged to take the noise out
    task automatic mean_output(output real mean_mv);
        real sum = 0.0;
        for (int k = 0; k < MEAN_SAMPLES; k++) begin
            #0.5 sum += v_out;
        end
        mean_mv = 1e3 * sum / MEAN_SAMPLES;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int  error;
    int  worst_error = 0;
    int  saturated_low = 0;
    int  saturated_high = 0;
    real residual;
    real worst_residual = 0.0;
    real worst_quiet_residual = 0.0;
    real noise_rms_mv = 0.0;
    real sum = 0.0;
    real square = 0.0;
    real mean;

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

        if (NOISY) begin
            // output noise about its mean at code 32, with no search
            repeat (2) @(posedge clk);
            for (int k = 0; k < NOISE_SAMPLES; k++) begin
                #1 sum += v_out;
                square += v_out * v_out;
            end
            mean = sum / NOISE_SAMPLES;
            noise_rms_mv = 1e3 * $sqrt(square / NOISE_SAMPLES - mean * mean);
            check(noise_rms_mv >= BUDGET_MV, "output noise at least the budget");

            // one wrong strobe near its threshold can move the code, so the
            // check is the residual against the trimmed-offset limit
            for (int run = 0; run < NOISY_RUNS; run++) begin
                set_trip(-4.0 + 71.0 * uniform());
                search_once();
                error = trim_code - ideal_code();
                if (error < 0) error = -error;
                if (error > worst_error) worst_error = error;
                mean_output(residual);
                if (residual < 0) residual = -residual;
                if (ideal_code() > 0 && ideal_code() < 63) begin
                    if (residual > worst_residual) worst_residual = residual;
                    check(residual <= LIMIT_MV, "noisy search within the trimmed-offset limit");
                end
            end

            $display("noise_output_rms_mv = %.3f", noise_rms_mv);
            $display("longest_search_ns = %.1f", longest_search_ns);
            $display("worst_noisy_code_error = %0d", worst_error);
            $display("worst_noisy_residual_mv = %.3f", worst_residual);
            $display("failures = %0d", failures);
            $display("unknown_outputs = %0d", unknown_outputs);
            $finish;
        end

        // noiseless searches, one in each code band from -4 to 68, so every
        // code and both saturated ends are met
        for (int band = -4; band < 68; band++) begin
            set_trip(band + uniform());
            search_once();
            check(trim_code == ideal_code(), "noiseless search finds the ideal code");
            if (trim_code == 6'd0) saturated_low++;
            if (trim_code == 6'd63) saturated_high++;
            residual = 1e3 * v_out;
            if (residual < 0) residual = -residual;
            if (ideal_code() > 0 && ideal_code() < 63 && residual > worst_quiet_residual)
                worst_quiet_residual = residual;
        end
        check(saturated_low > 0 && saturated_high > 0, "searches saturated at both ends");

        // Majority of five on each voted bit, whatever the order of the votes.
        // The model alone would give code 43, the scripts 41 and 42.
        set_trip(43.5);
        scripted_search(10'b11000_00111);
        check(trim_code == 6'b101001, "votes 2 of 5 clear bit 1, 3 of 5 keep bit 0");
        scripted_search(10'b00111_11000);
        check(trim_code == 6'b101010, "votes 3 of 5 keep bit 1, 2 of 5 clear bit 0");

        // a start held high past the end of a search starts no second one
        set_trip(10.5);
        @(negedge clk) trim_start = 1'b1;
        wait_search(6, cycles);
        wait_done(40, cycles);
        repeat (20) @(posedge clk);
        check(trim_done && !comp_en, "start is taken on its rising edge only");
        check(trim_code == ideal_code(), "search with start held high");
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
        set_trip(20.3);
        pulse_start();
        repeat (2) @(posedge clk);
        @(negedge clk) begin trim_in = 6'd0; trim_load = 1'b1; end
        repeat (3) @(posedge clk);
        pulse_start();
        @(negedge clk) trim_load = 1'b0;
        wait_done(40, cycles);
        check(trim_done && trim_code == ideal_code(), "search ignores trim_load and a second start");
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
        set_trip(27.4);
        foreach (start_widths_ns[k]) begin
            @(posedge clk) #0.5 trim_start = 1'b1;
            #(start_widths_ns[k]) trim_start = 1'b0;
            wait_search(6, cycles);
            check(comp_en, $sformatf("a %.1f ns start pulse starts a search", start_widths_ns[k]));
            wait_done(40, cycles);
            check(trim_done && trim_code == ideal_code(), "search after a short start pulse");
            repeat (4) @(posedge clk);
        end

        // Comparator read clear of its decision and of the pulse at the reset
        // edge. One tested code of every search leaves the output 0.05 mV
        // from zero, where the model's decision takes longest.
        timed = 1'b1;
        for (int code = 1; code < 64; code++) begin
            set_trip(code + ((code % 2) ? NEAR_STEPS : -NEAR_STEPS));
            search_once();
            check(trim_code === 6'(ideal_code()), "timed comparator, search finds the ideal code");
        end
        timed = 1'b0;
        check(near_trip_strobes > 0, "timed searches met strobes near the trip point");

        // reset during a search
        pulse_start();
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b0;
        #2 count_unknown("reset during a search");
        check(trim_code == 6'd32 && !trim_done && !comp_en && !comp_clk, "reset ends a search");
        @(negedge clk) rst_n = 1'b1;

        $display("worst_noiseless_residual_mv = %.3f", worst_quiet_residual);
        $display("longest_decision_ns = %.2f", longest_decision_ns);
        $display("near_trip_strobes = %0d", near_trip_strobes);
        $display("longest_search_ns = %.1f", longest_search_ns);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // limit in simulated time, far beyond the longest run
    initial begin
        #1000000;
        $fatal(1, "bench timed out at %0t with %0d failures", $time, failures);
    end

endmodule
