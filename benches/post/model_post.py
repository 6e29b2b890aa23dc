"""Model bench measurements"""

import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import txmeasure  # noqa: E402
from txmeasure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
PULSE_STEP = 5e-12
PULSE_BEFORE = 0.3e-9
PULSE_SPAN = 3.6e-9

# Output network of benches/models/output.spice, per side
SECTION_H = 1.45e-9
COUPLING = 0.843
SECTION_Q = 10.0
SECTION_Q_HZ = 5.3e9
PAD_F = 150e-15
LOAD_OHM = 100.0

# Mixer run: code 16, 20, 12, then lf of +0.3, -0.3 and +0.1 V at code 16
MIXER_WINDOWS = ((3.8e-9, 5.0e-9), (6.2e-9, 7.4e-9), (8.6e-9, 9.8e-9),
                 (11.0e-9, 12.2e-9), (13.4e-9, 14.6e-9), (15.8e-9, 17.0e-9))
MIXER_LEVELS = (0.3, -0.3, 0.1)

# Check run: idle window and bits
CHECK_IDLE = (3.5e-9, 5.8e-9)
CHECK_BITS = 4


def load(path, columns):
    return txmeasure.load_waveform(path, columns=("time",) + tuple(columns))


def phasor_to_lo(wave, name, start, stop, frequency=None):
    """Tone of a column relative to the LO's own phase, and the LO frequency used."""
    if frequency is None:
        frequency = txmeasure.lo_frequency(wave["time"], wave["vlo"], start, stop)
    lo = txmeasure.tone_phasor(wave["time"], wave["vlo"], frequency, start, stop)
    if abs(lo) <= 0.0:
        raise MeasureError(f"no LO between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    tone = txmeasure.tone_phasor(wave["time"], wave[name], frequency, start, stop)
    return tone / (lo / abs(lo)), frequency


# Output network

def network_response(frequency, prim_farad, prim_siemens):
    """Primary and load voltage, both differential, for 1 A into rf_p and out of rf_n."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2.0 * math.pi * frequency
    resistance = 2.0 * math.pi * SECTION_Q_HZ * SECTION_H / SECTION_Q
    mutual = COUPLING * SECTION_H
    z_prim = np.zeros(frequency.size, dtype=complex)
    z_load = np.zeros(frequency.size, dtype=complex)
    for index, w in enumerate(omega):
        z_sections = np.array([[resistance + 1j * w * SECTION_H, 1j * w * mutual],
                               [1j * w * mutual, resistance + 1j * w * SECTION_H]])
        y_sections = np.linalg.inv(z_sections)

        # Node voltages va (antenna) and vr (primary) of one side; i1 = Y(-va, va - vr)
        y_ant = 2.0 / LOAD_OHM + 1j * w * PAD_F
        y_prim = prim_siemens + 1j * w * prim_farad
        i1_va, i1_vr = y_sections[0, 1] - y_sections[0, 0], -y_sections[0, 1]
        i2_va, i2_vr = y_sections[1, 1] - y_sections[1, 0], -y_sections[1, 1]
        matrix = np.array([[i1_va - i2_va - y_ant, i1_vr - i2_vr],
                           [i2_va, i2_vr - y_prim]])
        va, vr = np.linalg.solve(matrix, np.array([0.0, -1.0]))
        z_prim[index] = 2.0 * vr
        z_load[index] = 2.0 * va
    return z_prim, z_load


def fit_network(frequency, z_prim):
    """Primary capacitance and conductance per side that fit the AC run's primary impedance."""
    from scipy.optimize import least_squares
    band = (frequency >= 4.0e9) & (frequency <= 7.0e9)
    if np.count_nonzero(band) < 5:
        raise MeasureError("the network run holds fewer than five points between 4 and 7 GHz")
    scale = np.max(np.abs(z_prim[band]))

    def error(values):
        model, _ = network_response(frequency[band], values[0] * 1e-15, values[1] * 1e-3)
        difference = (model - z_prim[band]) / scale
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(error, [150.0, 0.5], bounds=([1.0, 0.0], [2000.0, 50.0]))
    rms = math.sqrt(np.mean(result.fun ** 2))
    return result.x[0] * 1e-15, result.x[1] * 1e-3, rms


# Generator

def measure_generator(path, vdd):
    wave = load(path, ("lf", "lf_cm", "clk", "data", "gen_en"))
    time = wave["time"]
    sent = txmeasure.launches(wave, vdd / 2.0)
    if [bit for _, _, bit in sent] != [1, 0]:
        raise MeasureError(f"the generator run launched bits {[bit for _, _, bit in sent]}, expected 1 0")
    first = sent[0][1]
    idle = (time >= first - 0.45e-9) & (time <= first - 0.05e-9)
    lf_idle = float(np.mean(wave["lf"][idle]))
    lf_cm = float(np.mean(wave["lf_cm"][idle]))

    # Take each bit's pulse from its clock's falling edge
    grid = np.arange(round(PULSE_SPAN / PULSE_STEP) + 1) * PULSE_STEP - PULSE_BEFORE
    tables = {1: [], 0: []}
    for _, launch, bit in sent:
        if launch + grid[-1] > time[-1]:
            raise MeasureError("the generator run ends before the last pulse's table")
        tables[bit].append(np.interp(launch + grid, time, wave["lf"]) - lf_idle)
    one, zero = tables[1][0], tables[0][0]

    # Lobe shape: peaks, their spacing and the net area
    figures = {"lf_cm_v": lf_cm, "lf_idle_v": lf_idle}
    for name, table in (("one", one), ("zero", zero)):
        high, low = int(np.argmax(table)), int(np.argmin(table))
        positive = np.sum(np.clip(table, 0.0, None))
        negative = -np.sum(np.clip(table, None, 0.0))
        figures[f"pulse_{name}_peak_mv"] = 1e3 * max(table[high], -table[low])
        figures[f"pulse_{name}_lobe_spacing_ps"] = 1e12 * abs(grid[low] - grid[high])
        figures[f"pulse_{name}_net_area_pct"] = 100.0 * (positive - negative) / max(positive, negative)
        above = np.nonzero(np.abs(table) > 0.5 * np.max(np.abs(table)))[0]
        figures[f"pulse_{name}_width_ps"] = 1e12 * (grid[above[-1]] - grid[above[0]])
    return figures, {"pulse_step_s": PULSE_STEP, "pulse_start_s": -PULSE_BEFORE,
                     "pulse_one": one.tolist(), "pulse_zero": zero.tolist()}


# VCO

def envelope(time, vlo):
    """Peak of |vlo| over each half cycle, at the time of the peak."""
    sign = np.sign(vlo)
    edges = np.nonzero(sign[:-1] != sign[1:])[0]
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        segment = np.abs(vlo[start:stop + 1])
        times.append(time[start + int(np.argmax(segment))])
        peaks.append(float(np.max(segment)))
    return np.array(times), np.array(peaks)


def measure_tuning(paths, points, target, enable=0.525e-9):
    if len(paths) != len(points) or len(points) < 2:
        raise MeasureError("the tuning run needs one waveform for each of at least two points")
    frequencies = []
    for path in paths:
        wave = load(path, ("vlo",))
        frequencies.append(txmeasure.lo_frequency(wave["time"], wave["vlo"], 4.5e-9, 6.5e-9))
    order = np.argsort(points)
    volts = np.array(points)[order]
    hertz = np.array(frequencies)[order]
    if np.any(np.diff(hertz) <= 0):
        raise MeasureError(f"the LO frequency {hertz} does not rise with vtune {volts}")
    if not hertz[0] <= target <= hertz[-1]:
        # Extrapolate from the nearest two points, 30 % further so that the next point brackets
        # the channel even where the tuning curve flattens
        pair = slice(0, 2) if target < hertz[0] else slice(-2, None)
        slope = (hertz[pair][1] - hertz[pair][0]) / (volts[pair][1] - volts[pair][0])
        nearest = 0 if target < hertz[0] else -1
        reach = 1.3 * (target - hertz[nearest]) / slope
        estimate = volts[nearest] + reach + math.copysign(0.005, reach)
        return {"vtune_next_v": float(np.clip(estimate, 0.1, 1.1))}, None
    vtune = float(np.interp(target, hertz, volts))

    # Wake of the first point: delay and time constant from the 50 and 90 % times
    wave = load(paths[0], ("vlo",))
    times, peaks = envelope(wave["time"], wave["vlo"])
    final = float(np.median(peaks[times >= 4.5e-9]))
    late = times >= enable

    def reach(share):
        above = np.nonzero(late & (peaks >= share * final))[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"the LO never reaches {share * 100:.0f} % of its amplitude after enable")
        index = above[0]
        fraction = (share * final - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
        return times[index - 1] + fraction * (times[index] - times[index - 1])

    tau = (reach(0.9) - reach(0.5)) / math.log(5.0)
    delay = reach(0.5) - tau * math.log(2.0) - enable
    figures = {"vtune_channel_v": vtune, "lo_amplitude_v": final,
               "wake_delay_ps": delay * 1e12, "wake_tau_ps": tau * 1e12}
    for volt, frequency in zip(volts, hertz):
        figures[f"f_at_{volt:.2f}_ghz".replace(".", "p", 1)] = frequency / 1e9
    return figures, {"tune_v": volts.tolist(), "tune_hz": hertz.tolist(), "vtune_v": vtune,
                     "lo_amplitude_v": final, "wake_delay_s": delay, "wake_tau_s": tau}


# Mixer, network and detector

def measure_mixer(path):
    wave = load(path, ("vlo", "vprim", "vout"))
    frequency = txmeasure.lo_frequency(wave["time"], wave["vlo"], MIXER_WINDOWS[0][0], MIXER_WINDOWS[-1][1])
    tones, loads = [], []
    for start, stop in MIXER_WINDOWS:
        tone, _ = phasor_to_lo(wave, "vprim", start, stop, frequency)
        load_tone, _ = phasor_to_lo(wave, "vout", start, stop, frequency)
        tones.append(tone)
        loads.append(load_tone)
    mid, up, down = tones[0], tones[1], tones[2]
    step = (up - down) / 8.0
    linearity = abs((up - mid) - 4.0 * step) / abs(4.0 * step)

    # Conversion as a complex cubic in lf, from the three static levels
    levels = np.array(MIXER_LEVELS)
    matrix = np.vstack([levels, levels ** 2, levels ** 3]).T
    coefficients = np.linalg.solve(matrix.astype(complex), np.array(tones[3:]) - mid)
    return {"mid": mid, "step": step, "linearity": linearity, "coefficients": coefficients,
            "load_over_prim": loads[0] / tones[0] if abs(tones[0]) > 0 else complex(0.0),
            "f_lo_hz": frequency}


def measure_network(path):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"network run {path} cannot be read: {error}") from None
    if rows.shape[1] != 5 or rows.shape[0] < 10:
        raise MeasureError(f"network run {path} has {rows.shape} values, expected 5 columns")
    frequency = rows[:, 0]
    z_prim = rows[:, 1] + 1j * rows[:, 2]
    z_load = rows[:, 3] + 1j * rows[:, 4]
    return frequency, z_prim, z_load


def hold_level(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples of the hold between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(wave["hold"][inside]))


def measure_detector(paths, frequency, trim_step):
    waves = [load(path, ("vlo", "vprim", "hold")) for path in paths]
    # Held values just before the comparator fires at 6.5 and 14.5 ns
    offset = hold_level(waves[2], 6.25e-9, 6.45e-9)
    injections, responses = [], []
    for wave in waves[:2]:
        tone, _ = phasor_to_lo(wave, "vprim", 3.0e-9, 6.45e-9, frequency)
        injections.append(tone)
        responses.append(hold_level(wave, 6.25e-9, 6.45e-9) - offset)
    angle, sense = txmeasure.sensing_angle(trim_step, injections, responses)
    if abs(responses[0]) <= 0.0:
        raise MeasureError("the detector did not respond to the tone in phase")
    memory = (hold_level(waves[0], 14.25e-9, 14.45e-9) - offset) / responses[0]
    return {"gain": abs(sense), "angle_deg": angle, "offset_v": offset, "memory": memory}


def parameters(args):
    with open(os.path.join(args.dir, "generator.json")) as handle:
        generator = json.load(handle)
    with open(os.path.join(args.dir, "tuning.json")) as handle:
        tuning = json.load(handle)
    mixer = measure_mixer(os.path.join(args.dir, "mixer_wave.txt"))
    frequency, z_prim, z_load = measure_network(os.path.join(args.dir, "network_ac.txt"))
    prim_farad, prim_siemens, fit_rms = fit_network(frequency, z_prim)
    f_lo = mixer["f_lo_hz"]
    z_lo, z_lo_load = network_response([f_lo], prim_farad, prim_siemens)
    z_lo, z_lo_load = z_lo[0], z_lo_load[0]
    detector = measure_detector([os.path.join(args.dir, f"detector_wave_{index}.txt") for index in range(3)],
                                args.target, mixer["step"])

    # Feed-through and trim on the trim's own axis, in mV at the primary
    axis = mixer["step"] / abs(mixer["step"])
    feedthrough = mixer["mid"] / axis

    # Noise estimates
    kt = BOLTZMANN * (273.15 + args.temp)
    poly_ratio = args.poly_noise_v / math.sqrt(kt / 1e-12)
    jitter = args.delay_noise_v / args.delay_slope_v_per_s

    # Currents into the primary for the network model
    to_current = 1.0 / z_lo
    values = dict(generator)
    values.update({
        "tune_v": tuning["tune_v"], "tune_hz": tuning["tune_hz"], "vtune_v": args.vtune,
        "lo_amplitude_v": tuning["lo_amplitude_v"], "wake_delay_s": tuning["wake_delay_s"],
        "wake_tau_s": tuning["wake_tau_s"],
        "feed_re_a": (mixer["mid"] * to_current).real, "feed_im_a": (mixer["mid"] * to_current).imag,
        "trim_re_a": (mixer["step"] * to_current).real, "trim_im_a": (mixer["step"] * to_current).imag,
        "prim_farad": prim_farad, "prim_siemens": prim_siemens,
        "section_henry": SECTION_H, "coupling": COUPLING,
        "section_ohm": 2.0 * math.pi * SECTION_Q_HZ * SECTION_H / SECTION_Q,
        "pad_farad": PAD_F, "load_ohm": LOAD_OHM,
        "jitter_s": jitter,
        "ft_i_mv": 1e3 * feedthrough.real, "ft_q_mv": 1e3 * feedthrough.imag, "lsb_mv": 1e3 * abs(mixer["step"]),
        "angle_deg": detector["angle_deg"], "detector_gain": detector["gain"],
        "detector_offset_mv": 1e3 * detector["offset_v"], "noise_mv": 1e3 * args.hold_noise_v,
        "memory": detector["memory"], "load_over_prim": abs(z_lo_load / z_lo),
    })
    for order, coefficient in enumerate(mixer["coefficients"], start=1):
        current = coefficient * to_current
        values[f"conv{order}_re"] = current.real
        values[f"conv{order}_im"] = current.imag
    with open(os.path.join(args.dir, args.out), "w") as handle:
        json.dump(values, handle, indent=1)
    write_sv_parameters(os.path.join(args.dir, args.sv), values)

    measured_ratio = abs(mixer["load_over_prim"])
    figures = {
        "f_lo_mixer_ghz": f_lo / 1e9, "ft_i_mv": values["ft_i_mv"], "ft_q_mv": values["ft_q_mv"],
        "lsb_mv": values["lsb_mv"], "trim_nonlinearity_pct": 100.0 * mixer["linearity"],
        "conv_gain_ma_per_v": 1e3 * abs(mixer["coefficients"][0] * to_current),
        "conv_gain_mv_per_v": 1e3 * abs(mixer["coefficients"][0]),
        "prim_cap_ff": prim_farad * 1e15, "prim_res_ohm": 1.0 / prim_siemens if prim_siemens > 0 else math.inf,
        "network_fit_rms_pct": 100.0 * fit_rms,
        "load_over_prim_model": abs(z_lo_load / z_lo), "load_over_prim_run": measured_ratio,
        "detector_gain": detector["gain"], "detector_angle_deg": detector["angle_deg"],
        "detector_offset_mv": values["detector_offset_mv"], "hold_memory_pct": 100.0 * detector["memory"],
        "detector_noise_mv": values["noise_mv"],
        "detector_noise_lsb": values["noise_mv"] / (values["lsb_mv"] * detector["gain"]),
        "edge_jitter_fs": jitter * 1e15,
        "poly_noise_over_kt_c": poly_ratio,
    }
    lines = [f"{name} = {value:.5g}" for name, value in figures.items()]
    return "\n".join(lines)


def write_sv_parameters(path, values):
    """Parameter file that the SystemVerilog model reads with $fscanf, one name and value a line."""
    with open(path, "w") as handle:
        for name, value in values.items():
            if isinstance(value, list):
                handle.write(f"{name}_points 0 {len(value)}\n")
                for index, item in enumerate(value):
                    handle.write(f"{name} {index} {item:.9e}\n")
            else:
                handle.write(f"{name} 0 {float(value):.9e}\n")
        handle.write("end 0 0\n")


# Model against transistors

def burst_figures(path, vdd):
    wave = load(path, ("vout", "vlo", "clk", "gen_en", "data"))
    wave["lf"] = np.zeros_like(wave["time"])
    time = wave["time"]
    sent = txmeasure.launches(wave, vdd / 2.0)
    if len(sent) != CHECK_BITS:
        raise MeasureError(f"{path}: {len(sent)} pulses launched, expected {CHECK_BITS}")
    f_lo = txmeasure.lo_frequency(time, wave["vlo"], sent[0][1] - 1e-9, sent[-1][1] + 1e-9)
    offsets = [txmeasure.pulse_centre(time, wave["vout"], launch) - launch for _, launch, _ in sent]
    offset = float(np.median(offsets))
    depths = []
    for _, launch, _ in sent:
        frequency, magnitude = txmeasure.single_period_spectrum(time, wave["vout"], launch + offset - 1e-9)
        depths.append(txmeasure.null_depth_db(frequency, magnitude, f_lo))
    start, stop = CHECK_IDLE
    inside = (time >= sent[0][1] - 1e-9) & (time <= sent[-1][1] + 2e-9)
    peak = float(np.max(np.abs(wave["vout"][inside])))
    f_idle = txmeasure.lo_frequency(time, wave["vlo"], start, stop)
    tone = txmeasure.tone_amplitude(time, wave["vout"], f_idle, start, stop)
    return {"depths": depths, "f_lo": f_lo, "peak": peak, "residual_db": txmeasure.db(tone / peak),
            "swing": float(np.max(wave["vout"][inside]) - np.min(wave["vout"][inside]))}


def compare(args):
    transistors = burst_figures(os.path.join(args.dir, "check_wave.txt"), args.vdd)
    model = burst_figures(os.path.join(args.dir, "model_check.txt"), args.vdd)
    lines = []
    for index, (left, right) in enumerate(zip(transistors["depths"], model["depths"])):
        lines.append(f"  pulse {index + 1}: null {left:.2f} dB on transistors, {right:.2f} dB in the model")
    worst_tx = min(transistors["depths"])
    worst_model = min(model["depths"])
    with open(os.path.join(args.dir, "compare.json"), "w") as handle:
        json.dump({"pulse_peak_v": model["peak"]}, handle)
    figures = {
        "null_error_db": abs(worst_model - worst_tx),
        "null_depth_tx_db": worst_tx, "null_depth_model_db": worst_model,
        "f_lo_ghz": transistors["f_lo"] / 1e9, "f_lo_model_ghz": model["f_lo"] / 1e9,
        "residual_tx_db": transistors["residual_db"], "residual_model_db": model["residual_db"],
        "swing_tx_mvpp": 1e3 * transistors["swing"], "swing_model_mvpp": 1e3 * model["swing"],
    }
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return "\n".join(lines)


# Long train

TRAIN_OFFSET = 0.5e-9
IDLE_MARGIN = 1e-9
ZOOM_SPAN = 20e6
ZOOM_POINTS = 401


def zoom_spectrum(grid, values, centre, span=ZOOM_SPAN, points=ZOOM_POINTS):
    """Tone amplitude of a uniformly sampled window at centre - span to centre + span."""
    from scipy.signal import czt
    step = grid[1] - grid[0]
    frequency = centre + np.linspace(-span, span, points)
    start = np.exp(2j * math.pi * frequency[0] * step)
    ratio = np.exp(-2j * math.pi * (frequency[1] - frequency[0]) * step)
    spectrum = czt(values, m=points, w=ratio, a=start)
    return frequency, 2.0 * np.abs(spectrum) / values.size


def train_tones(wave, threshold=0.5):
    """Tone at f_LO of the idle stretch and of the bit-balanced train, as phasors on the LO's phase."""
    time = wave["time"]
    sent = txmeasure.launches(wave, threshold)
    if len(sent) < 2:
        raise MeasureError(f"the train launched {len(sent)} pulses")
    bits = [bit for _, _, bit in sent]
    ones = sum(bits)
    if 2 * ones != len(bits):
        raise MeasureError(f"the train is not bit-balanced: {ones} ones in {len(bits)} pulses")
    idle_start, idle_stop = time[0] + IDLE_MARGIN, sent[0][0] - IDLE_MARGIN
    if idle_stop - idle_start < 20e-9:
        raise MeasureError(f"the train has {(idle_stop - idle_start) * 1e9:.1f} ns of idle stretch, fewer than 20")
    period = (sent[-1][0] - sent[0][0]) / (len(sent) - 1)
    train_start = sent[0][0] + TRAIN_OFFSET
    train_stop = train_start + len(sent) * period
    if train_stop > time[-1]:
        raise MeasureError("the waveform ends before the train's last period")
    f_lo = txmeasure.lo_frequency(time, wave["vlo"], idle_start, train_stop)
    idle, _ = phasor_to_lo(wave, "vout", idle_start, idle_stop, f_lo)
    train, _ = phasor_to_lo(wave, "vout", train_start, train_stop, f_lo)
    inside = (time >= train_start) & (time <= train_stop)
    peak = float(np.max(np.abs(wave["vout"][inside])))
    if peak <= 0.0:
        raise MeasureError("the train has no pulses at the load")
    cycles = math.floor((train_stop - train_start) * f_lo)
    grid, values = txmeasure.resample(time, wave["vout"], train_start, train_start + cycles / f_lo, 1e-12)
    return {"f_lo": f_lo, "idle": idle, "train": train, "peak": peak, "pulses": len(sent), "ones": ones,
            "grid": grid, "values": values}


def train_figures(tones):
    peak = tones["peak"]
    return {
        "lo_line_db": txmeasure.db(abs(tones["train"]) / peak),
        "lo_line_idle_db": txmeasure.db(abs(tones["idle"]) / peak),
        "lo_line_common_db": txmeasure.db(abs(tones["train"] - tones["idle"]) / peak),
        "train_pulses": tones["pulses"],
        "train_ones": tones["ones"],
        "train_peak_mv": 1e3 * peak,
        "train_f_lo_ghz": tones["f_lo"] / 1e9,
    }


def plot_train(path, tones, figures, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequency, amplitude = zoom_spectrum(tones["grid"], tones["values"], tones["f_lo"])
    level = 20.0 * np.log10(np.maximum(amplitude, 1e-15) / tones["peak"])
    offset = (frequency - tones["f_lo"]) / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(offset, level, linewidth=0.7, color="tab:blue", label="train")
    axes.plot([0.0], [figures["lo_line_db"]], "o", color="tab:red", markersize=5,
              label=f"tone at f_LO, {figures['lo_line_db']:.1f} dB")
    axes.plot([0.0], [figures["lo_line_idle_db"]], "v", color="tab:green", markersize=5,
              label=f"idle residual, {figures['lo_line_idle_db']:.1f} dB")
    axes.plot([0.0], [figures["lo_line_common_db"]], "s", color="tab:purple", markersize=4,
              label=f"bit-independent part, {figures['lo_line_common_db']:.1f} dB")
    axes.set_xlabel(f"offset from f_LO = {tones['f_lo'] / 1e9:.4f} GHz (MHz)")
    axes.set_ylabel("amplitude re pulse peak (dB)")
    axes.set_title(f"model at {corner}, {tones['pulses']} pulses ({tones['ones']} of each bit)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def train(args):
    wave = load(args.wave, ("vout", "vlo", "clk", "gen_en", "data"))
    tones = train_tones(wave)
    figures = train_figures(tones)
    if args.plot:
        plot_train(args.plot, tones, figures, args.corner)
    return "\n".join(f"{name} = {value:.5g}" for name, value in figures.items())


# Mismatch samples

SPREAD_MID = (2.1e-9, 3.3e-9)
SPREAD_UP = (5.7e-9, 6.9e-9)
SPREAD_SAMPLES = 4


def sample_zero(path):
    """In-phase zero (code) and quadrature (LSB) of one mismatch sample's mixer run."""
    wave = load(path, ("vlo", "vprim"))
    frequency = txmeasure.lo_frequency(wave["time"], wave["vlo"], SPREAD_MID[0], SPREAD_UP[1])
    mid, _ = phasor_to_lo(wave, "vprim", SPREAD_MID[0], SPREAD_MID[1], frequency)
    up, _ = phasor_to_lo(wave, "vprim", SPREAD_UP[0], SPREAD_UP[1], frequency)
    step = (up - mid) / 4.0
    if abs(step) <= 0.0:
        raise MeasureError(f"{path}: the trim did not move the feed-through")
    relative = mid / step
    return 16.0 - relative.real, relative.imag, 1e3 * abs(step)


def spread_figures(zeros, quadratures, offsets):
    for name, values in (("mixer", zeros), ("offset", offsets)):
        if len(values) < SPREAD_SAMPLES:
            raise MeasureError(f"{len(values)} {name} samples, at least {SPREAD_SAMPLES} needed")
    values = np.array([zeros, quadratures], dtype=float)
    offsets = np.array(offsets, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(offsets))):
        raise MeasureError("a mismatch sample gave no number")
    return {
        "mismatch_samples": len(zeros),
        "zero_mean_code": float(np.mean(values[0])),
        "zero_sigma_lsb": float(np.std(values[0], ddof=1)),
        "quad_sigma_lsb": float(np.std(values[1], ddof=1)),
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)),
    }


