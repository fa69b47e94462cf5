# =============================================================================
# signoff_deck.py : decks run by the command benches
# =============================================================================
"""Writes a deck into the run folder, runs ngspice on it and reads its figures.

The corner, seed and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
and the run folder is $SIGNOFF_DIR, as signoff sets them for a command bench.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
COSIM = re.compile(r'sim_args=\["([^"]+)"\]')


class DeckError(Exception):
    """A deck could not be written, run or read."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def link_cosim(line):
    """A d_cosim module path replaced by a lower-case link in the run folder.

    ngspice lowers the case of a .model line, quoted strings included, so a
    project path with capitals would name a file that does not exist.
    """
    match = COSIM.search(line)
    if not match:
        return line
    target = match.group(1)
    name = "cosim_" + os.path.basename(target).lower()
    link = os.path.join(environment("SIGNOFF_DIR"), name)
    if not os.path.lexists(link):
        os.symlink(target, link)
    return line.replace(target, name)


def resolve(lines):
    """Paths made absolute, the project's own parts inlined, d_cosim linked."""
    pdk_root = environment("PDK_ROOT")
    resolved = []
    for line in lines:
        line = link_cosim(line.replace("$ROOT", ROOT).replace("$PDK_ROOT", pdk_root))
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(ROOT):
            with open(fields[1]) as handle:
                resolved += resolve(handle.read().splitlines())
        else:
            resolved.append(line)
    return resolved


def head(title):
    """Title line, the corner header and the cells."""
    return [title,
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]


def run(stem, text):
    """Figures printed as 'name = value' by the deck, after a clean run."""
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{stem}.run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{stem}.run.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise DeckError(f"{stem} failed: {errors[:3] or result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures
