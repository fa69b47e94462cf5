# ltia_comp StrongARM Comparator

## 1 Design

ltia_comp reads the sign of the TIA output offset for the power-up trim search. It is an NMOS-input StrongARM latch behind two transmission gates, followed by low-threshold inverters, a NOR SR latch and an output inverter. Every device is sg13_lv, and the internal nodes carry estimated wire loads (cap_cpara) until the block is drawn.

The input pair is NMOS because the output common mode of the macro is V_GS of the NMOS M4. It is 0.548 V at typ, 0.608 V at slow and 0.485 V at fast (plain ngspice operating point of the macro's schematic at code 32). The slow corner raises both the common mode and the NMOS threshold, so the pair keeps its gate drive where the supply is lowest. The cell decides from 0.40 to 0.72 V at every corner (section 5).

While comp_en is high, the transmission gates M1 to M4 connect outp and outn to the pair gates gp and gn. While comp_en is low they are open and M5 and M6 park both gates at vss, so the pair is off. The NMOS half of each gate uses a 0.5 um channel, whose lower threshold keeps it conducting at 0.72 V with a 1.08 V supply.

The StrongARM resets while comp_clk is low. M18 to M21 precharge dp, dn, lp and ln to vdd, and the tail M11 is off. On the rising edge M11 turns on through the local buffer M9, M10, M40 and M41, the pair discharges dp and dn, and once they are a threshold below lp and ln the latch NMOS M14 and M15 pass the difference up until the latch PMOS M16 and M17 close the loop. The node lp ends low when v(inp) > v(inn). The inverters M22 to M25 have weak PMOS and trip only near the bottom of the swing, so the common-mode fall of lp and ln before regeneration never reaches the SR latch. The latch holds comp_out through the reset phase until the next rising edge.

Each side of the input pair is built from four unit devices of 10 um by 2 um. The kit draws its 2 nm length variation once per instance, whatever the width, so the units must be drawn as one common-centroid array. The 2 um channel has a lower threshold than 1 um in this kit, which helps at 0.40 V. The tail M11 (2 / 0.5 um) is a switch at low common mode and limits the pair current at high common mode, where the pair would otherwise run in strong inversion with little gain ahead of the latch.

The channel charge of the pair leaves the gates at every reset, so both TIA outputs are kicked upward in common mode while dp and dn are precharged. No dummy devices are used (section 6).

## 2 Ports

The subcircuit ports are listed below in their netlist order.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| inp | input | TIA output outp |
| inn | input | TIA output outn |
| clk | input | comp_clk, evaluates while high, resets while low |
| en | input | comp_en, connects the inputs while high |
| out | output | comp_out, high when v(inp) > v(inn) at the last rising clk edge |

## 3 Device Sizes

The device sizes and the reason for each are given in the following table. All dimensions are in micrometres.

| Device | Type | W / L, fingers | Reason |
|---|---|---|---|
| M1, M3 | nmos | 8 / 0.5, 1 | transmission gate, low threshold of the long channel passes 0.72 V at 1.08 V |
| M2, M4 | pmos | 8 / 0.13, 1 | transmission gate, passes the high common mode |
| M5, M6 | nmos | 0.3 / 0.13, 1 | park the gates at vss while comp_en is low |
| M7, M8 | pmos, nmos | 1 and 0.5 / 0.13, 1 | comp_en inverter |
| M9, M10 | pmos, nmos | 4 and 2 / 0.13, 1 | clkb |
| M40, M41 | pmos, nmos | 8 (2 fingers) and 4 / 0.13 | clki for the tail and the precharge |
| M11 | nmos | 2 / 0.5, 1 | tail, limits the pair current at high common mode |
| M12A to M12D, M13A to M13D | nmos | 10 / 2, 2 | input pair, 80 um2 a side in four units |
| M14A, M14B, M15A, M15B | nmos | 4 / 0.5, 1 | latch NMOS on the pair, 4 um2 a side in two units |
| M16, M17 | pmos | 2 / 0.5, 1 | latch PMOS |
| M18 to M21 | pmos | 1 / 0.13, 1 | precharge of dp, dn, lp and ln |
| M22, M24 | pmos | 0.3 / 0.13, 1 | low-threshold inverters |
| M23, M25 | nmos | 1 / 0.13, 1 | low-threshold inverters |
| M26, M27, M30, M31 | pmos | 2 / 0.13, 1 | NOR SR latch, series PMOS |
| M28, M29, M32, M33 | nmos | 0.5 / 0.13, 1 | NOR SR latch |
| M34, M35 | pmos, nmos | 2 and 1 / 0.13, 1 | output inverter for a standard-cell input |

The estimated wire loads are 4 fF on gp and gn, 5 fF on tail, 3 fF on dp, dn, lp and ln, 6 fF on clkb and clki, and 2 fF on enb, set, reset, q and qb.

## 4 Benches

benches/comp.sp gives the offset. It feeds each input from a 2.75 kOhm source with 100 fF to ground at a common mode of 0.55 V (the typical operating point), loads comp_out with 5 fF and drives clk and en through 50 Ohm with 100 ps edges. The differential input ramps from -3 mV to +3 mV over 50 clock cycles, holds, and ramps back. The offset is the mean of the input at the rising and at the falling output flip, and half their difference is printed as split_mv. The input moves 0.12 mV a decision, so offset_mv falls on a 0.06 mV grid. The bench stops with an ngspice error when a flip or a level is not found, or when the output is not low, high and low around the two ramps.

benches/decision.sp gives the decision time at the common mode cm, with the same sources and controls and a sg13g2_buf_1 on comp_out. It first finds the trip point of the run by halving plus and minus 4 mV 13 times, each step a fresh transient with one strobe, so the result is within about 1 uV and no earlier decision is remembered. It then applies 0.1 mV below, above and below the trip point, changing the input on the falling clk edge as the trim logic does, so each timed decision reverses the previous one. The decision time is taken from clk to comp_out at half supply, and decision_ns is the larger of the rising and falling decisions. The bench stops with an ngspice error when a level, a strobe or a decision is not found, when a decision is wrong, or when the trip point is outside plus and minus 3.9 mV.

The rows of the decision bench are given below.

| Row | Figure | Limit | Common mode | Runs |
|---|---|---|---|---|
| comparator_decision | decision.decision_ns | at most 8 ns | 0.40, 0.56, 0.72 V | typ, slow, fast |
| comparator_decision_mismatch | decision.decision_ns | at most 8 ns | 0.40, 0.72 V | 6 samples at typ |

The 8 ns limit leaves 20% of the 10 ns half period. The logic reads comp_out 9.6 ns after the strobe.

The step settings of the decision bench were checked at typ and 0.40 V with 5 ps steps and reltol = 1e-5, which gave 3.666 ns against 3.663 ns with the bench settings (plain ngspice).

One offset run takes about 24 s of CPU and one decision run about 17 s, so the three rows cost about 10, 3 and 3.5 CPU minutes.

## 5 Measured Performance

All figures in the following table come from the schematic with estimated wire loads. Runs named signoff sim use signoff/ltia.toml.

| Figure | Value | Run |
|---|---|---|
| Offset sigma at 0.55 V | 0.764 mV | `signoff sim signoff/ltia.toml comp --corner typ --samples 24`, 24 samples |
| Offset mean, range at 0.55 V | +0.26 mV, -1.50 to +1.50 mV | same run |
| Offset, no mismatch | -0.0002 mV typ, -0.0003 mV slow, -0.0001 mV fast | `signoff sim signoff/ltia.toml comp --corner typ`, then slow and fast, no samples |
| split_mv, no mismatch | 0.14 mV typ, 0.14 mV slow, 0.14 mV fast | same runs |
| Trip point sigma, 6 samples | 0.75 mV at 0.40 V, 1.42 mV at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ` |
| Decision time at typ | 3.66 ns at 0.40 V, 2.85 ns at 0.56 V, 2.72 ns at 0.72 V | same run |
| Decision time at slow | 5.13 ns at 0.40 V, 3.89 ns at 0.56 V, 3.79 ns at 0.72 V | `signoff sim signoff/ltia.toml decision --corner slow,fast`, no samples |
| Decision time at fast | 3.47 ns at 0.40 V, 2.73 ns at 0.56 V, 2.55 ns at 0.72 V | same run |
| Decision time in mismatch, typ | 3.60 to 3.73 ns at 0.40 V, 2.67 to 2.79 ns at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ`, 6 samples |
| Input capacitance, en high, clk low | 0.20 pF | AC at the operating point, typ, 0.548 V, plain ngspice deck |
| Input capacitance, en high, clk high | 0.99 pF | same deck, pair in triode after the decision |
| Input capacitance, en low | 13 fF | same deck |
| Common-mode kick at inp, rising and falling clk edge, at the corner's own operating point | -96 and +320 mV typ, -92 and +273 mV slow, -97 and +329 mV fast | decision deck at 0.1 mV, plain ngspice |
| Common-mode kick at 0.72 V | -150 and +411 mV typ, -158 and +518 mV fast | same deck |
| Offset shift for a 1% mismatch of the source resistors | +0.18 mV | comp bench with rsourcep 1% high, typ, no mismatch, plain ngspice |
| Gate difference left from the previous decision at the next strobe | 0.004 mV | decision deck saving gp and gn, typ, 0.72 V, no mismatch, plain ngspice |
| Trim search in the macro at slow | code 31, offset -0.57 mV before and 0.54 mV after | `signoff sim signoff/ltia.toml trim --corner slow`, no mismatch |
| Trim search in the macro at typ | code 31, 0.52 mV after; 0.12 and 1.35 mV after in two mismatch samples | `signoff sim signoff/ltia.toml trim --corner typ --samples 2`, and the same without samples |
| Channel at slow, search then weak, strong and weak packets | search done at 1430 ns, 0 bit errors | `signoff sim signoff/ltia.toml channel --corner slow`, no mismatch |

The kick at the rising edge is spread over the first nanoseconds of the evaluation as dp and dn fall, and the one at the falling edge is the pair's channel charge returning to the gates within the precharge. Both are the same on the two inputs and settle with the 2.75 kOhm source long before the next strobe, as the last line of the table shows.

## 6 Design Failures

The following failures were met while sizing the block, each with its cause and fix.

1. The PMOS-input cell of the first plan did not decide at the slow corner's own common mode. The cause and the runs are in the note "PMOS input pair at the slow output common mode". The pair is now NMOS.
2. Dummy devices of the pair's area on the gates, as in the PMOS cell, cut the common-mode kick by about two thirds but kept 0.41 mV of the previous decision on the gates at the next strobe, and a mismatch sample decided a 0.1 mV input wrongly. They were removed (note "Kickback dummies carried charge from one decision to the next").
3. A tail of 1 / 1 um, meant to keep the pair in weak inversion at high common mode, stretched the decision at slow and 0.40 V to 7.5 ns (0.1 mV, plain ngspice, pair of 20 / 1 um units). The tail is 2 / 0.5 um, which gives 5.1 ns.
4. Latch NMOS of 8 / 1 um, meant to reduce their mismatch, lowered their threshold and with it the gain ahead of the latch. The trip point sigma at 0.72 V stayed at 1.1 mV (8 samples, plain ngspice) and the slow decision at 0.40 V grew to 7.6 ns. The latch NMOS stay at 4 / 0.5 um.

## 7 Open Items and Checks Not Run

- The offset sigma of 0.76 mV at 0.55 V meets the 1 mV row with 24% margin, but the trip point moves with the common mode, with a sigma of 1.42 mV at 0.72 V over six samples. A breakdown with mismatch on single device groups (16 samples at 0.55 V, plain ngspice) gave 0.82 mV from the pair, 0.63 mV from the latch NMOS and 0.13 mV from the rest, so the latch referred about 0.6 mV against the 0.2 mV planned for it. Wider latch NMOS at 0.5 um and a six-unit pair were tried and did not move the sigma beyond the scatter of 16 samples.
- The common-mode kick at the reset edge is about six times that of the PMOS cell (+320 against +55 mV at typ), and a 1% mismatch of the source resistors moves the offset by 0.18 mV, against less than 0.07 mV for the PMOS cell with its dummies. Its effect on the TIA and its common-mode loop is seen only through the trim and channel benches.
- The input capacitance while evaluating is 0.99 pF, above the 0.3 pF of the plan. It is connected only while comp_en is high.
- The benefit of the unit split rests on independent length errors between units, which the kit's model assumes and no run here can confirm.
- Mismatch was run at typ only.
- No noise estimate was made. Devices are silent in transient, and ngspice has no periodic noise analysis.
- Power-up, supply ramps, idle supply current and comp_en switching during a search were not simulated for this cell.
- The input capacitance, kick, resistor-mismatch, breakdown and memory figures come from plain ngspice decks outside the project benches.
