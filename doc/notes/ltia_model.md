# ltia_model Real-Number Model

## 1 Design

model/ltia_model.sv is a real-number SystemVerilog model of the macro for chip simulations. It runs with a fixed time step (1 ps by default, 4 ps in the long eye runs) in Icarus and contains the trim logic rtl/ltia_trim.sv itself. Its input is the differential photocurrent i_pd (A) and its output the differential output voltage v_out (V).

The front end is written as the asymptotic-gain form of a shunt-feedback TIA, Zt = Zt_ideal T / (1 + T).

1. Each Rf carries the whole differential photocurrent, shared with the capacitance across it and its anti-parallel clamp pair, so the voltage v_fb across one Rf obeys C_FB dv_fb/dt = i_in - v_fb / RF - i_clamp(v_fb). The ideal output is 2 v_fb. A clamp is a diode-connected MOS in saturation, i_clamp = CLAMP_BETA (|v| - CLAMP_VTH)^2 with the sign of v.
2. The finite loop gain filters the ideal output with T(s) = T0 / ((1 + s/P1)(1 + s/P2)), so v_out'' + (P1 + P2) v_out' + P1 P2 (1 + T0) v_out = P1 P2 T0 2 v_fb.
3. The Class AB second stage follows the mirror equations of "CMOS Limiting Optical Preamplifiers Using Dynamic Biasing for Wide Dynamic Range", section 3.2, equation 8, with ideal mirrors. Stage 1 carries the photocurrent up to I_D2, and the starving M4 carries i_D4 = I_D4 - (i_pd + i_o) / (1 + KR). Its transconductance, and with it T0, falls as the root of that current, so the loop opens when it cuts off. The cut-off photocurrent of the model is the i_pd at which i_D4 reaches zero.
4. The DAC adds DAC_STEP (31.5 - code) to the input current, because code c sinks c units from inp and 63 - c from inn, and half a step more while comp_en is high (the centring unit), and a seeded white input noise current of density NOISE_DENSITY is added at each step.
5. The comparator takes the sign of v_out + COMP_OFFSET on each rising edge of comp_clk. Its latch regenerates from the sampled input, so the decision comes COMP_DELAY + COMP_TAU ln(1 mV / |v|) after the strobe, COMP_DELAY being the delay at 1 mV.

## 2 Parameters

The command bench benches/model.py simulates the blocks of the macro at the corner through the sign-off's header and netlist (the extracted core where it is drawn), fits the parameters below and writes them to model_params.svh in its run folder. No parameter is typed in from an earlier run.

| Parameter | Block run | Fit |
|---|---|---|
| RF, C_FB | benches/model/blocks.sp, AC at the input end of Rf with the outputs free and then held by 1 F | admittance of the network between outp and fbn, 1/RF + j w C_FB, with the capacitance of fbn to ground removed by the two runs (median from 50 to 500 MHz) |
| CLAMP_BETA, CLAMP_VTH | blocks.sp, DC sweep of the photocurrent to 1.5 mA | clamp current (photocurrent less V/RF) at 0.4 mA and 1.5 mA |
| T0, P1, P2 | benches/loop.sp, Tian's method at 0 mA | DC return ratio, the first pole at its -3 dB point, the second pole from the phase at the crossover |
| I_D2, I_D4, R, K | blocks.sp, operating point | mean of the two halves, devices found by their nets |
| DAC_STEP | blocks.sp, operating point | current of the least significant DAC sink |
| NOISE_DENSITY | benches/noise.sp | integrated input noise over the square root of the band |
| COMP_OFFSET, COMP_DELAY, COMP_TAU | benches/decision.sp at the output common mode of blocks.sp | the negative of the trip point, the mean of the rising and falling decision times at 1 mV, and their growth from 1 mV to 0.1 mV over ln 10 |

At typ on the extracted core (`signoff sim signoff/ltia.toml model --corner typ` at commit 7afd9a7) the comparator fit gave an offset of -0.49 uV, 3.08 ns at 1 mV and a regeneration time constant of 0.161 ns.

## 3 Rows

The bench prints bw_error_pct, the difference of the model's bandwidth from that of benches/ac.sp on the transistors in the same run, and ab_bound_error_pct, the difference of the model's cut-off photocurrent from the ideal-mirror bound of equation 12 at R = 1/9, K = 7 and the design's N = 21/8 (nine 7 um M4 units at the density of the 3 um vcmref replica against eight tail units), with the measured quiescent current 2 (I_D2 + I_D4 + I_D6) in both. tools/classab_bound.py holds the bound, with tests against two values worked by hand. The model's bandwidth comes from its own equations, found by bisection on the gain of a small sine in benches/model/model_tb.sv.

