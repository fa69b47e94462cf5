#!/usr/bin/env python3
# =============================================================================
# ltia_core.py : writes the ltia_core and ltia_cmfb schematics
# =============================================================================
"""Generator of xschem/ltia_core.sch and xschem/ltia_cmfb.sch.

The schematics are committed; this script writes them again from the device
table below (python3 xschem/generators/ltia_core.py).
"""
import os
import sys

PR = "sg13g2_pr/"
PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"P": (0, -30), "M": (0, 30)},
}
SYMBOLS = {"nmos": PR + "sg13_lv_nmos.sym", "pmos": PR + "sg13_lv_pmos.sym",
           "res": PR + "rppd.sym", "cmim": PR + "cap_cmim.sym", "cpara": PR + "cap_cpara.sym"}
COLUMN = 420
ROW = 360
RULE = "=" * 64


# =============================================================================
# Design values
# =============================================================================
P = {
    # input pair and tail
    "m1": ("240u", "0.5u", 24),
    "tail_units": 8,
    "rs": 150.0,
    # stage-1 loads, replica and trim pair
    "m2": ("80u", "0.5u", 16),
    "mr1": ("60u", "0.5u", 6),
    "mla": ("20u", "0.5u", 4),
    "rep_units": 2,
    "rsense": 10000.0,
    "cbyp": ("8u", "8u"),
    "rtrim": 200000.0,
    "ctrim": ("25u", "25u"),
    "cma": ("10u", "0.5u", 1),
    "cml": ("5u", "0.5u", 1),
    # second stage and feedback
    "m4": ("60u", "0.5u", 20),
    "m5": ("60u", "0.5u", 12),
    "rf": 2750.0,
    "rf_w": 1e-6,
    "cf": ("9u", "9u"),
    "cl": ("11u", "11u"),
    "clamp_f": ("120u", "0.25u", 24),
    "clamp_l": ("25u", "0.25u", 5),
    # class AB transconductor
    "m6": ("6u", "0.5u", 2),
    "m7": ("20u", "0.5u", 4),
    "m9": ("140u", "0.5u", 28),
    # estimated wire loads
    "c_in": "30f",
    "c_x": "20f",
    "c_out": "30f",
    # common-mode feedback amplifier
    "f_rsense": 20000.0,
    "f_cbypass": ("4u", "4u"),
    "f_pair": ("20u", "0.5u", 2),
    "f_tail_units": 2,
    "f_load": ("10u", "0.5u", 2),
    "f_cc": ("100u", "100u"),
}
for arg in sys.argv[1:]:
    key, value = arg.split("=", 1)
    if key == "file":
        exec(open(value).read(), {"P": P})
    else:
        P[key] = eval(value)


# =============================================================================
# Sheet writer
# =============================================================================
def rppd_length(ohms, width):
    # inverse of the rppd value formula in the kit's symbol (b = 0)
    return (ohms - 70e-6 / width) * (width + 6e-9) / 260.0


def fmt_um(value):
    return f"{value * 1e6:.3g}u"


def res_params(ohms, width):
    return (fmt_um(width), fmt_um(rppd_length(ohms, width)))


def tail(units):
    return (f"{10 * units}u", "0.5u", units)


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net, flip):
        self.label_count += 1
        rotation = "0 1" if flip else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l{self.label_count} lab={net}}}")

    def text(self, x, y, text, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def device(self, kind, name, x, y, params, pins, note):
        if kind in ("nmos", "pmos"):
            w, l, ng = params
            props = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X"
        elif kind == "res":
            w, l = params
            props = f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            w, l = params
            props = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        else:
            props = f"name={name} model=cparasitic C={params} spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{props}}}")
        for pin, net in pins.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            self.label(x + dx, y + dy, net, flip=dx >= 0 and pin != "G")
        if note:
            self.text(x + 60, y + 45, note, 0.15)

    def ports(self, ports, x, y):
        for index, (name, kind) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    def write(self, path, banner):
        header = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        top = f"T {{{RULE}\n{banner}\n{RULE}}} -700 -260 0 0 0.35 0.35 {{}}"
        with open(path, "w") as handle:
            handle.write(header + top + "\n" + "\n".join(self.lines) + "\n")


def place(sheet, rows):
    for row_index, (title, devices) in enumerate(rows):
        y = 200 + row_index * ROW
        sheet.text(-240, y - 130, f"---- {title} " + "-" * max(4, 40 - len(title)), 0.3)
        for column, (kind, name, params, pins, note) in enumerate(devices):
            sheet.device(kind, name, column * COLUMN, y, params, pins, note)


