# LTIA: Burst-Mode Limiting TIA Front End for IHP SG13G2

## 1 Design

LTIA is a hard macro for an optical-link receiver that takes burst traffic. It is a fully differential limiting transimpedance amplifier of 5 kOhm for 250 Mbit/s, built from sg13_lv devices at 1.2 V. A two-stage Cherry-Hooper TIA with rppd feedback and load resistors converts the photodiode current to a differential voltage. Anti-parallel diode-connected NMOS clamps across every Rf and Rl limit the swing of strong bursts, and a Class AB transconductor (M6, M7, M9) moves second-stage bias from the side that has too much to the side that is starving, so that the second stage is not cut off by bursts of 1 mA and more. No gain-control loop is used, so a packet needs no preamble.

A common-mode feedback amplifier holds the common mode of the second-stage gates against a replica reference. A V_GS/R bias cell feeds every block and holds a 6-bit current DAC that steers 0.2 uA steps between the inputs (1 mV at the output). At power-up a successive-approximation search reads the sign of the output offset with a StrongARM comparator and sets the DAC code, which stays readable and can be overridden at pins.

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

The figures below come from `signoff run signoff/ltia.toml` as .ci/run calls it on a clean clone (commit e5589c5, and again at e95ddad with the same figures), over the corners typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with mismatch samples at typ where a row asks for them. In that run ltia_core is the extracted layout (capacitance only, the project's own extraction with merged fingers, `make extract`), and ltia_cmfb, ltia_bias and ltia_comp are schematics. The schematic column gives the same sizing with the earlier estimated wire loads on the core, from `signoff sim` runs of each bench at commit 243a86c. Rows that are not met stand in signoff/pending, with the real-number model and the trim logic's flow, which are not built yet. The 1.5 mA distortion, the dynamic range and the spread before trim are stretch rows and gate nothing.

| Row | Limit | Extracted core: typ, slow, fast | Schematic: typ, slow, fast | Bench | Status |
|---|---|---|---|---|---|
| Channel, power-up, trim and three packets (bit errors) | 0 | 0, 0, 0 | 0, 0, 0 | channel | met |
| Transimpedance at 10 uA (kOhm) | 4.0 to 6.0 | 4.99, 5.52, 4.41 | 4.99, 5.52, 4.41 | tz | met |
| Bandwidth (MHz) | at least 180 | 331, 273, 404 | 388, 333, 446 | ac | met |
| Pulse-width distortion, 1 mA PRBS7 (% UI) | at most 20 | 19.6, 40.3, 16.0 | 17.6, 35.3, 14.4 | eye | missed at slow |
| Same over 8 mismatch samples at typ (% UI) | at most 20 | 19.90 worst | not run | eye | met |
| Input noise, 100 kHz to 250 MHz (nA rms) | at most 250 | 52.8, 46.8, 60.1 | 51.0, 45.1, 58.0 | noise | met |
| Output offset after trim, 24 samples (mV) | at most 4 | 2.61 worst | not run | trim | met |
| Output offset before trim, sigma of 24 samples (mV) | printed | 0.86 | not run | trim | printed |
| Phase margin, TIA loop, 0 mA (deg) | at least 55 | 57.0, 57.9, 56.6 | 59.7, 60.4, 59.5 | loop | met |
| Phase margin, TIA loop, 0.5 mA (deg) | at least 55 | 95.0, unbounded, 81.9 | 97.7, unbounded, 85.2 | loop | met |
| Phase margin, CM loop, 0 mA (deg) | at least 55 | 83.9, 85.7, 81.9 | 84.4, 86.3, 82.5 | loop | met |
| Phase margin, CM loop, 0.5 mA (deg) | at least 55 | 91.4, unbounded, 86.0 | 91.6, unbounded, 86.4 | loop | met |
| Quiescent power at typ (mW) | at most 7.5 | 5.65 | 5.65 | power | met |
| Comparator offset, sigma of 24 samples (mV) | at most 1 | 0.764 | 0.764 | comp | met |
| Comparator decision, 0.1 mV, 0.40 to 0.72 V (ns) | at most 8 | 3.68, 5.15, 3.48 | the same | decision | met |
| Same over 6 mismatch samples at typ (ns) | at most 8 | 3.74 worst | the same | decision | met |
| Start-up after 90% supply (us) | at most 5 | 0.77, 0.73, 0.94 | 0.77, 0.73, 0.95 | startup | met |
| Output CM less vcmref after start-up (mV) | at most 40 | 0.3, 6.4, 6.3 | 0.3, 6.4, 6.3 | startup | met |
| Output CM less vcmref, 8 mismatch samples (mV) | at most 40 | 8.07 worst | not run | tz | met |
| RK at 0 mA (project row) | at most 0.82 | 0.688, 0.625, 0.745 | 0.688, 0.625, 0.745 | classab | met |
| RK at 0.5 mA DC (project row) | at most 0.82 | 0.739, 0.583, 0.848 | 0.739, 0.583, 0.848 | classab | missed at fast |
| RK over 8 mismatch samples, 0 and 0.5 mA | at most 0.82 | 0.714, 0.769 worst | not run | classab | met |
| Pulse-width distortion, 1.5 mA (% UI, stretch) | at most 20 | 20.3, 43.1, 100 | 18.3, 37.9, 15.0 | overload | missed |
| Dynamic range (dB, stretch) | at least 74 | 51.6, 52.6, 50.5 | 51.9, 52.9, 58.7 | range | missed |

The comparator rows involve no core device, so their schematic figures are the same runs. At the fast corner the 1.5 mA packet has extra crossings (100), where rebounds cross the threshold. The trim search found code 31 in 330 ns after trim_start at each corner (channel bench on the extracted core, same run).

The least M4 current on the starving side during a 1 mA burst shows the Class AB technique at work. It is 39.3 uA at typ, 2.7 uA at slow and 95.4 uA at fast, against 1.39 mA at rest (headroom bench on the schematic, which .ci/run runs after the sign-off, same clean-clone run).

The distortion of each rung of the range ladder is given below in % of a unit interval (range bench on the extracted core, same run). A value of 100 means extra crossings of the threshold or wrong bits. The limit of 20% is missed from 50 uA to 0.5 mA and from 1.5 mA up at typ, from 50 uA up at slow, and from 50 to 200 uA and from 1.5 mA up at fast.

| Peak | 10 uA | 20 uA | 50 uA | 100 uA | 200 uA | 0.5 mA | 1 mA | 1.5 mA | 2 mA | 3 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.6 | 13.3 | 25.9 | 33.1 | 29.4 | 21.6 | 19.6 | 20.3 | 22.5 | 30.5 |
| slow | 2.1 | 16.7 | 33.3 | 48.5 | 46.0 | 38.3 | 40.3 | 43.1 | 46.8 | 100 |
| fast | 3.7 | 10.4 | 21.0 | 23.5 | 21.4 | 17.4 | 16.0 | 100 | 100 | 83.4 |

The drawn core passes its own configuration (`signoff run signoff/ltia_core.toml`, same CI run, sign-off's own extraction): zero DRC errors in the kit's KLayout deck, an LVS match by netgen, 19262 um2, and a bandwidth of 331, 273 and 404 MHz at typ, slow and fast. The crossings of process, supply, temperature and passives are in doc/crossed_corners.rst.

## 4 Use

Two commands do all the set-up and work on a fresh machine with the tools listed in section 5:

| Command | What it does |
|---|---|
| `make channel` | builds the netlists, the logic and the stimuli, then runs the main job: power-up, trim search and three PRBS7 packets at the typical corner |
| `make test` | builds everything, the layout and its extraction included, sets up pytest in build/venv and passes the tests of the measurement and netlist code |

`bash .ci/run` does what continuous integration does: it installs missing Debian packages, checks the tool versions, runs `make test`, then `signoff run` on every configuration in signoff/, and the headroom bench on the schematic at every corner. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. `make crossed` runs the shortest benches at the crossed corners, outside CI.

## 5 Tools

The project needs `signoff`, the sign-off tool of the team, which judges every row of the specification from the project's benches. It also needs ngspice 45 with the XSPICE code models and d_cosim, xschem, Icarus Verilog 12 or newer, Magic, netgen, KLayout, GNU make, Python 3.9 or newer with venv, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). `make test` installs the Python packages of requirements.txt (pytest, and KLayout's module for the layout steps) from PyPI into build/venv.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells ltia_core, ltia_cmfb, ltia_bias, ltia_comp (the schematics are the sources) |
| spice/ltia.sp | the four cells wired as the macro's analog part |
| layout/ | the Magic script of the drawn core, its GDS and extraction steps, its picture |
| rtl/ltia_trim.sv | trim search with majority vote, override and readback |
| benches/ | one ngspice deck for each row, shared bench parts, the logic bench |
| tools/ | PRBS7 stimulus generator, eye and loop measurements |
| tests/ | tests of the measurement and netlist code, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, crossed corners, design notes, layout picture |
