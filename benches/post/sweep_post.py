#!/usr/bin/env python3
"""cal_sweep figures: the residual LO of every trim code and the best code"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import txmeasure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file with the columns time, vout and vlo")
    parser.add_argument("--start", type=float, required=True, help="time of code 0 in s")
    parser.add_argument("--step", type=float, required=True, help="time per code in s")
    parser.add_argument("--codes", type=int, default=32)
    args = parser.parse_args()

    print(f"sweep_post: reading {args.wave}")
    try:
        with open(args.wave) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
        names = ["time"] + header[1:]
        if "vout" not in names or "vlo" not in names or rows.shape[1] != len(names):
            raise txmeasure.MeasureError(f"{args.wave} lacks the columns vout and vlo")
        time = rows[:, 0]
        vout = rows[:, names.index("vout")]
        vlo = rows[:, names.index("vlo")]
        sweep_end = args.start + args.codes * args.step
        f_lo = txmeasure.lo_frequency(time, vlo, args.start, sweep_end)
        residual, best = txmeasure.code_sweep(time, vout, f_lo, args.start, args.step, args.codes)
    except (OSError, ValueError, txmeasure.MeasureError) as error:
        print(f"sweep_post: {error}", file=sys.stderr)
        return 1

    for code, value in enumerate(residual):
        print(f"  code {code:2d}: residual tone {value * 1e3:.3f} mV")
    print(f"best_code = {best}")
    print(f"best_residual_mv = {residual[best] * 1e3:.4g}")
    print(f"sweep_f_lo_ghz = {f_lo / 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
