#!/usr/bin/env python3
"""tx bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import txmeasure  # noqa: E402


def plot(wave, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"]
    sent = txmeasure.launches(wave, figures["vdd"] / 2.0)
    start = sent[0][1] - 3e-9
    stop = sent[-1][1] + 3e-9
    inside = (time >= start) & (time <= stop)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6))
    top.plot(time[inside] * 1e9, wave["vout"][inside] * 1e3, linewidth=0.6)
    top.set_xlabel("time (ns)")
    top.set_ylabel("load voltage (mV)")
    top.set_title("8-bit burst at the antenna at typical, extracted mixer and trim DAC")

    # Show the spectrum of the pulse with the shallowest null
    launch = sent[figures["worst_pulse"]][1]
    centre = txmeasure.pulse_centre(time, wave["vout"], launch)
    frequency, magnitude = txmeasure.single_period_spectrum(time, wave["vout"], centre - 1e-9)
    level = 20 * txmeasure.np.log10(magnitude / magnitude.max() + 1e-12)
    band = (frequency > 3e9) & (frequency < 8e9)
    bottom.plot(frequency[band] / 1e9, level[band], linewidth=0.8)
    bottom.axvline(figures["f_lo_ghz"], color="grey", linestyle=":")
    bottom.set_ylim(-60, 3)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("relative level (dB)")
    bottom.set_title(f"single-period spectrum, null {figures['null_depth_db']:.1f} dB at "
                     f"{figures['f_lo_ghz']:.3f} GHz")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", help="waveform file (default: tx_wave.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--plot", help="write a PNG of the burst and its spectrum")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.wave or os.path.join(folder, "tx_wave.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        print("tx_post: no supply voltage given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2

    # Measure
    print(f"tx_post: reading {path}")
    try:
        wave = txmeasure.load_waveform(path)
        figures, notes = txmeasure.measure(wave, vdd)
    except txmeasure.MeasureError as error:
        print(f"tx_post: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"  {line}")
    for name in ("bits_ok", "bits_sent", "null_depth_db", "residual_lo_db", "residual_precal_db",
                 "residual_tone_db", "residual_tone_i_mv", "residual_tone_q_mv", "residual_2lo_db",
                 "residual_2lo_i_mv", "residual_2lo_q_mv", "residual_precal_tone_db",
                 "residual_precal_2lo_db", "swing_mvpp", "power_mw", "f_lo_ghz"):
        print(f"{name} = {figures[name]:.4g}")

    if args.plot:
        figures["vdd"] = vdd
        figures["worst_pulse"] = figures["worst_index"]
        plot(wave, figures, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
