#!/usr/bin/env python3
"""Datasheet curves from bench runs"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import txmeasure  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def labelled_paths(items):
    """Split LABEL=PATH arguments, keeping their order."""
    pairs = []
    for item in items:
        label, separator, path = item.partition("=")
        if not separator or not label or not path:
            raise MeasureError(f"'{item}' is not LABEL=PATH")
        pairs.append((label, path))
    return pairs


# Tuning curve

def load_tuning_curve(path):
    """vtune and frequency columns of a tuning_curve run, checked to rise or fall monotonically."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"tuning curve {path} is missing") from None
    except ValueError as error:
        raise MeasureError(f"tuning curve {path} has a line that is not numbers: {error}") from None
    if header != ["vtune_v", "freq_ghz"] or rows.shape[0] < 3 or rows.shape[1] != 2:
        raise MeasureError(f"tuning curve {path} does not hold vtune_v and freq_ghz columns")
    steps = np.diff(rows[:, 1])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"tuning curve {path} is not monotonic")
    return rows[:, 0], rows[:, 1]


def plot_tuning(curves, path):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(6, 4))
    for label, curve in curves:
        vtune, freq = load_tuning_curve(curve)
        axis.plot(vtune, freq, marker="o", markersize=3, label=label, color=CORNER_COLOURS.get(label))
    axis.axhspan(5.2, 5.4, color="0.85", label="5.2 to 5.4 GHz")
    axis.axhline(5.3, color="0.4", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("f_LO (GHz)")
    axis.set_title("VCO tuning curve (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# Wake envelope

def plot_wake(waves, path):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(7, 3.5))
    for label, wave_path in waves:
        wave = txmeasure.load_waveform(wave_path, ("time", "vlo", "en"))
        axis.plot(wave["time"] * 1e9, wave["vlo"] * 1e3, linewidth=0.4, label=label,
                  color=CORNER_COLOURS.get(label))
    axis.axvline(6.0, color="0.4", linewidth=0.6, linestyle="--")
    axis.set_xlim(0, 10)
    axis.set_xlabel("time (ns), enable at 1 ns")
    axis.set_ylabel("ind_p - ind_n (mV)")
    axis.set_title("VCO wake after vco_en (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# Monocycle

def monocycle_spectrum(time, lf, start, period=2e-9):
    """Single-period spectrum of the generator output in dB under its own peak."""
    frequency, magnitude = txmeasure.single_period_spectrum(time, lf, start, period=period, spacing=5e6)
    peak = np.max(magnitude)
    if peak <= 0.0:
        raise MeasureError("the monocycle's spectrum is zero")
    return frequency, 20.0 * np.log10(np.maximum(magnitude, peak * 1e-6) / peak)


def plot_monocycle(wave_path, launch_ns, path):
    plt = pyplot()
    wave = txmeasure.load_waveform(wave_path, ("time", "lf", "clk", "data", "gen_en"))
    start = launch_ns * 1e-9
    inside = (wave["time"] >= start) & (wave["time"] <= start + 2e-9)
    frequency, level = monocycle_spectrum(wave["time"], wave["lf"], start)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    top.plot((wave["time"][inside] - start) * 1e9, wave["lf"][inside] * 1e3, linewidth=0.8)
    top.set_xlabel("time after launch (ns)")
    top.set_ylabel("lf_p - lf_n (mV)")
    top.set_title("Monocycle at pw = 10 (schematic)")
    top.grid(True, alpha=0.3)
    band = frequency <= 6e9
    bottom.plot(frequency[band] / 1e9, level[band], linewidth=0.8)
    bottom.set_ylim(-60, 3)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("dB under peak")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# Calibration trajectory

def residual_track(wave, stop, window=2e-9, step=0.5e-9):
    """f_LO tone at the load in sliding windows up to stop, with the LO's own frequency in each."""
    time = wave["time"]
    centres, tones = [], []
    start = max(time[0], 1e-9)
    while start + window <= stop:
        try:
            f_window = txmeasure.lo_frequency(time, wave["vlo"], start, start + window)
        except MeasureError:
            start += step
            continue
        tones.append(txmeasure.tone_amplitude(time, wave["vout"], f_window, start, start + window))
        centres.append(start + window / 2.0)
        start += step
    if not centres:
        raise MeasureError("no window before ready holds a running LO")
    return np.array(centres), np.array(tones)


def plot_calibration(runs, vdd, path):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for label, folder in runs:
        wave = txmeasure.load_waveform(os.path.join(folder, "tx_wave.txt"))
        cal = txmeasure.load_waveform(os.path.join(folder, "cal_wave.txt"), ("time", "code_value"))
        ready = txmeasure.crossings(wave["time"], wave["ready"], vdd / 2.0)
        if ready.size == 0:
            raise MeasureError(f"{folder}: ready never rises")
        stop = ready[0] + 8e-9
        centres, tones = residual_track(wave, stop)
        inside = cal["time"] <= stop
        top.step(cal["time"][inside] * 1e9, cal["code_value"][inside], where="post", label=label)
        bottom.plot(centres * 1e9, tones * 1e3, marker=".", label=label)
    top.set_ylabel("trim code")
    top.set_title("Calibration (transistors, extracted mixer and DAC)")
    top.grid(True, alpha=0.3)
    top.legend()
    bottom.set_yscale("log")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("f_LO tone at the load (mV)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    tuning = commands.add_parser("tuning", help="tuning curves, CORNER=tuning_curve.txt")
    tuning.add_argument("curves", nargs="+")
    wake = commands.add_parser("wake", help="wake envelopes, CORNER=wake_wave.txt")
    wake.add_argument("waves", nargs="+")
    monocycle = commands.add_parser("monocycle", help="one monocycle from pulsegen_wave.txt")
    monocycle.add_argument("wave")
    monocycle.add_argument("--launch-ns", type=float, default=26.0)
    calibration = commands.add_parser("calibration", help="code and residual, LABEL=tx run folder")
    calibration.add_argument("runs", nargs="+")
    calibration.add_argument("--vdd", type=float, default=1.2)
    for command in (tuning, wake, monocycle, calibration):
        command.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args()

    try:
        if args.command == "tuning":
            plot_tuning(labelled_paths(args.curves), args.out)
        elif args.command == "wake":
            plot_wake(labelled_paths(args.waves), args.out)
        elif args.command == "monocycle":
            plot_monocycle(args.wave, args.launch_ns, args.out)
        else:
            plot_calibration(labelled_paths(args.runs), args.vdd, args.out)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
