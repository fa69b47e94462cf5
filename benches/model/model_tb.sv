// =============================================================================
// model_tb.sv : bandwidth and Class AB limit of ltia_model
// =============================================================================

`timescale 1ns / 1ps
`include "model_params.svh"
`define MODEL_QUIET

module model_tb;

    localparam real TWO_PI = 6.283185307179586;
    localparam real SIGNAL = 10e-6;

    `include "model_dut.svh"

    // -------------------------------------------------------------------------
    // Gain of a small sine at one frequency
    // -------------------------------------------------------------------------

    // output with no photocurrent, which holds the DAC's half step at code 32
    real rest;
    real dc_gain, gain, low, high, middle;

    task automatic sine_gain(input real frequency, output real gain);
        real period_ns, start, peak, t;
        int  periods;
        period_ns = 1e9 / frequency;
        periods   = 8;
        if (periods * period_ns < 30.0) periods = $rtoi(30.0 / period_ns) + 1;
        start = $realtime;
        peak  = 0.0;
        while ($realtime - start < periods * period_ns) begin
            t    = ($realtime - start) * 1e-9;
            i_pd = SIGNAL * $sin(TWO_PI * frequency * t);
            if ($realtime - start > (periods - 2) * period_ns && v_out > peak) peak = v_out;
            #0.001;
        end
        i_pd = 0.0;
        #20;
        gain = (peak - rest) / SIGNAL;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #19;

        // DC transimpedance
        #20 rest = v_out;
        i_pd = SIGNAL;
        #40;
        dc_gain = (v_out - rest) / SIGNAL;
        i_pd = 0.0;
        #40;

        // -3 dB point by bisection on a log scale
        low  = 1e7;
        high = 1e10;
        for (int step = 0; step < 14; step++) begin
            middle = $sqrt(low * high);
            sine_gain(middle, gain);
            if (gain > dc_gain / $sqrt(2.0)) low = middle;
            else high = middle;
        end

        $display("zt_model_kohm = %.4f", dc_gain / 1e3);
        $display("bw_model_mhz = %.3f", $sqrt(low * high) / 1e6);
        $display("cutoff_model_ma = %.5f", dut.cutoff_current() * 1e3);
        $finish;
    end

endmodule
