# LTIA: Burst-Mode Limiting TIA Front End for IHP SG13G2

## 1 Design

LTIA is a hard macro for an optical-link receiver that takes burst traffic. It is a fully differential limiting transimpedance amplifier of 5 kOhm for 250 Mbit/s, built from sg13_lv devices at 1.2 V. A two-stage Cherry-Hooper TIA with rppd feedback and load resistors converts the photodiode current to a differential voltage. Anti-parallel diode-connected NMOS clamps across every Rf and Rl limit the swing of strong bursts, and a Class AB transconductor (M6, M7, M9) moves second-stage bias from the side that has too much to the side that is starving, so that the second stage is not cut off by bursts of 1 mA and more. No gain-control loop is used, so a packet needs no preamble.

A common-mode feedback amplifier holds the common mode of the second-stage gates against a replica reference, and a slow trim pair inside the core holds the output common mode to that of the second-stage gates through the first-stage loads. A V_GS/R bias cell feeds every block and holds a 6-bit current DAC that steers 0.2 uA steps between the inputs (1 mV at the output). At power-up a successive-approximation search reads the sign of the output offset with a StrongARM comparator and sets the DAC code, which stays readable and can be overridden at pins. The comparator reaches the outputs through 2 kOhm in series with each input, so its input pair does not cost the TIA loop its margin while it is connected.

The blocks and their connections are shown below.

    inp ──┬────────────── ltia_core ──────────────┬── outp
          │  M1 pair on split tails, M2 loads,    │
    inn ──┤  M4/M5 stage, Rf/Rl + clamps,         ├── outn
          │  Class AB M6/M7/M9                    │
          │   ↑ vbn      xp, xn ↓     ↑ vb5       │
          │           ltia_cmfb ───────┘          │
          │   ↑ vcmref                            │
          └── ltia_bias (V_GS/R, vcmref, DAC) ◄───┼── code[5:0]
                                                  │
                  ltia_comp (StrongARM) ◄─────────┘ (connected only while trimming)
                      │ comp_out           ↑ comp_clk, comp_en
                  ltia_trim (SystemVerilog) ◄── clk, rst_n, trim_start, trim_load, trim_in[5:0]

## 2 Ports

The ports of the macro are listed in the next table. Digital pins use 1.2 V CMOS levels on the same supply. The logic ltia_trim is synthesised separately, and its code and comparator pins join the analog part at the macro's edge.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | photodiode anode and cathode; photocurrent enters inp and leaves inn |
| outp, outn | out | differential output into the following limiting stage (100 fF each), sliced by it at +25 mV |
| clk | in | trim clock, 50 MHz |
| rst_n | in | asynchronous reset of the trim logic, active low |
| trim_start | in | starts a search on its rising edge; ignored while trim_load is high or a search runs |
| trim_load | in | while high and no search runs, trim_in is loaded into the code; the last loaded code is held after it falls, until the next search or reset |
| trim_in[5:0] | in | override code |
| trim_code[5:0] | out | code applied to the DAC (32 after reset) |
| trim_done | out | high once a search has ended, low during a search and after reset |

## 3 Results

