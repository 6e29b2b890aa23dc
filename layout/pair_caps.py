"""Paired coupling capacitances of the extracted mixer"""
import re
import sys
from collections import defaultdict

PAIRS = [
    ("lo", "rf"), ("lo", "lf"), ("lo", "tail"), ("x", "rf"), ("ntail", "tail"), ("lf", "ntail"),
]
SIDES = {"lo": ["lo_p", "lo_n"], "rf": ["rf_p", "rf_n"], "lf": ["lf_p", "lf_n"], "x": ["x_p", "x_n"],
         "tail": ["tail_a", "tail_b"], "ntail": ["ntail"]}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}

path = sys.argv[1]
coupling = defaultdict(float)
for line in open(path):
    fields = line.split()
    if not fields or fields[0][0] not in "Cc":
        continue
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", fields[3])
    if not match:
        sys.exit(f"{path}: unparsed capacitor: {line.strip()}")
    coupling[frozenset(fields[1:3])] += float(match.group(1)) * UNITS[match.group(2)]
if not coupling:
    sys.exit(f"{path}: no capacitors")

# Print each group's terms in fF
for first, second in PAIRS:
    terms = [f"{a}-{b} {coupling[frozenset((a, b))] * 1e15:.3f}" for a in SIDES[first] for b in SIDES[second]]
    print(f"{first} to {second}: " + ", ".join(terms))
