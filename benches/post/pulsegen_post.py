#!/usr/bin/env python3
"""Monocycle generator figures"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import txmeasure  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

COLUMNS = ("time", "lf", "clk", "data", "gen_en")
F_LO = 5.3e9
PERIOD = 2e-9
STEP = 1e-12
FLOOR = 0.05


def load_waveform(path):
    """Read the generator bench's wrdata file."""
    return txmeasure.load_waveform(path, COLUMNS)


def window_integrals(time, value, start, stop):
    """Net and absolute integrals of value over [start, stop]."""
    grid, values = txmeasure.resample(time, value, start, stop, STEP)
    return float(np.sum(values) * STEP), float(np.sum(np.abs(values)) * STEP)


def spectrum_figures(frequency, magnitude):
    """Peak frequency, and how far in dB every level above four times it stays under the peak."""
    if frequency.size < 2 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the spectrum is empty or not finite")
    index = int(np.argmax(magnitude))
    peak = float(frequency[index])
    above = frequency > 4.0 * peak
    if peak <= 0.0 or not np.any(above) or magnitude[index] <= 0.0:
        raise MeasureError("the spectrum has no peak above DC to judge a sidelobe against")
    highest = float(np.max(magnitude[above]))
    return peak, float(20.0 * math.log10(magnitude[index] / max(highest, 1e-30)))


def first_lobe(time, lf, launch, span=1.5e-9):
    """Sign of the first lobe after a launch and the heights of both, sign 0 where lf is flat."""
    inside = (time >= launch) & (time <= launch + span)
    window = lf[inside]
    if window.size < 5:
        raise MeasureError(f"too few samples after the launch at {launch * 1e9:.2f} ns")
    largest = np.max(np.abs(window))
    if largest <= 0.0:
        return 0, 0.0, 0.0
    first = np.nonzero(np.abs(window) > 0.5 * largest)[0][0]
    return (1 if window[first] > 0 else -1), float(np.max(window)), float(-np.min(window))


def burst(wave, vdd, bits_expected=None):
    """Launches of the burst and lf less its idle offset before the first launch."""
    time = wave["time"]
    threshold = vdd / 2.0
    sent = txmeasure.launches(wave, threshold)
    if not sent:
        raise MeasureError("no pulse was launched: gen_en never high at a rising clk edge")
    if bits_expected is not None and len(sent) != bits_expected:
        raise MeasureError(f"{len(sent)} launches found, the bench sends {bits_expected}")
    if sent[-1][1] + 3e-9 > time[-1]:
        raise MeasureError("the waveform ends before the last pulse has died away")
    if sent[0][1] - 4e-9 < time[0]:
        raise MeasureError("the waveform has no idle time before the first launch")

    # Subtract the idle offset, which calibration trims out with the LO feed-through
    idle = (time >= sent[0][1] - 4e-9) & (time <= sent[0][1] - 0.5e-9)
    return sent, wave["lf"] - float(np.mean(wave["lf"][idle]))


def polarity(time, lf, sent, floor=FLOOR):
    """Pulses sent with the polarity of their bit, and each pulse's sign and lobe heights.

    A pulse counts when its larger lobe reaches half the burst's largest and the floor, so a
    generator that sends nothing is not judged on its noise.
    """
    largest = max(float(np.max(np.abs(lf[(time >= launch) & (time <= launch + 1.5e-9)])))
                  for _, launch, _ in sent)
    good = 0
    pulses = []
    for _, launch, bit in sent:
        sign, positive, negative = first_lobe(time, lf, launch)
        present = max(positive, negative) > max(0.5 * largest, floor)
        ok = present and sign == (1 if bit else -1) and min(positive, negative) > 0.25 * largest
        good += int(ok)
        pulses.append((sign, positive, negative, ok))
    return good, pulses


