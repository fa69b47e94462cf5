#!/usr/bin/env python3
# =============================================================================
# ltia_comp.py : writes the ltia_comp schematic
# =============================================================================
"""Generator of xschem/ltia_comp.sch.

The schematic is committed; this script writes it again from the device table
below (python3 xschem/generators/ltia_comp.py).
"""
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
    os.path.dirname(os.path.abspath(__file__)), "..", "ltia_comp.sch")

# name, type, drain, gate, source, bulk, w, l, ng, reason
DEVICES = [
    ("input switches and parking",),
    ("M1",  "n", "inp",  "en",   "gp",   "vss", "8u",   "0.5u",  1, "long L, low Vt, passes 0.6 V at slow"),
    ("M2",  "p", "gp",   "enb",  "inp",  "vdd", "8u",   "0.13u", 1, "passes low common mode"),
    ("M3",  "n", "inn",  "en",   "gn",   "vss", "8u",   "0.5u",  1, "matches M1"),
    ("M4",  "p", "gn",   "enb",  "inn",  "vdd", "8u",   "0.13u", 1, "matches M2"),
    ("M5",  "p", "gp",   "en",   "vdd",  "vdd", "0.3u", "0.13u", 1, "parks gp at vdd, pair off"),
    ("M6",  "p", "gn",   "en",   "vdd",  "vdd", "0.3u", "0.13u", 1, "parks gn at vdd, pair off"),
    ("control inverters",),
    ("M7",  "p", "enb",  "en",   "vdd",  "vdd", "1u",   "0.13u", 1, "light load"),
    ("M8",  "n", "enb",  "en",   "vss",  "vss", "0.5u", "0.13u", 1, "light load"),
    ("M9",  "p", "clkb", "clk",  "vdd",  "vdd", "6u",   "0.13u", 1, "tail and resets, sharp edge"),
    ("M10", "n", "clkb", "clk",  "vss",  "vss", "3u",   "0.13u", 1, "tail and resets, sharp edge"),
    ("StrongARM",),
    ("M11", "p", "tail", "clkb", "vdd",  "vdd", "4u",   "0.13u", 1, "small drop at slow, eases gm/I at typ"),
    ("M12A", "p", "dp",  "gp",   "tail", "vdd", "10u",  "1u",    2, "pair unit, 4 x 10 um2, own dL draw"),
    ("M12B", "p", "dp",  "gp",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M12C", "p", "dp",  "gp",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M12D", "p", "dp",  "gp",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M13A", "p", "dn",  "gn",   "tail", "vdd", "10u",  "1u",    2, "pair unit, 4 x 10 um2, own dL draw"),
    ("M13B", "p", "dn",  "gn",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M13C", "p", "dn",  "gn",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M13D", "p", "dn",  "gn",   "tail", "vdd", "10u",  "1u",    2, "pair unit"),
    ("M14A", "p", "lp",  "ln",   "dp",   "vdd", "4u",   "0.5u",  1, "latch unit, 4 um2 a side"),
    ("M14B", "p", "lp",  "ln",   "dp",   "vdd", "4u",   "0.5u",  1, "latch unit"),
    ("M15A", "p", "ln",  "lp",   "dn",   "vdd", "4u",   "0.5u",  1, "latch unit, 4 um2 a side"),
    ("M15B", "p", "ln",  "lp",   "dn",   "vdd", "4u",   "0.5u",  1, "latch unit"),
    ("M16", "n", "lp",   "ln",   "vss",  "vss", "1.5u", "1.5u",  1, "weak, joins regeneration late"),
    ("M17", "n", "ln",   "lp",   "vss",  "vss", "1.5u", "1.5u",  1, "weak, joins regeneration late"),
    ("M18", "n", "dp",   "clkb", "vss",  "vss", "0.3u", "0.13u", 1, "clears memory, little injection"),
    ("M19", "n", "dn",   "clkb", "vss",  "vss", "0.3u", "0.13u", 1, "clears memory, little injection"),
    ("M20", "n", "lp",   "clkb", "vss",  "vss", "0.3u", "0.13u", 1, "little injection"),
    ("M21", "n", "ln",   "clkb", "vss",  "vss", "0.3u", "0.13u", 1, "little injection"),
    ("kickback dummies",),
    ("M36", "p", "dummy", "gp",  "dummy", "vdd", "16u", "1u",    4, "channel charge opposes pair kick"),
    ("M37", "p", "dummy", "gn",  "dummy", "vdd", "16u", "1u",    4, "channel charge opposes pair kick"),
    ("M38", "p", "dummy", "clk", "vdd",  "vdd", "4u",   "0.13u", 1, "edge timed to tail"),
    ("M39", "n", "dummy", "clk", "vss",  "vss", "1u",   "0.13u", 1, "edge timed to tail"),
    ("high-threshold inverters",),
    ("M22", "p", "setb", "ln",   "vdd",  "vdd", "1u",   "0.13u", 1, "high trip, ignores common-mode rise"),
    ("M23", "n", "setb", "ln",   "vss",  "vss", "0.3u", "0.13u", 1, "weak, high trip"),
    ("M24", "p", "resetb", "lp", "vdd",  "vdd", "1u",   "0.13u", 1, "high trip, ignores common-mode rise"),
    ("M25", "n", "resetb", "lp", "vss",  "vss", "0.3u", "0.13u", 1, "weak, high trip"),
    ("SR latch",),
    ("M26", "p", "q",    "setb", "vdd",  "vdd", "1u",   "0.13u", 1, "minimum NAND"),
    ("M27", "p", "q",    "qb",   "vdd",  "vdd", "1u",   "0.13u", 1, "minimum NAND"),
    ("M28", "n", "q",    "setb", "nand1", "vss", "1u",  "0.13u", 1, "minimum NAND"),
    ("M29", "n", "nand1", "qb",  "vss",  "vss", "1u",   "0.13u", 1, "minimum NAND"),
    ("M30", "p", "qb",   "resetb", "vdd", "vdd", "1u",  "0.13u", 1, "minimum NAND"),
    ("M31", "p", "qb",   "q",    "vdd",  "vdd", "1u",   "0.13u", 1, "minimum NAND"),
    ("M32", "n", "qb",   "resetb", "nand2", "vss", "1u", "0.13u", 1, "minimum NAND"),
    ("M33", "n", "nand2", "q",   "vss",  "vss", "1u",   "0.13u", 1, "minimum NAND"),
    ("output buffer",),
    ("M34", "p", "out",  "qb",   "vdd",  "vdd", "2u",   "0.13u", 1, "drives 5 fF cell input"),
    ("M35", "n", "out",  "qb",   "vss",  "vss", "1u",   "0.13u", 1, "drives 5 fF cell input"),
]

# name, net, value, reason
WIRES = [
    ("C1",  "gp",   "4f", "route to pair"),
    ("C2",  "gn",   "4f", "route to pair"),
    ("C3",  "tail", "5f", "wide common source"),
    ("C4",  "dp",   "3f", "matched"),
    ("C5",  "dn",   "3f", "matched"),
    ("C6",  "lp",   "3f", "matched"),
    ("C7",  "ln",   "3f", "matched"),
    ("C8",  "clkb", "6f", "tail and four resets"),
    ("C9",  "enb",  "2f", "short"),
    ("C10", "setb", "2f", "short"),
    ("C11", "resetb", "2f", "short"),
    ("C12", "q",    "2f", "short"),
    ("C13", "qb",   "2f", "short"),
]

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "clk"), ("ipin", "en"), ("opin", "out")]

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
banner = "-" * 60
lines.append(f"T {{{banner}\nltia_comp.sch : StrongARM comparator for the trim search\ngenerated by xschem/generators/ltia_comp.py\n{banner}}} 0 -260 0 0 0.3 0.3 {{}}")

