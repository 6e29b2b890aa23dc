"""Known-answer tests of the settled pulse swing"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)
import txmeasure  # noqa: E402

STEP = 2e-12
VDD = 1.2
COLUMNS = ("time", "vout", "lf", "clk", "data", "gen_en")


def search_wave(levels):
    """The search deck's timing: clk rising at 1 ns + 2k ns, gen_en high from 0.35 ns, a pulse
    launched on each falling edge from 2 ns, and a plateau of the given level after each launch."""
    time = np.arange(0, 11.2e-9, STEP)
    clk = np.where(np.mod(time - 1e-9, 2e-9) < 1e-9, VDD, 0.0)
    clk[time < 1e-9] = 0.0
    gen_en = np.where(time > 0.35e-9, VDD, 0.0)
    vout = np.zeros_like(time)
    for index, level in enumerate(levels):
        launch = 2e-9 + 2e-9 * index
        vout[(time >= launch + 0.3e-9) & (time < launch + 1.3e-9)] = level
    data = np.where(np.mod(time - 1.3e-9, 4e-9) < 2e-9, VDD, 0.0)
    return {"time": time, "vout": vout, "lf": np.zeros_like(time), "clk": clk, "data": data,
            "gen_en": gen_en}


@pytest.mark.parametrize("levels", [[0.5, 0.15, -0.11, 0.05, 0.6], [-0.5, -0.11, 0.15, 0.05, -0.6]])
def test_swing_of_the_settled_pulses(levels):
    # The wake pulse at 2 ns and the pulse cut off by the end of the run are left out
    swing, pulses = txmeasure.settled_swing(search_wave(levels), VDD, 3.5e-9)
    assert pulses == 3
    assert swing == pytest.approx(0.26, abs=1e-9)


def test_settle_time_moves_the_first_pulse():
    swing, pulses = txmeasure.settled_swing(search_wave([0.5, 0.15, -0.11, 0.05, 0.6]), VDD, 1.5e-9)
    assert pulses == 4
    assert swing == pytest.approx(0.61, abs=1e-9)


def test_no_settled_pulse_fails():
    with pytest.raises(txmeasure.MeasureError, match="no pulse"):
        txmeasure.settled_swing(search_wave([0.1] * 5), VDD, 9.5e-9)


def write(path, wave, columns=COLUMNS):
    rows = np.column_stack([wave[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_command_on_a_written_file(tmp_path):
    path = tmp_path / "search_wave.txt"
    write(path, search_wave([0.5, 0.15, -0.11, 0.05, 0.6]))
    result = subprocess.run([sys.executable, os.path.join(POST, "swing_post.py"), "--wave", str(path),
                             "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "swing_mvpp = 260" in result.stdout
    assert "swing_pulses = 3" in result.stdout


def test_command_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "search_wave.txt"
    write(path, search_wave([0.1] * 5), columns=COLUMNS[:-1])
    result = subprocess.run([sys.executable, os.path.join(POST, "swing_post.py"), "--wave", str(path),
                             "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "gen_en" in result.stderr
    assert "swing_mvpp" not in result.stdout


def test_command_fails_without_waveform(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(POST, "swing_post.py"), "--wave",
                             str(tmp_path / "none.txt"), "--vdd", str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
