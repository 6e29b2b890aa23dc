#!/usr/bin/env python3
"""Results tables of the README and the datasheet from a signoff run"""

import argparse
import csv
import glob
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")
README_MARKERS = ("<!-- results begin: written by doc/write_results.py -->", "<!-- results end -->")
DATASHEET_MARKERS = (".. results begin: written by doc/write_results.py", ".. results end")

# Benches with no transistor netlist of their own
OWN_KINDS = {
    "logic_bench": "RTL of anp_cal with the detector model",
    "logic_flow": "routed netlist of anp_cal",
}

# Benches whose figures come from the real-number model
MODEL_BENCHES = ("model",)

# Figures printed in the command logs that have no row of their own
EXTRA_FIGURES = (
    ("model", "lo_line_idle_db", "Model: tone at f_LO with the generator idle, over the pulse peak", "dB"),
    ("model", "lo_line_common_db", "Model: bit-independent part of the tone at f_LO, over the pulse peak", "dB"),
    ("model", "record_pass_pct", "Model: calibrations within -30 dB, 1000 draws of this corner's spreads", "%"),
    ("model", "record_worst_db", "Model: worst residual of the 1000 draws", "dB"),
    ("model", "logic_misses", "Logic cases off the nearest code with this corner's measured detector", "cases"),
    ("logic_bench", "misses", "Logic cases off the nearest code, detector within the design's range", "cases"),
)


class ResultsError(Exception):
    pass


# Reading the run

def read_report(run):
    import json
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise ResultsError(f"no report at {path}") from None
    except ValueError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise ResultsError(f"{path} has no {key}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise ResultsError(f"{path} has no spec check")
    return report


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise ResultsError(f"no values at {path}") from None
    values = {}
    for line, row in enumerate(rows, start=2):
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise ResultsError(f"{path}:{line} is not row,where,value,unit,netlist")
        try:
            number = float(row["value"])
        except ValueError:
            raise ResultsError(f"{path}:{line}: '{row['value']}' is not a number") from None
        if not math.isfinite(number):
            raise ResultsError(f"{path}:{line}: {row['value']}")
        values.setdefault(row["row"], []).append((row["where"], number))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def read_config(path):
    """Rows and benches of a configuration and the files it includes."""
    rows, benches = {}, {}
    pending = [path]
    while pending:
        name = pending.pop()
        try:
            with open(name, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"configuration {name}: {error}") from None
        if "include" in config:
            pending.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))),
                                        config["include"]))
        for row in config.get("spec", []):
            rows[row["name"]] = row
        for bench in config.get("bench", []):
            benches[bench["name"]] = bench
    return rows, benches


def figures_of_log(path):
    with open(path, errors="replace") as handle:
        text = handle.read()
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, flags=re.MULTILINE)}


def bench_logs(run, bench):
    """Command or deck log of each place a bench ran."""
    logs = {}
    for folder in sorted(glob.glob(os.path.join(run, "spec", bench, "*"))):
        for name in ("command.log", "run.log"):
            path = os.path.join(folder, name)
            if os.path.isfile(path):
                logs[os.path.basename(folder)] = path
                break
    return logs


def netlist_kind(run, bench):
    """Model, RTL, schematic or which cells are extracted, from the netlists the run simulated."""
    if bench in OWN_KINDS:
        return OWN_KINDS[bench]
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, "*")))
    cells_path = next((os.path.join(folder, "cells.spice") for folder in folders
                       if os.path.isfile(os.path.join(folder, "cells.spice"))), None)
    if cells_path is None:
        raise ResultsError(f"bench {bench}: no cells.spice in {os.path.join(run, 'spec', bench)}")
    with open(cells_path) as handle:
        cells = re.findall(r"^\.subckt\s+(\S+)", handle.read(), flags=re.MULTILINE | re.IGNORECASE)
    netlists = os.path.join(run, "netlists")
    extracted = sorted(cell for cell in cells if os.path.isfile(os.path.join(netlists, f"{cell}.spice")))
    schematic = [cell for cell in cells if os.path.isfile(os.path.join(netlists, f"{cell}.schematic.spice"))]
    unknown = set(cells) - set(extracted) - set(schematic)
    if unknown:
        raise ResultsError(f"bench {bench}: no netlist of {', '.join(sorted(unknown))} in {netlists}")
    if not extracted:
        kind = "schematic"
    elif not schematic:
        kind = "extracted " + " and ".join(extracted)
    else:
        kind = "extracted " + " and ".join(extracted) + ", other blocks schematic"
    if bench in MODEL_BENCHES:
        return f"model, checked against transistors ({kind})"
    return kind


def check_commit(root, report):
    """Commit of the tree, refused where a source the run read differs from it."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "HEAD"], check=True, capture_output=True,
                                text=True).stdout.strip()
        tracked = set(subprocess.run(["git", "-C", root, "ls-files"], check=True, capture_output=True,
                                     text=True).stdout.split())
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultsError(f"no git commit at {root}: {error}") from None
    checked = 0
    for path, digest in report["inputs"].items():
        if path not in tracked:
            continue
        content = subprocess.run(["git", "-C", root, "show", f"HEAD:{path}"], check=True,
                                 capture_output=True).stdout
        if hashlib.sha256(content).hexdigest() != digest:
            raise ResultsError(f"{path} of commit {commit[:12]} is not the file the run read")
        checked += 1
    return commit, checked


# The report does not name its host, so this runs on the host that made the run
def host_text():
    model = "unknown processor"
    try:
        with open("/proc/cpuinfo") as handle:
            found = re.search(r"^model name\s*:\s*(.+)$", handle.read(), flags=re.MULTILINE)
            if found:
                model = found.group(1).strip()
    except OSError:
        pass
    return f"{model}, {os.cpu_count()} cores"


# Table

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def worst(row, numbers):
    """The value nearest its limit, or the whole range of a reported row."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return None
    if low is not None and high is not None:
        return min(numbers, key=lambda value: min(value - low, high - value) / (high - low))
    if high is not None:
        return max(numbers)
    return min(numbers)