for index, (kind, net) in enumerate(PORTS):
    lines.append(f"C {{{kind}.sym}} {80 * index} -120 0 0 {{name=p{index + 1} lab={net}}}")

label = 0


def pin(x, y, net, right):
    global label
    label += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label} lab={net}}}"


columns = 6
row, column = 0, 0
for entry in DEVICES:
    if len(entry) == 1:
        row += 1 if column else 0
        column = 0
        lines.append(f"T {{{entry[0]}}} -40 {220 * row - 90} 0 0 0.3 0.3 {{}}")
        continue
    name, kind, drain, gate, source, bulk, w, l, ng, reason = entry
    if column == columns:
        row, column = row + 1, 0
    x, y = 600 * column, 220 * row
    column += 1
    symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={symbol} spiceprefix=X}}")
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    lines += [pin(x + 20, y - 30, top, True), pin(x - 20, y, gate, False),
              pin(x + 20, y + 30, bottom, True), pin(x + 20, y, bulk, True)]
    lines.append(f"T {{{reason}}} {x + 130} {y - 20} 0 0 0.2 0.2 {{}}")
row += 1
lines.append(f"T {{wire loads}} -40 {220 * row - 90} 0 0 0.3 0.3 {{}}")

base = 220 * row + 40
for index, (name, net, value, reason) in enumerate(WIRES):
    x, y = 300 * (index % 7), base + 200 * (index // 7)
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    lines += [pin(x, y - 30, net, True), pin(x, y + 30, "vss", True)]
    lines.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

open(OUT, "w").write("\n".join(lines) + "\n")
