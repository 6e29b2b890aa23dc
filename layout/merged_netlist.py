"""Write a simulation netlist from Magic's merged extraction, in the schematic's port order.

Magic writes a merged device as one finger with M=k. It is written here as the schematic
does, w over all fingers and ng=k, with the junction areas of all k fingers, because the
kit's model takes given areas as they are.
"""
import re
import sys

SCALED = ("w", "as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

cell, magic_path, schematic_path, out_path = sys.argv[1:5]


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * UNITS[match.group(2)]


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# Take the ports from the schematic
ports = None
for line in open(schematic_path):
    if line.lower().startswith(".subckt"):
        ports = line.split()[2:]
        break
if not ports:
    sys.exit(f"{schematic_path}: no .subckt line")

# Rewrite devices and capacitors
devices = []
capacitors = []
total_f = 0.0
for line in open(magic_path):
    line = line.split("$")[0].strip()
    if not line or line.startswith("*") or line.startswith("."):
        continue
    fields = line.split()
    if fields[0][0] in "Cc":
        farad = value(fields[3])
        total_f += farad
        capacitors.append(f"C{len(capacitors)} {node(fields[1])} {node(fields[2])} {farad:.6g}")
        continue
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    terminals = [node(field) for field in fields[1:] if "=" not in field]
    model = terminals.pop()
    # Drop the dummies, whose terminals are all one net
    if model.startswith("sg13_") and len(set(terminals)) == 1:
        continue
    params = {key.lower(): text for key, text in params.items()}
    fingers = int(params.pop("m", "1"))
    if model.startswith("sg13_"):
        for key in SCALED:
            if key in params:
                params[key] = f"{value(params[key]) * fingers:.6g}"
        params["ng"] = str(fingers)
        params["pre_layout"] = "0"
    elif fingers != 1:
        sys.exit(f"{magic_path}: {model} merged {fingers} times, which this writer does not expect")
    text = " ".join(f"{key}={text}" for key, text in params.items())
    devices.append(f"X{len(devices)} {' '.join(terminals)} {model} {text}")

# Drop capacitors on nets that reach no device, such as a resistor's body, which leave a node
# with no path at DC
wired = {name for line in devices for name in line.split()[1:] if "=" not in name} | set(ports)
kept = []
dropped_f = 0.0
for line in capacitors:
    _, a, b, farad = line.split()
    if a in wired and b in wired:
        kept.append(line)
    else:
        dropped_f += float(farad)
capacitors = kept

# Check the ports
nets = {name for line in devices + capacitors for name in line.split()[1:]}
missing = [port for port in ports if port not in nets]
with open(out_path, "w") as out:
    out.write(f"* {cell}, extracted by Magic with parallel fingers merged, capacitance only\n")
    out.write(f".subckt {cell} {' '.join(ports)}\n")
    out.write("\n".join(devices + capacitors) + "\n")
    out.write(f".ends {cell}\n")
print(f"{out_path}: {len(devices)} devices, {len(capacitors)} capacitors, "
      f"{(total_f - dropped_f) * 1e15:.1f} fF kept, {dropped_f * 1e15:.2f} fF on unwired nets dropped"
      + (f"; ports without a net: {' '.join(missing)}" if missing else ""))
