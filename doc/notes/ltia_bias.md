# ltia_bias Bias Cell

## 1 Design

ltia_bias derives every bias of the LTIA core from one V_GS/R reference and holds the 6-bit trim DAC. It is an xschem leaf cell of sg13_lv devices, rppd resistors and cmim capacitors, and carries estimated wire loads (cap_cpara) until it is drawn.

### 1.1 Reference and start-up

The reference current is the V_GS of MN1 across the rppd resistor R1. The PMOS mirror MP1 and MP2 forces equal currents into MN1 and into the follower MN2, whose source drives R1 and the gate of MN1, so that the loop settles where I = V_GS1 / R1, about 5 uA. MN1 is 10u/10u because at this geometry its V_GS moves with temperature and process nearly as rppd does (+9% at wcs, -9% at bcs), and the current stays within 5% over the corners. MN2 runs in weak inversion to keep its gate (ref_y) under 0.75 V at 1.08 V. C1 (1 pF) on ref_y is the dominant pole of the loop.

The start-up uses a long PMOS pull-up (MP3) on the node kick, a sense device (MN3) driven by ref_x, and an injector (MN4) that draws current from vbp into R1 while kick is high. Because the injected current itself raises ref_x, the injector switches itself off and cannot hold the loop in a wrong state. Once started, MN3 holds kick at about 10 mV and only the 0.2 to 0.35 uA of MP3 is left.

### 1.2 vbn and vcmref

MP4 and MP5 are 14 copies of MP1 and deliver 70 uA each at typ. MP4 feeds the tail unit MN5 through MN13, a copy of M1r with its gate at vcmref. MN5 is therefore diode-connected through MN13 and works at the drain voltage of the core tail (vcmref less V_GS of M1), so that every tail unit of the core carries 70 uA at that drain voltage. C2 (1.9 pF) bypasses vbn. MP5 feeds MN6, a 1/20 copy of M4 connected as a diode, whose V_GS is vcmref.

### 1.3 Stage-1 replica (removed)

The first cut held a 1/10 replica of one stage-1 half (MN7, MN8, MP6, R2, C3 and the amplifier MN9 to MP8) that drove vb2. ltia_core now drives its M2 loads from a replica of its own that sees the real input common mode, so the bias cell's replica and its vb2 port were removed. This saves about 73 uA. The vb2 figures and the cell current in section 4 were measured before the removal and are kept as a record of that version.

### 1.4 Trim DAC

The DAC is six binary-weighted NMOS sinks (MNS0 to MNS5) built from a 0.5u/30u unit, each bit drawn as 2^k fingers of the unit, so that every bit has the unit's finger width. The unit has a threshold sigma of 1.0 mV, or 0.7% of its current, which puts the sigma of the MSB against the other 31 units near 0.06 LSB. Each sink is steered to dacp or dacn by a pair of NMOS switches (2u/0.5u), driven by two inverters a bit that give the true and the complementary gate. With bit k set, 2^k units are sunk from dacp, and with it clear they are sunk from dacn. The gate line is set by MN12, 64 units connected as a diode and fed 12.8 uA by MP9. The line carries 128 unit gates (about 15 pF), and the diode's gm sets how fast it follows the reference after power-up, with a time constant of about 0.15 us (section 4.3). Because the units run in strong inversion, a small error in the gate voltage is a larger one in the unit current, so the diode is sized for settling rather than for the current it carries. Its 1/gm and the gate capacitance also filter the gate noise, so no separate RC is used (see section 5).

A 64th unit, MNSC, centres the search. Its switch MNPC steers it to dacn while comp_en is high, and MNDC parks it on vdd otherwise, so that the sink stays biased. During the search it sinks one unit from inn alone, which raises the differential output by half a step, so the search ends at the code whose output lies within half a step of zero. MNPC takes its gate through two inverters and MNDC through one, as the DAC's own switches do, so MNDC opens before MNPC closes when comp_en rises and no current flows from vdd into inn.

## 2 Ports

