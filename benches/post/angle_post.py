#!/usr/bin/env python3
"""Sensing angle between the trim and the sign detector, from a review run"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import txmeasure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file with the columns time, vrf, vlo and hold")
    parser.add_argument("--segment", type=float, default=10e-9, help="segment length in s")
    parser.add_argument("--first", type=float, default=12e-9, help="start of the first segment in s")
    args = parser.parse_args()

    print(f"angle_post: reading {args.wave}")
    try:
        with open(args.wave) as handle:
            names = ["time"] + handle.readline().split()[1:]
            rows = np.loadtxt(handle, ndmin=2)
        if any(name not in names for name in ("vrf", "vlo", "hold")) or rows.shape[1] != len(names):
            raise txmeasure.MeasureError(f"{args.wave} lacks the columns vrf, vlo and hold")
        time = rows[:, 0]
        column = {name: rows[:, index] for index, name in enumerate(names)}

        # Residual phasor relative to the LO, and the held DC, at the end of each segment
        phasors, held = [], []
        for index in range(4):
            stop = args.first + (index + 1) * args.segment
            start = stop - 5e-9
            f_lo = txmeasure.lo_frequency(time, column["vlo"], start, stop)
            lo = txmeasure.tone_phasor(time, column["vlo"], f_lo, start, stop)
            rf = txmeasure.tone_phasor(time, column["vrf"], f_lo, start, stop)
            phasors.append(rf * abs(lo) / lo)
            inside = (time >= stop - 1e-9) & (time <= stop)
            held.append(float(np.mean(column["hold"][inside])))
        trim = phasors[1] - phasors[0]
        injections = [phasors[2] - phasors[1], phasors[3] - phasors[1]]
        responses = [held[2] - held[1], held[3] - held[1]]
        angle, sense = txmeasure.sensing_angle(trim, injections, responses)
    except (OSError, ValueError, txmeasure.MeasureError) as error:
        print(f"angle_post: {error}", file=sys.stderr)
        return 1

    predicted = (trim * sense.conjugate()).real
    print(f"  trim step {abs(trim) * 1e3:.3f} mV at {math.degrees(np.angle(trim)):.1f} deg from the LO")
    print(f"  hold change for the trim step: {(held[1] - held[0]) * 1e3:.3f} mV, "
          f"predicted from the injections {predicted * 1e3:.3f} mV")
    print(f"sense_f_ghz = {f_lo / 1e9:.4g}")
    print(f"sense_angle_deg = {angle:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
