"""Known-answer tests of the generator bench measurement"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)
import pulsegen_post  # noqa: E402
import txmeasure  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

STEP = 2e-12
VDD = 1.2
LOBE = 0.5e-9
HEIGHT = 0.3
FIRST_LAUNCH = 12e-9


def train(bits, scales=None, stop=None):
    """Rectangular monocycles, one per bit, launched on the falling clk edges from 12 ns."""
    scales = scales or [1.0] * len(bits)
    stop = stop or FIRST_LAUNCH + 2e-9 * len(bits) + 4e-9
    sample = np.arange(int(round(stop / STEP)))
    time = sample * STEP
    lf = np.zeros_like(time)
    width = int(round(LOBE / STEP))
    for index, (bit, scale) in enumerate(zip(bits, scales)):
        start = int(round((FIRST_LAUNCH + 2e-9 * index + 0.2e-9) / STEP))
        sign = 1.0 if bit else -1.0
        lf[start:start + width] += sign * HEIGHT
        lf[start + width:start + 2 * width] -= sign * HEIGHT * scale

    # clk rises at 1 ns + 2k ns, data and gen_en change 0.3 ns after a rising edge
    clk = np.where(np.mod(time - 1e-9, 2e-9) < 1e-9, VDD, 0.0)
    gen_en = np.where((time > FIRST_LAUNCH - 2.7e-9) & (time < FIRST_LAUNCH - 2.7e-9 + 2e-9 * len(bits)), VDD, 0.0)
    data = np.zeros_like(time)
    for index, bit in enumerate(bits):
        inside = (time > FIRST_LAUNCH - 2.7e-9 + 2e-9 * index) & (time <= FIRST_LAUNCH - 0.7e-9 + 2e-9 * index)
        data[inside] = VDD * bit
    return {"time": time, "lf": lf, "clk": clk, "data": data, "gen_en": gen_en}


def monocycle(time, centre, tau=1.0 / (2 * math.pi * 500e6)):
    """Gaussian monocycle of unit scale, positive lobe first, whose spectrum peaks at 1 / (2 pi tau)."""
    x = (time - centre) / tau
    return -x * np.exp(-x * x / 2)


def doublet(time, centre, width=LOBE):
    """Rectangular doublet of two lobes of the given width, positive lobe first."""
    return (np.where((time >= centre - width) & (time < centre), 1.0, 0.0)
            - np.where((time >= centre) & (time < centre + width), 1.0, 0.0))


def spectrum_of(lf, time, centre):
    return txmeasure.single_period_spectrum(time, lf, centre - 1e-9, period=2e-9, step=1e-12)


def shaped_train(shapes):
    """A train like train() whose pulses are Gaussian monocycles ('g') or rectangular doublets ('r')."""
    wave = train([1] * len(shapes))
    time = wave["time"]
    lf = np.zeros_like(time)
    for index, shape in enumerate(shapes):
        centre = FIRST_LAUNCH + 2e-9 * index + 0.2e-9 + LOBE
        pulse = monocycle(time, centre) if shape == "g" else doublet(time, centre)
        lf += HEIGHT * pulse
    wave["lf"] = lf
    return wave


def write(path, wave):
    names = ["time", "lf", "clk", "data", "gen_en"]
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


# Known answers

def test_balanced_train():
    figures, notes = pulsegen_post.measure(train([1, 1, 0, 1, 0, 0, 1, 0]), VDD, 8)
    print("\n".join(notes))
    assert figures["bits_ok"] == 8
    assert figures["area_pct"] < 0.2
    assert figures["lobe_mv"] == pytest.approx(300.0, abs=1.0)
    # Sharp rectangles leak through the LO image at 2 f_LO, which alone sets this null
    assert figures["null_lf_db"] == pytest.approx(22.75, abs=0.3)
    # two 0.5 ns rectangles peak at 0.371 / 0.5 ns
    assert figures["peak_mhz"] == pytest.approx(742.0, abs=15.0)


def test_gaussian_monocycle_peak_and_sidelobe():
    time = np.arange(0, 10e-9, STEP)
    frequency, magnitude = spectrum_of(monocycle(time, 5e-9), time, 5e-9)
    peak, sidelobe = pulsegen_post.spectrum_figures(frequency, magnitude)
    print(f"Gaussian monocycle: peak {peak / 1e6:.1f} MHz, sidelobe {sidelobe:.2f} dB under")
    # 1 / (2 pi tau) is 500 MHz, the 2 ns window moves it by a few MHz
    assert peak == pytest.approx(500e6, abs=10e6)
    assert sidelobe > 40.0


def test_rectangular_doublet_sidelobe():
    # |H| goes as sin(x)^2 / x with x = pi f w: the peak is at x = 1.1656 and the highest level
    # above four times it sits at x = 4.662, 10.60 dB under the peak
    time = np.arange(0, 10e-9, STEP)
    frequency, magnitude = spectrum_of(doublet(time, 5e-9), time, 5e-9)
    peak, sidelobe = pulsegen_post.spectrum_figures(frequency, magnitude)
    print(f"rectangular doublet: peak {peak / 1e6:.1f} MHz, sidelobe {sidelobe:.2f} dB under")
    assert peak == pytest.approx(0.371 / LOBE, rel=0.01)
    assert sidelobe == pytest.approx(10.60, abs=0.1)


@pytest.mark.parametrize("shapes", [["g", "r", "g", "g"], ["g", "g", "g", "r"], ["r", "g", "g", "g"]])
def test_worst_sidelobe_of_a_train(shapes):
    figures, notes = pulsegen_post.measure(shaped_train(shapes), VDD, 4)
    print("\n".join(notes))
    assert figures["sidelobe_db"] == pytest.approx(10.6, abs=0.5)


def test_smooth_train_sidelobe():
    figures, _ = pulsegen_post.measure(shaped_train(["g", "g", "g", "g"]), VDD, 4)
    assert figures["sidelobe_db"] > 35.0
    assert figures["peak_mhz"] == pytest.approx(500.0, abs=15.0)


def test_spectrum_without_a_peak_fails():
    frequency = np.linspace(0, 10e9, 1001)
    with pytest.raises(MeasureError, match="no peak"):
        pulsegen_post.spectrum_figures(frequency, np.exp(-frequency / 1e9))
    with pytest.raises(MeasureError, match="not finite"):
        pulsegen_post.spectrum_figures(frequency, np.full_like(frequency, np.nan))


def test_known_window_area():
    # a second lobe 5 % short leaves 5 % of one lobe's area in every window
    scales = [0.95] * 4
    figures, _ = pulsegen_post.measure(train([1, 1, 1, 1], scales), VDD, 4)
    expected = 100.0 * 0.05 / (1.0 + 0.95) * 2.0
    assert figures["area_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("scales, worst", [([1.0, 0.9, 1.0, 1.0], 1), ([1.0, 1.0, 0.96, 0.9], 3)])
def test_worst_of_unequal_pulses(scales, worst):
    figures, _ = pulsegen_post.measure(train([1, 0, 1, 0], scales), VDD, 4)
    short = 1.0 - scales[worst]
    assert figures["area_pct"] == pytest.approx(100.0 * short / (1.0 + scales[worst]) * 2.0, rel=0.02)


def test_wrong_polarity_is_counted():
    wave = train([1, 0, 1, 0])
    wave["data"] = VDD - wave["data"] * (wave["gen_en"] > 0)
    figures, _ = pulsegen_post.measure(wave, VDD, 4)
    assert figures["bits_ok"] == 0


def test_file_round_trip(tmp_path):
    path = tmp_path / "pulsegen_wave.txt"
    write(path, train([1, 0, 0, 1]))
    result = subprocess.run([sys.executable, os.path.join(POST, "pulsegen_post.py"), "--wave", str(path),
                             "--vdd", str(VDD), "--bits", "4"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "bits_ok = 4" in result.stdout
    assert "sidelobe_db = " in result.stdout


# Inputs that must fail

def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(POST, "pulsegen_post.py"), "--wave",
                             str(tmp_path / "none.txt"), "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "pulsegen_wave.txt"
    path.write_text("time lf clk data gen_en\n0 0 0 0 0\n1e-12 x 0 0 0\n")
    with pytest.raises(MeasureError, match="not numbers"):
        pulsegen_post.load_waveform(str(path))


def test_missing_column(tmp_path):
    path = tmp_path / "pulsegen_wave.txt"
    wave = train([1, 0])
    rows = np.column_stack([wave["time"], wave["lf"], wave["clk"], wave["data"]])
    np.savetxt(path, rows, header="time lf clk data", comments="")
    with pytest.raises(MeasureError, match="gen_en"):
        pulsegen_post.load_waveform(str(path))


def test_wrong_launch_count():
    with pytest.raises(MeasureError, match="launches"):
        pulsegen_post.measure(train([1, 0, 1]), VDD, 8)


def test_silent_generator_sends_nothing():
    # A generator that launches nothing leaves only a few mV of LO feed-through on lf
    wave = train([1, 0, 1, 0], stop=None)
    wave["lf"] = 0.002 * np.sin(2 * math.pi * 5.3e9 * wave["time"])
    sent, lf = pulsegen_post.burst(wave, VDD, 4)
    good, pulses = pulsegen_post.polarity(wave["time"], lf, sent)
    assert good == 0
    assert not any(ok for *_, ok in pulses)


def test_first_and_last_pulse_missing():
    wave = train([1, 0, 1, 1, 0, 1], scales=None)
    time = wave["time"]
    for index in (0, 5):
        launch = FIRST_LAUNCH + 2e-9 * index
        wave["lf"][(time >= launch) & (time < launch + 2e-9)] = 0.0
    sent, lf = pulsegen_post.burst(wave, VDD, 6)
    good, pulses = pulsegen_post.polarity(time, lf, sent)
    assert good == 4
    assert [ok for *_, ok in pulses] == [False, True, True, True, True, False]


def test_polarity_only_from_file(tmp_path):
    path = tmp_path / "startup_wave.txt"
    wave = train([1, 0, 0, 1])
    wave["data"] = VDD - wave["data"] * (wave["gen_en"] > 0)
    wave["data"][wave["gen_en"] == 0] = 0.0
    write(path, wave)
    result = subprocess.run([sys.executable, os.path.join(POST, "pulsegen_post.py"), "--wave", str(path),
                             "--vdd", str(VDD), "--bits", "4", "--polarity-only"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "bits_ok = 0" in result.stdout
    assert "null_lf_db" not in result.stdout