# =============================================================================
# ltia_core
# =============================================================================
def core_rows():
    rf = res_params(P["rf"], P["rf_w"])
    rs = res_params(P["rs"], 2e-6)
    rsense = res_params(P["rsense"], 0.5e-6)
    rtrim = res_params(P["rtrim"], 0.5e-6)
    rows = []

    pair = []
    for side in "pn":
        pair += [
            ("nmos", f"M1{side}", P["m1"], {"D": f"x{side}", "G": f"in{side}", "S": f"s{side}", "B": "vss"},
             "gm/Id near 17, 0.19 V left on M3"),
            ("nmos", f"M3{side}", tail(P["tail_units"]), {"D": f"s{side}", "G": "vbn", "S": "vss", "B": "vss"},
             f"{P['tail_units']} tail units, 0.57 mA"),
        ]
    pair.append(("res", "Rs", rs, {"P": "sp", "M": "sn"}, "degeneration, T 8.4 to 11.4"))
    rows.append(("Input pair", pair))

    loads = []
    for side in "pn":
        loads.append(("pmos", f"M2{side}", P["m2"], {"S": "vdd", "G": "vb2", "D": f"x{side}", "B": "vdd"},
                      "4 x Mla, follows the replica"))
    loads += [
        ("res", "Rip", rsense, {"P": "inp", "M": "icm"}, "input common-mode sense"),
        ("res", "Rin", rsense, {"P": "inn", "M": "icm"}, "as Rip"),
        ("cmim", "Cip", P["cbyp"], {"P": "inp", "M": "icm"}, "bypass, replica stays fast"),
        ("cmim", "Cin", P["cbyp"], {"P": "inn", "M": "icm"}, "as Cip"),
        ("nmos", "Mr1", P["mr1"], {"D": "vb2", "G": "icm", "S": "sr", "B": "vss"}, "M1 density, Mrt at tail V_DS"),
        ("nmos", "Mrt", tail(P["rep_units"]), {"D": "sr", "G": "vbn", "S": "vss", "B": "vss"},
         f"{P['rep_units']} tail units, replica"),
        ("pmos", "Mla", P["mla"], {"S": "vdd", "G": "vb2", "D": "vb2", "B": "vdd"}, "diode, 4 M2 fingers"),
    ]
    rows.append(("Stage-1 loads and replica", loads))

    trim = [
        ("res", "Rop", rtrim, {"P": "outp", "M": "ocm"}, "output common-mode sense"),
        ("res", "Ron", rtrim, {"P": "outn", "M": "ocm"}, "as Rop"),
        ("res", "Rxp", rtrim, {"P": "xp", "M": "xcm"}, "x common-mode sense"),
        ("res", "Rxn", rtrim, {"P": "xn", "M": "xcm"}, "as Rxp"),
        ("cmim", "Cto", P["ctrim"], {"P": "ocm", "M": "vss"}, "trim loop below 5 MHz"),
        ("cmim", "Ctx", P["ctrim"], {"P": "xcm", "M": "vss"}, "matches Cto"),
        ("nmos", "Ma", P["cma"], {"D": "vb2", "G": "ocm", "S": "sa", "B": "vss"}, "into Mla"),
        ("nmos", "Mb", P["cma"], {"D": "db", "G": "xcm", "S": "sa", "B": "vss"}, "as Ma"),
        ("nmos", "Mat", tail(1), {"D": "sa", "G": "vbn", "S": "vss", "B": "vss"}, "one tail unit"),
        ("pmos", "Mlb", P["cml"], {"S": "vdd", "G": "db", "D": "db", "B": "vdd"}, "copies the Ma drain voltage"),
        ("pmos", "Mlc", P["cml"], {"S": "vdd", "G": "db", "D": "vb2", "B": "vdd"}, "takes the Mb current out of Mla"),
    ]
    rows.append(("Stage-1 common-mode trim", trim))

    second = []
    for side, other in (("p", "n"), ("n", "p")):
        second += [
            ("nmos", f"M4{side}", P["m4"], {"D": f"out{side}", "G": f"x{side}", "S": "vss", "B": "vss"},
             "20 x vcmref replica, 1.40 mA"),
            ("pmos", f"M5{side}", P["m5"], {"S": "vdd", "G": "vb5", "D": f"out{side}", "B": "vdd"},
             "6 x CMFB load, same density"),
            ("res", f"Rl{side}", rf, {"P": f"out{side}", "M": f"x{side}"}, "same unit as Rf"),
            ("res", f"Rf{side}", rf, {"P": f"out{side}", "M": f"fb{other}"}, "2 Rf T/(1+T) near 5 kOhm"),
            ("cmim", f"Cf{side}", P["cf"], {"P": f"out{side}", "M": f"fb{other}"}, "123 fF, loop zero near crossover"),
        ]
        if P["cl"]:
            second.append(("cmim", f"Cl{side}", P["cl"], {"P": f"out{side}", "M": f"x{side}"}, "183 fF, damps the recovery"))
    rows.append(("Second stage and feedback", second))

    clamps = []
    for side, other in (("p", "n"), ("n", "p")):
        clamps += [
            ("nmos", f"Mcf{side}1", P["clamp_f"], {"D": f"out{side}", "G": f"out{side}", "S": f"fb{other}", "B": "vss"},
             "short channel, little capacitance"),
            ("nmos", f"Mcf{side}2", P["clamp_f"], {"D": f"fb{other}", "G": f"fb{other}", "S": f"out{side}", "B": "vss"},
             "reverse clamp, same size"),
            ("nmos", f"Mcl{side}1", P["clamp_l"], {"D": f"out{side}", "G": f"out{side}", "S": f"x{side}", "B": "vss"},
             "weaker than the Rf clamps"),
            ("nmos", f"Mcl{side}2", P["clamp_l"], {"D": f"x{side}", "G": f"x{side}", "S": f"out{side}", "B": "vss"},
             "reverse clamp, same size"),
        ]
    rows.append(("Clamps", clamps))

    classab = []
    for side, other in (("p", "n"), ("n", "p")):
        classab += [
            ("nmos", f"M6{side}", P["m6"], {"D": f"g7{side}", "G": f"x{side}", "S": "vss", "B": "vss"},
             "2 of 20 M4 fingers, R = 1/10"),
            ("pmos", f"M7{side}", P["m7"], {"S": "vdd", "G": f"g7{side}", "D": f"g7{side}", "B": "vdd"},
             "drain near output CM at typ"),
            ("pmos", f"M9{side}", P["m9"], {"S": "vdd", "G": f"g7{side}", "D": f"out{other}", "B": "vdd"},
             "7 x M7, K = 7"),
        ]
    rows.append(("Class AB transconductor", classab))

    wires = []
    for net, value in (("inp", P["c_in"]), ("inn", P["c_in"]), ("xp", P["c_x"]), ("xn", P["c_x"]),
                       ("outp", P["c_out"]), ("outn", P["c_out"])):
        wires.append(("cpara", f"Cw{net}", value, {"P": net, "M": "vss"}, "wire estimate"))
    rows.append(("Estimated wire loads", wires))
    return rows


