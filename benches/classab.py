#!/usr/bin/env python3
# =============================================================================
# classab.py : Class AB bench on the core's own device names
# =============================================================================
"""Runs classab.sp with every role filled from the core's netlist.

The extracted core has numbered devices and unnamed inner nets, so the
mirror devices are found by their model, gate and channel nets. The gate of
M7 and M9 is the gate of the PMOS devices from vdd to the opposite output
that vb5 does not drive. Each role must be filled, or the bench fails.
"""

import os
import re
import sys

from signoff_deck import ROOT, DeckError, environment, head, resolve, run

CORE = "xdut.xblocks.xcore"
TOKEN = re.compile(r"^\{(\w+):(\w+)\}$")

# role: model, gate, the two channel nets
ROLES = {
    "M4p": ("sg13_lv_nmos", "xp",  {"outp", "vss"}),
    "M4n": ("sg13_lv_nmos", "xn",  {"outn", "vss"}),
    "M6p": ("sg13_lv_nmos", "xp",  {"g7p", "vss"}),
    "M6n": ("sg13_lv_nmos", "xn",  {"g7n", "vss"}),
    "M7p": ("sg13_lv_pmos", "g7p", {"g7p", "vdd"}),
    "M7n": ("sg13_lv_pmos", "g7n", {"g7n", "vdd"}),
    "M9p": ("sg13_lv_pmos", "g7p", {"outn", "vdd"}),
    "M9n": ("sg13_lv_pmos", "g7n", {"outp", "vdd"}),
}


class BenchError(Exception):
    """The netlist cannot fill the roles."""


# -----------------------------------------------------------------------------
# Core devices
# -----------------------------------------------------------------------------

def core_devices(text, cell="ltia_core"):
    """(name, model, drain, gate, source) of every MOS in the cell."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside, found = [], False, False
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, found = True, True
            continue
        if fields[0] == ".ends" and inside:
            inside = False
            continue
        if not inside or not fields[0].startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) == 5 and positional[4].startswith("sg13_lv_"):
            drain, gate, source, _, model = positional
            devices.append((fields[0], model, drain, gate, source))
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return devices


def mirror_gates(devices):
    """Inner nets g7p and g7n under the names that the netlist gives them."""
    gates = {}
    for side, output in (("p", "outn"), ("n", "outp")):
        found = {gate for _, model, drain, gate, source in devices
                 if model == "sg13_lv_pmos" and {drain, source} == {output, "vdd"} and gate != "vb5"}
        if len(found) != 1:
            raise BenchError(f"M9{side}: expected one gate net among the PMOS from vdd to {output}, found {sorted(found)}")
        gates[f"g7{side}"] = found.pop()
    return gates


def fill_roles(devices, table=ROLES):
    """Devices of each role of the table, every role filled. A gate of None
    takes any gate net."""
    gates = mirror_gates(devices)
    roles = {}
    for role, (model, gate, channel) in table.items():
        gate = gates.get(gate, gate)
        channel = {gates.get(net, net) for net in channel}
        members = [name for name, kind, drain, net, source in devices
                   if kind == model and gate in (None, net) and {drain, source} == channel]
        if not members:
            raise BenchError(f"no device fills {role} ({model}, gate {gate}, channel {sorted(channel)})")
        roles[role] = members
    return roles


def role_lines(role, vector, roles, table=ROLES, core=CORE):
    """Control lines that sum the drain currents of a role into a vector."""
    model = table[role][0]
    lines = [f"let {vector} = 0"]
    for name in roles[role]:
        lines.append(f"let {vector} = {vector} + abs(@n.{core}.{name}.n{model}[ids])")
    return lines


# -----------------------------------------------------------------------------
# Deck and run
# -----------------------------------------------------------------------------

def compose(roles, deck="classab.sp", table=ROLES, core=CORE):
    """The deck under benches/ with each {ROLE:vector} expanded."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    text = head(lines[0])
    for line in resolve(lines[1:]):
        match = TOKEN.match(line.strip())
        if match:
            text += role_lines(match.group(1), match.group(2), roles, table, core)
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def main():
    try:
        netlist = open(environment("SIGNOFF_NETLIST")).read()
        roles = fill_roles(core_devices(netlist))
        figures = run("classab", compose(roles))
        for name in ("rk_0", "rk_500u"):
            if name not in figures:
                raise BenchError(f"classab.sp printed no {name}")
    except (BenchError, DeckError, OSError) as error:
        print(f"classab: {error}", file=sys.stderr)
        return 1
    for role, members in roles.items():
        print(f"{role.lower()}_devices = {len(members)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
