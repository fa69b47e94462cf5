// =============================================================================
// eye_tb.sv : long PRBS7 runs through ltia_model
// =============================================================================

`timescale 1ns / 1ps
`include "model_params.svh"

module eye_tb;

    // written every SAMPLE ns, read by tools/eye.py
    localparam real SAMPLE = 0.02;

    `include "model_dut.svh"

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
