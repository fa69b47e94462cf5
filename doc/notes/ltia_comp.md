# ltia_comp StrongARM Comparator

## 1 Design

ltia_comp reads the sign of the TIA output offset for the power-up trim search. It is a PMOS-input StrongARM latch behind two transmission gates, followed by high-threshold inverters, a NAND SR latch and an output inverter. Every device is sg13_lv, and the internal nodes carry estimated wire loads (cap_cpara) until the block is drawn.

While comp_en is high, the transmission gates M1 to M4 connect outp and outn to the pair gates gp and gn. While comp_en is low they are open and M5 and M6 park both gates at vdd, so the pair is off. The NMOS half of each gate uses a 0.5 um channel, whose lower threshold keeps it conducting with a 0.60 V input at 1.08 V.

The StrongARM resets while comp_clk is low. M18 to M21 clear dp, dn, lp and ln to vss, and the tail switch M11 is off. On the rising edge M11 turns on, the input pair charges dp and dn, and the latch PMOS M14 and M15 pass the difference to lp and ln until the weak NMOS M16 and M17 close the loop. The node ln ends high when v(inp) > v(inn). The inverters M22 to M25 trip only near the top of the swing, so the common-mode rise of lp and ln before regeneration never reaches the SR latch. The latch holds comp_out through the reset phase until the next rising edge.

When the tail switches on, its step couples through the forming channel of the pair onto the gates and kicks both TIA outputs upward. The dummy devices M36 and M37 sit on the same gates with source and drain tied to the node dummy, which M38 and M39 drive in antiphase to the tail, so they return a similar charge at the same edge. Without them the decision depended on how well the source impedances matched. With them, a 1% mismatch of the 2.75 kOhm source resistors moves the offset by less than 0.07 mV.

Each side of the input pair is built from four unit devices of 10 um by 1 um, and each latch PMOS from two units. The kit draws its 2 nm length variation once per instance, whatever the width. In an earlier sizing with an 8 um tail, a 2 nm step on a single 40 um instance moved the offset by 0.84 mV. The units must be drawn as one common-centroid array. Note that the benefit assumes independent length errors between units, as the kit models them.

The tail M11 is a compromise. At the slow corner with a 0.60 V input the pair has only 0.48 V of gate drive, and every 30 mV lost across the tail costs about a factor of two in current. At typ the same switch lets the pair run in strong inversion, which lowers the gain ahead of the latch and raises the latch and length-variation terms of the offset.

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

The device sizes and the reason for each are given in the following table. All channels are in micrometres.

| Device | Type | W / L, fingers | Reason |
|---|---|---|---|
| M1, M3 | nmos | 8 / 0.5, 1 | transmission gate, low threshold of the long channel passes 0.60 V at 1.08 V |
| M2, M4 | pmos | 8 / 0.13, 1 | transmission gate, passes the low common mode |
| M5, M6 | pmos | 0.3 / 0.13, 1 | park the gates at vdd while comp_en is low |
| M7, M8 | pmos, nmos | 1 and 0.5 / 0.13, 1 | comp_en inverter |
| M9, M10 | pmos, nmos | 6 and 3 / 0.13, 1 | clkb for the tail and the resets |
| M11 | pmos | 4 / 0.13, 1 | tail switch, small drop at the slow corner |
| M12A to M12D, M13A to M13D | pmos | 10 / 1, 2 | input pair, 40 um2 a side in four units |
| M14A, M14B, M15A, M15B | pmos | 4 / 0.5, 1 | latch PMOS, 4 um2 a side in two units |
| M16, M17 | nmos | 1.5 / 1.5, 1 | weak latch NMOS, joins the regeneration late |
| M18 to M21 | nmos | 0.3 / 0.13, 1 | reset switches, little charge injection |
| M36, M37 | pmos | 16 / 1, 4 | kickback dummies |
| M38, M39 | pmos, nmos | 4 and 1 / 0.13, 1 | dummy driver, edge timed to the tail |
| M22, M24 | pmos | 1 / 0.13, 1 | high-threshold inverters |
| M23, M25 | nmos | 0.3 / 0.13, 1 | high-threshold inverters |
| M26 to M33 | pmos, nmos | 1 / 0.13, 1 | NAND SR latch |
| M34, M35 | pmos, nmos | 2 and 1 / 0.13, 1 | output inverter for a 5 fF cell input |

The estimated wire loads are 4 fF on gp and gn, 5 fF on tail, 3 fF on dp, dn, lp and ln, 6 fF on clkb and 2 fF on enb, setb, resetb, q and qb.

## 4 Offset Bench

benches/comp.sp feeds each input from a 2.75 kOhm source with 100 fF to ground at a common mode of 0.5 V, loads comp_out with 5 fF and drives clk and en through 50 Ohm with 100 ps edges. The differential input ramps from -3 mV to +3 mV over 50 clock cycles, holds, and ramps back. The offset is the mean of the input at the rising and at the falling output flip, because ramp lag and any memory of the previous decision shift the two flips by equal amounts in opposite directions. Half their difference is printed as split_mv. The input moves 0.12 mV a decision, so offset_mv falls on a 0.06 mV grid. The bench stops with an ngspice error when a flip or a level is not found, or when the output is not low, high and low around the two ramps.

One run took 17.9 s of CPU (ngspice user time) at typ, 20.5 s at slow and 17.1 s at fast.

## 5 Measured Performance

All figures in the following table come from the schematic with estimated wire loads. Unless stated, a run used a configuration with the corners of ltia.limits.toml and the row comparator_offset (samples = 24, statistic = "sigma", max = 1.0).

