# ltia_core Layout

## 1 Design

The drawn core is built by one Magic script, layout/ltia_core.tcl, from the kit's device generators with explicit placement and wires. `make layout` runs it in batch and writes build/gds/ltia_core.gds, and layout/extblock.py then adds the resistor marker layers that Magic leaves out. The schematic that it matches is xschem/ltia_core.sch as described in "ltia_core and ltia_cmfb", section 3. The block is 98.2 um wide and 206.0 um high (20,237 um2), with its axis of symmetry at x = 0. The picture doc/plots/ltia_core_layout.png is drawn from that GDS with `klayout -zz -r layout/ltia_core_png.py -rd gds=build/gds/ltia_core.gds -rd png=doc/plots/ltia_core_layout.png -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`.

Devices are placed in rows of units. Every row is written as its left half and its middle, and the right half is the left half mirrored about the axis, each unit drawn as the mirror image of its partner (M1p and M1n, Rfp and Rfn, and so on). Every MOS row sits in its own guard ring of body ties (p+ to vss for NMOS, n+ in the row's n-well to vdd for PMOS).

The rows are listed below from the bottom up.

| Row | Left half, left to right | Middle |
|---|---|---|
| trim filter capacitors | Cto | |
| split tails | dummy, 4 x (M3p, M3n), Mrt (4 fingers a unit) | Rs |
| input pair | dummy, M1p, M1n, M1n, M1p (4 fingers a unit) | Mr1 (2 fingers), Ma, Mat (4 fingers), Mb, Mr1 |
| second stage | dummy, 4 x M4p, M6p, 5 x M4p (2 fingers of 3.5 um a unit) | |
| clamps | Mcfp1, Mcfp2, Mclp1, Mclp2 | |
| loads | dummy, M5p, M2p, M5p, M2p | Mlc, Mla, Mlb |
| Class AB mirror | dummy (2 fingers), 3 x M9p, M7p, 4 x M9p (4 fingers of 0.75 um a unit) | |
| resistors | Rxp, Rop, Rip, dummy, Rlp, Rfp | |
| capacitors | Clp, Cfp, Cip | |

Rf and Rl are equal rppd units of 10.4 um. The sense resistors are folded into chains of equal segments so that the resistor row is as tall as Rf, with Rop, Ron, Rxp and Rxn as six rhigh segments of 10.25 um and Rip and Rin as two rppd segments of 9.6 um. The Class AB mirror row, with its 0.75 um channels, sets the width of the block, and the tail row is nearly as wide.

The input pair is a common centroid along its row. Each half holds two M1p and two M1n units (M1p, M1n, M1n, M1p on the left and M1n, M1p, M1p, M1n on the right, left to right), so the centroids of M1p and M1n both lie on the axis, with the replica and trim pair between the halves and a dummy at each end. M6 is one unit among the nine M4 units of its side and M7 one unit among the eight M7 and M9 units of its side, at the same unit size, so R = 1/9 and K = 7 are set by unit counts.

## 2 Wiring

Each unit has a drain strap and a source strap on metal2 across its fingers and a gate bar on metal1. Short metal3 stubs rise from the straps to metal4 tracks above the row, one track per net, and metal5 trunks join the tracks of a net from row to row. The capacitors connect through metal5 tabs from their bottom plates and TopMetal1 tabs with TopVia1 from their top plates. The widths that carry the large currents are given below.

| Net | Track (metal4) | Trunk (metal5) |
|---|---|---|
| vss | 2.0 um | 3.0 um on the axis |
| vdd | 2.0 um | two of 2.0 um |
| outp, outn | 1.2 um | 1.2 um |
| xp, xn | 0.8 um | 0.8 um |
| other nets | 0.6 um | 0.6 um |

The tracks of a row are stacked in a fixed order (outputs, vss, x nodes, mirror gates, tails, vdd, bias, sense nodes, inputs), so the supplies lie between the outputs and the input side. The port labels (vdd, vss, inp, inn, outp, outn, xp, xn, vbn, vb5, fbp, fbn, vb2_trim and vb2) are placed on metal4. The input trunks run 18.5 um from the output trunks. vb2_trim, the drains of Ma (input pair row) and Mlc (load row), has a trunk of its own at x = 24.0 um and a track just above vb2, so that it can be brought out as a port. Its track in each of the two rows made the block 2.2 um taller than the 203.6 um (20,002 um2) it had with those drains on vb2. The input pair and the clamps have contacts on 40% of each finger, because full-length contacts and a stub every 1.8 um put 89 fF between fbp and outn (section 5).

## 3 Changing Sizes

Every size is in one of three tables at the head of the script, and every unit count in one placement line under "Floor plan". A device row gives the finger width, length, fingers per unit, nets and contact coverage of one unit, and the schematic's ng equals the fingers per unit times the number of units placed. The changes expected from the schematic work are made as follows.

| Change | Edit |
|---|---|
| R as another ratio of units | the M4p and M6p rows (w, nf of the unit) and the placement line, now `{Dn3 M4p*4 M6p M4p*5}` for R = 1/9 |
| K = 7 with M9 seven units of M7's unit | the M7p and M9p rows; the placement line already holds 7 x M9p and 1 x M7p |
| finger count or width of any device | its row in the device table |
| resistor length or value | its row in the resistor table (l of one segment, number of segments) |
| resistor type | the first column of its row (rppd or rhigh) |
| capacitor value | its row in the capacitor table |

The partner list names each left-hand device's mirror image, so a new device needs a partner entry only if it has a p and an n copy. A new net needs a trunk entry (x and width), and the script stops with an error if a trunk runs into another trunk or a capacitor tab. A net whose tracks lie in one row only gets no trunk, and its port label is placed on its own stub.

## 4 Sign-off

`signoff run signoff/ltia_core.toml` checks the drawn core. Its results on the present sizes are given below.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density rules not run, antenna rules by `make antenna`, section 7) |
| LVS, Magic and netgen | match, 51 devices and 14 ports |
| core_bandwidth | 233.5 MHz at slow (at least 180) |
| Planted fault m1p_gate_on_inn | caught by LVS ("in the layout, port inp lacks 1 sg13_lv_nmos gate") |
| Verdict | SIGNOFF FAIL on the lock check alone, which finds signoff/ltia.limits.toml changed from the locked copy (signoff/pending, locked_limits_copy) |

