// =============================================================================
// model_tb.sv : bandwidth and Class AB limit of ltia_model
// =============================================================================

`timescale 1ns / 1ps
`include "model_params.svh"

module model_tb;

    localparam real TWO_PI = 6.283185307179586;
    localparam real SIGNAL = 10e-6;

    real        i_pd = 0.0;
    real        v_out;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       comp_out;

    ltia_model #(
        .RF            (`MODEL_RF),
        .C_FB          (`MODEL_C_FB),
        .CLAMP_BETA    (`MODEL_CLAMP_BETA),
        .CLAMP_VTH     (`MODEL_CLAMP_VTH),
        .T0            (`MODEL_T0),
        .P1            (`MODEL_P1),
        .P2            (`MODEL_P2),
        .I_D2          (`MODEL_I_D2),
        .I_D4          (`MODEL_I_D4),
        .R_RATIO       (`MODEL_R),
        .K_RATIO       (`MODEL_K),
        .DAC_STEP      (`MODEL_DAC_STEP),
        .NOISE_DENSITY (0.0)
    ) dut (
        .i_pd       (i_pd),
        .v_out      (v_out),
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (1'b0),
        .trim_load  (1'b0),
        .trim_in    (6'd32),
        .trim_code  (trim_code),
        .trim_done  (trim_done),
        .comp_out   (comp_out)
    );

    // -------------------------------------------------------------------------
    // Gain of a small sine at one frequency
    // -------------------------------------------------------------------------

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
        gain = peak / SIGNAL;
    endtask

    real dc_gain, gain, low, high, middle;

    initial begin
        #1 rst_n = 1'b0;
        #19;

        // DC transimpedance
        i_pd = SIGNAL;
        #40;
        dc_gain = v_out / SIGNAL;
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
