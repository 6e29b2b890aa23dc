"""Known-answer tests of the model bench's measurements"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import model_post  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

F_LO = 5.3e9
STEP = 1e-12


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


# Output network

def test_network_at_low_frequency_is_the_winding_loss():
    # Inductors short out: each side is one section's loss in series with the other's beside 50 ohm
    section = 2 * math.pi * 5.3e9 * 1.45e-9 / 10
    tapped = section * 50.0 / (section + 50.0)
    z_prim, z_load = model_post.network_response([1e3], 150e-15, 1e-9)
    print(f"primary {z_prim[0]:.4f} ohm, load {z_load[0]:.4f} ohm at 1 kHz")
    assert z_prim[0].real == pytest.approx(2 * (section + tapped), rel=1e-3)
    assert z_load[0].real == pytest.approx(2 * tapped, rel=1e-3)


def test_network_fit_recovers_its_primary():
    frequency = np.linspace(3e9, 8e9, 101)
    z_prim, _ = model_post.network_response(frequency, 170e-15, 2.5e-3)
    farad, siemens, rms = model_post.fit_network(frequency, z_prim)
    print(f"fit: {farad * 1e15:.2f} fF, {siemens * 1e3:.3f} mS, rms {rms:.2e}")
    assert farad == pytest.approx(170e-15, rel=1e-3)
    assert siemens == pytest.approx(2.5e-3, rel=1e-2)


def test_network_fit_needs_the_band():
    frequency = np.linspace(1e9, 3e9, 20)
    z_prim, _ = model_post.network_response(frequency, 170e-15, 2.5e-3)
    with pytest.raises(MeasureError):
        model_post.fit_network(frequency, z_prim)


# Generator

def generator_wave(path, bits=(1, 0)):
    time = np.arange(0, 13.5e-9, STEP)
    clk = np.where(((time - 1.025e-9) % 2e-9 < 1e-9) & (time > 1.025e-9), 1.2, 0.0)
    gen_en = np.where(((time > 4.3e-9) & (time < 5.6e-9)) | ((time > 8.3e-9) & (time < 9.6e-9)), 1.2, 0.0)
    data = np.where((time > 3.3e-9) & (time < 7.3e-9), 1.2 * bits[0], 1.2 * bits[1])
    lf = np.full(time.size, 0.5e-3)
    for launch, bit in ((6.025e-9, bits[0]), (10.025e-9, bits[1])):
        x = (time - launch - 0.6e-9) / 200e-12
        lf -= (1 if bit else -1) * 0.15 * x * np.exp(-x * x) * math.sqrt(2 * math.e)
    write_wave(path, {"time": time, "lf": lf, "lf_cm": np.full(time.size, 0.78), "clk": clk, "data": data,
                      "gen_en": gen_en})


def test_generator_tables(tmp_path):
    path = tmp_path / "generator_wave.txt"
    generator_wave(path)
    figures, tables = model_post.measure_generator(str(path), 1.2)
    print(figures)
    assert figures["lf_idle_v"] == pytest.approx(0.5e-3, abs=5e-6)
    assert figures["pulse_one_peak_mv"] == pytest.approx(150.0, rel=0.01)
    assert figures["pulse_one_lobe_spacing_ps"] == pytest.approx(1e12 * math.sqrt(2) * 200e-12, abs=6)
    assert abs(figures["pulse_one_net_area_pct"]) < 0.1
    one, zero = np.array(tables["pulse_one"]), np.array(tables["pulse_zero"])
    assert np.argmax(one) < np.argmin(one)
    assert np.argmin(zero) < np.argmax(zero)


def test_generator_wrong_bits(tmp_path):
    path = tmp_path / "generator_wave.txt"
    generator_wave(path, bits=(1, 1))
    with pytest.raises(MeasureError):
        model_post.measure_generator(str(path), 1.2)


# VCO tuning

def tuning_waves(tmp_path, frequencies, tau=400e-12, delay=100e-12):
    paths = []
    time = np.arange(0, 6.5e-9, STEP)
    since = np.clip(time - 0.525e-9 - delay, 0.0, None)
    envelope = 0.6 * np.where(time > 0.525e-9 + delay, 1.0 - np.exp(-since / tau), 0.0) + 1e-6
    for index, frequency in enumerate(frequencies):
        path = tmp_path / f"tuning_wave_{index}.txt"
        write_wave(path, {"time": time, "vlo": envelope * np.cos(2 * math.pi * frequency * time)})
        paths.append(str(path))
    return paths


def test_tuning_interpolates_and_fits_the_wake(tmp_path):
    paths = tuning_waves(tmp_path, [5.2e9, 5.0e9, 5.4e9])
    figures, values = model_post.measure_tuning(paths, [0.7, 0.6, 0.8], F_LO)
    print(figures)
    assert figures["vtune_channel_v"] == pytest.approx(0.75, abs=1e-3)
    assert values["lo_amplitude_v"] == pytest.approx(0.6, rel=0.01)
    assert values["wake_tau_s"] == pytest.approx(400e-12, rel=0.1)
    assert values["wake_delay_s"] == pytest.approx(100e-12, abs=40e-12)


def test_tuning_asks_for_a_point_outside(tmp_path):
    paths = tuning_waves(tmp_path, [5.0e9, 4.9e9, 5.1e9])
    figures, values = model_post.measure_tuning(paths, [0.7, 0.6, 0.8], F_LO)
    assert values is None
    # 200 MHz beyond the top point at 1 GHz/V, 30 % further and 5 mV more
    assert figures["vtune_next_v"] == pytest.approx(0.8 + 1.3 * 0.2 + 0.005, abs=1e-3)


def test_tuning_refuses_a_falling_frequency(tmp_path):
    paths = tuning_waves(tmp_path, [5.2e9, 5.4e9, 5.0e9])
    with pytest.raises(MeasureError):
        model_post.measure_tuning(paths, [0.7, 0.6, 0.8], F_LO)


def test_tuning_missing_wave(tmp_path):
    with pytest.raises(MeasureError):
        model_post.measure_tuning([str(tmp_path / "none.txt")] * 2, [0.6, 0.8], F_LO)


# Mixer

def test_mixer_trim_axis_and_conversion(tmp_path):
    time = np.arange(0, 17.2e-9, STEP)
    phase = 2 * math.pi * F_LO * time + 0.7
    mid = 3e-3 + 1e-3j
    step = -2e-3 + 4e-3j
    coefficients = (0.8 - 0.3j, 0.05 + 0.02j, -0.4 + 0.1j)
    tones = [mid, mid + 4 * step, mid - 4 * step]
    for level in model_post.MIXER_LEVELS:
        tones.append(mid + sum(c * level ** (k + 1) for k, c in enumerate(coefficients)))
    phasor = np.full(time.size, tones[0], dtype=complex)
    for (start, _), tone in zip(model_post.MIXER_WINDOWS, tones):
        phasor[time >= start - 1.0e-9] = tone
    vprim = np.real(phasor * np.exp(1j * phase))
    path = tmp_path / "mixer_wave.txt"
    write_wave(path, {"time": time, "vlo": 0.6 * np.cos(phase), "vprim": vprim, "vout": 0.5 * vprim})
    mixer = model_post.measure_mixer(str(path))
    print(mixer)
    assert abs(mixer["mid"] - mid) < 1e-5
    assert abs(mixer["step"] - step) < 1e-5
    for found, expected in zip(mixer["coefficients"], coefficients):
        assert abs(found - expected) < 0.03 * abs(expected)
    assert abs(mixer["load_over_prim"] - 0.5) < 1e-3


# Detector

def test_detector_gain_angle_and_memory(tmp_path):
    time = np.arange(0, 16.5e-9, STEP)
    phase = 2 * math.pi * F_LO * time
    sense = 0.64 * np.exp(1j * math.radians(10.0))
    offset = 0.2e-3
    paths = []
    for index, injection in enumerate((5e-3, 5e-3j, 0.0)):
        response = np.real(np.conj(sense) * injection) if injection else 0.0
        hold = np.full(time.size, offset + response)
        hold[time > 8.5e-9] = offset + 0.05 * response
        path = tmp_path / f"detector_wave_{index}.txt"
        write_wave(path, {"time": time, "vlo": np.cos(phase),
                          "vprim": np.real(injection * np.exp(1j * phase)), "hold": hold})
        paths.append(str(path))
    detector = model_post.measure_detector(paths, F_LO, trim_step=1.0 + 0.0j)
    print(detector)
    assert detector["gain"] == pytest.approx(0.64, rel=1e-3)
    assert detector["angle_deg"] == pytest.approx(-10.0, abs=0.1)
    assert detector["offset_v"] == pytest.approx(offset, rel=1e-6)
    assert detector["memory"] == pytest.approx(0.05, rel=1e-3)


# Model against transistors

@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_each_worst_pulse(tmp_path, monkeypatch, order):
    depths = {"check_wave.txt": [31.0, 28.0, 30.0][::order], "model_check.txt": [29.0, 33.0, 30.5][::order]}

    def fake(path, vdd):
        return {"depths": depths[os.path.basename(path)], "f_lo": F_LO, "peak": 0.17,
                "residual_db": -45.0, "swing": 0.34}

    monkeypatch.setattr(model_post, "burst_figures", fake)
    args = type("Args", (), {"dir": str(tmp_path), "vdd": 1.2, "code": 15})
    figures = dict(line.split(" = ") for line in model_post.compare(args).splitlines() if " = " in line)
    print(figures)
    assert float(figures["null_depth_tx_db"]) == pytest.approx(28.0)
    assert float(figures["null_depth_model_db"]) == pytest.approx(29.0)
    assert float(figures["null_error_db"]) == pytest.approx(1.0)


def test_compare_error_is_never_negative(tmp_path, monkeypatch):
    depths = {"check_wave.txt": [25.0], "model_check.txt": [27.5]}
    monkeypatch.setattr(model_post, "burst_figures", lambda path, vdd: {
        "depths": depths[os.path.basename(path)], "f_lo": F_LO, "peak": 0.17, "residual_db": -45.0, "swing": 0.34})
    args = type("Args", (), {"dir": str(tmp_path), "vdd": 1.2, "code": 15})
    text = model_post.compare(args)
    assert "null_error_db = 2.5" in text


def test_compare_without_the_transistor_run(tmp_path):
    args = type("Args", (), {"dir": str(tmp_path), "vdd": 1.2, "code": 15})
    with pytest.raises(MeasureError):
        model_post.compare(args)


# Long train

def train_wave(bits, idle=0.1e-6, residual=2e-3, residual_deg=60.0, common=1e-3, pulse=0.2):
    """Idle residual tone, then one pulse a bit with a bit-independent tone from the first launch."""
    step = 2e-12
    start_gen = 4.325e-9 + idle
    time = np.arange(6e-9, start_gen + 2e-9 * len(bits) + 2e-9, step)
    vlo = np.cos(2 * math.pi * F_LO * time)
    clk = ((time - 1.025e-9) % 2e-9 < 1e-9).astype(float)
    gen_en = ((time >= start_gen) & (time < start_gen + 2e-9 * len(bits))).astype(float)
    index = np.clip(((time - start_gen) // 2e-9).astype(int), 0, len(bits) - 1)
    data = np.where(gen_en > 0, np.array(bits)[index], 0).astype(float)
    vout = residual * np.cos(2 * math.pi * F_LO * time + math.radians(residual_deg))
    first_launch = start_gen + 1.7e-9
    vout = vout + np.where(time >= first_launch - 0.5e-9, common, 0.0) * np.cos(2 * math.pi * F_LO * time)
    for number, bit in enumerate(bits):
        centre = first_launch + 2e-9 * number + 0.4e-9
        envelope = np.exp(-0.5 * ((time - centre) / 0.12e-9) ** 2)
        vout = vout + (1 if bit else -1) * pulse * envelope * np.cos(2 * math.pi * F_LO * time)
    return {"time": time, "vout": vout, "vlo": vlo, "clk": clk, "gen_en": gen_en, "data": data}


def balanced_bits(count=64):
    generator = np.random.default_rng(3)
    bits = [1] * (count // 2) + [0] * (count // 2)
    generator.shuffle(bits)
    return bits


def test_train_tone_split_into_idle_and_common_part():
    wave = train_wave(balanced_bits())
    tones = model_post.train_tones(wave)
    figures = model_post.train_figures(tones)
    total = abs(2e-3 * np.exp(1j * math.radians(60.0)) + 1e-3)
    peak = tones["peak"]
    print(figures)
    assert tones["pulses"] == 64 and tones["ones"] == 32
    assert figures["lo_line_idle_db"] == pytest.approx(20 * math.log10(2e-3 / peak), abs=0.05)
    assert figures["lo_line_common_db"] == pytest.approx(20 * math.log10(1e-3 / peak), abs=0.1)
    assert figures["lo_line_db"] == pytest.approx(20 * math.log10(total / peak), abs=0.1)


def test_train_tone_follows_the_residual_phase():
    # The same parts opposed give a smaller tone than in phase
    opposed = model_post.train_figures(model_post.train_tones(train_wave(balanced_bits(), residual_deg=180.0)))
    aligned = model_post.train_figures(model_post.train_tones(train_wave(balanced_bits(), residual_deg=0.0)))
    print(opposed["lo_line_db"], aligned["lo_line_db"])
    assert aligned["lo_line_db"] - opposed["lo_line_db"] == pytest.approx(20 * math.log10(3.0), abs=0.1)


def test_train_zoom_passes_through_the_tone():
    tones = model_post.train_tones(train_wave(balanced_bits()))
    frequency, amplitude = model_post.zoom_spectrum(tones["grid"], tones["values"], tones["f_lo"])
    centre = int(np.argmin(np.abs(frequency - tones["f_lo"])))
    assert frequency[centre] == pytest.approx(tones["f_lo"], abs=1.0)
    assert amplitude[centre] == pytest.approx(abs(tones["train"]), rel=1e-6)


def test_train_unbalanced():
    bits = balanced_bits()
    bits[bits.index(0)] = 1
    with pytest.raises(MeasureError):
        model_post.train_tones(train_wave(bits))


def test_train_without_idle_stretch():
    with pytest.raises(MeasureError):
        model_post.train_tones(train_wave(balanced_bits(), idle=5e-9))


def test_train_garbled(tmp_path):
    path = tmp_path / "model_train.txt"
    path.write_text("time vout vlo clk gen_en data\n1e-9 0.1 x 0 0 0\n")
    args = type("Args", (), {"wave": str(path), "plot": None, "corner": "tt"})
    with pytest.raises((MeasureError, ValueError)):
        model_post.train(args)


# Mismatch samples

def spread_wave(path, feed, step):
    """LO and primary of one mixer sample: feed-through at code 16 until 3.4 ns, then four steps more."""
    time = np.arange(0, 7e-9, STEP)
    vlo = np.cos(2 * math.pi * F_LO * time)
    phasor = np.where(time < 3.4e-9, feed, feed + 4 * step)
    vprim = np.real(phasor * np.exp(2j * math.pi * F_LO * time))
    write_wave(path, {"time": time, "vlo": vlo, "vprim": vprim})


def test_sample_zero_on_the_trim_axis(tmp_path):
    # Trim axis at 30 degrees, feed-through 2.5 LSB against it and 0.5 LSB across it
    step = 4e-3 * np.exp(1j * math.radians(30.0))
    spread_wave(tmp_path / "wave.txt", (-2.5 + 0.5j) * step, step)
    zero, quadrature, lsb = model_post.sample_zero(str(tmp_path / "wave.txt"))
    print(zero, quadrature, lsb)
    assert zero == pytest.approx(18.5, abs=0.01)
    assert quadrature == pytest.approx(0.5, abs=0.01)
    assert lsb == pytest.approx(4.0, rel=1e-3)


def test_sample_zero_sign_of_the_feed_through(tmp_path):
    step = 4e-3 + 0j
    spread_wave(tmp_path / "wave.txt", 2.5 * step, step)
    zero, _, _ = model_post.sample_zero(str(tmp_path / "wave.txt"))
    assert zero == pytest.approx(13.5, abs=0.01)


def test_spreads_are_sample_deviations():
    figures = model_post.spread_figures([15.0, 16.0, 17.0, 16.0], [0.1, -0.1, 0.1, -0.1], [0.5, -0.5, 1.5, -1.5])
    print(figures)
    assert figures["zero_sigma_lsb"] == pytest.approx(math.sqrt(2.0 / 3.0))
    assert figures["quad_sigma_lsb"] == pytest.approx(math.sqrt(0.04 / 3.0))
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(5.0 / 3.0))
    assert figures["zero_mean_code"] == pytest.approx(16.0)


def test_spreads_need_their_samples():
    with pytest.raises(MeasureError):
        model_post.spread_figures([15.0, 16.0, 17.0, 16.0], [0.0] * 4, [0.5, -0.5])
    with pytest.raises(MeasureError):
        model_post.spread_figures([15.0, 16.0], [0.0] * 2, [0.5, -0.5, 0.1, 0.2])
    with pytest.raises(MeasureError):
        model_post.spread_figures([15.0, 16.0, float("nan"), 16.0], [0.0] * 4, [0.5, -0.5, 0.1, 0.2])


def test_spreads_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vlo vprim\n0 1 x\n")
    args = type("Args", (), {"waves": [str(path)] * 4, "offsets": "0.1,0.2,0.3,0.4"})
    with pytest.raises((MeasureError, ValueError)):
        model_post.spreads(args)
    args = type("Args", (), {"waves": [], "offsets": "0.1,zero"})
    with pytest.raises(MeasureError):
        model_post.spreads(args)


# Calibration record

def record_rows(residuals):
    rows = []
    for index, residual in enumerate(residuals):
        rows.append([index, 0.0, 0.0, 0.0, 16, residual, 0.0])
    return np.array(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_record_share_and_worst(order):
    # 10 mV at the primary is 5 mV at the load, -30 dB of a 158 mV peak
    residuals = [1.0, 20.0, -0.5, 3.0][::order]
    text = model_post.record_figures(record_rows(residuals), lsb_mv=5.0, load_over_prim=0.5, peak_v=0.158)
    figures = dict(line.split(" = ") for line in text.splitlines())
    print(figures)
    assert float(figures["record_pass_pct"]) == pytest.approx(75.0)
    assert float(figures["record_worst_db"]) == pytest.approx(20 * math.log10(10.0 / 158.0), abs=0.01)


def test_record_garbled(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1.0 0.0 0.0 16 x 0.0\n")
    (tmp_path / "compare.json").write_text('{"pulse_peak_v": 0.16}')
    params = tmp_path / "params.json"
    params.write_text('{"lsb_mv": 5.0, "load_over_prim": 0.5}')
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "model_post.py"), "record",
                             "--record", str(path), "--params", str(params)], capture_output=True, text=True)
    assert result.returncode != 0


# SystemVerilog model

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_sv_network_matches_the_equations(tmp_path):
    # A feed-through current alone: the model's primary must settle at |Z_prim| times it
    farad, siemens, current = 150e-15, 2.5e-3, 1e-3
    z_prim, z_load = model_post.network_response([F_LO], farad, siemens)
    values = {
        "pulse_step_s": 5e-12, "pulse_start_s": -0.3e-9, "pulse_one": [0.0] * 20, "pulse_zero": [0.0] * 20,
        "jitter_s": 0.0, "tune_v": [0.5, 0.9], "tune_hz": [F_LO, F_LO], "vtune_v": 0.7,
        "lo_amplitude_v": 0.6, "wake_delay_s": 0.0, "wake_tau_s": 1e-12,
        "feed_re_a": current, "feed_im_a": 0.0, "trim_re_a": 0.0, "trim_im_a": 0.0,
        "conv1_re": 0.0, "conv1_im": 0.0, "conv2_re": 0.0, "conv2_im": 0.0, "conv3_re": 0.0, "conv3_im": 0.0,
        "section_henry": model_post.SECTION_H, "coupling": model_post.COUPLING,
        "section_ohm": 2 * math.pi * 5.3e9 * 1.45e-9 / 10, "pad_farad": 150e-15, "load_ohm": 100.0,
        "prim_farad": farad, "prim_siemens": siemens,
        "ft_i_mv": 0.0, "ft_q_mv": 0.0, "lsb_mv": 5.0, "angle_deg": 0.0, "detector_gain": 0.64,
        "detector_offset_mv": 0.0, "noise_mv": 0.0, "memory": 0.0,
    }
    params = tmp_path / "params.txt"
    model_post.write_sv_parameters(str(params), values)
    binary = tmp_path / "tb"
    sources = [os.path.join(ROOT, "model", name) for name in ("anp_tx_model.sv", "anp_signdet_model.sv",
                                                             "anp_tx_model_tb.sv")]
    sources.append(os.path.join(ROOT, "rtl", "anp_cal.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    wave = tmp_path / "check.txt"
    print("running the model in Icarus")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", "+mode=check", "+code=16",
                             f"+wave={wave}"], capture_output=True, text=True)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    rows = np.loadtxt(wave, skiprows=1)
    time, vout, vprim = rows[:, 0], rows[:, 1], rows[:, 3]
    late = time > 3.5e-9
    primary = 0.5 * (np.max(vprim[late]) - np.min(vprim[late]))
    load = 0.5 * (np.max(vout[late]) - np.min(vout[late]))
    print(f"primary {primary * 1e3:.3f} mV against {abs(z_prim[0]) * current * 1e3:.3f} mV")
    assert primary == pytest.approx(abs(z_prim[0]) * current, rel=0.01)
    assert load == pytest.approx(abs(z_load[0]) * current, rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_sv_model_refuses_an_incomplete_file(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("lsb_mv 0 5.0\nend 0 0\n")
    binary = tmp_path / "tb"
    sources = [os.path.join(ROOT, "model", name) for name in ("anp_tx_model.sv", "anp_signdet_model.sv",
                                                             "anp_tx_model_tb.sv")]
    sources.append(os.path.join(ROOT, "rtl", "anp_cal.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", "+mode=check",
                             f"+wave={tmp_path / 'w.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout
