"""Known-answer tests of the calibration-against-sweep measurement"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post", "mismatch_post.py")
F_LO = 5.3e9
STEP = 2e-12
START, CODE_STEP, CODES = 68e-9, 2e-9, 32
FIRES = [25e-9, 33e-9, 41e-9, 49e-9, 57e-9]


def synthetic(path, offset, slope, sar_code, hold_gain, hold_zero, lo_phase=0.7, durations=None, second=0.0):
    """A run with a straight-line residual over the codes and a detector with a known zero."""
    durations = np.full(CODES, CODE_STEP) if durations is None else np.asarray(durations)
    starts = START + np.concatenate([[0.0], np.cumsum(durations)[:-1]])
    time = np.arange(0, starts[-1] + durations[-1] + 0.1e-9, STEP)
    omega = 2 * math.pi * F_LO
    vlo = 0.6 * np.cos(omega * time + lo_phase)
    code = np.full(time.shape, 16.0)
    trial = [16, 8, 12, 10, 9]
    for fire, value in zip(FIRES, trial):
        code[(time >= fire - 6e-9) & (time < fire + 2e-9)] = value
    code[(time >= 59e-9) & (time < START)] = sar_code
    sweep = time >= START
    code[sweep] = np.searchsorted(starts, time[sweep], side="right") - 1
    phasor = offset + slope * code
    vout = np.real(phasor * np.exp(1j * (omega * time + lo_phase))) + second * np.cos(2 * (omega * time + lo_phase))
    hold_en = ((time >= 19e-9) & (time < 59e-9)) * 1.2
    for fire in FIRES[1:]:
        hold_en[(time >= fire - 6e-9) & (time < fire - 4e-9)] = 0.0
    cmp_clk = np.zeros(time.shape)
    for fire in FIRES:
        cmp_clk[(time >= fire) & (time < fire + 2e-9)] = 1.2
    hold_diff = hold_gain * (code - 0.5 - hold_zero)
    cmp = (hold_diff > 0) * 1.2
    ready = (time >= 67e-9) * 1.2
    columns = [vout, vlo, vout, vout, hold_diff, hold_en, cmp, cmp_clk, ready, code]
    names = ["vout", "vlo", "vrf", "vs", "hold_diff", "hold_en", "cmp", "cmp_clk", "ready", "code"]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, np.column_stack([time] + columns), fmt="%.9e")


def run(path, *extra):
    step = [] if "--durations" in extra else ["--step", str(CODE_STEP)]
    result = subprocess.run([sys.executable, POST, str(path), "--start", str(START), *step, *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(" "):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


@pytest.mark.parametrize("quadrature", [1.5e-3, -0.5e-3])
def test_line_and_detector(tmp_path, quadrature):
    # In-phase zero at code 9.5 along a trim axis 20 degrees off the LO, with a quadrature floor
    axis = np.exp(1j * math.radians(20))
    slope = 1.2e-3 * axis
    offset = (-9.5 * 1.2e-3 + 1j * quadrature) * axis
    path = tmp_path / "wave.txt"
    synthetic(path, offset, slope, sar_code=9, hold_gain=3.7e-3, hold_zero=11.0)
    status, figures, text = run(path)
    print(text)
    assert status == 0
    assert figures["zero_code"] == pytest.approx(9.5, abs=0.02)
    assert figures["floor_mv"] == pytest.approx(quadrature * 1e3, abs=0.02)
    assert figures["lsb_mv"] == pytest.approx(1.2, rel=0.01)
    assert figures["trim_angle_deg"] == pytest.approx(20, abs=0.5)
    assert figures["best_code"] in (9, 10)
    assert figures["sar_code"] == 9
    assert figures["hold_per_lsb_mv"] == pytest.approx(3.7, rel=0.01)
    assert figures["hold_zero_code"] == pytest.approx(11.0, abs=0.02)
    assert figures["detector_error_lsb"] == pytest.approx(1.5, abs=0.05)
    assert figures["precal_tone_db"] == pytest.approx(
        20 * math.log10(abs(offset + 16 * slope) / 0.1635), abs=0.1)
    # A pure tone's peak is its amplitude, and codes 9 and 10 lie equally far from the zero
    best = int(figures["peak_best_code"])
    assert best in (9, 10)
    assert figures["peak_best_db"] == pytest.approx(20 * math.log10(abs(offset + best * slope) / 0.1635), abs=0.1)
    assert figures["peak_at_sar_db"] == pytest.approx(20 * math.log10(abs(offset + 9 * slope) / 0.1635), abs=0.1)


def test_best_code_either_side(tmp_path):
    # A zero just above 20 picks 20, just below 21 picks 21
    slope = 1e-3 + 0j
    for zero, best in ((20.2, 20), (20.8, 21)):
        path = tmp_path / f"wave_{best}.txt"
        synthetic(path, -zero * slope, slope, sar_code=best, hold_gain=3e-3, hold_zero=zero)
        status, figures, text = run(path)
        assert status == 0, text
        assert figures["best_code"] == best
        assert figures["code_error_lsb"] == 0
        assert figures["peak_best_code"] == best


def test_missing_and_garbled(tmp_path):
    status, _, _ = run(tmp_path / "absent.txt")
    assert status != 0
    path = tmp_path / "garbled.txt"
    path.write_text("time vout vlo\n0 1 2\n1e-12 x 3\n")
    status, _, _ = run(path)
    assert status != 0


def test_uneven_code_times(tmp_path):
    # Longer steps after the carries must not shift the codes
    durations = [3.5e-9 if code % 8 == 0 else 1.75e-9 if code % 4 == 0 else 1.3e-9 for code in range(CODES)]
    slope = 1.1e-3 * np.exp(1j * 0.3)
    path = tmp_path / "wave.txt"
    synthetic(path, -12.3 * slope, slope, sar_code=12, hold_gain=3e-3, hold_zero=12.3, durations=durations)
    status, figures, text = run(path, "--durations", ",".join(f"{value:g}" for value in durations), "--window", "0.85e-9")
    assert status == 0, text
    assert figures["zero_code"] == pytest.approx(12.3, abs=0.02)
    assert figures["best_code"] == 12
    assert figures["codes_settling"] == 0


def test_best_residual_is_the_idle_peak(tmp_path):
    # A code-independent 2 mV tone at 2f_LO raises the peak at the best code, never the tone
    slope = 1e-3 + 0j
    path = tmp_path / "wave.txt"
    synthetic(path, -20.0 * slope, slope, sar_code=20, hold_gain=3e-3, hold_zero=20.0, second=2e-3)
    status, figures, text = run(path, "--peak", "0.2")
    assert status == 0, text
    assert figures["best_code"] == 20
    assert figures["tone_best_code"] == 20
    assert figures["best_residual_db"] == pytest.approx(20 * math.log10(2e-3 / 0.2), abs=0.5)
    assert figures["tone_best_residual_db"] < -60
    assert figures["sweep_at_sar_db"] == pytest.approx(figures["best_residual_db"], abs=0.01)