The port order of the subcircuit is the order of the table.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vbn | output | gate of the NMOS tail unit, 70 uA a unit at typ |
| vcmref | output | V_GS of the M4 replica, to the CMFB pair gate only |
| dacp | output | DAC sink, joined to inp |
| dacn | output | DAC sink, joined to inn |
| code5 to code0 | input | trim code, 1.2 V CMOS, code5 is the MSB |
| comp_en | input | high during the search, switches the centring unit to dacn |

## 3 Devices

Each device and the reason for its size are listed below. The same reasons are written beside the devices in the schematic.

| Device | Kind | Size | Reason |
|---|---|---|---|
| MP1, MP2 | sg13_lv_pmos | 16u/2u, ng=2 | 5 uA in moderate inversion, L of 2 um for mirror accuracy |
| MN1 | sg13_lv_nmos | 10u/10u | V_GS 0.33 V that tracks rppd over the corners |
| MN2 | sg13_lv_nmos | 10u/2u | weak-inversion follower for headroom at 1.08 V |
| R1 | rppd | 1u x 259u | about 67 kOhm, length set for 70 uA in MN5 at typ |
| C1 | cap_cmim | 26u x 26u | 1.0 pF, dominant pole of the reference loop |
| MP3 | sg13_lv_pmos | 0.15u/20u | start-up pull-up, 0.3 uA |
| MN3 | sg13_lv_nmos | 2u/2u | sense, sinks several uA against MP3 once ref_x is up |
| MN4 | sg13_lv_nmos | 1u/0.5u | injector into R1 |
| MP4, MP5 | sg13_lv_pmos | 224u/2u, ng=28 | 14 copies of MP1, 70 uA each |
| MN13 | sg13_lv_nmos | 20u/0.5u, ng=2 | M1 at 1/10, sets the drain voltage of MN5 |
| MN5 | sg13_lv_nmos | 10u/0.5u | tail unit of the core |
| C2 | cap_cmim | 36u x 36u | 1.9 pF bypass for the tail gates |
| MN6 | sg13_lv_nmos | 3u/0.5u | M4 at 1/20 |
| MP9 | sg13_lv_pmos | 41.07u/2u, ng=5 | 12.8 uA for the DAC diode, sets the unit to 0.2 uA at typ, fingers as MP1 |
| MN12 | sg13_lv_nmos | 32u/30u, ng=64 | 64 units as the gate diode, settles the gate line in about 0.15 us |
| MNS0 to MNS5 | sg13_lv_nmos | 0.5u/30u times 2^k, ng=2^k | 0.7% sigma a unit, V_DSsat 0.25 V at typ |
| MNP0 to MNP5, MNN0 to MNN5 | sg13_lv_nmos | 2u/0.5u | L of 0.5 um for a low threshold at 1.08 V, drop under 20 mV at 6.4 uA |
| MPI0 to MPI5, MPT0 to MPT5 | sg13_lv_pmos | 1u/0.13u | switch drivers |
| MNI0 to MNI5, MNT0 to MNT5 | sg13_lv_nmos | 0.5u/0.13u | switch drivers |
| MNSC, MNPC, MNDC | sg13_lv_nmos | as MNS0, MNP0 and MNN0 | centring unit, its switch to dacn and its park switch to vdd |
| MPIC, MPTC, MNIC, MNTC | sg13_lv_pmos, sg13_lv_nmos | as MPI0, MPT0, MNI0, MNT0 | comp_en drivers |
| CW1 to CW17 | cap_cpara | 2 to 10 fF | estimated wire loads on every internal net and the outputs (10 fF on dac_gate) |

## 4 Performance

Unless a paragraph says otherwise, the figures in this section are from the schematic netlisted by xschem and simulated through signoff with the kit's models at the corners typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs) and fast (ff, 1.32 V, 85 C, bcs). The decks named here are the block's own design decks, which are not yet part of the project's benches. Each bench loads the cell as the core would. The DAC outputs go through 2.75 kOhm each to a 0.48 V node that stands in for the TIA inputs, and vb2, vbn and vcmref drive a copy of one stage-1 half (a 100u/0.5u tail half, M1 with its gate 17 mV below vcmref, M2 with its drain held at vcmref). The code pins are driven by sg13g2_inv_1 standard cells.

