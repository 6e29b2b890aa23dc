"""Transmitter measurements from a tx bench waveform."""

import math

import numpy as np
import scipy.fft

COLUMNS = ("time", "vout", "vlo", "lf", "clk", "data", "gen_en", "hold_en", "ready", "power")


class MeasureError(Exception):
    """A waveform that cannot be measured."""


# Waveform file

def load_waveform(path, columns=COLUMNS):
    """Read a bench's wrdata file into a dict of arrays, one per column, and check the columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"waveform file {path} is missing") from None
    except ValueError as error:
        raise MeasureError(f"waveform file {path} has a line that is not numbers: {error}") from None
    if not header:
        raise MeasureError(f"waveform file {path} is empty")

    # wrdata writes the scale once, then one column per vector
    names = ["time"] + header[1:]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"waveform file {path} lacks the columns {', '.join(missing)}")
    if rows.shape[0] < 100 or rows.shape[1] != len(names):
        raise MeasureError(f"waveform file {path} has {rows.shape[0]} rows of {rows.shape[1]} columns, "
                           f"expected at least 100 rows of {len(names)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")
    wave = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasureError(f"waveform file {path} has a time column that does not increase")
    return wave


# Edges and windows

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, interpolated between samples."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, when):
    return np.interp(when, time, value)


def resample(time, value, start, stop, step):
    grid = np.arange(start, stop, step)
    if grid.size < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    return grid, np.interp(grid, time, value)


# Spectral figures

def lo_frequency(time, vlo, start, stop):
    """Mean frequency of the LO over [start, stop] from its rising zero crossings."""
    edges = crossings(time, vlo - np.mean(vlo[(time >= start) & (time <= stop)]), 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise MeasureError(f"the LO has only {edges.size} rising crossings between "
                           f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def single_period_spectrum(time, vout, start, period=2e-9, spacing=0.5e6, step=1e-12):
    """Magnitude spectrum of one period of vout, zero-padded to the given bin spacing."""
    grid, values = resample(time, vout, start, start + period, step)
    points = int(round(1.0 / (spacing * step)))
    magnitude = np.abs(scipy.fft.rfft(values, n=points)) * step
    frequency = scipy.fft.rfftfreq(points, step)
    return frequency, magnitude


def null_depth_db(frequency, magnitude, f_lo, half_width=10e6):
    """Spectral peak over the highest level within f_lo +- half_width, in dB."""
    band = (frequency >= f_lo - half_width) & (frequency <= f_lo + half_width)
    if np.count_nonzero(band) < 3:
        raise MeasureError("the null window holds fewer than three spectral bins")
    peak = np.max(magnitude)
    worst = np.max(magnitude[band])
    if peak <= 0.0:
        raise MeasureError("the spectrum is zero")
    if worst <= 0.0:
        return math.inf
    return 20.0 * math.log10(peak / worst)


def peak_amplitude(time, value, start, stop):
    """Largest excursion from the mean over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    window = value[inside]
    return float(np.max(np.abs(window - np.mean(window))))


