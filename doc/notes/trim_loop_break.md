# Stage-1 Trim Loop

## 1 Design

The trim pair of ltia_core (Ma and Mb on the tail unit Mat) compares the output common mode (ocm, sensed by Rop and Ron with Cto) with the x common mode (xcm, sensed by Rxp and Rxn with Ctx) and acts on vb2, the gate line of the stage-1 loads M2p and M2n. Ma's drain adds current to the diode Mla, and Mlc, a copy of the Mlb diode in Mb's drain, takes current out of it. The loop closes through M2, M4 and Rl, and it shares xcm with the CMFB, which senses xp and xn and drives vb5.

The drains of Ma and Mlc are placed on a net of their own, vb2_trim, which is a port of ltia_core beside vb2. ltia_blocks brings both out, and ltia joins them, as it joins fbp and fbn to inp and inn and vb5_drive to vb5. Every deck that instantiates ltia therefore sees the core as before. The loop bench instantiates ltia_blocks and breaks the loop by Tian's method, with a voltage source from vb2_trim (driving side, +) to vb2 (loaded side) and a current source into vb2.

The return ratio must be positive at DC. A rise of ocm raises the current of Ma, which lowers vb2 through Mla, so M2 delivers more current into x. xcm rises, and M4 pulls the outputs and ocm down. The same rise of xcm raises the current of Mb, which Mlc returns to vb2. Both paths oppose the change, and the bench gives a positive DC return ratio at every corner.

## 2 Figures

The figures below are from `signoff sim signoff/ltia.toml loop --corner typ` and `signoff sim signoff/ltia.toml loop --corner slow,fast -j 1` at commit 794ef98, on the extracted core (build/pex/ltia_core.spice from `make all`) with the schematics of the other cells.

| Figure | typ | slow | fast |
|---|---|---|---|
| trim at 0 mA, DC return ratio | 5.494 | 6.874 | 4.302 |
| trim at 0 mA, crossover (MHz) | 8.14 | 6.69 | 10.45 |
| trim at 0 mA, margin (deg) | 95.40 | 93.99 | 95.75 |
| trim at 0.5 mA, DC return ratio | 0.9052 | 0.587 | 0.8597 |
| trim at 0.5 mA, crossover | none | none | none |
| trim at 0.5 mA, margin (deg) | unbounded (peak 0.91) | unbounded (peak 0.59) | unbounded (peak 0.86) |

The rows pm_trim_0 and pm_trim_500u (at least 55 degrees at every corner) are met. At 0.5 mA DC the return ratio stays below 1 at every corner, because the clamps take most of the second stage's gain, so the margin is unbounded and says only that the loop cannot oscillate there.

The other loops of the same runs are given below. They agree with the figures of commit 29d72d1 ("ltia_core and ltia_cmfb", section 6) to within 0.02 degrees and 0.2 MHz, the difference coming from the re-extracted layout.

| Loop | typ | slow | fast |
|---|---|---|---|
| TIA at 0 mA, comp_en low, crossover (MHz), margin (deg) | 403, 56.92 | 424, 58.11 | 364, 56.32 |
| TIA at 0 mA, in reset, crossover (MHz), margin (deg) | 377, 59.49 | 404, 60.36 | 336, 58.85 |
| TIA at 0.5 mA, DC return ratio, margin (deg) | 1.647, 92.51 | 0.4438, unbounded (peak 0.48) | 1.766, 74.67 |
| CMFB at 0 mA, DC return ratio | 12.21 | 9.934 | 13.59 |
| CMFB at 0 mA, crossover (MHz), margin (deg) | 6.73, 82.16 | 6.34, 84.63 | 6.74, 79.65 |
| CMFB at 0.5 mA, DC return ratio, margin (deg) | 7.14, 92.86 | 0.3128, unbounded (peak 0.31) | 9.384, 86.59 |

## 3 Separation from the CMFB

The trim loop was meant to act below a few megahertz, a decade under the CMFB. It does not. At 0 mA it crosses over at 6.7 to 10.5 MHz, at or above the CMFB's 6.3 to 6.7 MHz. The sense pole of the 100 kOhm source resistance with the 0.94 pF of Cto or Ctx sits near 1.7 MHz, and a DC return ratio of 4.3 to 6.9 carries the crossover to about five times that frequency.

Each return ratio is measured with the other loop closed, and both keep at least 79 degrees, so the two loops are stable together in small signal. Large signals were not examined for this overlap. During a clamped run both loops correct the same common-mode error, and whether they wind up against each other is seen only as a whole in the eye, overload and channel benches. Pulling the trim crossover to 2 MHz, a third of the CMFB's, would take about four times Cto and Ctx (3.8 pF each, against 1.35 pF for the largest single cap_cmim of 30 um a side) or a weaker trim pair, which lowers its DC authority over the replica error. Neither was tried.

## 4 Not Run

The following were not run:
- The loop bench on the schematic core (--schematic), with mismatch, or at the crossed corners.
- The closed-loop common-mode transimpedance with the trim loop opened or closed.
- A transient check of the interaction of the trim loop with the CMFB beyond the macro's own eye and channel benches.

The start-up bench can watch the trim loop settle through vb2, which is the node xdut.vb2 of the bench (the net of ltia that joins the vb2 and vb2_trim ports of ltia_blocks). The criterion is vb2 within 5% of its final value once the supply has passed 90%.
