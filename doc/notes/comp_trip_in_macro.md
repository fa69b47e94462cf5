# Comparator Trip Point in the Macro

## 1 Failure

In the trim bench the search keeps the lower of the two codes around zero far more often than half the time. Every search without mismatch, at every corner and with either shift of trimshift, ended with a positive residual between 0.01 and 0.74 DAC steps (section 6 of "ltia_trim Pin Timing and Search Cadence"). With the centring unit the residual should lie within half a step either way. At typ without mismatch the noiseless search ends at code 31 (+0.49 mV) although the output at code 32 with the centring unit on is +0.013 mV, so the comparator called +0.013 mV negative.

## 2 Cause

The comparator trips at a positive differential output when it sits in the macro, although its own bench puts its trip point at zero. The trip point was found by ramping the input current up and then down over 1 us each, with the code held, comp_en held high and comp_clk strobing every other clk period as the search does, and reading the output difference 1 ns before the strobe that flipped comp_out. The runs are plain ngspice copies of the trim deck at typ without mismatch, with the logic replaced by ideal sources. Their results are given below.

| Core | Code | Trip point (mV) | Half the up and down difference (mV) |
|---|---|---|---|
| extracted | 32 | +0.548 | 0.024 |
| schematic | 32 | +0.536 | 0.024 |
| extracted | 48 | +0.325 | 0.084 |

The same comparator fed from ideal sources through 2.75 kOhm or 1 Ohm at 0.55 V trips at -0.0002 mV (benches/comp.sp, plain ngspice at typ). The trip point does not come from the drawn core, since the schematic core gives the same figure, nor from the comparator's memory of its last decision, which moves the two ramps apart by only 0.02 to 0.08 mV. It changes with the code, so the front end that drives the comparator takes part in it. The likely path is the strobe's common-mode kick into outp and outn, which reaches the TIA inputs through the feedback network and returns as a differential step, because the DAC switches and the centring unit load inp and inn unequally. This path was not isolated. A copy with the comparator fed from buffered copies of the outputs did not converge at its operating point and was not pursued.

At code 32 the offset of +0.55 mV cancels the centring unit's +0.506 mV (operating points with comp_en low and high at typ), so the search truncates once more. With the comparator's mismatch (0.41 mV sigma, comparator_offset row) the threshold is spread around zero rather than around half a step below it.

## 3 Trip Point after the Series Resistors

The runs of section 2 were made at commit 71f9ad2, before ltia_comp got its 2 kOhm series resistors (R1, R2). They were repeated on the present design with the same method, in plain ngspice at each corner without mismatch on the extracted core, with the code pins and comp_en held by ideal sources, comp_clk strobing every 40 ns through a sg13g2_buf_2 as the search does, and the input ramped up by about 0.05 mV a strobe. The netlists are those of commit 6126961. The trip point is the mean of the output difference 1 ns before the last strobe that returned low and the first that returned high, so it is known to about 0.03 mV. The results are given below.

| Corner | Code 32 (mV) | Code 48 (mV) | Output common mode (V) |
|---|---|---|---|
| typ | +0.090 | +0.047 | 0.548 |
| slow | +0.061 | +0.049 | 0.608 |
| fast | +0.117 | +0.046 | 0.485 |

With the comparator fed from voltage-controlled copies of outp and outn, so that its kick no longer reaches the TIA, the trip point at typ and code 32 is -0.015 mV. The kick through the front end therefore still moves the trip point, but by 0.05 to 0.12 mV (0.05 to 0.14 steps) instead of 0.55 mV. Since the runs of section 2 the comparator got its series resistors and the DAC its 64-unit gate diode, and which of them moved the trip point was not run apart. The centring unit's +0.506 mV is left as it is. Sizing it for the remaining trip point would move the threshold of the search by under 0.1 step, less than the 0.24 mV rms of output noise at the comparator, and differently at each code and corner.

## 4 Shifted Searches over Mismatch

