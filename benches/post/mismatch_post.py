#!/usr/bin/env python3
"""Calibration against a 32-code sweep in one run"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import txmeasure  # noqa: E402

COLUMNS = ("time", "vout", "vlo", "vrf", "vs", "hold_diff", "hold_en", "cmp", "cmp_clk", "ready", "code")


def lo_referred(time, wave, f_lo, start, stop, name="vout"):
    """Phasor of a signal at f_LO, with the LO's own phase removed."""
    lo = txmeasure.tone_phasor(time, wave["vlo"], f_lo, start, stop)
    return txmeasure.tone_phasor(time, wave[name], f_lo, start, stop) * abs(lo) / lo


def sweep_fit(codes, phasors):
    """Straight-line fit of the residual phasor over the codes: offset, step per code, worst misfit."""
    matrix = np.column_stack([np.ones(len(codes)), codes]).astype(complex)
    (offset, slope), *_ = np.linalg.lstsq(matrix, phasors, rcond=None)
    misfit = float(np.max(np.abs(phasors - (offset + slope * codes))))
    return offset, slope, misfit


def calibration_steps(time, wave, threshold):
    """Each SAR step: the code tried, the hold difference just before the comparator fires, and the decision.

    During a comparison the half-unit sits on tail_b, which moves the tails by half an LSB down, so a
    step with code c compares the residual at c - 0.5.
    """
    hold_rise = txmeasure.crossings(time, wave["hold_en"], threshold, rising=True)
    hold_fall = txmeasure.crossings(time, wave["hold_en"], threshold, rising=False)
    fire = txmeasure.crossings(time, wave["cmp_clk"], threshold, rising=True)
    taken = txmeasure.crossings(time, wave["cmp_clk"], threshold, rising=False)
    # hold_en falls for the equalising cycle at the start of steps 2 to 5, so it rises five times
    if hold_rise.size != 5 or hold_fall.size != 5 or fire.size != 5 or taken.size != 5:
        raise txmeasure.MeasureError(f"expected five hold pulses and five comparator edges, found "
                                     f"{hold_rise.size}, {hold_fall.size} and {fire.size}")
    steps = []
    # The logic takes cmp on the clock edge that ends the comparator's cycle.
    for edge, end in zip(fire, taken):
        code = int(round(txmeasure.sample_at(time, wave["code"], edge - 0.1e-9)))
        held = float(txmeasure.sample_at(time, wave["hold_diff"], edge - 0.02e-9))
        decision = int(txmeasure.sample_at(time, wave["cmp"], end - 0.05e-9) > threshold)
        steps.append((edge, code, held, decision))
    return hold_rise[0], hold_fall[-1], steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of the mismatch_sweep deck")
    parser.add_argument("--start", type=float, required=True, help="time of code 0 in s")
    parser.add_argument("--step", type=float, help="time per code in s, the same for every code")
    parser.add_argument("--durations", help="time of each code in s, comma-separated, in place of --step")
    parser.add_argument("--codes", type=int, default=32)
    parser.add_argument("--window", type=float, default=0.8e-9, help="measured time at the end of each code in s")
    parser.add_argument("--earlier", type=float, default=0.3e-9,
                        help="shift in s of the second window that shows whether a code still settles")
    parser.add_argument("--moving", type=float, default=0.1e-3,
                        help="change in V between the two windows above which a code counts as still settling")
    parser.add_argument("--peak", type=float, default=0.1635,
                        help="pulse peak at the load in V that the residuals are referred to")
    parser.add_argument("--vddd", type=float, default=1.2)
    args = parser.parse_args()

    print(f"mismatch_post: reading {args.wave}")
    try:
        wave = txmeasure.load_waveform(args.wave, COLUMNS)
        time = wave["time"]
        threshold = args.vddd / 2.0
        if args.durations:
            durations = [float(value) for value in args.durations.split(",")]
        elif args.step:
            durations = [args.step] * args.codes
        else:
            raise txmeasure.MeasureError("give --step or --durations")
        if len(durations) != args.codes:
            raise txmeasure.MeasureError(f"{len(durations)} durations for {args.codes} codes")
        ends = args.start + np.cumsum(durations)
        f_lo = txmeasure.lo_frequency(time, wave["vlo"], args.start, ends[-1])
        codes = np.arange(args.codes)

        # Residual phasor at the end of every code, and a little earlier to show what still settles
        phasors = np.array([lo_referred(time, wave, f_lo, end - args.window, end) for end in ends])
        early = np.array([lo_referred(time, wave, f_lo, end - args.window - args.earlier, end - args.earlier)
                          for end in ends])
        moving = np.abs(early - phasors)
        settled = moving <= args.moving

        # Straight line through the settled codes: the trim axis, the floor and the line's best code
        if np.count_nonzero(settled) < args.codes // 2:
            raise txmeasure.MeasureError(f"only {np.count_nonzero(settled)} of {args.codes} codes settled")
        offset, slope, misfit = sweep_fit(codes[settled], phasors[settled])
        line_best = int(np.argmin(np.abs(offset + slope * codes)))

        # A code still settling at the end of its time is taken from the line, except mid-code,
        # which the pre-calibration window shows settled
        precal = None
        hold_rise = txmeasure.crossings(time, wave["hold_en"], threshold, rising=True)
        if hold_rise.size:
            precal = (hold_rise[0] - 8e-9 + 3e-9, hold_rise[0] - 0.2e-9)
        residual = np.where(settled, np.abs(phasors), np.abs(offset + slope * codes))
        if precal and not settled[args.codes // 2]:
            residual[args.codes // 2] = abs(lo_referred(time, wave, f_lo, *precal))
        tone_best = int(np.argmin(residual))

        # Peak of the idle waveform at the end of every settled code, the residual as specified
        # The window holds whole LO cycles, so its mean, which the peak is taken from, is the DC level.
        whole = math.floor(args.window * f_lo) / f_lo
        peaks = np.array([txmeasure.peak_amplitude(time, wave["vout"], end - whole, end) for end in ends])
        if precal and not settled[args.codes // 2]:
            peaks[args.codes // 2] = txmeasure.peak_amplitude(time, wave["vout"], *precal)
            settled_peaks = settled.copy()
            settled_peaks[args.codes // 2] = True
        else:
            settled_peaks = settled
        best = int(np.argmin(np.where(settled_peaks, peaks, np.inf)))
        axis = slope / abs(slope)
        in_phase = (phasors * axis.conjugate()).real
        quadrature = (phasors * axis.conjugate()).imag
        zero_code = -(offset * axis.conjugate()).real / abs(slope)
        floor = (offset * axis.conjugate()).imag

        # Calibration: its steps, then the check window with the sampler disconnected
        hold_rise, hold_fall, steps = calibration_steps(time, wave, threshold)
        ready = txmeasure.crossings(time, wave["ready"], threshold, rising=True)
        if ready.size == 0:
            raise txmeasure.MeasureError("ready never rose")
        check = (hold_fall + 3e-9, ready[0] - 0.2e-9)
        precal = (hold_rise - 8e-9 + 3e-9, hold_rise - 0.2e-9)
        sar_code = int(round(txmeasure.sample_at(time, wave["code"], ready[0] + 0.3e-9)))
        sar_phasor = lo_referred(time, wave, f_lo, *check)
        sar_peak = txmeasure.peak_amplitude(time, wave["vout"], *check)
        harmonics = [txmeasure.tone_amplitude(time, wave["vout"], order * f_lo, *check) for order in (2, 3, 4)]
        pre_phasor = lo_referred(time, wave, f_lo, *precal)
        pre_peak = txmeasure.peak_amplitude(time, wave["vout"], *precal)
    except (OSError, ValueError, txmeasure.MeasureError) as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1

    def db(value):
        return txmeasure.db(abs(value) / args.peak)

    # Sweep table
    for code in codes:
        print(f"  code {code:2d}: peak {peaks[code] * 1e3:7.3f} mV ({db(peaks[code]):6.1f} dB), "
              f"tone {residual[code] * 1e3:7.3f} mV ({db(residual[code]):6.1f} dB), "
              f"in-phase {in_phase[code] * 1e3:+7.3f} mV, quadrature {quadrature[code] * 1e3:+7.3f} mV, "
              f"earlier {abs(early[code]) * 1e3:7.3f} mV{'' if settled[code] else ', settling'}")

    # Calibration steps against the sweep's straight line at the code plus the half-unit
    # The load phasor with the sampler connected shows what connecting it adds to the residual.
    shifts = []
    for edge, code, held, decision in steps:
        expected = offset + slope * (code - 0.5)
        connected = lo_referred(time, wave, f_lo, edge - 2.2e-9, edge - 0.05e-9)
        sensed = lo_referred(time, wave, f_lo, edge - 2.2e-9, edge - 0.05e-9, "vs")
        shift = (connected - expected) * axis.conjugate()
        shifts.append(shift)
        print(f"  step at {edge * 1e9:.2f} ns: code {code:2d} less half, hold {held * 1e3:+7.3f} mV, "
              f"cmp {decision}, sweep line in-phase {(expected * axis.conjugate()).real * 1e3:+7.3f} mV, "
              f"load connected minus sweep line {shift.real * 1e3:+7.3f}{shift.imag * 1e3:+7.3f}j mV, "
              f"sampler input {abs(sensed) * 1e3:7.3f} mV at {math.degrees(np.angle(sensed * axis.conjugate())):+6.1f} deg")
    shift = np.mean(shifts)
    step_codes = np.array([code - 0.5 for _, code, _, _ in steps])
    step_holds = np.array([held for _, _, held, _ in steps])
    gain, intercept = np.polyfit(step_codes, step_holds, 1)
    hold_zero_code = -intercept / gain
    misfits = step_holds - (gain * step_codes + intercept)

    sar_in = (sar_phasor * axis.conjugate()).real
    sar_quad = (sar_phasor * axis.conjugate()).imag
    print(f"  check window {check[0] * 1e9:.2f} to {check[1] * 1e9:.2f} ns: in-phase {sar_in * 1e3:+.3f} mV, "
          f"quadrature {sar_quad * 1e3:+.3f} mV; sweep at code {sar_code}: "
          f"in-phase {in_phase[sar_code] * 1e3:+.3f} mV, quadrature {quadrature[sar_code] * 1e3:+.3f} mV")
    print(f"  pre-calibration window: tone {abs(pre_phasor) * 1e3:.3f} mV, sweep at code 16: {residual[16] * 1e3:.3f} mV")
    print(f"  hold against code: {gain * 1e3:.3f} mV per LSB, worst misfit {np.max(np.abs(misfits)) * 1e3:.3f} mV")

    figures = {
        "sar_code": sar_code,
        "sar_residual_db": db(sar_peak),
        "sar_tone_db": db(sar_phasor),
        "best_code": best,
        "best_residual_db": db(peaks[best]),
        "tone_best_code": tone_best,
        "tone_best_residual_db": db(residual[tone_best]),
        "line_best_code": line_best,
        "line_best_residual_db": db(offset + slope * line_best),
        "codes_settling": int(np.count_nonzero(~settled)),
        "sweep_at_sar_db": db(peaks[sar_code]),
        "sweep_tone_at_sar_db": db(residual[sar_code]),
        "peak_best_code": best,
        "peak_best_db": db(peaks[best]),
        "peak_at_sar_db": db(peaks[sar_code]),
        "peak_at_sar_settled": int(settled_peaks[sar_code]),
        "tone_best_settling": int(not settled[tone_best]),
        "code_error_lsb": abs(sar_code - best),
        "tone_code_error_lsb": abs(sar_code - tone_best),
        "line_code_error_lsb": abs(sar_code - line_best),
        "loss_db": db(sar_peak) - db(peaks[best]),
        "tone_loss_db": db(sar_phasor) - db(residual[tone_best]),
        "check_2f_db": db(harmonics[0]),
        "check_3f_db": db(harmonics[1]),
        "check_4f_db": db(harmonics[2]),
        "precal_residual_db": db(pre_peak),
        "precal_tone_db": db(pre_phasor),
        "zero_code": zero_code,
        "floor_db": db(floor),
        "floor_mv": floor * 1e3,
        "lsb_mv": abs(slope) * 1e3,
        "lsb_db": db(abs(slope)),
        "floor_lsb": floor / abs(slope),
        "precal_in_phase_mv": (pre_phasor * axis.conjugate()).real * 1e3,
        "precal_quadrature_mv": (pre_phasor * axis.conjugate()).imag * 1e3,
        "fit_misfit_mv": misfit * 1e3,
        "trim_angle_deg": math.degrees(np.angle(slope)),
        "hold_per_lsb_mv": gain * 1e3,
        "hold_zero_code": hold_zero_code,
        "detector_error_lsb": hold_zero_code - zero_code,
        "connected_shift_in_mv": shift.real * 1e3,
        "connected_shift_quad_mv": shift.imag * 1e3,
        "settling_worst_mv": float(np.max(moving)) * 1e3,
        "sweep_f_lo_ghz": f_lo / 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