def number_text(value):
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def row_cells(row, places, no_corners=False):
    """One text per corner, with mismatch samples folded into the corner they belong to."""
    if no_corners:
        if len(places) != 1:
            raise ResultsError(f"row {row['name']} of a bench without corners has {len(places)} values")
        places = [("tt", places[0][1])]
    cells = {}
    for corner in CORNERS:
        exact = [value for where, value in places if where == corner]
        samples = [value for where, value in places if where != corner and where.startswith(corner)]
        if exact:
            cells[corner] = number_text(exact[0])
        elif samples and row.get("statistic"):
            if len(samples) != 1:
                raise ResultsError(f"row {row['name']}: {len(samples)} values of a {row['statistic']} at {corner}")
            cells[corner] = f"{number_text(samples[0])}, {row['statistic']} of {row.get('samples', '?')} samples"
        elif samples:
            pick = worst(row, samples)
            if pick is None:
                cells[corner] = f"{number_text(min(samples))} to {number_text(max(samples))}, {len(samples)} samples"
            else:
                cells[corner] = f"{number_text(pick)} worst of {len(samples)} samples"
        else:
            cells[corner] = ""
    others = [where for where, _ in places if not any(where.startswith(corner) for corner in CORNERS)]
    if others:
        raise ResultsError(f"row {row['name']}: values at {', '.join(sorted(set(others)))}, not at a corner")
    return cells


def build_table(run, config, root):
    report = read_report(run)
    values = read_values(run)
    rows, benches = read_config(config)
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    table = []
    for name, places in values.items():
        if name not in rows:
            raise ResultsError(f"row {name} of the run is not in {config}")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise ResultsError(f"row {name}: bench {bench} is not in {config}")
        if name not in status and row.get("stretch"):
            status[name] = "stretch"
        if name not in status:
            raise ResultsError(f"row {name} has no verdict in the report")
        unit = row.get("unit", "")
        label = row.get("about", name) + (f" ({unit})" if unit else "")
        table.append({"label": label, "limit": limit_text(row), "cells": row_cells(row, places, "no_corners" in benches[bench]),
                      "bench": bench, "kind": netlist_kind(run, bench), "status": status[name]})

    # Figures of the command logs
    ran = {entry["bench"] for entry in table} | {bench for bench in benches if bench_logs(run, bench)}
    for bench, figure, label, unit in EXTRA_FIGURES:
        if bench not in ran:
            continue
        logs = bench_logs(run, bench)
        cells = {corner: "" for corner in CORNERS}
        for where, path in logs.items():
            figures = figures_of_log(path)
            if figure not in figures:
                raise ResultsError(f"{path} prints no {figure}")
            if where in CORNERS:
                corner = where
            elif "no_corners" in benches[bench] and len(logs) == 1:
                corner = "tt"
            else:
                raise ResultsError(f"{path} is not at a corner")
            cells[corner] = number_text(figures[figure])
        table.append({"label": f"{label} ({unit})", "limit": "reported", "cells": cells, "bench": bench,
                      "kind": netlist_kind(run, bench), "status": "reported"})

    commit, checked = check_commit(root, report)
    seconds = sum(check.get("seconds", 0.0) for check in report["checks"].values())
    heading = (f"From `signoff run signoff/{report['name']}.toml` at commit {commit[:12]}, verdict "
               f"{report['verdict']}, on {host_text()} ({seconds / 60.0:.1f} minutes of checks; "
               f"{checked} of the run's sources checked against the commit).")
    return heading, table


def markdown(heading, table):
    lines = [heading, "", "| Figure | Limit | tt | slow | fast | Status | Bench | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in table:
        cells = entry["cells"]
        lines.append(f"| {entry['label']} | {entry['limit']} | {cells['tt']} | {cells['slow']} | {cells['fast']} "
                     f"| {entry['status']} | {entry['bench']} | {entry['kind']} |")
    return "\n".join(lines)


def restructured(heading, table):
    lines = [heading.replace("`", "``"), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Limit", "     - tt", "     - slow", "     - fast", "     - Source"]
    for entry in table:
        cells = entry["cells"]
        lines += [f"   * - {entry['label']}", f"     - {entry['limit']}", f"     - {cells['tt']}",
                  f"     - {cells['slow']}", f"     - {cells['fast']}",
                  f"     - {entry['kind']}, {entry['bench']} bench"]
    return "\n".join(lines)


def replace_between(path, markers, text):
    with open(path) as handle:
        document = handle.read()
    begin, end = markers
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise ResultsError(f"{path} does not hold the markers '{begin}' and '{end}' once each, in order")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{text}\n\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the signoff run, for example build/signoff/anknotchpulse")
    parser.add_argument("--config", default="signoff/anknotchpulse.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args()
    try:
        print(f"write_results: reading {args.run}")
        heading, table = build_table(args.run, args.config, args.root)
        print(f"write_results: {len(table)} rows")
        documents = {args.readme: replace_between(args.readme, README_MARKERS, markdown(heading, table)),
                     args.datasheet: replace_between(args.datasheet, DATASHEET_MARKERS,
                                                     restructured(heading, table))}
        for path, text in documents.items():
            with open(path, "w") as handle:
                handle.write(text)
            print(f"write_results: wrote {path}")
    except (ResultsError, OSError, KeyError) as error:
        print(f"write_results: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
