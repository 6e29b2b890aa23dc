"""Merged extraction against Magic's extraction of every finger"""

import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
CASES = os.path.join(HERE, "cases", "merge")
MERGE = os.path.join(ROOT, "layout", "merged_netlist.py")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TOLERANCE = 0.01

# Extract every finger with the test's own commands, apart from the build's script
EXTRACT_FINGERS = """
drc off
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
cd {out}
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o {cell}.magic.spice
quit -noprompt
"""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    assert match, f"not a number: {text}"
    return float(match.group(1)) * UNITS[match.group(2)]


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_totals(spice_path, ext_path=None):
    """Drain and source area and perimeter and capacitance summed on each net.

    A resistor body named in the .ext file has its capacitance moved half to each end, and
    the half that closes on the end itself is left out. Dummies, all on one net, are left out.
    """
    bodies = {}
    if ext_path:
        for line in open(ext_path):
            if line.startswith("device rsubckt"):
                names = [clean(name) for name in re.findall(r'"([^"]*)"', line)]
                bodies[names[1]] = names[2:4]
    totals = defaultdict(lambda: defaultdict(float))
    for line in open(spice_path):
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.":
            continue
        if fields[0][0] in "Cc":
            farad = number(fields[3])
            ends_a = bodies.get(clean(fields[1]), [clean(fields[1])])
            ends_b = bodies.get(clean(fields[2]), [clean(fields[2])])
            share = farad / (len(ends_a) * len(ends_b))
            for a in ends_a:
                for b in ends_b:
                    if a != b:
                        totals[a]["cap"] += share
                        totals[b]["cap"] += share
            continue
        params = {key.lower(): text for key, text in (field.split("=", 1) for field in fields if "=" in field)}
        terminals = [clean(field) for field in fields[1:] if "=" not in field]
        model = terminals.pop()
        if not model.startswith("sg13_") or len(set(terminals)) == 1:
            continue
        copies = int(params.get("m", "1"))
        drain, _, source, _ = terminals
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[net]["area"] += number(params[area]) * copies
            totals[net]["perimeter"] += number(params[perimeter]) * copies
    return totals


def differences(reference, merged):
    misses = []
    for net in sorted(set(reference) | set(merged)):
        for quantity in ("area", "perimeter", "cap"):
            want = reference[net][quantity] if net in reference else 0.0
            got = merged[net][quantity] if net in merged else 0.0
            if abs(got - want) > TOLERANCE * max(abs(want), abs(got)) + 1e-24:
                misses.append(f"{net} {quantity}: merged {got:.4g}, every finger {want:.4g}")
    return misses


def merge(tmp_path, fingers, ext="fingers.ext", cell="pair"):
    out = tmp_path / f"{cell}.spice"
    result = subprocess.run([sys.executable, MERGE, cell, os.path.join(CASES, fingers), os.path.join(CASES, ext),
                             os.path.join(CASES, "schematic.spice"), str(out)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, out


# Known case
def test_fingers_keep_their_own_areas(tmp_path):
    result, out = merge(tmp_path, "fingers.spice")
    assert result.returncode == 0
    devices = [line.split() for line in open(out) if line.startswith("X")]
    assert len(devices) == 2
    params = dict(field.split("=") for field in devices[0] if "=" in field)
    assert devices[0][1:4] == ["out", "in", "mid"]
    assert number(params["ad"]) == pytest.approx(3.6e-12)
    assert number(params["as"]) == pytest.approx(3.1e-12)
    assert number(params["pd"]) == pytest.approx(21.44e-6)
    assert number(params["ps"]) == pytest.approx(16.76e-6)
    assert number(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"


def test_resistor_body_goes_to_its_ends(tmp_path):
    result, out = merge(tmp_path, "fingers.spice")
    assert result.returncode == 0
    totals = net_totals(out)
    expected = {"out": 2.9e-15, "mid": 0.9e-15, "top": 0.9e-15, "vss": 3.2e-15, "in": 0.5e-15}
    for net, farad in expected.items():
        assert totals[net]["cap"] == pytest.approx(farad, rel=1e-6), net
    assert "a_n400_n1580_" not in totals


def test_comparison_passes_merge(tmp_path):
    result, out = merge(tmp_path, "fingers.spice")
    assert result.returncode == 0
    reference = net_totals(os.path.join(CASES, "fingers.spice"), os.path.join(CASES, "fingers.ext"))
    assert differences(reference, net_totals(out)) == []


def test_comparison_catches_scaled_first_finger():
    reference = net_totals(os.path.join(CASES, "fingers.spice"), os.path.join(CASES, "fingers.ext"))
    misses = differences(reference, net_totals(os.path.join(CASES, "scaled.spice")))
    print("\n".join(misses))
    assert any(miss.startswith("out area") for miss in misses)
    assert any(miss.startswith("mid area") for miss in misses)
    assert any(miss.startswith("top cap") for miss in misses)


# Broken inputs
def test_garbled_number_fails(tmp_path):
    result, _ = merge(tmp_path, "garbled.spice")
    assert result.returncode != 0
    assert "0.9Sp" in result.stderr


def test_missing_ext_fails(tmp_path):
    result, _ = merge(tmp_path, "fingers.spice", ext="absent.ext")
    assert result.returncode != 0


# Drawn cells
@pytest.mark.parametrize("cell", ["anp_mixer", "anp_trimdac"])
def test_drawn_cell(cell, tmp_path):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    merged = os.path.join(ROOT, "build", "extracted_merged", f"{cell}.spice")
    assert os.path.isfile(gds), f"{gds} missing, run make layout"
    assert os.path.isfile(merged), f"{merged} missing, run make extracted"
    assert shutil.which("magic"), "magic not found"

    print(f"extracting every finger of {cell}")
    script = tmp_path / "fingers.tcl"
    script.write_text(EXTRACT_FINGERS.format(gds=gds, cell=cell, out=tmp_path))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)], cwd=tmp_path,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    fingers = tmp_path / f"{cell}.magic.spice"
    assert result.returncode == 0 and fingers.is_file(), result.stdout[-2000:] + result.stderr[-2000:]

    reference = net_totals(fingers, tmp_path / f"{cell}_flat.ext")
    misses = differences(reference, net_totals(merged))
    print(f"{cell}: {len(reference)} nets compared, {len(misses)} past {TOLERANCE:.0%}")
    assert misses == [], "\n".join(misses)