In the clean-clone CI run of commit cdf4c9d the row trim_shift_mismatch gave 0.25 to 1.74 DAC steps over its six samples at typ, and sample 5 missed the limit of one step. A plain ngspice copy of the sample 5 decks with the injected noise set to zero also misses. The +4 uA search ends at code 52 (-0.74 mV) and the -4 uA search at code 13 (-1.37 mV, 1.36 steps). With the centring unit on, the comparator called -0.22 mV (code 52) and -0.86 mV (code 13) positive, and -1.25 mV (code 53) and -1.87 mV (code 14) negative. A search ends at the code whose output with the centring unit on lies just above the comparator's trip point T, so its residual lies between T less half a step and T plus half a step. A residual within one step at every seed therefore needs the trip point of every sample within half a step (0.5 mV at typ) of zero.

The trip point of sample 5 was measured by the ramp of section 3, at 0.06 to 0.07 mV a strobe, on the sample's own netlist. The trim deck was kept with its logic outputs disconnected, and the code, comp_en and comp_clk pins were driven by ideal sources and buffers placed after every other device, so the mismatch draws are those of the bench. The kit's mm_ok switch was cleared on groups of ltia_comp devices to find their share. Clearing it on the inverter M35 alone, which cannot matter, moved the figure by 0.05 mV, so the draws of the other devices are kept. The results are given below.

| Sample 5 at typ, code 32 | Trip point (mV) |
|---|---|
| in the macro | -1.030 |
| comparator fed from copies of outp and outn | -1.167 |
| fed from copies, input pair without mismatch (M12A to M13H) | -0.283 |
| fed from copies, M35 without mismatch | -1.123 |

The row was run again with the settling cycle of the search (`signoff sim signoff/ltia.toml trimshift_mismatch --corner typ --samples 6 -j 2` at commit 6126961, extracted core). It is still missed in sample 5, and the other samples stay within one step. The results are given below.

| Sample | DAC step (mV) | +4 uA | -4 uA | Figure (steps) |
|---|---|---|---|---|
| 1 | 1.0061 | code 53, +0.310 mV | code 13, +0.410 mV | 0.407 |
| 2 | 0.9995 | code 51, +0.520 mV | code 11, +0.658 mV | 0.659 |
| 3 | 1.0164 | code 52, -0.185 mV | code 12, +0.251 mV | 0.247 |
| 4 | 1.0098 | code 52, +0.703 mV | code 12, +0.910 mV | 0.902 |
| 5 | 1.0083 | code 52, -0.738 mV | code 13, -1.373 mV | 1.362 |
| 6 | 1.0061 | code 50, -0.958 mV | code 10, -0.714 mV | 0.952 |

The miss comes from the comparator's own offset, and most of it (about -0.87 mV) from the threshold mismatch of the input pair, a draw of about two sigma of the pair's 0.44 mV. The front end adds +0.14 mV as in section 3. Neither the centring unit nor the timing of the search can move a threshold that the comparator carries with it. A pair of four times its 160 um2 a side would halve the pair's share and still leave about -0.6 mV in this sample, and its capacitance would cost the TIA margin in reset and the 10 ns of settling before each strobe.

## 5 Status

The trip point without mismatch is mended by the series resistors and is now within 0.12 mV of zero at codes 32 and 48 at every corner. The first strobe after comp_en now comes 30 ns later (note "First Strobe of the Trim Search"). The row trim_shift_mismatch is still missed in sample 5, because the comparator's offset in that sample is twice the half step that the search tolerates. Meeting it needs the comparator's offset cancelled in the search, for example by swapping its inputs between two searches or two sets of strobes and averaging the codes. That needs a swap control on ltia_comp, so its port list, benches/comp.sp, benches/decision.sp and the macro netlist would change, and a longer search.

ltia_comp and ltia_bias were not changed, so the comparator rows and the TIA loop keep their figures. At commit 9b13ff1 they gave the results below.

| Figure | Value | Run |
|---|---|---|
| Comparator offset sigma, 24 samples at typ | 0.557 mV | `signoff sim signoff/ltia.toml comp --corner typ --samples 24 -j 2` |
| Decision time, worst | 7.29 ns at slow and 0.40 V | `signoff sim signoff/ltia.toml decision --corner typ,slow,fast --samples 0 -j 2` |
| Trip point with 5 fF skew | 0.176 mV typ, 0.165 mV slow, 0.176 mV fast | same run |
| pm_tia_0, comp_en low and in reset | 56.92 and 59.49 deg typ, 58.11 and 60.36 deg slow, 56.32 and 58.85 deg fast | `signoff sim signoff/ltia.toml loop --corner typ,slow,fast -j 2`, extracted core |