def tone_amplitude(time, value, frequency, start, stop, step=1e-12):
    """Amplitude of one tone over a whole number of its cycles within [start, stop]."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 4:
        raise MeasureError("the window holds fewer than four LO cycles")
    grid, values = resample(time, value, start, start + cycles / frequency, step)
    phasor = np.mean(values * np.exp(-2j * math.pi * frequency * grid))
    return 2.0 * abs(phasor)


def db(ratio):
    if ratio <= 0.0:
        return -math.inf
    return 20.0 * math.log10(ratio)


# Burst timing and polarity

def launches(wave, threshold):
    """Falling clk edges that launch a pulse: gen_en was high at the rising edge before."""
    time = wave["time"]
    rising = crossings(time, wave["clk"], threshold, rising=True)
    falling = crossings(time, wave["clk"], threshold, rising=False)
    sent = []
    for edge in rising:
        if sample_at(time, wave["gen_en"], edge) > threshold:
            later = falling[falling > edge]
            if later.size:
                bit = 1 if sample_at(time, wave["data"], edge) > threshold else 0
                sent.append((edge, later[0], bit))
    return sent


def settled_swing(wave, vdd, settle, period=2e-9):
    """Peak-to-peak load voltage over the pulses launched after settle that end inside the waveform."""
    time = wave["time"]
    kept = [launch for _, launch, _ in launches(wave, vdd / 2.0)
            if launch >= settle and launch + period <= time[-1]]
    if not kept:
        raise MeasureError(f"no pulse is launched after {settle * 1e9:.2f} ns and ends inside the waveform")
    inside = (time >= kept[0]) & (time < kept[-1] + period)
    window = wave["vout"][inside]
    return float(np.max(window) - np.min(window)), len(kept)


def first_lobe_sign(time, lf, launch, span=1.5e-9):
    inside = (time >= launch) & (time <= launch + span)
    window = lf[inside] - lf[inside][0]
    if window.size < 5 or np.max(np.abs(window)) <= 0.0:
        raise MeasureError(f"no generator pulse after the launch at {launch * 1e9:.2f} ns")
    first = np.nonzero(np.abs(window) > 0.5 * np.max(np.abs(window)))[0][0]
    return 1 if window[first] > 0 else -1


def pulse_centre(time, vout, launch, period=2e-9, step=1e-12, passes=4):
    """Energy centre of the pulse after a launch, from a period-long window re-centred on it."""
    centre = launch + 0.6e-9
    for _ in range(passes):
        grid, values = resample(time, vout, centre - period / 2, centre + period / 2, step)
        energy = values ** 2
        if np.sum(energy) <= 0.0:
            raise MeasureError(f"no output pulse after the launch at {launch * 1e9:.2f} ns")
        centre = float(np.sum(grid * energy) / np.sum(energy))
    return centre


def rf_correlations(wave, windows, delays, step=1e-12):
    """Correlation of each output pulse with lf times the LO, delayed by each candidate delay."""
    time = wave["time"]
    table = np.zeros((len(windows), len(delays)))
    for row, (start, stop) in enumerate(windows):
        grid, out = resample(time, wave["vout"], start, stop, step)
        for column, delay in enumerate(delays):
            expected = np.interp(grid - delay, time, wave["lf"] - wave["lf"][0]) * np.interp(grid - delay, time, wave["vlo"])
            table[row, column] = np.sum(out * expected) * step
    return table


def measure(wave, vdd, bits_expected=8):
    """All tx figures from one waveform. Returns a dict of figures and a list of report lines."""
    time = wave["time"]
    threshold = vdd / 2.0
    figures = {}
    notes = []

    # Calibration windows from hold_en and ready
    hold_rise = crossings(time, wave["hold_en"], threshold, rising=True)
    hold_fall = crossings(time, wave["hold_en"], threshold, rising=False)
    ready_rise = crossings(time, wave["ready"], threshold, rising=True)
    if hold_rise.size == 0 or hold_fall.size == 0 or ready_rise.size == 0:
        raise MeasureError("the calibration sequence is missing: no hold_en pulse or no ready")
    sar_period = 8e-9
    precal = (hold_rise[0] - sar_period + 3e-9, hold_rise[0] - 0.2e-9)
    check = (hold_fall[-1] + 3e-9, ready_rise[0] - 0.2e-9)

    # Burst launches and LO frequency
    sent = launches(wave, threshold)
    if not sent:
        raise MeasureError("no pulse was launched: gen_en never high at a rising clk edge")
    figures["bits_sent"] = len(sent)
    burst_start = sent[0][1] - 1e-9
    burst_stop = sent[-1][1] + 1e-9
    if burst_stop + 1.5e-9 > time[-1]:
        raise MeasureError("the waveform ends before the last pulse has died away")
    f_lo = lo_frequency(time, wave["vlo"], burst_start, burst_stop)
    figures["f_lo_ghz"] = f_lo / 1e9

    # Pulse windows centred on each pulse's energy
    offsets = [pulse_centre(time, wave["vout"], launch) - launch for _, launch, _ in sent]
    offset = float(np.median(offsets))
    windows = [(launch + offset - 1e-9, launch + offset + 1e-9) for _, launch, _ in sent]

    # Swing, peak and power over the burst
    inside = (time >= burst_start) & (time <= burst_stop + 1e-9)
    vmax, vmin = float(np.max(wave["vout"][inside])), float(np.min(wave["vout"][inside]))
    figures["swing_mvpp"] = (vmax - vmin) * 1e3
    pulse_peak = max(abs(vmax), abs(vmin))
    grid, power = resample(time, wave["power"], burst_start, burst_stop, 1e-12)
    figures["power_mw"] = float(np.mean(power)) * 1e3

    # Residual LO before and after calibration
    # The residual is the peak of the idle waveform at the load over the pulse's peak. Its tones
    # at f_LO and 2f_LO, split into parts in phase and in quadrature with the LO (2f_LO against
    # the LO's second harmonic), are diagnostics: only the f_LO tone is reached by the trim.
    for name, (start, stop) in (("residual_precal", precal), ("residual_lo", check)):
        f_window = lo_frequency(time, wave["vlo"], start, stop)
        peak = peak_amplitude(time, wave["vout"], start, stop)
        lo = tone_phasor(time, wave["vlo"], f_window, start, stop)
        tone = tone_phasor(time, wave["vout"], f_window, start, stop) * abs(lo) / lo
        second = tone_phasor(time, wave["vout"], 2.0 * f_window, start, stop) * abs(lo) ** 2 / lo ** 2
        prefix = "residual_precal" if name == "residual_precal" else "residual"
        figures[f"{name}_db"] = db(peak / pulse_peak)
        figures[f"{prefix}_tone_db"] = db(abs(tone) / pulse_peak)
        figures[f"{prefix}_2lo_db"] = db(abs(second) / pulse_peak)
        figures[f"{prefix}_tone_i_mv"] = tone.real * 1e3
        figures[f"{prefix}_tone_q_mv"] = tone.imag * 1e3
        figures[f"{prefix}_2lo_i_mv"] = second.real * 1e3
        figures[f"{prefix}_2lo_q_mv"] = second.imag * 1e3
        notes.append(f"{prefix}: peak {peak * 1e3:.3f} mV, tone at f_LO {abs(tone) * 1e3:.3f} mV "
                     f"({tone.real * 1e3:+.3f} in phase, {tone.imag * 1e3:+.3f} in quadrature), "
                     f"at 2f_LO {abs(second) * 1e3:.3f} mV ({second.real * 1e3:+.3f}, {second.imag * 1e3:+.3f}) "
                     f"over {start * 1e9:.2f} to {stop * 1e9:.2f} ns, pulse peak {pulse_peak * 1e3:.1f} mV")

    # Null depth, worst over every pulse of the burst
    depths = []
    for index, (start, stop) in enumerate(windows):
        frequency, magnitude = single_period_spectrum(time, wave["vout"], start)
        depth = null_depth_db(frequency, magnitude, f_lo)
        depths.append(depth)
        notes.append(f"pulse {index + 1} (bit {sent[index][2]}): null {depth:.2f} dB, "
                     f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    figures["null_depth_db"] = min(depths)
    figures["worst_index"] = int(np.argmin(depths))

    # Polarity of each pulse: generator lobe against the bit, RF pulse against lf times LO
    # The RF sign is judged against one mixer delay and one sign for the whole burst, because the
    # absolute phase at the load depends on the LO's phase and the output network.
    delays = np.arange(0.0, 400e-12, 5e-12)
    table = rf_correlations(wave, windows, delays)
    best = int(np.argmax(np.sum(np.abs(table), axis=0)))
    correlation = table[:, best]
    reference = 1 if np.sum(correlation) >= 0 else -1
    typical = float(np.median(np.abs(correlation)))
    good = 0
    for index, (_, launch, bit) in enumerate(sent):
        lobe = first_lobe_sign(time, wave["lf"], launch)
        rf_ok = np.sign(correlation[index]) == reference and abs(correlation[index]) >= 0.5 * typical
        ok = lobe == (1 if bit else -1) and rf_ok
        good += int(ok)
        notes.append(f"pulse {index + 1}: bit {bit}, first lobe {'+' if lobe > 0 else '-'}, "
                     f"rf correlation {correlation[index] / typical:+.2f}, {'ok' if ok else 'wrong'}")
    figures["bits_ok"] = good if len(sent) == bits_expected else min(good, bits_expected - 1)
    notes.append(f"mixer delay {delays[best] * 1e12:.0f} ps, pulse centre {offset * 1e9:.3f} ns after launch")
    return figures, notes


# Trim code sweep

def code_sweep(time, vout, f_lo, start, step, codes, settle=1.2e-9):
    """Residual LO tone at the load for each code of a stepped sweep, and the code with the least."""
    if start + codes * step > time[-1] + 1e-15:
        raise MeasureError(f"the sweep needs {(start + codes * step) * 1e9:.1f} ns, "
                           f"the waveform ends at {time[-1] * 1e9:.1f} ns")
    residual = []
    for code in range(codes):
        window_start = start + code * step + settle
        window_stop = start + (code + 1) * step
        residual.append(tone_amplitude(time, vout, f_lo, window_start, window_stop))
    residual = np.array(residual)
    return residual, int(np.argmin(residual))


# Sensing angle

def tone_phasor(time, value, frequency, start, stop, step=1e-12):
    """Complex amplitude of one tone over a whole number of its cycles within [start, stop]."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 4:
        raise MeasureError("the window holds fewer than four LO cycles")
    grid, values = resample(time, value, start, start + cycles / frequency, step)
    return 2.0 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def sensing_angle(trim_step, injections, responses):
    """Angle in degrees between a trim step and the detector's sensing direction.

    trim_step is the complex change of the residual for a code step. injections are two complex
    changes of the residual from known injections, and responses the detector's DC changes for
    them. The angle is folded into -90 to 90 degrees, since the SAR's sign is set by wiring.
    """
    matrix = np.array([[value.real, value.imag] for value in injections])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise MeasureError("the two injections are parallel, so the sensing direction is undefined")
    real, imag = np.linalg.solve(matrix, np.array(responses, dtype=float))
    sense = complex(real, imag)
    angle = math.degrees(np.angle(trim_step) - np.angle(sense))
    angle = (angle + 90.0) % 180.0 - 90.0
    return angle, sense
