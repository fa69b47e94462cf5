# DAC Gate Line Too Slow for the Search after Power-Up

## 1 Failure

The channel bench was given a known input offset of +1 uA (about +5 mV at the output) and a residual measured in the gap before the first packet, in DAC steps of the same run. With the bias cell as it was, the search that starts 1.1 us after the supply ramp ended at code 48 where about 37 is right. The residual was 6.92 mV, or 6.90 steps of 1.003 mV, against the limit of one step. Every bit of the three packets was still right. The figures come from `signoff sim signoff/ltia.toml channel --corner typ` at commit e22a64b (extracted core, the other blocks as schematics).

The start-up figure did not show it, because it judged vbn, vcmref and the output common mode only. With the DAC added as a probe (section 3), the same cell settled 2.68, 2.41 and 3.14 us after the supply passed 90% at typ, slow and fast (`signoff sim signoff/ltia.toml startup`, commit ed701e6), against 0.71 to 0.95 us for the other probes.

## 2 Cause

The gate line of the DAC units (dac_gate) is set by the diode MN12 and fed by MP9. With twelve diode units at 2.4 uA it carried the gates of 76 units of 0.5u/30u (about 9 pF). The units run in strong inversion (V_GS less V_T of about 0.24 V at typ), so the diode's gm is about 2I/0.24 V = 20 uS, and the line settles with a time constant C/gm of about 0.45 us once it has slewed at 2.4 uA. The slew alone takes about 1.7 us. A plain ngspice transient of the cell alone (schematic netlist, DAC outputs through 2.75 kOhm to 0.5 V, 100 ns ramp, scratch deck) gave the gate at 0.29 V of 0.45 V when the search starts, and the DAC current within 5% of final only at 2.73 us (typ), 2.49 us (slow) and 3.09 us (fast).

The same deck also shows a floor set by the reference. A copy of MP9 outside the cell reaches 5% of its final current at 1.05 us and 1% at 1.28 us at typ, because vbp (about 8 pF of mirror gates) is pulled down by the few uA of the start-up injector until the loop takes over near 0.75 us. No change to the gate line can make the DAC settle before the reference does.

## 3 Fix

MN12 is now 64 units and MP9 feeds it 12.8 uA (41.07u/2u in five fingers, 2.57 of MP1). The unit current and the ratio of diode to sink geometry are unchanged, so the step is unchanged. The diode's gm grows with its current while the line's capacitance only grows from 76 to 128 units, so the time constant falls to about 0.15 us and the slew to about 0.5 us. The diode takes 10.4 uA more, and the power bench gives 5.995 mW at typ against 5.98 mW before.

A self-limiting kick on dac_gate was tried in the same scratch deck and dropped. It had a pull-up on a node dkick, a sense device of three or four units with its gate on dac_gate, and an NMOS injector from vdd into dac_gate driven by dkick, in the manner of MP3, MN3 and MN4. With the pull-up mirrored from vbp the kick overshot to 0.51 V and fired again as the reference rose. With a long PMOS pull-up like MP3 it brought the gate up within 0.2 us, but the gate then has to follow the reference, which settles later, and the kick gained 0.02 us over the stronger diode alone. A diode of 128 units gained 0.04 us more at 12.8 uA more current and slowed the reference by the added gate load of MP9.

| Scratch deck, typ | 5% of final DAC current | 1% |
|---|---|---|
| 12 units, 2.4 uA (as it was) | 2.73 us | 3.40 us |
| 12 units, kick with the pull-up from vbp | 1.60 us | 2.47 us |
| 36 units, 7.2 uA | 1.58 us | 1.91 us |
| 48 units, 9.6 uA | 1.46 us | 1.74 us |
| 64 units, 12.8 uA | 1.39 us | 1.65 us |
| 64 units, kick with a long PMOS pull-up | 1.37 us | 1.65 us |
| 128 units, 25.6 uA | 1.34 us | 1.61 us |
| reference alone (copy of MP9), 12 units | 1.05 us | 1.28 us |
| reference alone (copy of MP9), 64 units | 1.10 us | 1.35 us |

## 4 Runs after the Fix

The runs below were made with `signoff sim signoff/ltia.toml BENCH --corner CORNER` at commit 8be74c1 (channel at typ, start-up, power, trim with --samples 0, noise) or 84a915b (the other channel runs), which hold the same cells. The core is the extracted layout and the other blocks are schematics.

| Bench | Figure | typ | slow | fast | Before the fix (typ) |
|---|---|---|---|---|---|
| channel | trim_code | 36 | 36 | 37 | 48 |
| channel | trim_residual_steps | 0.48 | 0.41 | 0.17 | 6.90 |
| channel | dac_step_mv | 1.009 | 1.133 | 0.845 | 1.003 |
| startup | settle_us | 1.29 | 1.18 | 1.55 | 2.68 |
| power | quiescent_mw | 5.995 | | | 5.98 (datasheet, section 2) |
| trim | dac_step_mv | 1.009 | | | 1.01 (notes ltia_core and ltia_cmfb, section 5) |
| trim | residual_mv | 0.52 | | | 0.52 (notes ltia_core and ltia_cmfb, section 5) |
| noise | irn_na | 52.80 | | | 52.7 (datasheet, section 2) |

With -1 uA at the input, a scratch run of the channel bench at typ (the same command with `--at offset_current=-1u`) ended at code 26 with a residual of 0.53 mV, or 0.52 steps of 1.009 mV, and every bit of the packets right.

The DAC probe now sets the start-up figure at every corner. The output at code 63 moved by less than 0.3% (-31.78 against -31.84 mV at typ), which confirms that the step did not change.