# =============================================================================
# ltia_cmfb
# =============================================================================
def cmfb_rows():
    rsense = res_params(P["f_rsense"], 0.5e-6)
    return [
        ("Sense", [
            ("res", "Rsp", rsense, {"P": "xp", "M": "xcm"}, "light load on x"),
            ("res", "Rsn", rsense, {"P": "xn", "M": "xcm"}, "as Rsp"),
            ("cmim", "Cbp", P["f_cbypass"], {"P": "xp", "M": "xcm"}, "bypass, cancels the sense pole"),
            ("cmim", "Cbn", P["f_cbypass"], {"P": "xn", "M": "xcm"}, "as Cbp"),
        ]),
        ("Error amplifier", [
            ("nmos", "Mc", P["f_pair"], {"D": "dc", "G": "xcm", "S": "tc", "B": "vss"}, "60 uA a side"),
            ("nmos", "Md", P["f_pair"], {"D": "vb5", "G": "vcmref", "S": "tc", "B": "vss"}, "as Mc"),
            ("nmos", "Mt", tail(P["f_tail_units"]), {"D": "tc", "G": "vbn", "S": "vss", "B": "vss"},
             f"{P['f_tail_units']} tail units"),
            ("pmos", "Me", P["f_load"], {"S": "vdd", "G": "dc", "D": "dc", "B": "vdd"}, "M5 density, no systematic offset"),
            ("pmos", "Mf", P["f_load"], {"S": "vdd", "G": "dc", "D": "vb5", "B": "vdd"}, "as Me"),
            ("cmim", "Cc", P["f_cc"], {"P": "vdd", "M": "vb5"}, "15 pF, crossover near 7 MHz"),
        ]),
    ]


# fbp and fbn are the input ends of Rf, Cf and the Rf clamps, joined to inp and
# inn at the top level and opened only by the loop bench
CORE_PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "iopin"), ("inn", "iopin"), ("outp", "opin"),
              ("outn", "opin"), ("xp", "opin"), ("xn", "opin"), ("vbn", "ipin"), ("vb5", "ipin"),
              ("fbp", "iopin"), ("fbn", "iopin")]
CMFB_PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("xp", "ipin"), ("xn", "ipin"), ("vcmref", "ipin"),
              ("vbn", "ipin"), ("vb5", "opin")]

if __name__ == "__main__":
    out = P.get("outdir", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    for cell, rows, ports, banner in (
            ("ltia_core", core_rows(), CORE_PORTS,
             "ltia_core.sch : Cherry-Hooper TIA, clamps and Class AB\n"
             "generated by xschem/generators/ltia_core.py"),
            ("ltia_cmfb", cmfb_rows(), CMFB_PORTS,
             "ltia_cmfb.sch : common-mode feedback of the M4 gates\n"
             "generated by xschem/generators/ltia_core.py")):
        sheet = Sheet()
        sheet.ports(ports, -700, 100)
        place(sheet, rows)
        sheet.write(f"{out}/{cell}.sch", banner)
