# ltia_core Layout

## 1 Design

The drawn core is built by one Magic script, layout/ltia_core.tcl, from the kit's device generators with explicit placement and wires. `make layout` runs it in batch and writes build/gds/ltia_core.gds, and layout/extblock.py then adds the resistor marker layers that Magic leaves out. The schematic that it matches is xschem/ltia_core.sch as described in "ltia_core and ltia_cmfb", section 3. The block is 84.8 um wide and 266.7 um high (22,602 um2), with its axis of symmetry at x = 0.

Devices are placed in rows of units. Every row is written as its left half and its middle, and the right half is the left half mirrored about the axis, each unit drawn as the mirror image of its partner (M1p and M1n, Rfp and Rfn, and so on). Every MOS row sits in its own guard ring of body ties (p+ to vss for NMOS, n+ in the row's n-well to vdd for PMOS).

The rows are listed below from the bottom up.

| Row | Left half, left to right | Middle |
|---|---|---|
| trim filter capacitors | Cto | |
| split tails | dummy, M3p, M3n, Mrt (4 fingers a unit) | Rs |
| input pair | dummy, M1p, M1n, M1n, M1p (6 fingers a unit) | Mr1, Ma, Mat, Mb, Mr1 |
| second stage | dummy, 5 x M4p, M6p, 5 x M4p (2 fingers a unit) | |
| clamps | Mcfp1, Mcfp2, Mclp1, Mclp2 | |
| loads | dummy, M5p, M2p, M5p, M2p | Mlc, Mla, Mlb |
| Class AB mirror | dummy, 3 x M9p, M7p, 4 x M9p (4 fingers a unit) | |
| resistors | Rip, dummy, Rlp, Rfp (Rf and Rl equal rppd units) | |
| sense chains | Rxp, Rop (10 segments of 38.9 um each) | |
| capacitors | Clp, Cfp, Cip | |

The input pair is a common centroid along its row. Each half holds two M1p and two M1n units (M1p, M1n, M1n, M1p on the left and M1n, M1p, M1p, M1n on the right, left to right), so the centroids of M1p and M1n both lie on the axis, with the replica and trim pair between the halves and a dummy at each end. M6 is one unit among the ten M4 units of its side and M7 one unit among the eight M7 and M9 units of its side, at the same unit size, so R = 1/10 and K = 7 are set by unit counts.

## 2 Wiring

Each unit has a drain strap and a source strap on metal2 across its fingers and a gate bar on metal1. Short metal3 stubs rise from the straps to metal4 tracks above the row, one track per net, and metal5 trunks join the tracks of a net from row to row. The capacitors connect through metal5 tabs from their bottom plates and TopMetal1 tabs with TopVia1 from their top plates. The widths that carry the large currents are given below.

| Net | Track (metal4) | Trunk (metal5) |
|---|---|---|
| vss | 2.0 um | 3.0 um on the axis |
| vdd | 2.0 um | two of 2.0 um |
| outp, outn | 1.2 um | 1.2 um |
| xp, xn | 0.8 um | 0.8 um |
| other nets | 0.6 um | 0.6 um |

The tracks of a row are stacked in a fixed order (outputs, vss, x nodes, mirror gates, tails, vdd, bias, sense nodes, inputs), so the supplies lie between the outputs and the input side. The input trunks run 18.5 um from the output trunks. The input pair and the clamps have contacts on 40% of each finger, because full-length contacts and a stub every 1.8 um put 89 fF between fbp and outn (section 5).

## 3 Changing Sizes

Every size is in one of three tables at the head of the script, and every unit count in one placement line under "Floor plan". A device row gives the finger width, length, fingers per unit, nets and contact coverage of one unit, and the schematic's ng equals the fingers per unit times the number of units placed. The changes expected from the schematic work are made as follows.

| Change | Edit |
|---|---|
| R = 1/9 with M6 one unit among nine M4 units | the M4p and M6p rows (w, nf of the new unit) and the placement line, for example `{Dn3 M4p*4 M6p M4p*5}` |
| K = 7 with M9 seven units of M7's unit | the M7p and M9p rows; the placement line already holds 7 x M9p and 1 x M7p |
| finger count or width of any device | its row in the device table |
| resistor length or value | its row in the resistor table (l of one segment, number of segments) |
| 200 kOhm sense resistors in rhigh | type rhigh, l and segments in the rows Rop, Ron, Rxp, Rxn |
| capacitor value | its row in the capacitor table |

The partner list names each left-hand device's mirror image, so a new device needs a partner entry only if it has a p and an n copy. A new net needs a trunk entry (x and width), and the script stops with an error if a trunk runs into another trunk or a capacitor tab. The rhigh variant of the sense chains was built and passed DRC, and extracted as four rhigh devices.

## 4 Sign-off

`signoff run signoff/ltia_core.toml` checks the drawn core. Its results are given below.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| Planted fault m1p_gate_on_inn | caught by LVS ("port inp lacks 1 sg13_lv_nmos gate") |
| Verdict | SIGNOFF OPEN, the core_bandwidth row being pending |

The row core_bandwidth comes from benches/ac.sp with ltia_core as extracted by Magic (capacitance only) and the other three cells as schematics. The table below compares it with the schematic figure, which carried 30, 20 and 30 fF of estimated wire load on the inputs, x nodes and outputs.

| Corner | Extracted core (MHz) | Schematic (MHz) | Limit (MHz) |
|---|---|---|---|
| typ | 275.2 | 323 | at least 180 |
| slow | 223.3 | 267 | at least 180 |
| fast | 355.4 | 395 | at least 180 |

signoff reports the row as failed with "ltia_cmfb, ltia_bias, ltia_comp has no layout yet", although the plan draws only the core. The figures above are its item core_bandwidth/schematic, which is the same run. The row stands in signoff/pending with a "tool:" reason.

The extracted capacitance of the nodes that set the bandwidth is listed below (wiring and the layout's own device surroundings, without the devices' model capacitance).

| Nodes | Capacitance (fF) |
|---|---|
| fbp to outn, fbn to outp (in parallel with Rf and Cf) | 29.1, 26.9 |
| outn to xn, outp to xp (in parallel with Rl and Cl) | 22.8, 21.0 |
| inp to xp, inn to xn | 4.9, 5.2 |
| inp to outp, inn to outn | 1.5, 1.7 |
| total on inp, inn | 73.5, 68.3 |
| total on xp, xn | 139.4, 138.7 |
| total on outp, outn | 155.9, 171.8 |

The 1 mA pulse-width row fails at typ on the drawn core. The eye bench was run at typ with copies of signoff/ltia.toml (not committed) that give the core its layout key or add ideal capacitors to a copy of its netlist, and its results are listed below.

| Core in the macro | Pulse-width distortion at 1 mA, typ (% UI) |
|---|---|
| schematic with the estimated wire loads | 18.36 |
| schematic without wire loads | 18.11 |
| schematic plus 110 fF on each x node | 18.11 |
| schematic plus 130 fF on each output | 18.41 |
| schematic plus 28 fF across each Rf and 22 fF across each Rl | 18.95 |
| extracted layout | 20.44 |
| extracted layout with Cf of 8u x 8u (schematic and layout) | 20.11 |

The first figure is the one in "ltia_core and ltia_cmfb", section 5. The capacitance across Rf and Rl costs the most per femtofarad, and the rest of the 2.3% is not located yet. The transimpedance at typ is 4.971 kOhm on the extracted core against 4.97 on the schematic. No other bench of signoff/ltia.toml was run on the extracted core.

## 5 Failures Met

The failures below were met while drawing the core, each with its fix and the run that showed it.

1. **Estimated wire loads refused by LVS.** `signoff run signoff/ltia_core.toml` failed LVS with "the schematic holds ideal elements, which can't be drawn: XCwinp, XCwinn, XCwxp, XCwxn, XCwoutp and 1 more", while `signoff extract` had matched. The six cap_cpara instances were removed from xschem/ltia_core.sch. signoff/ltia.toml therefore simulates the core schematic without wire loads, and it can't take the core's layout key yet, because benches/loop.sp and benches/headroom.sp probe core devices by schematic name (@n.xdut.xcore.xm4p...), which the extracted netlist renumbers. With the key, the loop bench gave "no such device or model name n.xdut.xcore.xm4p.nsg13_lv_nmos".
2. **EXTBlock only on the resistor heads.** Copying the kit PCell, which draws EXTBlock over the contact heads only, left signoff extract failing with "the resistor at (0,170.57) has no EXTBlock (111/0), so it is no device". EXTBlock is now the whole resistor's poly grown by 0.18 um, the same shape as its pSD.
3. **Via4 at the end of a trunk.** KLayout reported M5.c1 and V4.c1 (endcap enclosure of Via4) where the via array of a 1.2 um track reached past the end of a trunk. Trunks now run 1.2 um past their last track, and tracks 0.3 um past a trunk's edge.
4. **Same-net notch on metal5.** M5.b (0.21 um space) was reported where a capacitor tab of outp ran 0.1 um from the outp trunk. Tabs now keep clear of every trunk, of their own net too.
5. **Coupling across Rf.** The first cut, with full-length contacts and source, drain and gate stubs every 1.8 um, put 89 fF between fbp and outn and 26 fF between inn and xn, and the extracted bandwidth was 184.8 MHz at slow (223.3 typ, 303.4 fast). A clamp unit extracted alone gives only 8 fF from drain to source, so most of it was the stubs running side by side to the tracks. Stubs every 4 um with one gate stub a unit, 40% contacts on the input pair and clamps, and the track order of section 2 brought the coupling to 29 fF and the bandwidth to the figures of section 4.

## 6 Not Done

The following were not run or not drawn, and must not be taken as checked:
- Electromigration is not checked. A source or drain stub is 0.3 um of metal3 and carries up to 0.29 mA (a tail unit).
- Wire resistance is not extracted (parasitics "c"), so the 40% contacts and the long trunks are judged only by capacitance.
- Rf and Rl are one unit each, mirrored as Rlp, Rfp, Rfn, Rln between two dummies, not interleaved. A trial with each split into two series units of 5.2 um (Rlp, Rfp, Rlp, Rfp in each half) matched LVS, but its two extra contact heads raised the transimpedance at typ from 4.971 to 5.107 kOhm and lowered the bandwidth at slow from 223.3 to 216.6 MHz. LVS can't see that difference, because it compares the summed length. In a mirrored array the split also leaves the p and n units on their own sides, so it was not kept.
- The common centroid of M1 is along one row only. Mismatch was not simulated on the extracted core.
- The block is tall for its width (about 1 to 3), because the sense chains and the capacitors take their own rows.
- Density and antenna rules were not run.
