# =============================================================================
# pex_finish.py : ports, merged fingers and body nodes of the extraction
# =============================================================================

# Parallel MOS fingers with equal width, length and nets are merged into one
# instance with m, and each junction area and perimeter is the mean over the
# fingers, so the totals stay as drawn. The macro's channel runs several times
# faster on the merged netlist. pre_layout=0 takes out the kit's allowance for
# gate-edge wiring, which the extraction holds itself.

# Magic leaves a cell read from GDS without ports, so they are written in the
# schematic's order, each checked to be a net. It also gives every rppd and
# rhigh body a node of its own that only capacitors reach. The kit's resistor
# models carry their body capacitance to the substrate terminal already, and
# these nodes make the operating point singular, so their capacitors are
# dropped and counted.

import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge_fingers(lines):
    """MOS lines merged by model, nets, width and length; other lines kept."""
    kept, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].startswith("sg13_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.lower().split("=", 1) for field in fields[6:])
        if "m" in values:
            raise SystemExit(f"pex_finish: {fields[0]} is already multiplied")
        area = {key: number(values.get(key, "0")) for key in JUNCTION}
        if drain > source:
            drain, source = source, drain
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        key = (model, drain, gate, source, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = {name: 0.0 for name in JUNCTION}
            groups[key]["count"] = 0
            groups[key]["name"] = fields[0]
            order.append(key)
        for name in JUNCTION:
            groups[key][name] += area[name]
        groups[key]["count"] += 1

    merged = []
    for key in order:
        model, drain, gate, source, bulk, width, length = key
        group = groups[key]
        count = group["count"]
        sizes = " ".join(f"{name}={group[name] / count:.6g}" for name in JUNCTION)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"{sizes} w={width} l={length} m={count} pre_layout=0\n")
    return kept, merged, sum(groups[key]["count"] for key in order)


def finish(lines, cell, ports):
    nets_of_devices, nets_of_capacitors = set(), set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        if fields[0][0] in "Cc":
            nets_of_capacitors.update(fields[1:3])
        elif fields[0][0] in "XxRrMm":
            nets_of_devices.update(field for field in fields[1:] if "=" not in field)
    floating = nets_of_capacitors - nets_of_devices - {"0", "vss"}

    missing = [port for port in ports if port not in nets_of_devices]
    if missing:
        raise SystemExit(f"pex_finish: no device reaches the ports {' '.join(missing)}")

    finished, dropped, header = [], 0.0, False
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", cell] and len(fields) == 2:
            finished.append(f".subckt {cell} {' '.join(ports)}\n")
            header = True
            continue
        if fields and fields[0][0] in "Cc" and set(fields[1:3]) & floating:
            dropped += number(fields[3])
            continue
        finished.append(line)
    if not header:
        raise SystemExit(f"pex_finish: no port-less .subckt {cell} line")

    kept, merged, fingers = merge_fingers(finished)
    ends = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:ends] + merged + kept[ends:], len(floating), dropped, fingers, len(merged)


def main(source, target, cell, *ports):
    with open(source) as handle:
        lines = handle.readlines()
    finished, nodes, dropped, fingers, devices = finish(lines, cell, list(ports))
    with open(target, "w") as handle:
        handle.writelines(finished)
    print(f"pex_finish: {fingers} fingers merged into {devices} devices, "
          f"{nodes} resistor-body nodes, {dropped * 1e15:.1f} fF dropped")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: pex_finish.py SOURCE TARGET CELL PORT...")
    sys.exit(main(*sys.argv[1:]))