The figures below come from `signoff run signoff/ltia.toml` as .ci/run calls it on a clean clone (commit 36fa8bd), over the corners typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with mismatch samples at typ where a row asks for them. In that run ltia_core is the extracted layout (capacitance only, the project's own extraction with merged fingers, `make extract`), and ltia_cmfb, ltia_bias and ltia_comp are schematics. The verdicts are signoff's own, read from its table of rows by tools/spec_table.py (section 4). Rows that are not met stand in signoff/pending. The 1.5 mA distortion, the dynamic range and the spread before trim are stretch rows and gate nothing. Rows marked (p) are the project's own. doc/datasheet.rst gives every row, with the core's schematic beside the extracted figures.

| Row | Limit | Extracted core: typ, slow, fast | Bench | Status |
|---|---|---|---|---|
| Channel, power-up, trim and three packets (bit errors) | 0 | 0, 0, 0 | channel | met |
| Channel, residual after its own search with +1 uA at the input (DAC steps) (p) | at most 1 | 0.46, 0.41, 0.27 | channel | met |
| Transimpedance at 10 uA (kOhm) | 4.0 to 6.0 | 5.00, 5.52, 4.42 | tz | met |
| Bandwidth (MHz) | at least 180 | 345, 288, 423 | ac | met |
| Pulse-width distortion, 1 mA PRBS7 (% UI) | at most 20 | 18.7, 37.5, 15.2 | eye | missed at slow and with typical transistors at 1.08 V, out of reach (typ and fast held by a project row) |
| Same over 8 mismatch samples at typ (% UI) (p) | at most 20 | 18.51 to 19.03 | eye | met |
| Input noise, 100 kHz to 250 MHz (nA rms) | at most 250 | 52.6, 46.5, 59.6 | noise | met |
| Output offset after trim, 24 samples (mV) | at most 4 | 1.92 worst | trim | met |
| Output offset before trim, sigma of 24 samples (mV) | printed | 1.22 | trim | printed |
| Search with +4 uA and -4 uA at the input, residual (DAC steps) (p) | at most 1 | 0.32 and 0.68, 0.03 and 0.03, 0.41 and 0.41 | trimshift | met |
| Same over 6 mismatch samples at typ (DAC steps) (p) | at most 1 | 0.49 to 1.03 | trimshift_mismatch | missed |
| Phase margin, TIA loop, 0 mA, worst of comparator disabled, in reset and evaluating (deg) | at least 55 | 62.1, 64.8, 59.9 | loop | met |
| Phase margin, TIA loop, 0.5 mA (deg) | at least 55 | 93.4, unbounded (a), 75.1 | loop | met |
| Same two at 1.32 V and -20 C, 0 mA and 0.5 mA (deg) (p) | at least 55 | 62.1 and 69.6, 63.4 and 86.8, 60.7 and 62.0 | loop | met |
| Phase margin, CM loop, 0 mA (deg) | at least 55 | 82.2, 84.6, 79.7 | loop | met |
| Phase margin, CM loop, 0.5 mA (deg) | at least 55 | 93.2, unbounded (a), 87.1 | loop | met |
| Phase margin, trim loop, 0 mA (deg) (p) | at least 55 | 95.9, 94.5, 96.3 | loop | met |
| Phase margin, trim loop, 0.5 mA (deg) (p) | at least 55 | unbounded (a) at every corner | loop | cannot fail at these corners |
| Comparator latch in the evaluating state of the loop bench, difference over the supply (p) | at least 0.8 | 1.00, 1.00, 1.00 | loop | met |
| Quiescent power at typ (mW) | at most 7.5 | 6.00 | power | met |
| Comparator offset, sigma of 24 samples (mV) | at most 1 | 0.56 | comp | met |
| Comparator decision, 0.1 mV, 0.40 to 0.72 V (ns) | at most 8 | 4.90, 7.29, 4.70 | decision | met |
| Comparator trip point with 5 fF more load on one input (mV) (p) | at most 1 | 0.18, 0.17, 0.18 | decision | met |
| Start-up after 90% supply, DAC current included (us) | at most 5 | 1.29, 1.18, 1.55 | startup | met |
| RK at 0 mA (p) | at most 0.82 | 0.751, 0.682, 0.814 | classab | met |
| RK at 0.5 mA DC (p) | at most 0.82 | 0.785, 0.639, 0.933 | classab | missed at fast |
| Model bandwidth against the transistors (%) | at most 10 | 1.4, 2.2, 7.9 | model | met |
| Model Class AB cut-off against the bound (%) | at most 5 | 0.6, 5.6, 2.1 | model | missed at slow, out of reach (typ and fast held by a project row) |
| Trim logic bench, failures and unknown outputs after reset | 0 | 0, 0 | trimlogic | met |
| Trim logic flow: violations, setup and hold slack at slow and fast (ns) | 0, 0, 0 | 0, 0.288, 0.113 | flow | met |
| Pulse-width distortion, 1.5 mA (% UI, stretch) | at most 20 | 19.4, 40.2, 15.6 | overload | missed at slow |
| Dynamic range (dB, stretch) | at least 74 | 51.6, 52.7, 58.5 | range | missed |

(a) The loop has no gain above one there, so the margin is unbounded and says only that the loop cannot oscillate. At slow with 0.5 mA DC the TIA loop's DC return ratio is 0.45 and the CM loop's 0.30, because the input pair is fully steered at 0.56 mA of I_D2 and the clamps take the second stage's gain. The trim loop's return ratio at 0.5 mA is 0.96, 0.62 and 0.90. The rows at 0 mA are the ones these loops earn. The loop bench prints the DC return ratio and the crossover, or none, beside every margin.

The TIA loop margin at 0 mA is measured with the comparator disabled (62.1, 64.8 and 59.9 degrees), in reset on the outputs (64.5, 67.1 and 62.2) and evaluating with its latch decided (65.9, 67.8 and 64.3), and the row takes the worst. The locked fast corner pairs the high supply with 85 C, so the rows marked cold take both TIA margins again at 1.32 V and -20 C, where the devices have the most transconductance. A scratch copy of the loop deck over every supply and temperature of the specification with tt, ss and ff transistors gave at least 59.9 degrees at 0 mA and 62.0 at 0.5 mA (doc/crossed_corners.rst, section 4). The trim search found codes 36, 36 and 37 with +1 uA at the input and ended 630 ns after trim_start (channel bench, same run). The locked limits give the 1 mA distortion and the model's Class AB bound out_of_reach records at the slow corner.

The least M4 current on the starving side during a 1 mA burst shows the Class AB technique at work. It is 74.5 uA at typ, 5.8 uA at slow and 118.6 uA at fast, against 1.51 mA at rest (headroom bench on the schematic, which .ci/run runs beside the sign-off, same clean-clone run).

The distortion of each rung of the range ladder is given below in % of a unit interval (range bench on the extracted core, same run). A value of 100 means extra crossings of the threshold or wrong bits. The ladder stops at 1.5 mA, so the dynamic range is capped at 1.5 mA over the input noise (about 89 dB).

| Peak | 10 uA | 20 uA | 50 uA | 100 uA | 200 uA | 0.5 mA | 1 mA | 1.5 mA |
|---|---|---|---|---|---|---|---|---|
| typ | 0.5 | 12.5 | 24.6 | 31.6 | 27.8 | 20.3 | 18.7 | 19.4 |
| slow | 2.0 | 15.9 | 31.4 | 41.8 | 40.1 | 35.6 | 37.5 | 40.2 |
| fast | 3.4 | 9.8 | 19.7 | 22.2 | 20.1 | 16.5 | 15.2 | 15.6 |

Each Cl reaches its x node through a 1.2 kOhm nulling resistor, which puts a zero near the TIA loop's crossover, and the Rf clamps are 110 um wide. This holds the TIA margin at 0.5 mA when cold at 1.32 V and speeds the fall after every packet, so the unclamped rungs from 50 to 200 uA are faster than with the earlier 140 um Rf clamps (100 uA at typ was 47.4%), but they still miss 20% ("TIA Margin at 0.5 mA, Cold at the High Supply").

The drawn core passes its own configuration (`signoff run signoff/ltia_core.toml`, same CI run, sign-off's own extraction): zero DRC errors in the kit's KLayout deck, an LVS match by netgen with 14 ports, 20,237 um2, and a bandwidth of 345, 288 and 423 MHz at typ, slow and fast. `make antenna` finds no antenna violation. The crossings of process, supply, temperature and passives are in doc/crossed_corners.rst (earlier design), and the long PRBS7 runs of the real-number model in doc/model_eye.md (earlier design).

## 4 Use

Two commands do all the set-up and work on a fresh machine with the tools listed in section 5:

| Command | What it does |
|---|---|
| `make channel` | builds the netlists, the logic and the stimuli, then runs the main job: power-up, trim search and three PRBS7 packets at the typical corner |
| `make test` | builds everything, the layout and its extraction included, sets up pytest in build/venv and passes the tests of the measurement and netlist code |

`bash .ci/run` does what continuous integration does: it installs missing Debian packages, checks the tool versions, runs `make test` and `make antenna`, then `signoff run` on every configuration in signoff/, and the headroom bench on the schematic at every corner. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

signoff 1.6c reads each out_of_reach record of the locked limits as the path of a file, so the spec check of ltia stops on the records of the 1 mA distortion and the model's Class AB bound, after every bench has run and the table of rows is written. Its faults check stops with it. Until signoff reads those records, two of the project's scripts stand in, and both are listed in signoff/pending under 'tool:'. tools/spec_table.py reads signoff's own verdict of every row from build/signoff/ltia/spec/table.md and fails CI on a missed row that signoff/pending does not list, or on a pending row that is met. tools/fault_copies.py plants each fault of signoff/ltia.toml in a copy of the project, runs its build and `signoff sim` on its row, and fails CI unless the row is met without the fault and missed with it.

On this 8-core machine the clean-clone CI runs of commits 4ba592a and 36fa8bd, with the same benches, took 16 minutes of wall time each and 106 and 103 CPU minutes of user time (6,366 and 6,201 s, with 52 and 48 s of system time), within the 30 minutes and 200 CPU minutes aimed at. The trim benches (36 searches at reltol 1e-3), the channel and the range ladder at three corners take most of it.

The following targets run outside CI and record their results:

| Command | What it does |
|---|---|
| `make crossed` | the shortest benches at the crossed corners (doc/crossed_corners.rst) |
| `make model-eye` | 10,033 bits of PRBS7 at 10 uA, 100 uA, 1 mA and 1.5 mA through the model at each corner (doc/model_eye.md, written by tools/model_eye.py) |
| `make plots` | the datasheet's curves: transimpedance, the 1 mA and 10 uA eyes, distortion against peak photocurrent, noise density, the starving M4 current beside the Class AB bound and the offsets before and after trim (doc/plots/, drawn by tools/plots.py) |
| `make plain` | the Class AB design against the plain design without its transconductor, on the schematic at typ and slow (doc/plain_comparison.md and doc/plots/ltia_plain_id4.png, written by benches/plain/compare.py) |
| `make flow` | the stock OpenROAD flow of ltia_trim into build/flow |

## 5 Tools

The project needs `signoff`, the sign-off tool of the team, which judges every row of the specification from the project's benches. It also needs ngspice 45 with the XSPICE code models and d_cosim, xschem, Icarus Verilog 12 or newer, Magic, netgen, KLayout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), GNU make, Python 3.11 or newer with venv, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). `make test` installs the Python packages of requirements.txt (pytest, KLayout's module for the layout steps and matplotlib for the plots) from PyPI into build/venv.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells ltia_core, ltia_cmfb, ltia_bias, ltia_comp (the schematics are the sources) |
| spice/ltia.sp | the four cells wired as the macro's analog part |
| layout/ | the Magic script of the drawn core, its GDS and extraction steps, its picture |
| rtl/ltia_trim.sv | trim search with majority vote, override and readback |
| model/ltia_model.sv | real-number model of the macro, containing the trim logic |
| flow/ | the OpenROAD flow script of ltia_trim, its configuration and constraints |
| benches/ | one ngspice deck for each row, shared bench parts, the logic bench on the model, the plain-design comparison |
| tools/ | PRBS7 stimulus generator, eye and loop measurements, the Class AB bound, the flow's report reader, the model's long eyes, the plots, and the stand-ins for signoff's row table and planted faults |
| tests/ | tests of the measurement and netlist code, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, crossed corners, long model eyes, the comparison with the plain design, design notes, plots |

## 7 Licence

LTIA is licensed under the Apache License, Version 2.0 (LICENSE).