def spreads(args):
    try:
        offsets = [float(value) for value in args.offsets.split(",") if value.strip()]
    except ValueError:
        raise MeasureError(f"unreadable offsets {args.offsets!r}") from None
    zeros, quadratures = [], []
    for path in args.waves:
        zero, quadrature, lsb = sample_zero(path)
        print(f"  {os.path.basename(path)}: zero at code {zero:.3f}, quadrature {quadrature:+.3f} LSB, "
              f"LSB {lsb:.3f} mV")
        zeros.append(zero)
        quadratures.append(quadrature)
    figures = spread_figures(zeros, quadratures, offsets)
    return "\n".join(f"{name} = {value:.5g}" for name, value in figures.items())


# Calibration record

def record(args):
    with open(args.params) as handle:
        values = json.load(handle)
    with open(os.path.join(os.path.dirname(args.record), "compare.json")) as handle:
        peak = json.load(handle)["pulse_peak_v"]
    try:
        rows = np.loadtxt(args.record, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"record {args.record} cannot be read: {error}") from None
    if rows.shape[1] != 7 or rows.shape[0] < 100:
        raise MeasureError(f"record {args.record} has {rows.shape} values, expected 7 columns and 100 rows")
    return record_figures(rows, values["lsb_mv"], values["load_over_prim"], peak)


