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

## 3 Status

Not mended. The search itself decides correctly on what the comparator reports, so the RTL is unchanged. The fix lies in ltia_comp or its connection to the outputs (for example a slower strobe edge, a smaller kick into the outputs or a balanced DAC load on inp and inn), or in a centring unit sized for the trip point that the comparator has in the macro. Either needs the trip-point runs above at slow and fast and at several codes before it is chosen.

## 4 Shifted Searches in CI

In the clean-clone CI run of commit cdf4c9d, with the comparator's series resistors and the 64-unit DAC gate diode, the row trim_shift_mismatch gave 0.25 to 1.74 DAC steps over its six samples at typ, and sample 5 missed the limit of one step. The searches at the three corners stayed within 0.6 steps. The row stays in signoff/pending until the trip point is mended.
