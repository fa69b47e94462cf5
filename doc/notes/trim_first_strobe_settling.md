# First Strobe of the Trim Search

## 1 Failure

The search raised comp_en on the rising clk edge that started it and strobed code 32 on the falling edge 10 ns later. comp_en does two things at once. The transmission gates of ltia_comp connect the pair's gates, parked at vss, to outp and outn, and the centring unit of ltia_bias starts to sink its half step from inn. The charge drawn by the parked gates swings the output difference by more than 15 mV at typ, and at the strobe the gate difference was still 0.28 mV from its settled value.

The figures below are from plain ngspice copies of the trim deck at typ without mismatch and without the injected noise, with +4 uA at the input, on the extracted core, with the RTL of commit 0760b52 (before) and 6126961 (after). The settled value is about 20.01 mV (19.50 mV at code 32 with comp_en low, plus the centring unit's 0.51 mV).

| Time after comp_en rises | Output difference (mV) | Gate difference (mV) |
|---|---|---|
| 1 ns | 3.20 | 6.49 |
| 3 ns | 19.87 | 14.61 |
| 6 ns | 20.62 | 19.94 |
| 10 ns (strobe before the fix) | 20.13 | 20.28 |
| 30 ns (strobe after the fix) | 19.99 | 19.99 |

With the shift at the input the first decision is far from its threshold, so the error did not change a code there. At code 32 without a shift the first strobe decides bit 5 with the output half a step from zero, and the note "ltia_trim Pin Timing and Search Cadence" (section 10) found a mismatch sample whose output at that strobe was still settling from a swing to -2.4 mV.

## 2 Fix

ltia_trim now holds one clock cycle without a strobe after comp_en rises (the register settling), so code 32 is strobed 30 ns after comp_en instead of 10 ns. The search takes one cycle more, 29 cycles once started and at most 32 cycles (640 ns) from the pin. The trim bench stops 720 ns after trim_start so that its window of 40 to 80 ns after trim_done stays inside the run.

`signoff sim signoff/ltia.toml trimlogic --corner typ` at commit 6126961 gave 0 failures and 0 unknown outputs, with longest_search_ns at 639.5 against 619.5 before. The datasheet still gives 28 cycles once started, 31 cycles (620 ns) from the pin and 610 ns for the bench's search time, and must be brought up to the figures above.

The plain searches of the trim bench end at code 31 at typ, slow and fast, with +0.492, +0.517 and +0.418 mV after the search, and the shifted searches meet trim_shift_plus and trim_shift_minus at every corner ("ltia_trim Pin Timing and Search Cadence", section 11).

## 3 Checks Not Run

- The channel and power benches were not run with the longer search. The channel bench leaves about 260 ns between trim_done and its first packet, and the power bench measures from 850 ns, 110 ns after the latest trim_done.
- The planted fault vote_threshold was not run on the new RTL. Its patch applies 6 lines lower.
- The settling was not checked at slow and fast, where the comparator's gate capacitance and the TIA's bandwidth differ.
