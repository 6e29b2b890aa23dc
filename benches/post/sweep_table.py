#!/usr/bin/env python3
"""Table of the mismatch sweep: each sample's calibration against the sweep's best code"""

import argparse
import math
import pathlib
import re
import sys

# Residuals are peaks of the idle waveform at the load over the pulse peak, in dB
COLUMNS = [
    ("sample", None, "{}"),
    ("mid-code residual (dB)", "precal_residual_db", "{:.1f}"),
    ("SAR code", "sar_code", "{:.0f}"),
    ("SAR residual (dB)", "sar_residual_db", "{:.1f}"),
    ("best code", "peak_best_code", "{:.0f}"),
    ("best residual (dB)", "peak_best_db", "{:.1f}"),
    ("SAR over best (dB)", None, "{:+.1f}"),
    ("sweep at SAR code (dB)", "peak_at_sar_db", "{:.1f}"),
    ("result", None, "{}"),
]
NEEDED = [key for _, key, _ in COLUMNS if key]
WITHIN_DB = 1.0


def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def judge(values):
    """Hit or miss of one sample, and why it missed."""
    reasons = []
    if int(values["sar_code"]) != int(values["peak_best_code"]):
        reasons.append(f"code {values['sar_code']:.0f} against {values['peak_best_code']:.0f}")
    over = values["sar_residual_db"] - values["peak_best_db"]
    if over > WITHIN_DB:
        reasons.append(f"{over:.1f} dB over the best")
    return reasons


def sample_number(path):
    return int(path.name.rsplit("_", 1)[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of a signoff sim run, holding tt_sample_N")
    parser.add_argument("--samples", type=int, default=10, help="samples the run must hold")
    args = parser.parse_args()

    folders = sorted(pathlib.Path(args.folder).glob("*_sample_*"), key=sample_number)
    print(f"sweep_table: {len(folders)} sample folders in {args.folder}", file=sys.stderr)

    rows, misses, broken = [], [], []
    worst = None
    for folder in folders:
        sample = folder.name.rsplit("_", 1)[1]
        log = folder / "command.log"
        values = figures_of(log.read_text()) if log.exists() else {}
        absent = [key for key in NEEDED if key not in values or not math.isfinite(values[key])]
        if absent:
            why = f"no {', '.join(absent)} in {log}" if log.exists() else f"no {log}"
            broken.append((sample, why))
            rows.append([sample] + ["-"] * (len(COLUMNS) - 2) + ["no result"])
            continue

        reasons = judge(values)
        if reasons:
            misses.append((sample, "; ".join(reasons)))
        if worst is None or values["sar_residual_db"] > worst[1]:
            worst = (sample, values["sar_residual_db"])
        cells = [sample]
        for title, key, form in COLUMNS[1:-1]:
            if key:
                cells.append(form.format(values[key]))
            else:
                cells.append(form.format(values["sar_residual_db"] - values["peak_best_db"]))
        cells.append("miss" if reasons else "hit")
        rows.append(cells)

    # Table, misses and the worst sample
    print("| " + " | ".join(title for title, _, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for cells in rows:
        print("| " + " | ".join(cells) + " |")
    print()
    print(f"A miss is a SAR code other than the sweep's best, or a SAR residual more than {WITHIN_DB:g} dB over it.")
    if misses:
        print(f"Misses ({len(misses)} of {len(folders)}):")
        for sample, reason in misses:
            print(f"- sample {sample}: {reason}")
    else:
        print(f"Misses: none of {len(folders)}")
    if worst:
        print(f"Worst SAR residual: {worst[1]:.1f} dB in sample {worst[0]}")

    # A sample without its figures, or too few samples, fails the table
    failed = False
    for sample, why in broken:
        print(f"sweep_table: sample {sample} has no result: {why}", file=sys.stderr)
        failed = True
    if len(folders) != args.samples:
        print(f"sweep_table: {len(folders)} samples where {args.samples} were run", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