The clean-clone CI run of commit ebdbfd7 (model bench on the extracted core) gave the figures below.

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| transistor bandwidth (MHz) | 328.7 | 270.5 | 406.1 | |
| model bandwidth (MHz) | 316.6 | 265.2 | 368.0 | |
| bandwidth error (%) | 3.7 | 2.0 | 9.4 | at most 10 |
| model transimpedance at 10 uA (kOhm) | 5.01 | 5.53 | 4.44 | |
| R, K | 0.108, 6.96 | 0.100, 6.82 | 0.115, 7.05 | |
| model cut-off and bound (mA) | 2.077, 2.090 | 1.971, 2.088 | 2.073, 2.029 | |
| Class AB bound error (%) | 0.6 | 5.6 | 2.1 | at most 5 |

The model's bandwidth is low by up to 9.4% at fast, because the model leaves out the direct path through Cf from the input to the output, which matters more as T0 falls (8.8 at fast). At slow the measured RK is 0.682 against the 0.778 of the ideal ratios, so the model's cut-off falls 5.6% under the bound and the row misses there.

The planted fault m9_half_fingers draws M9 with two fingers a unit instead of four, in the schematic and the layout alike. K falls to 3.48 and the bound error rises to 30.2% at typ (`signoff sim signoff/ltia.toml model --corner typ` on the faulted copy). The sign-off cannot credit the fault yet, because the row already misses at slow without it, so the fault stands in signoff/pending.

## 4 Long Eyes

`make model-eye` runs 79 PRBS7 periods (10,033 bits) at 10 uA, 100 uA, 1 mA and 1.5 mA through the model at each corner and slices them with tools/eye.py. The results, failures included, are in doc/model_eye.md. The model's fall from a clamped run is slower than the transistors', because its clamps discharge the capacitance across Rf only down to their threshold and then Rf alone takes over, while in the circuit the loop pulls the inputs back. The model's strong-packet figures are therefore pessimistic, and they were not fitted to the transistors' eye. On the extracted core at typ the output of the 1 mA packet falls from 730 mV to 120 mV within 1 ns of the end of its first run of seven ones and undershoots to -200 mV before it settles (eye bench of `signoff sim signoff/ltia.toml ac eye noise range --corner typ,slow,fast --samples 0` at commit 3ec37a3). The second stage limits the output there while the input node moves, and the loop swings the output back as soon as the input returns. The model has neither an input node nor an output limit, so it cannot show this fall, and a model with both is the step that would make its strong-packet eyes usable. At 1 mA the model gives 46.8, 66.8 and 32.8% at typ, slow and fast against 19.6, 39.7 and 15.6% on the extracted core, and at 100 uA 36.4, 53.6 and 29.7% against 33.5, 48.5 and 23.3% (range bench). The 10 uA packets give 1.3 to 4.8% and no wrong bit anywhere. These are the figures of `make model-eye` at commit f7d7277, after the model's DAC was set half a step under zero at code 32 (section 5), which moves the output by -0.5 mV against the +25 mV threshold.

tests/test_model_eye.py runs one period at 10 uA through the model and checks that the eye measurement passes it, and fails it when 10 uA of input offset shifts the eye or when the falling edges of the photocurrent come 0.3 of a unit interval late.

## 5 Failures Met

The failures of the model's first cuts are listed below, each with the run that showed it (`signoff sim signoff/ltia.toml model --corner CORNER` on the extracted core unless noted).

1. **Feedback network read with fbn's capacitance to ground.** The first fit took Z = (v(outp) - v(fbn)) / i at the input end of Rf in one AC run. The current into fbn also charges the clamps' junctions and the wiring to ground, so C_FB came out at 360 fF instead of 227 fF, and the model's bandwidth was 190 MHz against 326 MHz at typ (42% off). A second AC run with the outputs held by 1 F separates the two admittances (section 2).
2. **Exponential clamp law.** A diode law fitted between 0.4 and 1.5 mA leaked at small signals. At fast the clamps took 15% of a 10 uA input, and the model's transimpedance was 3.86 kOhm against 4.42 kOhm. The square law of a MOS in saturation, with its threshold, carries nothing at 10 uA and gave 4.44 kOhm.
3. **Trim code unknown in the testbench.** With rst_n low from time zero and no clock, the asynchronous reset of ltia_trim saw no edge and the code stayed unknown, so the model's DAC injected 6.4 uA and the transimpedance read 8.27 kOhm (plain Icarus run of benches/model/model_tb.sv). The testbench now takes rst_n low at 1 ns.
4. **Long eyes stopped by a missed row.** tools/model_eye.py ran the model bench with a check on its exit status, and signoff exits 1 when a row misses (model_classab_bound at slow), so `make model-eye` stopped after typ. The parameters are written all the same, and the script now requires only the parameter file.
5. **DAC zero at code 32.** The model's DAC gave DAC_STEP (32 - code), so its output at code 32 was zero. In the circuit code c sinks c units from inp and 63 - c from inn, and a plain ngspice operating point of the macro at typ on the extracted core gave -0.493 mV at code 32 and +0.013 mV with the centring unit on. The model's DAC is now DAC_STEP (31.5 - code), half a step more while comp_en is high, and benches/model/model_tb.sv reads the transimpedance and the sine gain against the output with no photocurrent.