### 4.1 Operating point

The operating point at the three corners is given below (deck op). The imbalance is the current that M2 of the copy delivers beyond what M1 takes, which in the core flows through Rl. The cell current is taken at vss and includes the 12.6 uA of the DAC.

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| Reference current (MN1) | 4.97 | 5.00 | 4.75 | uA |
| Current of MN5 (vbn) | 70.2 | 71.3 | 66.7 | uA |
| vbn | 0.405 | 0.471 | 0.332 | V |
| Current of MN6 (vcmref) | 69.4 | 70.3 | 65.9 | uA |
| vcmref | 0.547 | 0.601 | 0.490 | V |
| vb2 | 0.540 | 0.366 | 0.734 | V |
| Tail half of the copy | 696 | 706 | 664 | uA |
| Imbalance in the copy | 4.7 | 5.0 | 3.7 | uA |
| x_r less vcmref | -9.2 | -9.0 | -9.1 | mV |
| Amplifier current (MN9) | 2.5 | 2.7 | 2.3 | uA |
| Start-up pull-up (MP3) | 0.29 | 0.21 | 0.35 | uA |
| Cell current with DAC | 238 | 242 | 226 | uA |

The reference current moves by -4.6% and +0.6% from typ over the corners. These figures were taken with twelve diode units at 2.4 uA. The 64-unit diode adds 10.4 uA, and the power bench of the macro (`signoff sim signoff/ltia.toml power --corner typ`, commit 8be74c1, extracted core) gives 5.995 mW against 5.98 mW before.

### 4.2 Trim DAC

The DAC transfer was measured over all 64 codes by a DC sweep (deck dac). The step is the differential-mode current (I_dacp - I_dacn)/2 per code, and the range is the full span times 5 kOhm, halved. Compliance is the loss of full-scale current with dacp forced to 0.42 V instead of 0.60 V, and the knee is the dacp voltage at which the current has fallen by 5%.

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| Step | 0.2007 | 0.2032 | 0.1910 | uA |
| Range | ±31.6 | ±32.0 | ±30.1 | mV |
| Smallest step | 0.196 | 0.195 | 0.189 | uA |
| DNL, largest | 0.022 | 0.040 | 0.008 | LSB |
| INL, largest | 0.011 | 0.020 | 0.006 | LSB |
| Compliance at 0.42 V | 1.5 | 1.4 | 1.4 | % |
| Knee | 0.23 | 0.21 | 0.26 | V |

The DAC is monotonic over all 64 codes at every corner. Its noise into the TIA input (deck dac_noise) is the differential-mode current (i_dacp - i_dacn)/2 integrated from 100 kHz to 250 MHz with noiseless load resistors, at codes 0, 32 and 63. The table gives the largest, which is at code 32 in every case.

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| DAC noise, largest of three codes | 15.1 | 14.5 | 15.5 | nA rms |

Below 1 MHz the noise is largest at codes 0 and 63, where the noise of the gate line is fully differential. Above 5 MHz the spectrum of the sinks rises by about 1.9 times at mid codes, where the gate line no longer cancels it. That part sets the integrated figure. In a plain ngspice transient at typ, a step from code 31 to code 32 settles to 0.1 LSB within 2.1 ns of the driver edge, after a switching spike of 45 uA peak into the 2.75 kOhm stand-in.

### 4.3 Start-up

The supply was ramped from 0 V through 1 Ohm in 100 ns (deck startup_fast) and in 10 us (deck startup_slow), with code 32 applied through standard cells on the same supply and 1 pF of extra gate load on vbn and on vb2. Each figure is the time from the supply passing 90% of its final value to the last excursion beyond 5% of the final value. vb2 is judged as V_SG (vdd - vb2), and the reference as ref_x.

