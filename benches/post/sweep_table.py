#!/usr/bin/env python3
"""Table of the mismatch sweep, one row per sample"""

import argparse
import pathlib
import re
import sys

COLUMNS = [
    ("sample", None, "{}"),
    ("SAR code", "sar_code", "{:.0f}"),
    ("SAR residual tone (dB)", "sar_tone_db", "{:.1f}"),
    ("best code", "best_code", "{:.0f}"),
    ("best residual peak (dB)", "best_residual_db", "{:.1f}"),
    ("loss (dB)", "loss_db", "{:.1f}"),
    ("mid-code tone (dB)", "precal_tone_db", "{:.1f}"),
    ("mid-code in-phase (mV)", "precal_in_phase_mv", "{:+.2f}"),
    ("mid-code quadrature (mV)", "precal_quadrature_mv", "{:+.2f}"),
    ("floor (mV)", "floor_mv", "{:+.2f}"),
    ("in-phase zero (code)", "zero_code", "{:.2f}"),
    ("detector zero (code)", "hold_zero_code", "{:.2f}"),
    ("SAR peak, tx measure (dB)", "sar_residual_db", "{:.1f}"),
    ("2f_LO (dB)", "check_2f_db", "{:.1f}"),
]


def figures_of(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+|inf|-inf|nan)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of a signoff sim run, holding tt_sample_N")
    args = parser.parse_args()

    folders = sorted(pathlib.Path(args.folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        print(f"sweep_table: no sample folders in {args.folder}", file=sys.stderr)
        return 1
    print("| " + " | ".join(title for title, _, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    missed = 0
    for folder in folders:
        sample = folder.name.rsplit("_", 1)[1]
        log = folder / "command.log"
        values = figures_of(log.read_text()) if log.exists() else {}
        if "sar_code" not in values:
            missed += 1
            print(f"| {sample} | no result: " + (f"see {log}" if log.exists() else "no log") + " |" + " |" * (len(COLUMNS) - 2))
            continue
        cells = [sample] + [form.format(values[key]) if key in values else "-" for _, key, form in COLUMNS[1:]]
        print("| " + " | ".join(cells) + " |")
    print(f"\nsweep_table: {len(folders)} samples, {missed} without a result", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