The row core_bandwidth comes from benches/ac.sp with ltia_core as extracted by Magic (capacitance only) and the other three cells as schematics. It gave 345.0, 288.3 and 423.1 MHz at typ, slow and fast with the Rf clamps of 110u, the Rl clamps of 22.5u and the 1.2 kOhm resistor in series with each Cl (clean-clone CI run of commit 36fa8bd, the sign-off's own extraction), and 279.1, 233.5 and 364.6 MHz with the Rf clamps of 140u and no such resistor (commit 2ce69f5). With the earlier clamps of 120u and 25u it gave 330.0, 271.3 and 406.7 MHz (commit a560f79), and 326.5, 269.4 and 403.5 MHz before the vb2_trim track was added. The wider Rf clamps cost most of that drop, because their capacitance sits across Rf ("1 mA Eye over Mismatch after the Comparator's Series Resistors"). The table below is from the layout with R = 1/10 and compares it at every corner with `signoff sim signoff/ltia.toml ac --corner CORNER`, which simulated the core schematic without wire loads.

| Corner | Bandwidth, extracted core (MHz) | Bandwidth, schematic (MHz) | Transimpedance, extracted core (kOhm) | Transimpedance, schematic (kOhm) |
|---|---|---|---|---|
| typ | 331.3 | 378.4 | 4.994 | 4.992 |
| slow | 272.8 | 324.9 | 5.519 | 5.518 |
| fast | 404.2 | 438.8 | 4.412 | 4.410 |

At typ ngspice reports a singular matrix at the inner node of a folded sense resistor before the operating point, and then converges by gmin stepping.

The extracted capacitance of the nodes that set the bandwidth is listed below (wiring and the layout's own device surroundings, without the devices' model capacitance), summed from the netlist of `signoff extract signoff/ltia_core.toml ltia_core`. The whole core holds 1321 fF of wiring capacitance.

| Nodes | Capacitance (fF) |
|---|---|
| fbp to outn, fbn to outp (in parallel with Rf and Cf) | 29.0, 26.5 |
| outn to xn, outp to xp (in parallel with Rl and Cl) | 20.7, 18.9 |
| inp to xp, inn to xn | 3.7, 3.9 |
| inp to outp, inn to outn | 1.6, 1.7 |
| total on inp, inn | 56.4, 53.2 |
| total on xp, xn | 125.9, 125.7 |
| total on outp, outn | 147.8, 163.7 |

The eye bench was not run on the extracted core of the present sizes. On the previous sizing (M1 of 240u, Cf of 9u x 9u, Cl of 11u x 11u) it was run at typ with copies of signoff/ltia.toml (not committed) that gave the core its layout key, and the 1 mA pulse-width distortion was 20.44% of a unit interval on the extracted core against 18.11% on the schematic without wire loads. Ideal capacitors added to the schematic showed that the capacitance across Rf and Rl costs the most per femtofarad (18.95% with 28 fF across each Rf and 22 fF across each Rl).

## 5 Extraction in the Macro

The macro's benches (signoff/ltia.toml) simulate the core from the project's own extraction, build/pex/ltia_core.spice, made by `make extract`. layout/flatten.py flattens the GDS after removing the device cells' own terminal labels, layout/ltia_core_extract.tcl extracts it in Magic with capacitance only, and layout/pex_finish.py writes the ports in the schematic's order, merges parallel fingers of equal width, length and nets into one instance with m (each junction area and perimeter the mean over the fingers), sets pre_layout=0 on every MOS as the sign-off's own extraction does, and drops the capacitors of the 35 resistor-body nodes (50.4 fF in all). Those nodes are reached by capacitors only, the kit's resistor models carry their body capacitance already, and with them the operating point of the transimpedance bench failed with a singular matrix at typ.

Merging turns 414 fingers into 36 devices. The 1 mA eye bench at typ took 50 s on the merged netlist against 197 s on the sign-off's per-finger extraction, and gave 19.61% of a unit interval against 19.64% (rebound 16.64 and 16.6 mV under the threshold). The Class AB bench gave the same RK at typ on both (0.68769 at 0 mA, 0.73916 at 0.5 mA). Each bench was run with `signoff sim signoff/ltia.toml BENCH --corner typ`. The drawn core's own configuration (signoff/ltia_core.toml) keeps the sign-off's extraction. Note that a merged device takes one mismatch draw for all its fingers, scaled by its whole area.

## 6 Failures Met

The failures below were met while drawing the core, each with its fix and the run that showed it.

1. **Estimated wire loads refused by LVS.** `signoff run signoff/ltia_core.toml` failed LVS with "the schematic holds ideal elements, which can't be drawn: XCwinp, XCwinn, XCwxp, XCwxn, XCwoutp and 1 more", while `signoff extract` had matched. The six cap_cpara instances were removed from xschem/ltia_core.sch. With the core's layout key, the loop bench then gave "no such device or model name n.xdut.xcore.xm4p.nsg13_lv_nmos", because the extracted netlist renumbers the devices. R and K moved to benches/classab.py, which finds the mirror devices by their nets, and the headroom bench runs on the schematic.
2. **EXTBlock only on the resistor heads.** Copying the kit PCell, which draws EXTBlock over the contact heads only, left signoff extract failing with "the resistor at (0,170.57) has no EXTBlock (111/0), so it is no device". EXTBlock is now the whole resistor's poly grown by 0.18 um, the same shape as its pSD.
3. **Via4 at the end of a trunk.** KLayout reported M5.c1 and V4.c1 (endcap enclosure of Via4) where the via array of a 1.2 um track reached past the end of a trunk. Trunks now run 1.2 um past their last track, and tracks 0.3 um past a trunk's edge.
4. **Same-net notch on metal5.** M5.b (0.21 um space) was reported where a capacitor tab of outp ran 0.1 um from the outp trunk. Tabs now keep clear of every trunk, of their own net too.
5. **Coupling across Rf.** The first cut, with full-length contacts and source, drain and gate stubs every 1.8 um, put 89 fF between fbp and outn and 26 fF between inn and xn, and the extracted bandwidth was 184.8 MHz at slow (223.3 typ, 303.4 fast). A clamp unit extracted alone gives only 8 fF from drain to source, so most of it was the stubs running side by side to the tracks. Stubs every 4 um with one gate stub a unit, 40% contacts on the input pair and clamps, and the track order of section 2 brought the coupling to 29 fF and the bandwidth at slow to 223.3 MHz on the previous sizing.
6. **Fault caught by a stray label.** On the present sizes the first `signoff run` caught m1p_gate_on_inn only with "the port inp has no label on a drawn shape of the top cell". With M1p on inn, inp had tracks in the resistor row alone, so no trunk was drawn, and the label was still placed at its trunk's x, off the track. The label of such a net is now placed on its own stub, and the fault is caught by the gate mismatch of section 4.

## 7 Antenna and Electromigration

`make antenna` runs the kit's KLayout deck with its antenna rules only on build/gds/ltia_core.gds, and CI runs it after the tests. It reported no violation on the present layout.

Electromigration was estimated by hand, not by a tool. The limits are those of "SG13G2 Process Specification", section 2.15 (11 years at 105 C): 0.6 mA for a metal3 line of 0.2 to 0.3 um, 2 mA/um for metal4 and metal5 wider than 0.3 um, 0.4 mA a via and 0.3 mA a contact. The largest quiescent currents of the schematic's operating point are below.

| Path | Current (slow, worst) | Limit |
|---|---|---|
| source or drain stub of an M5 unit (0.3 um metal3, one cut of each via) | 0.27 mA | 0.6 mA, 0.4 mA a via |
| output track (1.2 um metal4), M4 of one side | 1.4 mA | 2.4 mA |
| vss track of the tail row (2.0 um metal4) | 1.2 mA | 4.0 mA |
| vss trunk on the axis (3.0 um metal5), whole core | 4.5 mA | 6.0 mA |
| contact of an M4 finger (3 um, full coverage) | under 0.08 mA a finger | 0.3 mA a contact |

During a 1 mA packet M4 of the heavy side carries up to 2.8 mA while a one lasts. A PRBS7 packet is half ones, so its average is 2.1 mA, under the 2.4 mA of the output track. A continuous 1 mA of DC photocurrent would hold 2.8 mA in that track, over its limit, so the datasheet must state the largest DC photocurrent.

## 8 Not Done

The following were not run or not drawn, and must not be taken as checked:
- Wire resistance is not extracted (parasitics "c"), so the 40% contacts and the long trunks are judged only by capacitance.
- Rf and Rl are one unit each, mirrored as Rlp, Rfp, Rfn, Rln between two dummies, not interleaved. A trial on the previous sizing with each split into two series units of 5.2 um (Rlp, Rfp, Rlp, Rfp in each half) matched LVS, but its two extra contact heads raised the transimpedance at typ from 4.971 to 5.107 kOhm and lowered the bandwidth at slow from 223.3 to 216.6 MHz. LVS can't see that difference, because it compares the summed length. In a mirrored array the split also leaves the p and n units on their own sides, so it was not kept.
- The common centroid of M1 is along one row only. Mismatch was not simulated on the extracted core.
- The macro's configuration now takes the core extracted (section 5). Its figures are in the README.
- Density rules were not run. Fill is placed at the level of the chip, which holds the macro.
