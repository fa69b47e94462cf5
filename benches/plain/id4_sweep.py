#!/usr/bin/env python3
# =============================================================================
# id4_sweep.py : M4 currents of the product or the plain variant
# =============================================================================
"""Runs id4_sweep.sp with the mirror roles filled from the core's schematic.

The product has all six transconductor devices and the plain variant none of
them, so a core with only some of them fails. The deck writes the M4 currents
of the sweep to id4_sweep.txt in the run folder.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

import classab
from classab import BenchError, core_devices
from signoff_deck import DeckError, environment, run

MODELS = {
    "M2p": "sg13_lv_pmos", "M2n": "sg13_lv_pmos",
    "M4p": "sg13_lv_nmos", "M4n": "sg13_lv_nmos",
    "M5p": "sg13_lv_pmos", "M5n": "sg13_lv_pmos",
}
TRANSCONDUCTOR = {
    "M6p": "sg13_lv_nmos", "M6n": "sg13_lv_nmos",
    "M7p": "sg13_lv_pmos", "M7n": "sg13_lv_pmos",
    "M9p": "sg13_lv_pmos", "M9n": "sg13_lv_pmos",
}
FIGURES = ["id2_ua", "id4_ua", "id5_ua", "id6_ua", "id7_ua", "id9_ua",
           "vb5_v", "x_cm_error_mv", "m5_margin_mv", "vb5_margin_mv"]


def fill_roles(devices):
    """Schematic device of each role, and an empty role for each missing
    transconductor device when all six are missing."""
    models = {name: model for name, model, _, _, _ in devices}

    def present(role, model):
        name = "x" + role.lower()
        if name in models and models[name] != model:
            raise BenchError(f"{role} is a {models[name]}, expected {model}")
        return name in models

    roles = {}
    for role, model in MODELS.items():
        if not present(role, model):
            raise BenchError(f"the core has no {role}")
        roles[role] = ["x" + role.lower()]
    found = [role for role, model in TRANSCONDUCTOR.items() if present(role, model)]
    if found and len(found) != len(TRANSCONDUCTOR):
        raise BenchError(f"the core holds only part of the transconductor: {', '.join(found)}")
    for role in TRANSCONDUCTOR:
        roles[role] = ["x" + role.lower()] if found else []
    return roles


def main():
    table = {role: (model, None, None) for role, model in {**MODELS, **TRANSCONDUCTOR}.items()}
    try:
        roles = fill_roles(core_devices(open(environment("SIGNOFF_NETLIST")).read()))
        figures = run("id4_sweep", classab.compose(roles, "plain/id4_sweep.sp", table))
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise BenchError(f"id4_sweep.sp printed no {', '.join(missing)}")
        sweep = os.path.join(environment("SIGNOFF_DIR"), "id4_sweep.txt")
        if not os.path.isfile(sweep):
            raise BenchError(f"id4_sweep.sp wrote no {sweep}")
    except (BenchError, DeckError, OSError) as error:
        print(f"id4_sweep: {error}", file=sys.stderr)
        return 1
    print(f"transconductor_devices = {sum(len(roles[role]) for role in TRANSCONDUCTOR)}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
