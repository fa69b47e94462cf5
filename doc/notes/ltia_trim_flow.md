# ltia_trim OpenROAD Flow

## 1 Design

The trim logic ltia_trim is taken from its SystemVerilog source to GDS by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform with sg13g2_stdcell. One script, `flow/run.sh`, calls the flow's Makefile with the project's own configuration and constraints, runs the flow's KLayout deck on the final GDS, and prints the routing violations and the worst setup and hold slack as figures. Each run starts in a cleared folder, so it always reflects the RTL as it stands. The flow reads the RTL with yosys's read_slang front end.

The block has 22 registers and 161 cells after repair (2,346 um2 of cells). It is placed in a core of 100 by 100 um, 20 um inside a die of 140 by 140 um, because the platform's power ring needs a core of 100 um or more, 20 um inside the die. The cells fill about a quarter of the core.

`make flow` runs into build/flow. The bench flow of the sign-off configuration runs the same script into its own run folder, so benches share no results.

## 2 Corners and Derate

Both of the kit's extreme Liberty corners are loaded in one session for every step, so the flow repairs setup at the slow corner and hold at the fast corner together. The corners are listed in the following table.

| Corner | Liberty | Checked for |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | setup, recovery |
| fast | sg13g2_stdcell_fast_1p32V_m40C | hold, removal |

The kit offers no standard-cell views at the temperatures of the analog corners (-20 C at slow and 85 C at fast), so the Liberty corners at 125 C and -40 C are used. They bound the analog corners on both sides.

A derate of 5% is applied in the constraints (late delays times 1.05, early delays times 0.95), so the flow repairs against it and every slack below includes it. The repair margins are 0.1 ns for setup and for hold.

## 3 Constraints

clk runs at 50 MHz (20 ns period). Every input sees a 50 Ohm source with 100 ps edges, and every output drives 20 fF of macro pin and wire. The search updates the code on the rising clk edge, the front end settles for half a period, and comp_clk strobes the comparator on the falling edge. comp_clk is clk inverted and gated by the search register, so it is constrained by path delays, because OpenSTA would subtract an output delay from them.

The delays given to each port and the reasons are listed in the following table. Delays are in ns and count from the rising clk edge unless stated.

| Port | Max | Min | Reason |
|---|---|---|---|
| rst_n, trim_start, trim_load, trim_in[5:0] | 10 | none | change at any time into two-stage synchronisers, or are held while trim_load passes its synchroniser (trim_in). The max keeps the wires short, and a hold check has no meaning without a phase to clk. |
| comp_out | 9 after the falling edge | 0 after the falling edge | comparator decision within 8 ns of the strobe, plus 1 ns from clk to comp_clk. The comparator's latch holds comp_out until the next strobe. |
| trim_code[5:0], trim_done, comp_en | 18 | 0 | must reach the macro pins within 2 ns, a fifth of the settling half period |
| comp_clk from clk | 1.0 path | 0 path | the strobe follows the falling edge within 1 ns |
| comp_clk from registers | 2.0 path | 0 path | the gate opens long before clk falls, so comp_clk cannot glitch |

The comparator's figures are those of "ltia_comp StrongARM Comparator", section 4, and the trim timing is that of "LTIA Front End Architecture", section 4.

## 4 Flow Settings

The settings that differ from the platform's defaults are given in the following table. Those marked as traps follow the sign-off tool's notes on this kit (`signoff help closing`).

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | both corners repaired in one session |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin over the last repair |
| DIE_AREA, CORE_AREA | 0 0 140 140, 20 20 120 120 | the power ring needs a core of 100 um, 20 um inside the die |
| PLACE_DENSITY | 0.50 | |
| CTS_CLUSTER_SIZE | 8 | trap, the Liberty fanout limit of 8 binds the tree's leaves |
| CTS_BUF_DISTANCE | 100 um | trap, the same limit at the root |
| MAKE_TRACKS | 0.48 um across, 0.42 um upright, Metal1 to Metal5 | trap, the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | trap, goes with the corrected tracks |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | trap, no decap cells in the fill |
| OR_SEED | 42 | fixed seed of the detailed router |
| TMPDIR | /tmp | trap, for abc |
| NUM_CORES | 2 | |

A hook after the final report writes the worst setup and hold slack of each corner after extraction, which the flow's own report gives only as the worst over both.

## 5 Figures

The bench prints the figures below, read by `tools/flow_report.py` from the flow's own reports. The reader fails with a non-zero exit on a missing or garbled report, on a missing corner or check, and on a corner with no constrained path.

| Figure | Source |
|---|---|
| violations | detailed router violations and antenna nets and pins after routing (route metrics), plus items of the KLayout deck outside its density rules |
| setup_slack_ns | worst setup slack over slow and fast |
| hold_slack_ns | worst hold slack over slow and fast |
| deck_density | items of the deck's density rules, printed and not counted (section 6) |

The figures of the run `signoff sim signoff/ltia.toml flow --corner typ --out build/run_flow` at commit 9b5641f are given in the following table. The flow and the deck took 107 s on 2 cores (102 to 147 s over four runs).

| Figure | slow | fast | Worst | Row limit |
|---|---|---|---|---|
| setup slack | 0.244 ns | 0.716 ns | 0.244 ns | at least 0 |
| hold slack | 0.274 ns | 0.116 ns | 0.116 ns | at least 0 |
| violations | | | 0 | at most 0 |

The tightest setup path runs from comp_out to the code registers at the slow corner, where the comparator's 9 ns leaves 1 ns for the input buffer, five gates and the setup time. The tightest hold paths are the synchroniser stages at the fast corner, where one register drives the next directly. The detailed router converged to 0 violations in its fourth iteration, with no antenna violation. Recovery of rst_n has 9.3 ns of slack.

## 6 Omissions

The KLayout deck reports 15 items, all of its global density rules (AFil, GFil, Metal1 to Metal5, the fill rules of Metal1 to Metal5, TopMetal1 and TopMetal2). A block of 140 um without fill does not meet the global densities and is smaller than the 800 um window, so these rules are judged on the chip after its fill, and the reader counts them apart. The deck itself leaves them out when its densityRules option is false.

LVS is not run, because the flow's LVS target fails as installed. Metal fill (USE_FILL) is not run, because the chip's fill covers the block. No typical corner is timed, since the slow and fast corners bound it.
