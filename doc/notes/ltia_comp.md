# ltia_comp StrongARM Comparator

## 1 Design

ltia_comp reads the sign of the TIA output offset for the power-up trim search. It is an NMOS-input StrongARM latch behind two transmission gates, followed by low-threshold inverters, a NOR SR latch and an output inverter. Every device is sg13_lv, and the internal nodes carry estimated wire loads (cap_cpara) until the block is drawn.

The input pair is NMOS because the output common mode of the macro is V_GS of the NMOS M4. It is 0.548 V at typ, 0.608 V at slow and 0.485 V at fast (plain ngspice operating point of the macro's schematic at code 32). The slow corner raises both the common mode and the NMOS threshold, so the pair keeps its gate drive where the supply is lowest. The cell decides from 0.40 to 0.72 V at every corner (section 5).

While comp_en is high, the transmission gates M1 to M4 connect outp and outn to the pair gates gp and gn. While comp_en is low they are open and M5 and M6 park both gates at vss, so the pair is off. The NMOS half of each gate uses a 0.5 um channel, whose lower threshold keeps it conducting at 0.72 V with a 1.08 V supply.

Each input reaches its transmission gate through a 2 kOhm rppd (R1, R2). Above about 100 MHz the branch looks like the resistor, so the pair's capacitance is hidden from the TIA loop at its crossover, and the gates' junctions are hidden while comp_en is low. Without the resistors the TIA margin at 0 mA fell to 48 degrees at fast with the comparator in reset (note "Comparator Load on the TIA Loop"). The time constant of a code step at the gates is then about 2 ns, against the 10 ns between a code change and the strobe.

The StrongARM resets while comp_clk is low. M18 to M21 precharge dp, dn, lp and ln to vdd, and the tail M11 is off. On the rising edge M11 turns on through the local buffer M9, M10, M40 and M41, the pair discharges dp and dn, and once they are a threshold below lp and ln the latch NMOS M14 and M15 pass the difference up until the latch PMOS M16 and M17 close the loop. The node lp ends low when v(inp) > v(inn). The inverters M22 to M25 have weak PMOS and trip only near the bottom of the swing, so the common-mode fall of lp and ln before regeneration never reaches the SR latch. The latch holds comp_out through the reset phase until the next rising edge.

Each side of the input pair is built from eight unit devices of 20 um by 1 um (160 um2). The kit draws its 2 nm length variation once per instance, whatever the width, so the units must be drawn as one common-centroid array. The 1 um channel gives four times the W/L of 2 um in the same area, which keeps the pair nearer weak inversion at high common mode and so raises the gain ahead of the latch, and it decides faster at 0.40 V (note "Comparator offset at the slow corner"). The tail M11 (2 / 0.5 um) is a switch at low common mode and limits the pair current at high common mode, where the pair would otherwise run in strong inversion with little gain ahead of the latch.

The latch NMOS (four 8 / 0.5 um units a side) and the latch PMOS (two 4 / 0.5 um units a side) have four times the area of the first cell, with the channel lengths kept, because a longer latch NMOS lowers its threshold and with it the gain ahead of the latch (section 6). At the strobe the pair's gates dip as the tail falls, and that current flows through the transmission gates, so a mismatch of their resistance or channel capacitance also becomes offset. At the slow corner and 0.72 V the NMOS gate has only 0.36 V of drive, so M1 to M4 are wide, and the PMOS has a 0.3 um channel, on which the kit's 2 nm length variation weighs less than on 0.13 um.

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
| R1, R2 | rppd | 2 / 16 | 2 kOhm, hide the pair's capacitance from the TIA loop near its crossover; 32 um2 so that their mismatch adds under 0.1 mV |
| M1, M3 | nmos | 12 / 0.5, 2 | transmission gate, low threshold of the long channel passes 0.72 V at 1.08 V; wider gates cut the kick offset but load the TIA outputs ("Comparator Load and the Rebound at Fast") |
| M2, M4 | pmos | 24 / 0.3, 2 | transmission gate, passes the high common mode, 0.3 um for less offset from the length variation |
| M5, M6 | nmos | 0.3 / 0.13, 1 | park the gates at vss while comp_en is low |
| M7, M8 | pmos, nmos | 1 and 0.5 / 0.13, 1 | comp_en inverter |
| M9, M10 | pmos, nmos | 4 and 2 / 0.13, 1 | clkb |
| M40, M41 | pmos, nmos | 8 (2 fingers) and 4 / 0.13 | clki for the tail and the precharge |
| M11 | nmos | 2 / 0.5, 1 | tail, limits the pair current at high common mode |
| M12A to M12H, M13A to M13H | nmos | 20 / 1, 2 | input pair, 160 um2 a side in eight units |
| M14A to M14D, M15A to M15D | nmos | 8 / 0.5, 2 | latch NMOS on the pair, 16 um2 a side in four units |
| M16A, M16B, M17A, M17B | pmos | 4 / 0.5, 1 | latch PMOS, 4 um2 a side in two units |
| M18 to M21 | pmos | 1 / 0.13, 1 | precharge of dp, dn, lp and ln |
| M22, M24 | pmos | 0.3 / 0.13, 1 | low-threshold inverters |
| M23, M25 | nmos | 1 / 0.13, 1 | low-threshold inverters |
| M26, M27, M30, M31 | pmos | 2 / 0.13, 1 | NOR SR latch, series PMOS |
| M28, M29, M32, M33 | nmos | 0.5 / 0.13, 1 | NOR SR latch |
| M34, M35 | pmos, nmos | 2 and 1 / 0.13, 1 | output inverter for a standard-cell input |

The estimated wire loads are 4 fF on tgp and tgn (between each resistor and its gate), 8 fF on gp, gn and tail, 6 fF on dp, dn, lp and ln, 6 fF on clkb and clki, and 2 fF on enb, set, reset, q and qb.

## 4 Benches

benches/comp.sp gives the offset. It feeds each input from a 2.75 kOhm source with 100 fF to ground at a common mode of 0.55 V (the typical operating point), loads comp_out with 5 fF and drives clk and en through 50 Ohm with 100 ps edges. The differential input ramps from -3 mV to +3 mV over 20 clock cycles, holds, and ramps back. The offset is the mean of the input at the rising and at the falling output flip, and half their difference is printed as split_mv. The input moves 0.3 mV a decision, so offset_mv falls on a 0.15 mV grid. The bench stops with an ngspice error when a flip or a level is not found, or when the output is not low, high and low around the two ramps.

benches/decision.sp gives the decision time at the common mode cm, with the same sources and controls and a sg13g2_buf_1 on comp_out. It first finds the trip point of the run by halving plus and minus 4 mV 10 times, each step a fresh transient with one strobe, so the result is within about 4 uV and no earlier decision is remembered. It then applies 0.1 mV below, above and below the trip point, changing the input on the falling clk edge as the trim logic does, so each timed decision reverses the previous one. The decision time is taken from clk to comp_out at half supply, and decision_ns is the larger of the rising and falling decisions. The bench stops with an ngspice error when a level, a strobe or a decision is not found, when a decision is wrong, or when the trip point is outside plus and minus 3.9 mV.

The rows of the decision bench are given below.

| Row | Figure | Limit | Common mode | Runs |
|---|---|---|---|---|
| comparator_decision | decision.decision_ns | at most 8 ns | 0.40, 0.56, 0.72 V | typ, slow, fast |
| comparator_decision_mismatch | decision.decision_ns | at most 8 ns | 0.40, 0.72 V | 6 samples at typ |

The 8 ns limit leaves 20% of the 10 ns half period. The logic reads comp_out 29.6 ns after the strobe ("ltia_trim Pin Timing and Search Cadence").

The step settings of the decision bench were checked at typ and 0.40 V with 5 ps steps and reltol = 1e-5, which gave 3.666 ns against 3.663 ns with the bench settings (plain ngspice).

One offset run takes about 30 s of CPU and one decision run about 27 s, so the three rows cost about 12, 4 and 5.5 CPU minutes.

## 5 Measured Performance

All figures in this section come from the schematic with estimated wire loads. Runs named signoff sim use signoff/ltia.toml. The rows run again after R1 and R2 were added (commit 29d72d1) are given in the following table.

| Figure | Value | Run |
|---|---|---|
| Offset sigma at typ, 0.55 V | 0.557 mV | `signoff sim signoff/ltia.toml comp --corner typ --samples 24`, 24 samples |
| Offset mean, range at typ | -0.005 mV, -0.90 to +1.14 mV | same run |
| Decision time at typ | 4.90 ns at 0.40 V, 3.36 ns at 0.56 V, 2.93 ns at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ,slow,fast --samples 0` |
| Decision time at slow | 7.29 ns at 0.40 V, 4.42 ns at 0.56 V, 3.97 ns at 0.72 V | same run |
| Decision time at fast | 4.70 ns at 0.40 V, 3.32 ns at 0.56 V, 2.76 ns at 0.72 V | same run |
| Trip shift with 5 fF more on one input | 0.176 mV typ, 0.165 mV slow, 0.176 mV fast | same run |

The series resistors raised the offset sigma at typ from 0.411 to 0.557 mV and the slow decision at 0.40 V from 6.68 to 7.29 ns, because the strobe's gate current now flows through 2 kOhm more on each side. The offset at slow, the decision time in mismatch and the trim search were not run again. The figures below are from the design before R1 and R2 (commit 1e338b3).

| Figure | Value | Run |
|---|---|---|
| Offset sigma at typ, 0.55 V | 0.411 mV | `signoff sim signoff/ltia.toml comp --corner typ --samples 24`, 24 samples |
| Offset mean, range at typ | -0.05 mV, -1.02 to +0.90 mV | same run |
| Offset sigma at slow | 0.412 mV at 0.56 V, 0.457 mV at 0.72 V | `signoff sim signoff/ltia.toml comp --corner slow --samples 24 --at cm=0.56,0.72`, 24 samples each |
| Offset mean, range at slow | -0.06 mV, -0.96 to +0.96 mV at 0.56 V; -0.11 mV, -1.08 to +0.96 mV at 0.72 V | same run |
| Offset sigma from sensitivities | 0.50 mV at slow and 0.56 V, 0.63 mV at slow and 0.72 V (pair 0.44, latch NMOS 0.40, transmission gates 0.18 mV at 0.72 V) | trip point of each kit mismatch parameter of each device, scratch copy of the kit's model, plain ngspice (note "Comparator offset at the slow corner") |
| Offset, no mismatch | -0.0002 mV typ, -0.0003 mV slow, -0.0002 mV fast | `signoff sim signoff/ltia.toml comp --corner typ,slow,fast --samples 0` |
| split_mv, no mismatch | 0.020 mV typ, 0.027 mV slow, 0.020 mV fast | same run |
| Idle supply current before the first strobe | 1.7 to 1.9 nA typ, 0.12 nA slow | comp bench, idle_na of the mismatch runs above |
| Trip point sigma, 6 samples | 0.46 mV at 0.40 V, 0.48 mV at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ` |
| Decision time at typ | 4.68 ns at 0.40 V, 3.28 ns at 0.56 V, 3.00 ns at 0.72 V | same run |
| Decision time at slow | 6.68 ns at 0.40 V, 4.35 ns at 0.56 V, 4.17 ns at 0.72 V | `signoff sim signoff/ltia.toml decision --corner slow,fast --samples 0` |
| Decision time at fast | 4.41 ns at 0.40 V, 3.19 ns at 0.56 V, 2.78 ns at 0.72 V | same run |
| Decision time in mismatch, typ | 4.65 to 4.74 ns at 0.40 V, 2.98 to 3.07 ns at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ`, 6 samples |
| Input capacitance, en high, clk low | 0.64 pF typ at 0.548 V, 0.60 pF slow at 0.608 V, with the gates of twice the present width (not run again) | AC at 10 MHz at the operating point, plain ngspice deck |
| Input capacitance, en high, clk high | 2.01 pF typ, 2.05 pF slow | same deck, pair in triode after the decision |
| Input capacitance, en low | 42 fF typ, 44 fF slow, with the gates of twice the present width (not run again) | same deck |
| Common-mode kick at inp, rising and falling clk edge, at the corner's own operating point | -113 and +328 mV typ, -117 and +291 mV slow, -114 and +356 mV fast | decision deck at 0.1 mV, plain ngspice |
| Common-mode kick at 0.72 V | -167 and +458 mV typ, -189 and +553 mV fast | same deck |
| Gate difference left from the previous decision at the next strobe | 0.17 mV typ, 0.20 mV slow, 0.18 mV fast at the own operating point; 0.23 mV typ and 0.25 mV fast at 0.72 V | decision deck saving gp and gn, no mismatch, plain ngspice (memory deck) |
| Offset shift for a 1% mismatch of the source resistors | +0.19 mV typ at 0.55 V, +0.19 mV slow at 0.608 V | trip-point bisection with rsourcep 1% high, no mismatch, plain ngspice |
| Trim search in the macro at typ | code 31, offset -0.55 mV before and 0.52 mV after | `signoff sim signoff/ltia.toml trim --corner typ,slow --samples 0 --schematic` |
| Trim search in the macro at slow | code 31, offset -0.57 mV before and 0.54 mV after | same run |

The kick at the rising edge is spread over the first nanoseconds of the evaluation as dp and dn fall, and the one at the falling edge is the pair's channel charge returning to the gates within the precharge. Both are common mode, but the reset kick is not exactly equal on the two sides after a decision, and with 0.64 pF on each input it has not fully settled through the 2.75 kOhm source 10 ns later. The gate difference left at the next strobe is 0.17 to 0.25 mV, against 0.004 mV for the first cell. In the memory deck it favours the opposite of the previous decision, so a 0.1 mV input that reverses the last decision is still decided rightly (decision bench), and in the offset bench it cancels in the mean of the two ramps.

## 6 Design Failures

The following failures were met while sizing the block, each with its cause and fix.

1. The PMOS-input cell of the first plan did not decide at the slow corner's own common mode. The cause and the runs are in the note "PMOS input pair at the slow output common mode". The pair is now NMOS.
2. Dummy devices of the pair's area on the gates, as in the PMOS cell, cut the common-mode kick by about two thirds but kept 0.41 mV of the previous decision on the gates at the next strobe, and a mismatch sample decided a 0.1 mV input wrongly. They were removed (note "Kickback dummies carried charge from one decision to the next").
3. A tail of 1 / 1 um, meant to keep the pair in weak inversion at high common mode, stretched the decision at slow and 0.40 V to 7.5 ns (0.1 mV, plain ngspice, pair of 20 / 1 um units). The tail is 2 / 0.5 um, which gives 5.1 ns.
4. Latch NMOS of 8 / 1 um, meant to reduce their mismatch, lowered their threshold and with it the gain ahead of the latch. The trip point sigma at 0.72 V stayed at 1.1 mV (8 samples, plain ngspice) and the slow decision at 0.40 V grew to 7.6 ns. The latch NMOS keep their 0.5 um channel.
5. A pair of six 10 / 2 um units a side with the four-times latch, as design review finding 16 suggested, decided in 7.76 ns at slow and 0.40 V, and its offset sigma at slow and 0.72 V was still 0.96 mV, because the transmission gates turn the strobe's gate current into offset there. The pair now uses 1 um units and the gates are wider (note "Comparator offset at the slow corner").
6. With the transmission gates alone between the TIA outputs and the pair, the TIA margin at 0 mA with the comparator in reset was 50.5 degrees at typ and 48.1 degrees at fast, against 55. The pair's capacitance sat behind about 1 kOhm of gate resistance, whose pole fell near the loop's crossover. R1 and R2 were added (note "Comparator Load on the TIA Loop").

## 7 Open Items and Checks Not Run

- The 24 fixed seeds read low. The sum of sensitivities over every kit mismatch parameter gives 0.50 and 0.63 mV at slow and 0.56 and 0.72 V, and for the first cell it gave 0.95 mV at typ where the seeds gave 0.76 mV. The comparator_offset row judges only the seeds.
- The gate difference left from the previous decision (0.17 to 0.25 mV, section 5) comes from the larger input capacitance. It adds to the error of the trim search near the trip point, where the TIA's output noise of about 0.8 mV rms is larger.
- The input capacitance is 0.64 pF while clk is low and 2.0 pF while evaluating, against 0.3 pF in the plan. The loop bench measures the TIA loop with the comparator disabled, in reset and evaluating, the last from a transient operating point with the latch decided (note "Comparator Load on the TIA Loop", section 4).
- The trim and trimshift benches ran again after R1 and R2 were added (note "Comparator Trip Point in the Macro", sections 3 and 4, and the clean-clone CI runs since). The figures of section 5 from before R1 and R2 are marked as such.
- The common-mode kick at the reset edge is about six times that of the PMOS cell (+328 against +55 mV at typ), and a 1% mismatch of the source resistors moves the offset by 0.19 mV. The outp and outn loads at the comparator must match to about 1 fF (design review finding 15).
- The benefit of the unit split rests on independent length errors between units, which the kit's model assumes and no run here can confirm.
- CI draws mismatch at typ only. The slow corner figures come from recorded runs outside CI.
- No noise estimate was made. Devices are silent in transient, and ngspice has no periodic noise analysis.
- Power-up, supply ramps and comp_en switching during a search were not simulated for this cell.
- The input capacitance, kick, memory, resistor-mismatch and sensitivity figures come from plain ngspice decks outside the project benches.