def measure(wave, vdd, bits_expected=None):
    """Figures of one burst: worst null, worst window net area, smallest lobe and good bits."""
    time = wave["time"]
    sent, lf = burst(wave, vdd, bits_expected)
    last_launch = sent[-1][1]
    good, pulses = polarity(time, lf, sent)

    # Up-convert with an ideal LO and centre each window on the burst's energy
    rf = lf * np.cos(2 * math.pi * F_LO * time)
    offsets = [txmeasure.pulse_centre(time, rf, launch) - launch for _, launch, _ in sent]
    offset = float(np.median(offsets))

    figures = {}
    notes = []
    depths, areas, lobes, peaks, sidelobes = [], [], [], [], []
    for index, (_, launch, bit) in enumerate(sent):
        start = launch + offset - PERIOD / 2

        # Null depth of lf times the LO, as the transmitter measures it
        frequency, magnitude = txmeasure.single_period_spectrum(time, rf, start, period=PERIOD, step=STEP)
        depth = txmeasure.null_depth_db(frequency, magnitude, F_LO)

        # Net area in the window, neighbours' tails included, against one lobe
        net, absolute = window_integrals(time, lf, start, start + PERIOD)
        area = 100.0 * abs(net) / (absolute / 2.0)

        # Lobe heights
        _, positive, negative, ok = pulses[index]
        lobe = min(positive, negative)

        # Baseband spectral peak and the highest level above four times its frequency
        frequency, magnitude = txmeasure.single_period_spectrum(time, lf, start, period=PERIOD, step=STEP)
        peak, sidelobe = spectrum_figures(frequency, magnitude)

        depths.append(depth)
        areas.append(area)
        lobes.append(lobe)
        peaks.append(peak)
        sidelobes.append(sidelobe)
        notes.append(f"pulse {index + 1} (bit {bit}): null {depth:.2f} dB, net area {area:.2f} %, "
                     f"lobes +{positive * 1e3:.1f} -{negative * 1e3:.1f} mV, peak {peak / 1e6:.0f} MHz, "
                     f"sidelobe {sidelobe:.1f} dB under, {'ok' if ok else 'wrong'}")

    # Tail of the last pulse where the next window would begin
    tail_time = last_launch + offset + PERIOD / 2
    tail = abs(float(txmeasure.sample_at(time, lf, tail_time)))

    figures["null_lf_db"] = min(depths)
    figures["area_pct"] = max(areas)
    figures["lobe_mv"] = min(lobes) * 1e3
    figures["bits_ok"] = good
    figures["peak_mhz"] = float(np.median(peaks)) / 1e6
    figures["sidelobe_db"] = min(sidelobes)
    largest = max(max(positive, negative) for _, positive, negative, _ in pulses)
    figures["tail_pct"] = 100.0 * tail / largest
    notes.append(f"windows start {(offset - PERIOD / 2) * 1e9:.3f} ns after each launch")
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", help="waveform file (default: pulsegen_wave.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--bits", type=int, default=8, help="launches the bench sends")
    parser.add_argument("--polarity-only", action="store_true",
                        help="count the pulses with the polarity of their bit, and nothing else")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.wave or os.path.join(folder, "pulsegen_wave.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        print("pulsegen_post: no supply voltage given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2

    # Measure
    print(f"pulsegen_post: reading {path}")
    try:
        wave = load_waveform(path)
        if args.polarity_only:
            sent, lf = burst(wave, vdd, args.bits)
            good, pulses = polarity(wave["time"], lf, sent)
        else:
            figures, notes = measure(wave, vdd, args.bits)
    except MeasureError as error:
        print(f"pulsegen_post: {error}", file=sys.stderr)
        return 1
    if args.polarity_only:
        for index, ((_, _, bit), (sign, positive, negative, ok)) in enumerate(zip(sent, pulses)):
            print(f"  pulse {index + 1} (bit {bit}): lobes +{positive * 1e3:.1f} -{negative * 1e3:.1f} mV, "
                  f"first lobe {'positive' if sign > 0 else 'negative'}, {'ok' if ok else 'wrong'}")
        print(f"bits_ok = {good}")
        return 0
    for line in notes:
        print(f"  {line}")
    for name in ("null_lf_db", "area_pct", "lobe_mv", "bits_ok", "peak_mhz", "sidelobe_db", "tail_pct"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