| Figure | Value | Run |
|---|---|---|
| Offset sigma | 0.896 mV | `signoff sim CONFIG comp --corner typ --samples 24`, typ, 24 samples |
| Offset mean, range | -0.21 mV, -2.10 to +1.62 mV | same run |
| Offset, no mismatch | 0.0001 mV typ, 0.0003 mV slow, 0.0001 mV fast | `signoff sim CONFIG comp --corner typ` and `--corner slow,fast`, no samples |
| split_mv, no mismatch | 0.14 mV typ, 0.15 mV slow, 0.02 mV fast | same runs |
| Decision time at 0.5 mV (clk to comp_out at half supply), worst of 0.42, 0.50 and 0.60 V common mode | 8.60 ns slow, 3.29 ns typ, 2.54 ns fast | decision-time deck `signoff sim CONFIG decision --corner typ,slow,fast`, no samples |
| Decision time at slow by common mode | 4.41 ns at 0.42 V, 4.85 ns at 0.50 V, 8.60 ns at 0.60 V | same run |
| Input capacitance, en high, clk low | 0.37 pF | AC at the operating point, typ, plain ngspice deck |
| Input capacitance, en high, clk high, latch resolved | 0.61 pF | same deck |
| Input capacitance, en low | 13 fF | same deck |
| Common-mode kick at inp, rising and falling clk edge | +55 and -88 mV typ, +22 and -38 mV slow, +95 and -143 mV fast | transient at -4 mV input, plain ngspice deck |
| Offset shift for a 1% mismatch of the source resistors | below the 0.07 mV resolution of the run | comp bench with a 5 mV span and rsourcep 1% high, typ, plain ngspice |
| Supply current, clk stopped low and en low | 1.3 nA typ, 63 nA fast | transient after three decisions, plain ngspice deck |

The decision-time deck alternates the sign of a 0.5 mV input at every falling clk edge, so each decision reverses the last, and it times clk to comp_out. It is not one of the project benches.

The bench tolerance was checked on sample 10, which gave -2.039 mV with reltol = 1e-5 and 5 ps steps against -2.098 mV with the bench settings. The difference is within the 0.06 mV grid.

## 6 Design Failures

The following failures were met while sizing the block, each with its cause and fix.

1. In the first sizing (36 um2 pair in one instance, 8 um tail, 2 and 4 um transmission gates, no dummies) 8 of 24 samples did not flip within plus or minus 3 mV, and one sample moved by 8 mV with mismatch on the transmission gates alone. The tail jump at each rising edge kicked both gates by about 0.2 V, and the recovery current through mismatched transmission gates appeared as differential input during the decision. The dummies M36 and M37 now cancel most of that charge.
2. At the slow corner with a 0.60 V input, successive decisions alternated although the input did not change. The NMOS of each transmission gate (then 0.13 um) was almost off, so the gates kept the differential kick of the previous decision. The NMOS moved to a 0.5 um channel and both halves to 8 um.
3. A current-limiting tail (2.4 / 0.5 um) raised the pair's gm/I at typ but stretched the slow decision at 0.60 V to 9.96 ns, and with larger latch devices the decision was missed. The tail went back to a switch of 4 / 0.13 um.
4. A latch NMOS of 1 / 0.5 um or 8 / 0.5 um referred 0.8 mV or more to the input, because it regenerated before the PMOS had built up the difference. The weak 1.5 / 1.5 um NMOS joins late and referred about 0.25 mV in the 8 um tail sizing.
5. With a single 40 um pair instance and the 8 um tail, the 24-sample sigma was 1.38 mV. The largest term was the 2 nm length variation of the pair, which acts strongly because the pair is close to triode when the decision is made at typ. Four units a side brought the sigma to 1.05 mV (24 samples, plain ngspice, 6 mV span), and the 4 um tail to the 0.90 mV of section 5.
6. With reltol = 1e-3 and a 1 ns step limit the simulator returned wrong decisions at plus or minus 4 mV. The bench uses reltol = 1e-4 with abstol = 1e-10 and vntol = 1e-5, checked as stated in section 5.

## 7 Open Items and Checks Not Run

- The offset sigma of 0.90 mV meets the 1 mV row but misses the aim of 0.5 mV. In the 8 um tail sizing the latch PMOS alone referred about 0.6 mV, so the 0.2 mV planned for the latch is not met either, and no breakdown was run on the final sizing. Meeting the aim at typ without losing the slow corner probably needs a different first stage (for example a double-tail latch, whose latch has its own tail) or a larger input pair.
- The input capacitance is above the 0.3 pF of the plan, 0.37 pF while tracking and 0.61 pF after a decision. Its effect on the TIA loop and settling during the trim search has not been simulated.
- The common-mode kick of up to 143 mV on the TIA outputs at the fast corner has not been run against the real TIA and its common-mode loop.
- The benefit of the unit split rests on independent length errors between units, which the kit's model assumes and no run here can confirm.
- Mismatch was run at typ only, with 24 samples. The decision time was run without mismatch and only at 0.5 mV, and at slow with a 0.60 V input it leaves 1.4 ns of the 10 ns phase.
- No noise estimate was made. Devices are silent in transient, and ngspice has no periodic noise analysis.
- The offset was measured at 0.5 V common mode only.
- Power-up, supply ramps and comp_en switching during a search were not simulated.
- The input capacitance, kick, resistor-mismatch and idle-current figures come from plain ngspice decks outside the project benches.
