"""Known-answer tests of the tx measurements"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)
import txmeasure  # noqa: E402

TAU = 450e-12
F_LO = 5.3e9
STEP = 1e-12
VDD = 1.2


def monocycle(t, centre, area_error=0.0):
    """Gaussian monocycle t exp(-t^2/tau^2), peak 1, with its second lobe scaled by 1 - area_error."""
    x = (t - centre) / TAU
    shape = x * np.exp(-x * x) * math.sqrt(2.0 * math.e)
    return np.where(x < 0, shape * (1.0 - area_error), shape)


# Single-period spectrum

def test_ideal_null_depth():
    time = np.arange(0, 4e-9, STEP)
    vout = monocycle(time, 2e-9) * np.cos(2 * math.pi * F_LO * time)
    frequency, magnitude = txmeasure.single_period_spectrum(time, vout, 1e-9)
    depth = txmeasure.null_depth_db(frequency, magnitude, F_LO)
    print(f"ideal monocycle, tau 450 ps: null {depth:.2f} dB")
    assert depth == pytest.approx(29.6, abs=0.3)

    # The spectral peak must sit near f_LO plus or minus 500 MHz
    peak = frequency[np.argmax(magnitude)]
    assert abs(abs(peak - F_LO) - 500e6) < 20e6


def test_null_window_width():
    time = np.arange(0, 4e-9, STEP)
    vout = monocycle(time, 2e-9) * np.cos(2 * math.pi * F_LO * time)
    frequency, magnitude = txmeasure.single_period_spectrum(time, vout, 1e-9)
    wide = txmeasure.null_depth_db(frequency, magnitude, F_LO, half_width=20e6)
    assert wide == pytest.approx(23.6, abs=0.4)


def test_same_sign_lobes_fill_the_null():
    time = np.arange(0, 4e-9, STEP)
    x = (time - 2e-9) / TAU
    gaussian = np.exp(-x * x)
    vout = gaussian * np.cos(2 * math.pi * F_LO * time)
    frequency, magnitude = txmeasure.single_period_spectrum(time, vout, 1e-9)
    assert txmeasure.null_depth_db(frequency, magnitude, F_LO) < 1.0


def test_net_area_fills_the_null():
    time = np.arange(0, 4e-9, STEP)
    clean = monocycle(time, 2e-9) * np.cos(2 * math.pi * F_LO * time)
    skewed = monocycle(time, 2e-9, area_error=0.10) * np.cos(2 * math.pi * F_LO * time)
    depths = []
    for vout in (clean, skewed):
        frequency, magnitude = txmeasure.single_period_spectrum(time, vout, 1e-9)
        depths.append(txmeasure.null_depth_db(frequency, magnitude, F_LO))
    assert depths[1] < depths[0] - 5.0


def test_tone_amplitude():
    time = np.arange(0, 10e-9, STEP)
    value = 0.004 * np.sin(2 * math.pi * F_LO * time + 0.3) + 0.001
    assert txmeasure.tone_amplitude(time, value, F_LO, 1e-9, 9e-9) == pytest.approx(0.004, rel=0.01)
    assert txmeasure.peak_amplitude(time, value, 1e-9, 9e-9) == pytest.approx(0.004, rel=0.01)


def test_lo_frequency():
    time = np.arange(0, 10e-9, STEP)
    value = 0.6 * np.sin(2 * math.pi * 5.17e9 * time)
    assert txmeasure.lo_frequency(time, value, 1e-9, 9e-9) == pytest.approx(5.17e9, rel=1e-3)


# Whole tx measurement on a synthetic bench waveform

def synthetic_burst(bits, defects=None, flipped=None, residual_pre=0.02, residual_post=0.003,
                    second_post=0.0, post_phase=-math.pi / 2):
    """A bench waveform with calibration windows and a burst of ideal pulses."""
    defects = defects or {}
    time = np.arange(0, 60e-9, STEP)
    clock_phase = (time % 2e-9) < 1e-9
    clk = np.where(clock_phase, VDD, 0.0)
    hold_en = np.where((time > 10e-9) & (time < 20e-9), VDD, 0.0)
    ready = np.where(time > 28e-9, VDD, 0.0)
    gen_en = np.zeros_like(time)
    data = np.zeros_like(time)
    lf = np.zeros_like(time)
    vlo = 0.6 * np.cos(2 * math.pi * F_LO * time)
    vout = np.zeros_like(time)

    # Residual LO before and after the code is set
    vout += np.where((time > 2e-9) & (time < 10e-9), residual_pre * np.sin(2 * math.pi * F_LO * time), 0.0)
    vout += np.where((time > 20e-9) & (time < 28e-9),
                     residual_post * np.cos(2 * math.pi * F_LO * time + post_phase), 0.0)
    vout += np.where((time > 20e-9) & (time < 28e-9), second_post * np.cos(4 * math.pi * F_LO * time), 0.0)

    # Bits latched on rising edges from 32 ns, launched on the falling edge after
    for index, bit in enumerate(bits):
        rise = 32e-9 + 2e-9 * index
        gen_en = np.where((time > rise - 1.5e-9) & (time < rise + 0.5e-9), VDD, gen_en)
        data = np.where((time > rise - 1e-9) & (time < rise + 1e-9), VDD * bit, data)
        sign = 1.0 if bit else -1.0
        pulse = sign * monocycle(time, rise + 1.6e-9, defects.get(index, 0.0))
        lf += 0.3 * pulse
        rf_sign = -1.0 if flipped == index else 1.0
        vout += 0.2 * rf_sign * pulse * np.cos(2 * math.pi * F_LO * time)

    power = np.where((time > 31e-9) & (time < 49e-9), 0.010, 0.002)
    return {"time": time, "vout": vout, "vlo": vlo, "lf": lf, "clk": clk, "data": data,
            "gen_en": gen_en, "hold_en": hold_en, "ready": ready, "power": power}


PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]


def test_burst_figures():
    figures, notes = txmeasure.measure(synthetic_burst(PATTERN), VDD)
    for line in notes:
        print(line)
    assert figures["bits_sent"] == 8
    assert figures["bits_ok"] == 8
    assert figures["f_lo_ghz"] == pytest.approx(5.3, abs=0.005)
    assert figures["swing_mvpp"] == pytest.approx(400, rel=0.03)
    assert figures["residual_lo_db"] == pytest.approx(20 * math.log10(0.003 / 0.2), abs=0.3)
    assert figures["residual_precal_db"] == pytest.approx(20 * math.log10(0.02 / 0.2), abs=0.3)
    assert figures["power_mw"] == pytest.approx(10.0, rel=0.01)
    assert figures["null_depth_db"] > 25


@pytest.mark.parametrize("worst", [1, 6])
def test_worst_pulse_sets_the_null(worst):
    """Unequal pulses in both orders: the shallower null is reported."""
    other = 7 - worst
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, defects={worst: 0.2, other: 0.05}), VDD)
    single_time = np.arange(0, 4e-9, STEP)
    vout = monocycle(single_time, 2e-9, 0.2) * np.cos(2 * math.pi * F_LO * single_time)
    frequency, magnitude = txmeasure.single_period_spectrum(single_time, vout, 1e-9)
    expected = txmeasure.null_depth_db(frequency, magnitude, F_LO)
    assert figures["null_depth_db"] == pytest.approx(expected, abs=1.5)
    assert figures["worst_index"] == worst


def test_wrong_polarity_counts():
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, flipped=3), VDD)
    assert figures["bits_ok"] == 7


def test_residual_is_the_idle_peak_not_the_tone():
    # A 1 mV tone at f_LO under a 6 mV tone at 2f_LO, both peaking together: the residual is the
    # 7 mV peak, and the tones stay apart as diagnostics
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, residual_post=0.001, second_post=0.006,
                                                   post_phase=0.0), VDD)
    assert figures["residual_lo_db"] == pytest.approx(20 * math.log10(0.007 / 0.2), abs=0.3)
    assert figures["residual_tone_db"] == pytest.approx(20 * math.log10(0.001 / 0.2), abs=0.3)
    assert figures["residual_2lo_db"] == pytest.approx(20 * math.log10(0.006 / 0.2), abs=0.3)


def test_residual_peak_with_the_tones_out_of_phase():
    # A 4 mV tone in quadrature with the LO and 2 mV at 2f_LO: the peak of the sum is 6 mV
    time = np.arange(0, 2e-9, STEP)
    phase = 2 * math.pi * F_LO * time
    expected = np.max(np.abs(0.004 * np.cos(phase - math.pi / 2) + 0.002 * np.cos(2 * phase)))
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, residual_post=0.004, second_post=0.002), VDD)
    assert expected == pytest.approx(0.006, rel=0.01)
    assert figures["residual_lo_db"] == pytest.approx(20 * math.log10(expected / 0.2), abs=0.2)
    assert figures["residual_lo_db"] > figures["residual_tone_db"] + 3.0


@pytest.mark.parametrize("phase, in_phase, quadrature", [(0.0, 3.0, 0.0), (-math.pi / 2, 0.0, -3.0),
                                                         (math.pi, -3.0, 0.0), (math.pi / 2, 0.0, 3.0)])
def test_residual_tone_parts_against_the_lo(phase, in_phase, quadrature):
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, residual_post=0.003, post_phase=phase), VDD)
    assert figures["residual_tone_i_mv"] == pytest.approx(in_phase, abs=0.05)
    assert figures["residual_tone_q_mv"] == pytest.approx(quadrature, abs=0.05)


def test_second_harmonic_parts_against_the_lo():
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, residual_post=0.0, second_post=0.006), VDD)
    assert figures["residual_2lo_i_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["residual_2lo_q_mv"] == pytest.approx(0.0, abs=0.1)


def test_residual_windows_not_swapped():
    figures, _ = txmeasure.measure(synthetic_burst(PATTERN, residual_pre=0.004, residual_post=0.03), VDD)
    assert figures["residual_lo_db"] > figures["residual_precal_db"]


# Inputs that must fail

def write_wave(path, wave, columns=txmeasure.COLUMNS):
    rows = np.column_stack([wave[name] for name in columns])[::5]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_missing_file(tmp_path):
    with pytest.raises(txmeasure.MeasureError, match="missing"):
        txmeasure.load_waveform(str(tmp_path / "none.txt"))


def test_garbled_file(tmp_path):
    path = tmp_path / "tx_wave.txt"
    write_wave(path, synthetic_burst(PATTERN))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(txmeasure.MeasureError):
        txmeasure.load_waveform(str(path))


def test_missing_column(tmp_path):
    path = tmp_path / "tx_wave.txt"
    write_wave(path, synthetic_burst(PATTERN), columns=txmeasure.COLUMNS[:-1])
    with pytest.raises(txmeasure.MeasureError, match="power"):
        txmeasure.load_waveform(str(path))


def test_command_fails_without_waveform(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(POST, "tx_post.py"), "--vdd", "1.2",
                             "--wave", str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "null_depth_db =" not in result.stdout


def test_command_on_a_written_file(tmp_path):
    path = tmp_path / "tx_wave.txt"
    write_wave(path, synthetic_burst(PATTERN))
    result = subprocess.run([sys.executable, os.path.join(POST, "tx_post.py"), "--vdd", "1.2",
                             "--wave", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "bits_ok = 8" in result.stdout


# Trim code sweep

def sweep_wave(best_real, slope=0.002, codes=32, start=2e-9, step=3e-9):
    time = np.arange(0, start + codes * step + 1e-9, STEP)
    vout = np.zeros_like(time)
    for code in range(codes):
        inside = (time >= start + code * step) & (time < start + (code + 1) * step)
        vout[inside] = slope * (code - best_real) * np.sin(2 * math.pi * F_LO * time[inside])
    return time, vout


@pytest.mark.parametrize("best_real, expected", [(17.3, 17), (17.7, 18), (3.6, 4), (28.2, 28)])
def test_code_sweep_finds_the_least_residual(best_real, expected):
    time, vout = sweep_wave(best_real)
    residual, best = txmeasure.code_sweep(time, vout, F_LO, 2e-9, 3e-9, 32)
    assert best == expected
    assert residual[best] == pytest.approx(0.002 * abs(expected - best_real), abs=1e-5)


def test_code_sweep_too_short():
    time, vout = sweep_wave(10.0, codes=20)
    with pytest.raises(txmeasure.MeasureError, match="ends"):
        txmeasure.code_sweep(time, vout, F_LO, 2e-9, 3e-9, 32)


# Sensing angle

@pytest.mark.parametrize("trim_deg, sense_deg, expected", [(30, 10, 20), (10, 30, -20), (100, -70, -10), (0, 0, 0)])
def test_sensing_angle(trim_deg, sense_deg, expected):
    gain = 0.7
    sense = gain * complex(math.cos(math.radians(sense_deg)), math.sin(math.radians(sense_deg)))
    trim = 0.004 * complex(math.cos(math.radians(trim_deg)), math.sin(math.radians(trim_deg)))
    injections = [0.003 + 0.001j, -0.0005 + 0.002j]
    responses = [(value * sense.conjugate()).real for value in injections]
    angle, found = txmeasure.sensing_angle(trim, injections, responses)
    assert angle == pytest.approx(expected, abs=0.01)
    assert abs(found) == pytest.approx(gain, rel=1e-6)


def test_sensing_angle_parallel_injections():
    with pytest.raises(txmeasure.MeasureError, match="parallel"):
        txmeasure.sensing_angle(0.001, [0.001 + 0.001j, 0.002 + 0.002j], [0.1, 0.2])


def test_tone_phasor_phase():
    time = np.arange(0, 10e-9, STEP)
    value = 0.01 * np.cos(2 * math.pi * F_LO * time - 0.5)
    phasor = txmeasure.tone_phasor(time, value, F_LO, 1e-9, 9e-9)
    assert abs(phasor) == pytest.approx(0.01, rel=0.01)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=0.01)
