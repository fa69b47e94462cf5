# ltia_comp: NMOS Input Pair in Place of the PMOS Pair

## 1 Change

The StrongARM of ltia_comp changes from a PMOS input pair to an NMOS input pair. The plan (architecture, section 4, Comparator) chose PMOS because the TIA outputs sit near 0.5 V. The new cell is the mirror image of the old one: an NMOS tail M11 driven by a local buffer of clk, an NMOS pair M12 and M13 on dp and dn, NMOS latch devices M14 and M15 above them, PMOS latch devices M16 and M17 to vdd, and PMOS precharge switches M18 to M21 that hold dp, dn, lp and ln at vdd while clk is low. Low-threshold inverters and a NOR SR latch replace the high-threshold inverters and the NAND latch, because the latch nodes now fall from vdd. The transmission gates and the port list are unchanged, and the pair gates are parked at vss instead of vdd while comp_en is low. The kickback dummies of the PMOS cell are not carried over (section 3.4).

The main devices of the two cells are compared below.

| Device | PMOS cell | NMOS cell |
|---|---|---|
| Input pair | PMOS, 4 units of 10 / 1 um a side (40 um2) | NMOS, 4 units of 10 / 2 um a side (80 um2) |
| Tail | PMOS switch 4 / 0.13 um | NMOS 2 / 0.5 um, limits the current at high common mode |
| Latch | PMOS 4 / 0.5 um x 2 on the pair, weak NMOS 1.5 / 1.5 um | NMOS 4 / 0.5 um x 2 on the pair, PMOS 2 / 0.5 um |
| Kickback dummies | PMOS 16 / 1 um on each input | none |
| Output | high-threshold inverters, NAND latch | low-threshold inverters, NOR latch |

Two benches go with the change. benches/comp.sp runs at 0.55 V, the typical output common mode, instead of 0.5 V. The new benches/decision.sp times decisions of 0.1 mV about the trip point of each run, with each decision reversing the previous one, over 0.40, 0.56 and 0.72 V. Its rows are comparator_decision (typ, slow, fast) and comparator_decision_mismatch (6 samples at typ, 0.40 and 0.72 V), both at most 8 ns, which leaves 20% of the 10 ns half period.

## 2 Reason

The output common mode of the macro equals V_GS of M4, an NMOS. From the operating point of the macro's schematic (plain ngspice, code 32) it is 0.548 V at typ, 0.608 V at slow and 0.485 V at fast. The PMOS pair takes its gate drive from vdd down to that level, so it loses drive where the supply is lowest and the PMOS threshold highest. The PMOS cell had been timed at 0.5 V and below. Run through the new decision bench at slow, it decided a 0.1 mV input wrongly at 0.608 V and never changed its output at 0.72 V (plain ngspice with the bench deck). An NMOS pair takes its drive from the same quantity that sets the common mode, so a corner that raises the common mode also raises the drive.

## 3 Cases Worked

Every figure is from the schematic with estimated wire loads. Runs named signoff sim use signoff/ltia.toml.

### 3.1 Common-mode range

The range covered is 0.40 to 0.72 V at every corner. It holds the fast and slow operating points with 85 and 110 mV to spare for the movement of the TIA's common mode, its mismatch and margin.

### 3.2 Headroom at 1.08 V

A 10 / 1 um sg13_lv_nmos at the slow corner carries 31 uA at V_GS = 0.40 V and 4.3 uA at 0.30 V, and the 2 um channel of the pair has a lower threshold still (plain ngspice DC). A PMOS of 10 / 1 um carries 3.1 uA with 0.48 V of gate drive at slow. The stack of tail, pair, latch NMOS and latch PMOS regenerates at 1.08 V over the whole range. The slowest case is slow at 0.40 V, where the pair has the least drive (section 4).

### 3.3 Offset

The kit's NMOS threshold mismatch is 3.9 mV um against 2.2 mV um for the PMOS, so the pair area doubles to 80 um2 a side, whose threshold term is 0.62 mV. The latch NMOS add about 0.6 mV at 0.55 V. The trip point moves with the common mode, and its spread grows at 0.72 V, where the pair runs in stronger inversion and the gain ahead of the latch is lower.

### 3.4 Kickback

The pair's channel charge leaves the gates at every reset, so the common mode of both inputs jumps while dp and dn are precharged. Dummies of the pair's area with their channel charge in antiphase cut that jump by about two thirds, but they add about 1 pF to each input while clk is low, and the 2.75 kOhm source then could not clear the reset kick before the next strobe. With them, 0.39 to 0.45 mV of the previous decision was left on the gates, and a mismatch sample decided a 0.1 mV input wrongly. Without them 0.004 mV is left. The common-mode jump is larger than with the PMOS cell and reaches the decision only through mismatch of the source impedances.

### 3.5 Input load

The pair loads each TIA output with 0.20 pF while clk is low and 0.99 pF while it is high, against 0.37 and 0.61 pF for the PMOS cell, and with 13 fF while comp_en is low (AC at the operating point, typ, plain ngspice).

## 4 Results

The results of the NMOS cell are given below.

| Figure | NMOS cell | PMOS cell | Run |
|---|---|---|---|
| Offset sigma, 24 samples | 0.764 mV at 0.55 V | 0.896 mV at 0.5 V | `signoff sim signoff/ltia.toml comp --corner typ --samples 24` |
| Trip point sigma, 6 samples | 0.75 mV at 0.40 V, 1.42 mV at 0.72 V | not run | `signoff sim signoff/ltia.toml decision --corner typ` |
| Decision at 0.1 mV, worst over 0.40 to 0.72 V | 5.13 ns slow, 3.66 ns typ, 3.47 ns fast | at slow, a wrong decision at 0.608 V and none at 0.72 V | `signoff sim signoff/ltia.toml decision --corner typ,slow,fast` |
| Decision at 0.1 mV in mismatch, 6 samples | at most 3.73 ns | not run | same, typ |
| Common-mode kick at the corner's operating point, rising and falling clk edge | -96 and +320 mV typ, -92 and +273 mV slow, -97 and +329 mV fast | +55 and -88 mV typ at 0.5 V | plain ngspice |
| Offset shift for 1% source resistor mismatch | +0.18 mV | under 0.07 mV | comp bench, plain ngspice |
| Trim search in the macro at slow | code 31, 0.54 mV after | not run, 10.3 ns to decide at 0.608 V, after the read | `signoff sim signoff/ltia.toml trim --corner slow` |
| Channel at slow | 0 bit errors after the search | not run | `signoff sim signoff/ltia.toml channel --corner slow` |

The PMOS figures are those recorded for that cell before the change, except the slow decisions at 0.608 and 0.72 V, which were rerun with the decision bench in plain ngspice.

## 5 Open Points

- The trip point at 0.72 V has a sigma of 1.42 mV over six samples. Only the slow corner operates near 0.61 V, and mismatch is run at typ only.
- The kick at the reset edge is about six times that of the PMOS cell, and the 1% resistor case moves the offset by 0.18 mV. Its effect on the TIA's common-mode loop is seen only in the trim and channel benches.
- The input load while evaluating is above the 0.3 pF of the plan.
