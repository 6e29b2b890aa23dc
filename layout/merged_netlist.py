"""Merged netlist from Magic's extraction of every finger"""
import re
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_ports(schematic_path, cell):
    for line in open(schematic_path):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    sys.exit(f"{schematic_path}: no .subckt {cell} line")


def read_fingers(magic_path):
    """Devices and capacitors of Magic's netlist, one device per finger."""
    devices = []
    capacitors = []
    for number, line in enumerate(open(magic_path), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        try:
            if fields[0][0] in "Cc":
                capacitors.append((node(fields[1]), node(fields[2]), value(fields[3])))
                continue
            if fields[0][0] not in "Xx":
                raise ValueError(f"unexpected element {fields[0]}")
            params = {key.lower(): text for key, text in
                      (field.split("=", 1) for field in fields if "=" in field)}
            terminals = [node(field) for field in fields[1:] if "=" not in field]
            model = terminals.pop()
            if int(params.pop("m", "1")) != 1:
                raise ValueError("a device with m, which an extraction of every finger does not write")
        except (ValueError, IndexError) as error:
            sys.exit(f"{magic_path}:{number}: {error}: {line}")
        devices.append((model, terminals, params))
    return devices, capacitors


def read_bodies(ext_path):
    """Body node and end nodes of each resistor in Magic's .ext file."""
    bodies = {}
    for line in open(ext_path):
        if line.startswith("device rsubckt"):
            names = [node(name) for name in re.findall(r'"([^"]*)"', line)]
            if len(names) != 4:
                sys.exit(f"{ext_path}: a resistor without substrate, body and two ends: {line.strip()}")
            bodies[names[1]] = (names[2], names[3])
    return bodies


def merge_fingers(devices):
    """Join the fingers of a MOS device with the same gate, bulk, size and drain and source pair.

    Each finger keeps its own junction areas and perimeters: an end finger's outer strip is
    larger than an inner finger's half strip, so they are summed per net, never scaled.
    """
    merged = {}
    order = []
    for model, terminals, params in devices:
        if not model.startswith("sg13_"):
            order.append((model, terminals, dict(params)))
            continue
        drain, gate, source, bulk = terminals
        # Drop the dummies, whose terminals are all one net
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in merged:
            merged[key] = {"model": model, "terminals": [drain, gate, source, bulk], "w": params["w"],
                           "l": params["l"], "fingers": 0, "area": defaultdict(float),
                           "perimeter": defaultdict(float)}
            order.append(merged[key])
        device = merged[key]
        device["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device["area"][net] += value(params.get(area, "0"))
            device["perimeter"][net] += value(params.get(perimeter, "0"))

    lines = []
    for entry in order:
        if isinstance(entry, tuple):
            model, terminals, params = entry
            text = " ".join(f"{key}={text}" for key, text in params.items())
            lines.append(f"X{len(lines)} {' '.join(terminals)} {model} {text}")
            continue
        drain, gate, source, bulk = entry["terminals"]
        fingers = entry["fingers"]
        # A shorted drain and source carries both strips on one net, shared out evenly
        share = 0.5 if drain == source else 1.0
        width = value(entry["w"]) * fingers
        lines.append(
            f"X{len(lines)} {drain} {gate} {source} {bulk} {entry['model']} "
            f"ad={entry['area'][drain] * share:.6g} pd={entry['perimeter'][drain] * share:.6g} "
            f"as={entry['area'][source] * share:.6g} ps={entry['perimeter'][source] * share:.6g} "
            f"w={width:.6g} l={entry['l']} ng={fingers} pre_layout=0")
    return lines


def fold_bodies(capacitors, bodies):
    """Move each resistor body's capacitance half to each end, since the body has no DC path."""
    folded = defaultdict(float)
    for a, b, farad in capacitors:
        ends_a = bodies.get(a, (a,))
        ends_b = bodies.get(b, (b,))
        share = farad / (len(ends_a) * len(ends_b))
        for end_a in ends_a:
            for end_b in ends_b:
                if end_a != end_b:
                    folded[tuple(sorted((end_a, end_b)))] += share
    return folded


def main():
    cell, magic_path, ext_path, schematic_path, out_path = sys.argv[1:6]
    ports = read_ports(schematic_path, cell)
    devices, capacitors = read_fingers(magic_path)
    bodies = read_bodies(ext_path)
    lines = merge_fingers(devices)
    folded = fold_bodies(capacitors, bodies)

    # Check that no capacitor is left on a net that reaches no device or port
    wired = {name for line in lines for name in line.split()[1:] if "=" not in name} | set(ports)
    loose = sorted({name for pair in folded for name in pair} - wired)
    if loose:
        sys.exit(f"{magic_path}: capacitance on nets that reach no device: {' '.join(loose)}")
    missing = [port for port in ports if port not in wired]
    if missing:
        sys.exit(f"{magic_path}: ports without a net: {' '.join(missing)}")

    # Write the subcircuit
    capacitor_lines = [f"C{number} {a} {b} {farad:.6g}" for number, ((a, b), farad) in enumerate(folded.items())]
    total = sum(farad for _, _, farad in capacitors)
    kept = sum(folded.values())
    with open(out_path, "w") as out:
        out.write(f"* {cell}, extracted by Magic, parallel fingers merged by layout/merged_netlist.py, "
                  "capacitance only\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        out.write("\n".join(lines + capacitor_lines) + "\n")
        out.write(f".ends {cell}\n")
    print(f"{out_path}: {len(devices)} extracted devices merged into {len(lines)}, "
          f"{len(capacitor_lines)} capacitors, {kept * 1e15:.2f} of {total * 1e15:.2f} fF between "
          f"distinct nets, resistor bodies folded onto their ends: {len(bodies)}")


if __name__ == "__main__":
    main()