| Signal | typ | slow | fast | Unit |
|---|---|---|---|---|
| vbn | 0.69 | 0.57 | 0.83 | us |
| vb2 | 1.29 | 1.33 | 1.29 | us |
| vcmref | 1.28 | 1.32 | 1.29 | us |
| Reference | 0.80 | 0.76 | 0.99 | us |
| DAC gate | 2.05 | 1.79 | 2.53 | us |

On the 10 us ramp every signal is within 5% of its final value before the supply reaches 90%, at least 0.77 us ahead (slow corner, DAC gate). vcmref settles later than the reference because R2 carries current from x_r while vb2 is still slewing.

The table above is a record of the version with the stage-1 replica and twelve diode units. The macro's start-up bench now also judges the DAC, by the differential output at code 63, since the unit current moves several times faster than dac_gate in relative terms. With the 64-unit diode it gives the times below after the 100 ns ramp (`signoff sim signoff/ltia.toml startup`, commit 8be74c1, extracted core, the bias cell as schematic). The 10 us ramp settles every probe before the supply reaches 90%.

| Probe | typ | slow | fast | Unit |
|---|---|---|---|---|
| vbn | 0.74 | 0.59 | 0.95 | us |
| vcmref | 0.79 | 0.75 | 0.97 | us |
| Output common mode | 0.82 | 0.77 | 1.00 | us |
| DAC, output at code 63 | 1.29 | 1.18 | 1.55 | us |
| DAC, twelve diode units (commit ed701e6) | 2.68 | 2.41 | 3.14 | us |

The DAC settles 0.4 to 0.6 us after the reference. The search should therefore start at least 1.6 us after the supply passes 90%, and 2 us leaves margin at fast.

Separate start-up checks were run in plain ngspice on the same netlist. With MN4 removed, the reference stays off after the 100 ns ramp at typ and slow (ref_x below 1 mV) and starts only from leakage at fast. With MN4 in place, an operating point started from the zero-current state and one started from the state described in section 5 both converge to the normal point at all three corners.

### 4.4 Loops

The loops were opened in plain ngspice by a series voltage source at a gate (MP6 for the vb2 loop, MN2 for the reference loop). The vb2 loop had the stage-1 copy and 1 pF on vb2 as load. The table gives the low-frequency loop gain, the crossover and the phase margin.

| Loop | Figure | typ | slow | fast | Unit |
|---|---|---|---|---|---|
| vb2 | gain | 43.5 | 43.7 | 42.9 | dB |
| vb2 | crossover | 10.0 | 12.4 | 7.4 | MHz |
| vb2 | phase margin | 83 | 82 | 85 | degrees |
| reference | gain | 28.9 | 29.1 | 26.4 | dB |
| reference | crossover | 5.1 | 5.6 | 4.3 | MHz |
| reference | phase margin | 76 | 76 | 77 | degrees |

In the same way, the small-signal output resistance was found to be 1.2 to 1.6 kOhm at vbn (with C2 across it), 3.5 to 6.7 kOhm at vb2 (with C3) and 1.8 to 2.3 kOhm at vcmref, with no peak above the low-frequency value greater than 4% up to 1 GHz.

### 4.5 Mismatch

Mismatch was drawn for 24 fixed-seed samples at typ. The DAC (deck dac) gave the figures below.

| Figure | Worst of 24 | Sigma | Unit |
|---|---|---|---|
| DNL | 0.160 | 0.032 | LSB |
| INL | 0.089 | 0.021 | LSB |
| Smallest step | 0.166 | 0.007 | uA |
| Step | 0.198 to 0.205 | 0.002 | uA |

Every sample is monotonic and within the 0.3 LSB nonlinearity budget. On the operating point (deck op) the imbalance in the stage-1 copy has a sigma of 14.2 uA over the same samples (-21.8 to +32.8 uA), against the 15 uA that keeps the output common mode within 40 mV of vcmref. The copy's own devices are included, so the figure stands for one half of the core. vbn current has a sigma of 0.50 uA and the cell current 2.9 uA.

## 5 Design Failures and Fixes

