# Transmitter symbol against its netlist
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {name} in {path}"
    return match.group(1).split()


def test_symbol_pins_match_subckt(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"

    # Netlist a placement whose labels carry the pins' own names
    print("netlisting tests/cases/anp_tx_place.sch")
    tcl = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT}/xschem"
    (tmp_path / ".xschem").mkdir()
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
                    "-o", str(tmp_path), "-N", "place.spice",
                    str(ROOT / "tests/cases/anp_tx_place.sch")],
                   capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = (tmp_path / "place.spice").read_text()

    # Compare the instance's nodes with the subcircuit's ports, in order
    instance = re.search(r"^xtx\s+(.*)\s+anp_tx\s*$", netlist, re.MULTILINE)
    assert instance, "no anp_tx instance in the netlist"
    assert instance.group(1).split() == subckt_ports(ROOT / "spice/anp_tx.spice", "anp_tx")
    assert f".include {ROOT}/spice/anp_tx.spice" in netlist


def test_subckt_ports_missing(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    try:
        subckt_ports(empty, "anp_tx")
    except AssertionError:
        return
    raise AssertionError("a netlist without the subcircuit was accepted")
