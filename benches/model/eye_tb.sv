// =============================================================================
// eye_tb.sv : long PRBS7 runs through ltia_model
// =============================================================================

`timescale 1ns / 1ps
`include "model_params.svh"

`ifndef MODEL_OFFSET
`define MODEL_OFFSET 0.0
`endif

module eye_tb;

    // written every SAMPLE ns, read by tools/eye.py
    localparam real SAMPLE = 0.02;

    real        i_pd = 0.0;
    real        v_out;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       comp_out;

    ltia_model #(
        .DT            (`MODEL_DT),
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
        .NOISE_DENSITY (`MODEL_NOISE_DENSITY),
        .OFFSET        (`MODEL_OFFSET),
        .SEED          (`MODEL_SEED)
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
    // Photocurrent from the breakpoints of tools/prbs.py
    // -------------------------------------------------------------------------

    real times[$];
    real currents[$];
    int  points, wave, fields;
    real t, value, now;

    initial begin
        points = $fopen("points.txt", "r");
        if (points == 0) $fatal(1, "eye_tb: no points.txt");
        while (!$feof(points)) begin
            fields = $fscanf(points, "%f %f\n", t, value);
            if (fields == 2) begin
                times.push_back(t * 1e9);
                currents.push_back(value);
            end
        end
        $fclose(points);
        if (times.size() < 2) $fatal(1, "eye_tb: points.txt holds %0d points", times.size());

        wave = $fopen("wave.txt", "w");
        #1 rst_n = 1'b0;
        for (int k = 1; k < times.size(); k++) begin
            while ($realtime < times[k]) begin
                now  = $realtime;
                i_pd = currents[k - 1] + (currents[k] - currents[k - 1])
                       * (now - times[k - 1]) / (times[k] - times[k - 1]);
                $fdisplay(wave, "%.6e %.6e", now * 1e-9, v_out);
                #(SAMPLE);
            end
        end
        i_pd = 0.0;
        #40;
        $fclose(wave);
        $finish;
    end

endmodule