The failures met during the design are listed below with their cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| At slow, a DC sweep landed in a second state with 100 uA in the DAC, ref_x at 0.17 V, vbn at 0.84 V and kick high. | The injector pulled vbp to ground. MN2 then had no drain voltage to feed R1, so ref_x could not rise far enough for MN3 to turn the injector off. | MN4 injects into R1 (source at ref_x), so its own current raises ref_x. The old state was confirmed as a real operating point by a nodeset, and the same nodeset now converges to the normal point at all corners. |
| DAC gate settled 6.4 us after the 100 ns ramp at typ. | A 200 kOhm and 1 pF filter on the gate line also saw the 9 pF of sink gates, and 1.2 uA had to charge them. | The RC was removed and the diode doubled to twelve units at 2.4 uA. The diode's 1/gm with the sink gates filters the gate noise. |
| After power-up the search started while the DAC current was far from final, and with 1 uA at the input ended 6.9 steps from the best code (channel bench at typ). | Twelve diode units at 2.4 uA could not charge the 9 pF gate line in time, with a time constant of 0.45 us and 1.7 us of slew. | 64 diode units at 12.8 uA. See the note DAC Gate Line Too Slow for the Search after Power-Up. |
| Reference loop phase margin of 22 degrees at typ. | With 150 fF on ref_y the crossover (20 MHz) lay close to the pole at ref_x. | C1 raised to 1 pF, margin 76 degrees. |
| Tail half of the copy at 609 uA at typ (589 at slow), not 700 uA. | MN5 as a plain diode sits at V_DS = V_GS (0.39 V), while the core tail sits near 0.18 V, and the 0.5 um unit loses 13% of its current there. | MN13 sets the drain of MN5 to the core tail's voltage, and the copy carries 664 to 706 uA. |

The vb2 loop was also checked without R2. Its phase margin fell to 24 to 36 degrees, so R2 stays.

## 6 Open Problems

The following problems are open and need a decision outside this block.

- **vbn topology.** The tail unit that sets vbn is diode-connected through MN13 (section 1.2), so that the core tail units carry 70 uA at the tail's drain voltage. With a plain diode the core tail half carried 13% less. The CMFB tail carries 70 uA a unit only if its drain also sits near 0.18 V.
- **vcmref finger width.** The vcmref replica is a 3u/0.5u device. A replica with other fingers than M4 had a V_GS 13 to 16 mV above M4 at 1.4 mA, which would put I_D4 about 10% high. M4 is now drawn with 3 um fingers (60u, ng=20), exactly 20 replicas.
- **Replica mismatch.** The imbalance sigma of 14.2 uA (section 4.5) comes mostly from MN7, a single tail unit with 1.7 mV of threshold sigma, set against the ten units of the core. At 1/10 scale this cannot be reduced without more area at the same current density, which means a 1/5 replica and about 0.31 mA for the cell.
- **Body of MN8 and MN13.** The bodies are tied to vss. They must match the body connection of M1 in the core.
- **Reference start-up.** The reference reaches 1% of its final current about 1.3 us after the supply ramp at typ and later at fast, because the start-up injector pulls vbp (about 8 pF of mirror gates) down with a few uA only. The DAC cannot settle before it. The channel bench starts its search at 1.1 us, earlier than the 1.6 us that section 4.3 asks for.
- **DAC noise.** 15.5 nA of the 20 nA budget is used at the fast corner, and most of it lies above 5 MHz, where the kit's quasi-static model of a 30 um channel is least certain.

## 7 Not Run

The DAC noise deck, the DAC sweep and the mismatch samples of section 4.5 were not run again with the 64-unit diode. The input noise of the macro at typ is 52.8 nA rms (`signoff sim signoff/ltia.toml noise --corner typ`, commit 8be74c1, extracted core), against 52.7 nA in the datasheet's Key Parameters (section 2).

The following were not simulated in the first version: the block inside the full front end (spice/ltia.sp) and its project benches, mismatch at slow and fast, the crossed corners, supply rejection of vbn, vb2 and vcmref, noise of vbn, vb2 and vcmref into the core, vb2 loaded by both halves of the core (only one half and 1 pF stand in), and DAC steps other than code 31 to 32. No layout exists, so no figure includes extracted parasitics.
