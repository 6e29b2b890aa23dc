"""Known-answer tests of the datasheet curves' measurements"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import datasheet_plots  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

F_LO = 5.3e9


def idle_wave(amplitude_before, amplitude_after, switch=20e-9, stop=40e-9):
    """An LO and a load tone whose amplitude steps at switch."""
    time = np.arange(0.0, stop, 1e-12)
    amplitude = np.where(time < switch, amplitude_before, amplitude_after)
    return {"time": time, "vlo": 0.6 * np.sin(2 * np.pi * F_LO * time),
            "vout": amplitude * np.cos(2 * np.pi * F_LO * time + 0.3)}


def test_residual_track_follows_the_tone():
    print("residual track of a tone stepping from 4 mV to 1 mV at 20 ns")
    centres, tones = datasheet_plots.residual_track(idle_wave(4e-3, 1e-3), 40e-9)
    assert np.all(np.abs(tones[centres < 18e-9] - 4e-3) < 0.05e-3)
    assert np.all(np.abs(tones[centres > 22e-9] - 1e-3) < 0.05e-3)


def test_residual_track_in_both_orders():
    print("residual track of a tone stepping from 1 mV to 4 mV at 20 ns")
    centres, tones = datasheet_plots.residual_track(idle_wave(1e-3, 4e-3), 40e-9)
    assert np.all(np.abs(tones[centres < 18e-9] - 1e-3) < 0.05e-3)
    assert np.all(np.abs(tones[centres > 22e-9] - 4e-3) < 0.05e-3)


def test_residual_track_without_lo_fails():
    print("residual track with the LO off")
    wave = idle_wave(1e-3, 1e-3)
    wave["vlo"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        datasheet_plots.residual_track(wave, 40e-9)


def test_tuning_curve_reads_and_checks(tmp_path):
    print("tuning curve files: good, not monotonic, garbled, missing")
    good = tmp_path / "good.txt"
    good.write_text("vtune_v freq_ghz\n0.1 4.7\n0.6 5.1\n1.1 5.8\n")
    vtune, freq = datasheet_plots.load_tuning_curve(good)
    assert list(vtune) == [0.1, 0.6, 1.1] and list(freq) == [4.7, 5.1, 5.8]

    bent = tmp_path / "bent.txt"
    bent.write_text("vtune_v freq_ghz\n0.1 4.7\n0.6 5.9\n1.1 5.8\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vtune_v freq_ghz\n0.1 4.7\n0.6 nope\n1.1 5.8\n")
    for path in (bent, garbled, tmp_path / "missing.txt"):
        with pytest.raises(MeasureError):
            datasheet_plots.load_tuning_curve(path)


def test_labelled_paths():
    assert datasheet_plots.labelled_paths(["tt=a", "slow=b"]) == [("tt", "a"), ("slow", "b")]
    with pytest.raises(MeasureError):
        datasheet_plots.labelled_paths(["tt"])