def record_figures(rows, lsb_mv, load_over_prim, peak_v):
    """Residual after calibration at the load, relative to the pulse peak, over the draws."""
    ft_i, code, residual_i, residual_q = rows[:, 1], rows[:, 4], rows[:, 5], rows[:, 6]
    residual_mv = np.hypot(residual_i, residual_q) * load_over_prim
    residual_db = 20.0 * np.log10(np.maximum(residual_mv, 1e-9) / (1e3 * peak_v))
    best = np.clip(np.round(16.0 - ft_i / lsb_mv), 0, 31)
    figures = {
        "record_draws": rows.shape[0],
        "record_pass_pct": 100.0 * np.mean(residual_db <= -30.0),
        "record_median_db": float(np.median(residual_db)),
        "record_p99_db": float(np.percentile(residual_db, 99)),
        "record_worst_db": float(np.max(residual_db)),
        "record_off_best_pct": 100.0 * np.mean(code != best),
    }
    return "\n".join(f"{name} = {value:.4g}" for name, value in figures.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("generator")
    command.add_argument("wave")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--out", required=True)
    command = commands.add_parser("tuning")
    command.add_argument("waves", nargs="+")
    command.add_argument("--points", required=True)
    command.add_argument("--target", type=float, required=True)
    command.add_argument("--out", required=True)
    command = commands.add_parser("parameters")
    command.add_argument("--dir", required=True)
    command.add_argument("--vtune", type=float, required=True)
    command.add_argument("--target", type=float, required=True)
    command.add_argument("--temp", type=float, required=True)
    for name in ("delay_slope_v_per_s", "delay_noise_v", "hold_noise_v", "poly_noise_v"):
        command.add_argument(f"--{name}", type=float, required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--sv", required=True)
    command = commands.add_parser("compare")
    command.add_argument("--dir", required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--code", type=int, required=True)
    command = commands.add_parser("train")
    command.add_argument("--wave", required=True)
    command.add_argument("--plot")
    command.add_argument("--corner", default="tt")
    command = commands.add_parser("spreads")
    command.add_argument("waves", nargs="+")
    command.add_argument("--offsets", required=True)
    command = commands.add_parser("record")
    command.add_argument("--record", required=True)
    command.add_argument("--params", required=True)
    args = parser.parse_args()

    try:
        if args.command == "generator":
            figures, tables = measure_generator(args.wave, args.vdd)
            with open(args.out, "w") as handle:
                json.dump(dict(tables, **figures), handle)
            print("\n".join(f"{name} = {value:.5g}" for name, value in figures.items()))
        elif args.command == "tuning":
            points = [float(value) for value in args.points.split(",")]
            figures, values = measure_tuning(args.waves, points, args.target)
            if values is not None:
                with open(args.out, "w") as handle:
                    json.dump(values, handle)
            print("\n".join(f"{name} = {value:.5g}" for name, value in figures.items()))
        elif args.command == "parameters":
            print(parameters(args))
        elif args.command == "compare":
            print(compare(args))
        elif args.command == "train":
            print(train(args))
        elif args.command == "spreads":
            print(spreads(args))
        elif args.command == "record":
            print(record(args))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_post: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
