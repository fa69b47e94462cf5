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

The figures below come from the schematic of every block (no layout exists yet), with estimated wire loads and the kit's junction areas. They were printed by `signoff run signoff/ltia.toml`, as .ci/run calls it on a clean clone, over the corners typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), and mismatch samples at typ where the row asks for them. Each figure names its bench in benches/ and its corner. Rows that are not met stand in signoff/pending, with the real-number model, the trim logic's flow and the layout, which are not built yet. The 1.5 mA distortion and the dynamic range are stretch rows and gate nothing.

Note that the distortion limit is met at 1 mA but not between 0.1 and 0.5 mA at typ. The range ladder gives 33.9% at 100 uA and 21.3% at 0.5 mA, so the largest peak that meets 20% with every weaker one is 10 uA.

| Row | Limit | Figure (schematic) | Bench | Status |
|---|---|---|---|---|
| Channel, power-up, trim and three packets (bit errors) | 0 | 0 at typ, slow and fast | channel | met |
| Transimpedance at 10 uA (kOhm) | 4.0 to 6.0 | 4.97 typ, 4.39 fast, 5.49 slow | tz | met |
| Bandwidth (MHz) | at least 180 | 323 typ, 267 slow | ac | met |
| Pulse-width distortion, 1 mA PRBS7 (% UI) | at most 20 | 18.4 typ, 15.2 fast, 37.4 slow | eye | missed at slow |
| Input noise, 100 kHz to 250 MHz (nA rms) | at most 250 | 54.3 typ, 61.9 fast | noise | met |
| Output offset after trim, 24 samples (mV) | at most 4 | 1.93 worst | trim | met |
| Output offset before trim, sigma (mV) | printed | 1.42 | trim | printed |
| Phase margin, TIA loop, 0 mA (deg) | at least 55 | 59.5 typ, 58.9 fast | loop | met |
| Phase margin, TIA loop, 0.5 mA (deg) | at least 55 | 80.2 typ, 73.6 fast, unbounded slow | loop | met |
| Phase margin, CM loop, 0 mA (deg) | at least 55 | 85.9 typ, 84.0 fast | loop | met |
| Phase margin, CM loop, 0.5 mA (deg) | at least 55 | 91.3 typ, 88.1 fast, unbounded slow | loop | met |
| Quiescent power at typ (mW) | at most 7.5 | 5.67 | power | met |
| Comparator offset, sigma of 24 samples (mV) | at most 1 | 0.896 | comp | met |
| Start-up after 90% supply (us) | at most 5 | 0.77 typ, 0.95 fast | startup | met |
| Pulse-width distortion, 1.5 mA (% UI, stretch) | at most 20 | 18.3 typ, 39.7 slow, 100 fast | overload | missed |
| Dynamic range (dB, stretch) | at least 74 | 45.3 typ, 44.2 fast | range | missed |
| RK at 0.5 mA DC (project row) | at most 0.82 | 0.76 typ, 0.86 fast | loop | missed at fast |

## 4 Use

Two commands do all the set-up and work on a fresh machine with the tools listed in section 5:

| Command | What it does |
|---|---|
| `make channel` | builds the netlists, the logic and the stimuli, then runs the main job: power-up, trim search and three PRBS7 packets at the typical corner |
| `make test` | builds everything and passes the tests of the measurement code (eye, loop, stimuli) |

`bash .ci/run` does what continuous integration does: `make test`, then `signoff run` on every configuration in signoff/. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 5 Tools

The project needs `signoff`, the sign-off tool of the team, which judges every row of the specification from the project's benches. It also needs ngspice 45 with the XSPICE code models and d_cosim, xschem, Icarus Verilog, GNU make, Python 3 with pytest, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells ltia_core, ltia_cmfb, ltia_bias, ltia_comp (the schematics are the sources) |
| spice/ltia.sp | the four cells wired as the macro's analog part |
| rtl/ltia_trim.sv | trim search with majority vote, override and readback |
| benches/ | one ngspice deck for each row, shared bench parts, the logic bench |
| tools/ | PRBS7 stimulus generator, eye and loop measurements |
| tests/ | tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
