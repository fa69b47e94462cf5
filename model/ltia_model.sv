// =============================================================================
// ltia_model.sv : real-number model of the LTIA macro
// =============================================================================

`timescale 1ns / 1ps

module ltia_model #(
    // time step
    parameter real DT          = 1e-12,

    // feedback network: Rf, the capacitance across it, clamp diode law
    parameter real RF          = 2.75e3,
    parameter real C_FB        = 185e-15,
    parameter real CLAMP_BETA  = 5e-3,
    parameter real CLAMP_VTH   = 0.35,

    // TIA loop: DC return ratio and its two poles (rad/s)
    parameter real T0          = 10.0,
    parameter real P1          = 2.0e9,
    parameter real P2          = 2.0e10,

    // second stage and Class AB transconductor
    parameter real I_D2        = 0.56e-3,
    parameter real I_D4        = 1.50e-3,
    parameter real R_RATIO     = 1.0 / 9.0,
    parameter real K_RATIO     = 7.0,

    // DAC, input noise, comparator
    parameter real DAC_STEP    = 0.2e-6,
    parameter real NOISE_DENSITY = 3.3e-12,
    parameter real OFFSET      = 0.0,
    parameter real COMP_OFFSET = 0.0,
    parameter real COMP_DELAY  = 5.0,
    parameter real COMP_TAU    = 0.3,
    parameter int  SEED        = 1
) (
    input  real        i_pd,
    output real        v_out,

    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic [5:0] trim_code,
    output logic       trim_done,
    output logic       comp_clk,
    output logic       comp_en,
    output logic       comp_out
);

    // -------------------------------------------------------------------------
    // Class AB second stage, mirror equations
    // -------------------------------------------------------------------------

    // Current of the starving M4 for a DC photocurrent. Stage 1 tracks the
    // photocurrent up to I_D2, and the transconductor divides the rest by
    // 1 + KR, from the KCL of both outputs with ideal mirrors.
    function automatic real starving_current(input real photocurrent);
        real stage1;
        stage1 = (photocurrent < I_D2) ? photocurrent : I_D2;
        return I_D4 - (photocurrent + stage1) / (1.0 + K_RATIO * R_RATIO);
    endfunction

    // Photocurrent that cuts the starving M4 off
    function automatic real cutoff_current();
        real low, high, middle;
        low  = 0.0;
        high = 100.0 * I_D4;
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (starving_current(middle) > 0.0) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // -------------------------------------------------------------------------
    // Feedback network with its clamps
    // -------------------------------------------------------------------------

    // Each Rf carries the whole differential photocurrent, shared with its
    // anti-parallel clamp pair and the capacitance across it. A clamp is a
    // diode-connected MOS in saturation, beta (V - Vth)^2.
    function automatic real clamp_current(input real voltage);
        real excess;
        excess = ((voltage > 0.0) ? voltage : -voltage) - CLAMP_VTH;
        if (excess <= 0.0) return 0.0;
        return ((voltage > 0.0) ? 1.0 : -1.0) * CLAMP_BETA * excess * excess;
    endfunction

    // -------------------------------------------------------------------------
    // Trim search
    // -------------------------------------------------------------------------

    ltia_trim trim (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .comp_out   (comp_out),
        .trim_code  (trim_code),
        .trim_done  (trim_done),
        .comp_clk   (comp_clk),
        .comp_en    (comp_en)
    );

    // -------------------------------------------------------------------------
    // Front end, fixed time step
    // -------------------------------------------------------------------------

    real v_fb      = 0.0;   // voltage across each Rf
    real v_slope   = 0.0;   // d v_out / dt
    real i_dac     = 0.0;
    real i_noise   = 0.0;
    real i_in      = 0.0;
    real gain_loss = 1.0;
    int  seed      = SEED;

    // white input noise over the Nyquist band of the time step
    real noise_rms;

    localparam real P1P2 = P1 * P2;

    initial begin
        v_out     = 0.0;
        noise_rms = NOISE_DENSITY / $sqrt(2.0 * DT);
    end

    always #(DT * 1e9) begin
        // Code c sinks c units from inp and 63 - c from inn, so code 32 sits
        // half a step under zero. The centring unit adds half a step while
        // the search runs.
        i_dac   = DAC_STEP * (31.5 - trim_code + (comp_en ? 0.5 : 0.0));
        i_noise = noise_rms * $dist_normal(seed, 0, 1000) / 1000.0;
        i_in    = i_pd + i_dac + OFFSET + i_noise;

        // ideal transimpedance 2 Rf with its pole and clamps
        v_fb = v_fb + DT / C_FB * (i_in - v_fb / RF - clamp_current(v_fb));

        // finite loop gain: Zt = Zt_ideal T / (1 + T), T with two poles. The
        // return ratio falls as the root of the starving M4 current.
        gain_loss = starving_current(i_in > 0.0 ? i_in : -i_in) / I_D4;
        gain_loss = (gain_loss > 0.0) ? $sqrt(gain_loss) : 0.0;
        v_slope = v_slope + DT * (P1P2 * T0 * gain_loss * 2.0 * v_fb
                                  - P1P2 * (1.0 + T0 * gain_loss) * v_out
                                  - (P1 + P2) * v_slope);
        v_out   = v_out + DT * v_slope;
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------

    // The latch regenerates from the sampled input, so a decision takes
    // COMP_TAU longer for each factor of e nearer the trip point.
    function automatic real decision_delay(input real v_in);
        real magnitude, delay;
        magnitude = (v_in > 0.0) ? v_in : -v_in;
        if (magnitude < 1e-9) magnitude = 1e-9;
        delay = COMP_DELAY + COMP_TAU * $ln(1e-3 / magnitude);
        return (delay > 0.0) ? delay : 0.0;
    endfunction

    always @(posedge comp_clk or negedge rst_n) begin
        if (!rst_n) comp_out <= 1'b0;
        else comp_out <= #(decision_delay(v_out + COMP_OFFSET)) (v_out + COMP_OFFSET > 0.0);
    end

endmodule
