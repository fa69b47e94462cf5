// =============================================================================
// model_dut.svh : ltia_model with the fitted parameters, for the testbenches
// =============================================================================

// model_params.svh comes first; these take their defaults where it is silent
`ifndef MODEL_DT
`define MODEL_DT 1e-12
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif
`ifndef MODEL_OFFSET
`define MODEL_OFFSET 0.0
`endif

// a small-signal testbench defines MODEL_QUIET to leave the noise out
`ifdef MODEL_QUIET
`define MODEL_NOISE 0.0
`else
`define MODEL_NOISE `MODEL_NOISE_DENSITY
`endif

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
        .NOISE_DENSITY (`MODEL_NOISE),
        .OFFSET        (`MODEL_OFFSET),
        .COMP_OFFSET   (`MODEL_COMP_OFFSET),
        .COMP_DELAY    (`MODEL_COMP_DELAY),
        .COMP_TAU      (`MODEL_COMP_TAU),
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
