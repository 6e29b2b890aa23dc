#!/usr/bin/env python3
"""Pulse swing at the load from the channel search's last step"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import txmeasure  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

COLUMNS = ("time", "vout", "lf", "clk", "data", "gen_en")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", help="waveform file (default: search_wave.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--settle", type=float, default=3.5e-9,
                        help="first launch time counted, after the VCO's wake (s)")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.wave or os.path.join(folder, "search_wave.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        print("swing_post: no supply voltage given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2

    # Measure
    print(f"swing_post: reading {path}")
    try:
        wave = txmeasure.load_waveform(path, COLUMNS)
        swing, pulses = txmeasure.settled_swing(wave, vdd, args.settle)
    except MeasureError as error:
        print(f"swing_post: {error}", file=sys.stderr)
        return 1
    print(f"swing_pulses = {pulses}")
    print(f"swing_mvpp = {swing * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
