#!/usr/bin/env python3
# loop model bench

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
import tdc_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params"
F_TARGET = loop_bench.F_TARGET
BANDS = 1 << loop_bench.COARSE_BITS
FINE_BITS = loop_bench.FINE_BITS
FINE_MID = 256
TDC_BITS = loop_bench.TDC_BITS
TDC_MIDDLE = TDC_BITS // 2

# oscillator runs
# The oscillator deck's 10 mV split on the collectors takes over 4 ns to reach
# full swing, and the frequency rises with the swing. Every run therefore adds
# the dco bench's 25 mA charge kick across the collectors, after which the
# window from 1.5 to 2.5 ns read 0.5 MHz below the settled frequency at tt.
KICK = """* start kick across the collectors
ikick col_p col_n pwl(0 0 10p 0 20p 25m 40p 25m 50p 0)
"""
SHORT_RUN = 2.5e-9
WINDOW = (1.5e-9, 2.5e-9)
SETTLED_WINDOW = (loop_bench.OSC_RUN - 1e-9, loop_bench.OSC_RUN)
FIRST_CODE = 16

# Runs start on the sparse solver and fall back to KLU. KLU found no operating
# point at three of seven codes at tt, and each failed attempt cost a run.
SOLVERS = ("sparse", "klu")

# band table
# Both codes either side of each trim step are run, so every trim state holds
# two runs and each step stays determined with any one run left out.
TRIM_CODES = model_run.TRIM_CODES
BAND_CODES = [0, 7, 8, 15, 16, 23, 24, 31]
SMOOTH_TERMS = 3
FIT_TERMS = SMOOTH_TERMS + len(TRIM_CODES)

# A run that the fit of the other runs misses by more than FIT_TOLERANCE of
# the coarse bank's mean step is refused, because an end code would otherwise
# pull the fit to itself and leave a small residual. The whole fit must also
# pass within RESIDUAL_TOLERANCE of a step of every run.
FIT_TOLERANCE = 0.25
RESIDUAL_TOLERANCE = 0.1

JOBS = 2
AMPLITUDES = [("1ps", None), ("4step", 4)]


class BenchError(Exception):
    pass


def say(text):
    print(f"model_bench: {text}", flush=True)


# readings

def oscillator_reading(data, window=WINDOW):
    """Frequency and mean fine control voltages of one run over a window."""
    t = data.get("time")
    if t is None or "dcol" not in data:
        raise BenchError("the run has no time or dcol column")
    if t[-1] < window[1] - 1e-12:
        raise BenchError(f"the run ends at {t[-1] * 1e9:.2f} ns, before its window")
    frequency = measure.frequency(t, data["dcol"], t_from=window[0], t_to=window[1])
    if not math.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"the run reads {frequency:g} Hz")
    inside = (t >= window[0]) & (t <= window[1])
    fctl = []
    for bit in range(FINE_BITS):
        name = f"v(xcore.fctl{bit})"
        if name not in data:
            raise BenchError(f"the run has no {name}")
        fctl.append(float(np.mean(data[name][inside])))
    return frequency, fctl


# band table

def trim_state(code):
    """Collector trim of a coarse code: coarse[4:3] of 00 gives 3, 11 gives 0."""
    return 3 - (int(code) >> 3)


def band_terms(codes):
    """Columns of 1/f^2: a quadratic in the code, then one step at each trim code."""
    codes = np.asarray(codes, dtype=float)
    x = codes / (BANDS - 1)
    columns = [np.ones_like(x), x, x**2] + [(codes >= boundary).astype(float)
                                            for boundary in TRIM_CODES]
    return np.column_stack(columns)


def inverse_square_fit(codes, frequencies):
    """Coefficients of (scale/f)^2 over band_terms, and the scale.

    The coarse bank's capacitance is taken as a quadratic in the code, and
    each trim step as a fixed capacitance added from its code up, which is
    a step of 1/f^2 whatever the band. The binary bank's own carry into bit
    3 or 4 falls on the same codes, so each step holds it too.
    """
    terms = band_terms(codes)
    if np.linalg.matrix_rank(terms) < FIT_TERMS:
        raise BenchError("the measured coarse codes do not determine every trim step: "
                         + ", ".join(str(c) for c in codes))
    scale = float(np.mean(frequencies))
    coefficients = np.linalg.lstsq(terms, (scale / np.asarray(frequencies)) ** 2, rcond=None)[0]
    return coefficients, scale


def fitted_bands(coefficients, scale, codes=None, trim=True):
    """Band frequencies from the fit; without trim, the coarse bank alone at trim 3."""
    terms = band_terms(np.arange(BANDS) if codes is None else codes)
    if not trim:
        terms[:, SMOOTH_TERMS:] = 0.0
    with np.errstate(invalid="ignore"):
        return scale / np.sqrt(terms @ coefficients)


@dataclass
class BandFit:
    table: list
    residuals: dict
    left_out: dict
    band_step: float
    bank_step: float
    trim_steps: dict


def band_fit(measured, tolerance=FIT_TOLERANCE, residual_tolerance=RESIDUAL_TOLERANCE):
    """Frequency of every coarse code at fine mid-scale from the measured codes.

    1/f^2 is fitted by least squares as a quadratic in the code plus a step at
    each trim code, and each run is also checked against the fit of the
    others. The trim steps may take either sign, so the runs need only rise
    within each trim state. Returns the table, the residual of each measured
    code and its miss from the others' fit in Hz, the table's mean step, the
    coarse bank's own mean step and each trim code's step in Hz.
    """
    for code in measured:
        if not isinstance(code, (int, np.integer)) or not 0 <= code < BANDS:
            raise BenchError(f"coarse code {code!r} is outside 0 to {BANDS - 1}")
    codes = sorted(measured)
    try:
        frequencies = np.array([measured[code] for code in codes], dtype=float)
    except (TypeError, ValueError):
        frequencies = np.array([math.nan])
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError("a measured band frequency is not a positive number")

    # two rising runs in every trim state
    for state in range(len(TRIM_CODES), -1, -1):
        inside = [code for code in codes if trim_state(code) == state]
        if len(inside) < 2:
            raise BenchError(f"trim {state} has {len(inside)} measured coarse codes "
                             f"({', '.join(str(c) for c in inside) or 'none'}), at least 2 needed")
        rising = np.diff([measured[code] for code in inside])
        if np.any(rising <= 0):
            raise BenchError(f"the bands do not rise with the coarse code in trim {state}: "
                             + ", ".join(f"{code} {measured[code] / 1e9:.5f} GHz" for code in inside))

    # whole fit
    coefficients, scale = inverse_square_fit(codes, frequencies)
    fitted = fitted_bands(coefficients, scale)
    bank = fitted_bands(coefficients, scale, trim=False)
    if not (np.all(np.isfinite(fitted)) and np.all(np.isfinite(bank))) or np.any(np.diff(bank) <= 0):
        raise BenchError("the fitted coarse bank does not rise with the coarse code")
    bank_step = float((bank[-1] - bank[0]) / (BANDS - 1))
    band_step = float((fitted[-1] - fitted[0]) / (BANDS - 1))
    trim_steps = {}
    for index, boundary in enumerate(TRIM_CODES):
        without = float(band_terms([boundary])[0] @ coefficients) - coefficients[SMOOTH_TERMS + index]
        trim_steps[boundary] = float(fitted[boundary] - scale / np.sqrt(without))
    residuals = {code: float(measured[code] - fitted[code]) for code in codes}
    worst = max(residuals, key=lambda code: abs(residuals[code]))
    if abs(residuals[worst]) > residual_tolerance * bank_step:
        raise BenchError(f"the fit misses coarse {worst} by {residuals[worst] / 1e6:+.2f} MHz, "
                         f"over {residual_tolerance:g} of the {bank_step / 1e6:.2f} MHz band step")

    # each run against the others' fit
    left_out = {}
    for index, code in enumerate(codes):
        others = [k for k in range(len(codes)) if k != index]
        try:
            fit = inverse_square_fit([codes[k] for k in others], frequencies[others])
            predicted = float(fitted_bands(*fit, codes=[code])[0])
        except BenchError:
            predicted = math.nan
        left_out[code] = float(measured[code] - predicted) if math.isfinite(predicted) else math.inf
    worst = max(left_out, key=lambda code: abs(left_out[code]))
    if abs(left_out[worst]) > tolerance * bank_step:
        raise BenchError(f"the fit of the other runs misses coarse {worst} by "
                         f"{left_out[worst] / 1e6:+.2f} MHz, over {tolerance:g} of the "
                         f"{bank_step / 1e6:.2f} MHz band step")
    return BandFit([float(f) for f in fitted], residuals, left_out, band_step, bank_step, trim_steps)


def search_reach(table):
    """Half the widest adjacent gap plus one count: the band search's largest error.

    Returns the reach, the upper code of the widest gap and the gap, in Hz.
    """
    try:
        code, gap = model_run.widest_gap(table)
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    return gap / 2 + model_run.F_COUNT, code, gap


def nearest_band(table, target=F_TARGET):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


# fine bank

def fine_gains(frequencies, fctl_low, fctl_high, target=F_TARGET):
    """Fine code nearest the target and each bit's gain in Hz there.

    The runs at codes 0, 256 and 511 give loop_bench.FineCurve's quadratic,
    and bit k is 2^k times its local step, as the loop bench takes them.
    """
    try:
        curve = loop_bench.FineCurve(list(frequencies), fctl_low, fctl_high)
        code = curve.code_for(target)
        step = curve.step(code)
    except loop_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return curve, code, [float(step * (1 << bit)) for bit in range(FINE_BITS)]


# TDC

def tdc_thresholds(thresholds, common=0.0):
    """The model's arbiter thresholds in seconds: the swept ones less the delay ahead of the swap."""
    values = np.asarray(thresholds, dtype=float) - common
    if values.size != TDC_BITS or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise BenchError(f"{values.size} swept thresholds that do not rise with the arbiter "
                         "are no TDC")
    return [float(v) for v in values]


def threshold_sweep(folder, vdd, delay, bias, step):
    """Arbiter thresholds from the step run's conversions and a bisection round by round.

    The sweep runs the step run's deck in folders of its own with the swap
    low and the dither 0, as the logic leaves reset, each round on JOBS runs.
    """
    sweep_folder = Path(folder) / "tdc_sweep"
    sweep_folder.mkdir(exist_ok=True)
    for shared in [".spiceinit", "corner.inc"]:
        shutil.copy(Path(folder) / shared, sweep_folder / shared)
    data = measure.read_wrdata(Path(folder) / "tdc_step_tdc_step.txt")
    try:
        start = tdc_sweep.start_table(data, vdd, delay)
        runner = tdc_sweep.deck_runner(sweep_folder, vdd, delay, bias)
        result = tdc_sweep.sweep(runner, start, step, jobs=JOBS)
    except tdc_sweep.SweepError as error:
        raise BenchError(f"TDC threshold sweep: {error}") from None
    say("TDC thresholds of arbiters 8 to 16: " + ", ".join(
        f"{result.thresholds[k] * 1e12:+.2f}" for k in tdc_sweep.RESOLVED)
        + f" ps, from {result.conversions} conversions in {result.rounds} rounds")
    return result


# parameter file

def typed_parameters(corner, folder=PARAMS):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise BenchError(f"no typed parameters for corner {corner} ({path})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sources"), dict):
        raise BenchError(f"{path} holds no parameter table with sources")
    return data


def corner_parameters(typed, corner, bands, band_source, gains, gain_source, step, zero,
                      tdc_source, zero_swapped, sweep):
    """The typed parameters with the measured ones in their place, and their sources.

    sweep is the threshold sweep, made with the swap low. The zeros with the
    swap low and high split into a delay ahead of the swap, which a swapped
    conversion reads with the skew, and the core's own offset, which it
    reads with the other sign, so the swept thresholds less that delay are
    the core's. Without a swapped zero (zero_swapped None, the swap off) the
    whole zero is placed in the core.
    """
    if zero_swapped is None:
        common, core = 0.0, zero
    elif not math.isfinite(zero_swapped):
        raise BenchError(f"the swapped TDC zero {zero_swapped:g} s is not a number")
    else:
        common = (zero + zero_swapped) / 2
        core = (zero - zero_swapped) / 2
    if typed.get("tdc_step_ps", 0) <= 0 or typed.get("dither_step_ps", 0) <= 0:
        raise BenchError("the typed parameters hold no TDC step or dither step")
    dither_ratio = typed["dither_step_ps"] / (typed["tdc_step_ps"] / 4)
    data = dict(typed)
    sources = dict(typed["sources"])
    data["corner"] = corner
    data["band_hz"] = [round(f, 1) for f in bands]
    data["fine_bit_hz"] = [round(g, 2) for g in gains]
    data["tdc_step_ps"] = round(step * 1e12, 4)
    data["tdc_threshold_ps"] = [round(v * 1e12, 4) for v in tdc_thresholds(sweep.thresholds, common)]
    data["tdc_offset_ps"] = 0.0
    data["tdc_common_delay_ps"] = round(common * 1e12, 4)
    data["dither_step_ps"] = round(step * 1e12 / 4 * dither_ratio, 4)
    sources["band_hz"] = band_source
    sources["fine_bit_hz"] = gain_source
    sources["tdc_step_ps"] = tdc_source
    resolved = tdc_sweep.RESOLVED
    widest = max(sweep.high[k] - sweep.low[k] for k in resolved)
    clipped = (", moved inside their brackets at arbiters " + ", ".join(str(k) for k in sweep.clipped)
               if sweep.clipped else "")
    sources["tdc_threshold_ps"] = (
        f"Arbiters {resolved[0]} to {resolved[-1]} at the middle of their brackets from the threshold "
        f"sweep (run folder tdc_sweep, {sweep.conversions} conversions with the step run's, swap "
        f"low and dither 0, skew read at the TDC ports, widest bracket {widest * 1e12:.3f} ps). "
        f"The others run on from arbiters {resolved[0]} and {resolved[-1]} by the step run's step"
        f"{clipped}. The step run's zero reads {zero * 1e12:+.2f} ps."
        + ("" if zero_swapped is None else
           f" Every threshold is less the delay ahead of the swap, {common * 1e12:+.2f} ps, so the "
           f"core's offset is {core * 1e12:+.2f} ps, half the difference of the zeros with the swap "
           f"low ({zero * 1e12:+.2f} ps) and high ({zero_swapped * 1e12:+.2f} ps)."))
    sources["tdc_offset_ps"] = "None added, because the thresholds hold the core's offset."
    sources["tdc_common_delay_ps"] = (
        f"Half the sum of the two zeros, {common * 1e12:+.2f} ps, the delay ahead of the swap.")
    sources["dither_step_ps"] = (
        f"A quarter of the measured TDC step times {dither_ratio:.3f}, the dither step over a "
        "quarter step from the tdc_dither bench (TDC table under Results).")
    data["sources"] = sources
    return data


# figures

def bandwidth_figures(figures, low=model_run.BANDWIDTH_LOW, high=model_run.BANDWIDTH_HIGH):
    """Lines of the bandwidth and peaking figures of every amplitude.

    figures maps an amplitude's label to (bandwidth in Hz, peaking in dB).
    bandwidth_mhz and peaking_db are printed once for each amplitude, so that
    the rows hold both. The label of the amplitude nearest either bandwidth
    limit by ratio is returned with the lines.
    """
    if not figures:
        raise BenchError("no amplitude has a bandwidth")
    lines = []
    for label, (bandwidth, peaking) in figures.items():
        if not (math.isfinite(bandwidth) and bandwidth > 0 and math.isfinite(peaking)):
            raise BenchError(f"the {label} run has no finite bandwidth or peaking")
        lines.append(f"bandwidth_{label}_mhz = {bandwidth / 1e6:.3f}")
        lines.append(f"peaking_{label}_db = {peaking:.2f}")
    bandwidths = {label: value[0] for label, value in figures.items()}
    worst = model_run.worst_bandwidth(list(bandwidths.values()), low, high)
    chosen = next(label for label, value in bandwidths.items() if value == worst)
    lines.append(f"bandwidth_lowest_mhz = {min(bandwidths.values()) / 1e6:.3f}")
    lines.append(f"bandwidth_highest_mhz = {max(bandwidths.values()) / 1e6:.3f}")
    for bandwidth, peaking in figures.values():
        lines.append(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        lines.append(f"peaking_db = {peaking:.2f}")
    return lines, chosen


def seed_set_lines(label, per_set):
    """Lines of every seed set's bandwidth and peaking at one amplitude."""
    lines = []
    for number, (bandwidth, peaking) in enumerate(per_set, start=1):
        lines.append(f"bandwidth_{label}_set{number}_mhz = {bandwidth / 1e6:.3f}")
        lines.append(f"peaking_{label}_set{number}_db = {peaking:.2f}")
    return lines


def reach_figures(table, gains):
    """Lines of the widest band gap and the search's reach, and a failure if any.

    The fine bank must reach from mid-scale to wherever the search can leave
    the band, so a half-span short of the reach fails.
    """
    reach, code, gap = search_reach(table)
    half_span = sum(gains) / 2
    limit = model_run.SEARCH_LIMIT_COUNTS * model_run.F_COUNT
    say(f"widest band gap {gap / 1e6:.2f} MHz, coarse {code - 1} to {code}; the search can end "
        f"{reach / 1e6:.2f} MHz from 5 GHz, against a fine half-span of {half_span / 1e6:.2f} MHz "
        f"and the search's own limit of {model_run.SEARCH_LIMIT_COUNTS} counts "
        f"({limit / 1e6:.2f} MHz)")
    lines = [f"band_gap_max_mhz = {gap / 1e6:.3f}", f"band_gap_max_code = {code}",
             f"band_search_reach_mhz = {reach / 1e6:.3f}",
             f"fine_half_span_mhz = {half_span / 1e6:.3f}"]
    failure = None
    if not half_span >= reach:
        failure = (f"the fine half-span of {half_span / 1e6:.2f} MHz is less than half the widest "
                   f"band gap plus one count, {reach / 1e6:.2f} MHz")
    return lines, failure


def lock_figure(results):
    """The slowest start's lock time; a start that never locked leaves no figure."""
    label, value = model_run.worst_lock(results)
    if not math.isfinite(value):
        raise BenchError(f"the start with {label} never locked")
    return label, value


# transistor runs

def measure_corner(folder, vdd):
    """Band table, fine gains, TDC step and thresholds of the corner from oscillator and TDC runs."""
    first = loop_bench.Oscillator(folder, stimulus=KICK, solvers=SOLVERS)
    data, _ = first.coarse_run(FIRST_CODE)
    first_code = next(iter(first.coarse))
    runs = {first_code: f"osc_c{first_code:02d}"}
    measured = {first_code: oscillator_reading(data)[0]}
    settled = measure.frequency(data["time"], data["dcol"], t_from=SETTLED_WINDOW[0],
                                t_to=SETTLED_WINDOW[1])
    say(f"coarse {first_code} fine {FINE_MID}: {measured[first_code] / 1e9:.5f} GHz over "
        f"{WINDOW[0] * 1e9:.1f} to {WINDOW[1] * 1e9:.1f} ns, {settled / 1e9:.5f} GHz settled")
    delay = loop_bench.refbuf_delay(data, vdd)
    if "xrefbuf.in" not in first.voltages:
        raise BenchError("the oscillator operating point has no node xrefbuf.in")
    bias = first.voltages["xrefbuf.in"]
    say(f"reference buffer delay {delay * 1e12:.0f} ps, input self-bias {bias:.4f} V")

    short = loop_bench.Oscillator(folder, length=SHORT_RUN, stimulus=KICK, solvers=SOLVERS)
    short.nodesets = first.nodesets

    def band_run(code, fine=FINE_MID):
        name = f"band_c{code:02d}" if fine == FINE_MID else f"fine_c{code:02d}_f{fine:03d}"
        data, _ = short.run(name, code, fine, short.nodesets)
        frequency, fctl = oscillator_reading(data)
        say(f"coarse {code:2d} fine {fine:3d}: {frequency / 1e9:.5f} GHz")
        return name, frequency, fctl

    def tdc_runs():
        step, zero, zero_swapped = loop_bench.tdc_step_runs(folder, vdd, delay, bias)
        return step, zero, zero_swapped, threshold_sweep(folder, vdd, delay, bias, step)

    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        # TDC step and threshold sweep beside the band runs
        tdc = pool.submit(tdc_runs)
        bands = {code: pool.submit(band_run, code) for code in BAND_CODES if code != first_code}
        for code, job in bands.items():
            runs[code], measured[code], _ = job.result()
        fit = band_fit(measured)
        coarse = nearest_band(fit.table)

        # band nearest 5 GHz at fine 0, 256 and 511
        codes = [0, loop_bench.FINE_TOP] + ([] if coarse in measured else [FINE_MID])
        fine_jobs = {code: pool.submit(band_run, coarse, code) for code in codes}
        fine_runs = {code: job.result() for code, job in fine_jobs.items()}
        if FINE_MID in fine_runs:
            runs[coarse], measured[coarse], _ = fine_runs[FINE_MID]
            fit = band_fit(measured)
            if nearest_band(fit.table) != coarse:
                raise BenchError(f"the band nearest 5 GHz moved from {coarse} to "
                                 f"{nearest_band(fit.table)} with its own run")
        step, zero, zero_swapped, sweep = tdc.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    table = fit.table
    for code in sorted(fit.residuals):
        say(f"band fit at coarse {code:2d}: {fit.residuals[code] / 1e6:+.3f} MHz, "
            f"{fit.left_out[code] / 1e6:+.3f} MHz from the others")
    say("steps at the trim codes, the trim's and the coarse bank's own carry together: "
        + ", ".join(f"{fit.trim_steps[b] / 1e6:+.2f} MHz at coarse {b}" for b in TRIM_CODES))
    say(f"band step {fit.band_step / 1e6:.2f} MHz, coarse bank alone {fit.bank_step / 1e6:.2f} MHz, "
        f"band nearest 5 GHz {coarse} at {table[coarse] / 1e9:.5f} GHz")
    low, high = fine_runs[0], fine_runs[loop_bench.FINE_TOP]
    _, code, gains = fine_gains([low[1], measured[coarse], high[1]], low[2], high[2])
    say(f"fine {code} nearest 5 GHz in band {coarse}, {gains[0] / 1e3:.1f} kHz a code")
    say(f"TDC step {step * 1e12:.2f} ps, zero at {zero * 1e12:.1f} ps of skew")

    run_list = ", ".join(runs[c] for c in sorted(runs))
    worst = max(fit.residuals, key=lambda c: abs(fit.residuals[c]))
    band_source = (
        f"Frequency at fine code 256 from 1/f^2 fitted by least squares as a quadratic in the "
        f"coarse code plus a step at each collector trim code ({', '.join(str(b) for b in TRIM_CODES)}) "
        f"to the oscillator-deck runs at coarse {', '.join(str(c) for c in sorted(measured))} "
        f"({run_list} in this run folder), each read from {WINDOW[0] * 1e9:.1f} to "
        f"{WINDOW[1] * 1e9:.1f} ns after a 25 mA charge kick. Each step also holds the coarse "
        f"bank's own carry into bit 3 or 4 at its code, and they read "
        + ", ".join(f"{fit.trim_steps[b] / 1e6:+.2f} MHz at {b}" for b in TRIM_CODES)
        + f". The largest residual is {fit.residuals[worst] / 1e6:+.3f} MHz at coarse {worst}, "
        f"the fit of the other runs misses each by at most "
        f"{max(abs(v) for v in fit.left_out.values()) / 1e6:.3f} MHz, and {runs[first_code]} read "
        f"{(settled - measured[first_code]) / 1e6:+.3f} MHz more over its last nanosecond.")
    gain_source = (
        f"Bit k is 2^k times the local step at fine {code} of band {coarse}, the code nearest "
        f"5 GHz, from a quadratic through the runs at fine 0, 256 and 511 ({low[0]}, "
        f"{runs[coarse]}, {high[0]}).")
    tdc_source = (
        "TDC step from the loop bench's TDC step deck (run tdc_step), the inverse slope of a "
        "least-squares line through the conversions within 50 ps of zero skew that read "
        "neither 0 nor 25 ones. The same line gives the zero, the skew that reads 12.5 ones.")
    return {"bands": table, "band_source": band_source, "gains": gains,
            "gain_source": gain_source, "step": step, "zero": zero, "zero_swapped": zero_swapped,
            "tdc_source": tdc_source, "sweep": sweep,
            "coarse": coarse, "fine": code, "fit": fit}


# model runs

def build_model(folder):
    """Build the model into the run folder and point model_run at it.

    Every corner builds its own binary, because the corners run side by side
    and one shared build folder would be written by all of them at once.
    """
    started = time.time()
    objects = Path(folder) / "obj"
    result = subprocess.run(["make", "-C", str(model_run.MODEL), "build", f"OBJ={objects}"],
                            capture_output=True, text=True)
    (Path(folder) / "build.log").write_text(result.stdout + result.stderr)
    binary = objects / "txclock_model"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"the Verilator build failed, see {Path(folder) / 'build.log'}")
    model_run.BINARY = binary
    say(f"model built in {time.time() - started:.0f} s")


def model_figures(parameters, folder):
    """Lock sweep and both bandwidth sweeps; returns the figure lines and the failures."""
    lines, failures = [], []
    build_model(folder)

    # lock from reset over the starts
    try:
        results = model_run.lock_sweep(parameters, folder, JOBS)
        for label, lock_time in results:
            say(f"lock {lock_time:8.3f} us: {label}")
        label, lock_time = lock_figure(results)
        say(f"slowest start: {label}")
        lines.append(f"lock_time_us = {lock_time:.3f}")
    except (model_run.ModelError, BenchError) as error:
        failures.append(f"lock sweep: {error}")

    # bandwidth and peaking at both amplitudes, at 1 ps the mean over the seed sets
    offsets = [model_run.coherent(f) for f in model_run.OFFSETS_HZ]
    figures = {}
    set_lines = []
    for label, steps in AMPLITUDES:
        amplitude = 1.0 if steps is None else steps * parameters["tdc_step_ps"][0]
        try:
            if steps is None:
                figures[label], per_set = model_run.seed_averaged_sweep(
                    parameters, folder, offsets, amplitude, f"bw_{label}", JOBS)
                set_lines = seed_set_lines(label, per_set)
            else:
                transfer = model_run.sweep_transfer(parameters, folder, offsets, amplitude,
                                                    f"bw_{label}", JOBS)
                gains = np.abs(transfer)
                say(f"transfer at {amplitude:.2f} ps: " + ", ".join(
                    f"{f / 1e6:.3f} MHz {20 * np.log10(g):+.2f} dB" for f, g in zip(offsets, gains)))
                figures[label] = model_run.bandwidth_and_peaking(offsets, gains)
        except model_run.ModelError as error:
            failures.append(f"bandwidth at {amplitude:.2f} ps: {error}")
    lines = set_lines + lines
    if len(figures) == len(AMPLITUDES):
        bandwidth_lines, chosen = bandwidth_figures(figures)
        say(f"bandwidth_mhz and peaking_db are printed for each amplitude; the {chosen} run's "
            f"bandwidth lies nearest a limit ({model_run.BANDWIDTH_LOW / 1e6:g} to "
            f"{model_run.BANDWIDTH_HIGH / 1e6:g} MHz)")
        lines = bandwidth_lines + lines
    return lines, failures


def noise_budget(env, folder, params_path):
    """Run the noise budget at the corner on the measured parameters and the built model.

    Returns its figure lines and a failure, if any. The plot goes into the run
    folder; make budget draws the committed one.
    """
    run_env = dict(os.environ)
    run_env.update(env)
    run_env["SIGNOFF_DIR"] = str(folder / "budget")
    command = [sys.executable, str(ROOT / "scripts" / "budget.py"), "--params", str(params_path),
               "--model-binary", str(model_run.BINARY), "--plot", str(folder / "phase_noise.png")]
    say("running the noise budget")
    result = subprocess.run(command, capture_output=True, text=True, env=run_env, cwd=ROOT)
    (folder / "budget.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return [], f"the noise budget failed, see {folder / 'budget.log'}"
    lines = [line for line in result.stdout.splitlines()
             if re.match(r"^(jitter\w*_ps|dco_\w*_1mhz_dbc|dco_fom_db|loop_fom_db|"
                         r"dco_power_mw|dco_core_power_mw|bias_power_mw|pushing_mhz_per_ma|"
                         r"gamma_rms|qmax_fc|zeta|least_ref_slew_mv_per_ns) = ", line)]
    if not any(line.startswith("jitter_ps = ") for line in lines):
        return lines, "the noise budget printed no jitter_ps"
    return lines, None


# bench

def main():
    try:
        env = loop_bench.environment()
    except loop_bench.BenchError as error:
        raise BenchError(str(error)) from None
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    typed = typed_parameters(corner)
    loop_bench.write_spiceinit(folder)
    loop_bench.write_corner(folder, env)
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {corner}, run folder {folder}")
    started = os.times()

    # block parameters on transistors
    failures = []
    result = measure_corner(folder, vdd)
    loop_bench.LEDGER.report()
    ngspice_cpu = sum(loop_bench.LEDGER.seconds.values())

    # band search reach against the fine span
    reach_lines, reach_failure = reach_figures(result["fit"].table, result["gains"])
    if reach_failure:
        failures.append(reach_failure)

    # parameter file of the corner
    data = corner_parameters(typed, corner, result["bands"], result["band_source"],
                             result["gains"], result["gain_source"], result["step"],
                             result["zero"], result["tdc_source"], result["zero_swapped"],
                             result["sweep"])
    params_path = folder / f"model_{corner}.json"
    params_path.write_text(json.dumps(data, indent=1) + "\n")
    parameters = model_run.load_parameters(params_path)
    say(f"parameters written to {params_path}")

    # model runs
    before = os.times()
    lines, model_failures = model_figures(parameters, folder / "model")
    failures += model_failures
    finished = os.times()
    model_cpu = (finished.children_user + finished.children_system
                 - before.children_user - before.children_system)
    total_cpu = (finished.children_user + finished.children_system
                 - started.children_user - started.children_system)
    say(f"cpu: ngspice {ngspice_cpu / 60:.1f} min, model {model_cpu / 60:.1f} min, "
        f"all {total_cpu / 60:.1f} min")

    # noise budget on the measured parameters
    budget_lines, budget_failure = noise_budget(env, folder, params_path)
    if budget_failure:
        failures.append(budget_failure)

    fit = result["fit"]
    print(f"band_5ghz = {result['coarse']}")
    print(f"band_step_mhz = {fit.band_step / 1e6:.3f}")
    print(f"band_bank_step_mhz = {fit.bank_step / 1e6:.3f}")
    for boundary in TRIM_CODES:
        print(f"band_trim_{boundary:02d}_mhz = {fit.trim_steps[boundary] / 1e6:+.3f}")
    print(f"band_fit_residual_mhz = {max(abs(v) for v in fit.residuals.values()) / 1e6:.3f}")
    print(f"band_fit_left_out_mhz = {max(abs(v) for v in fit.left_out.values()) / 1e6:.3f}")
    for line in reach_lines:
        print(line)
    print(f"fine_lsb_khz = {result['gains'][0] / 1e3:.2f}")
    print(f"tdc_step_ps = {result['step'] * 1e12:.3f}")
    print(f"tdc_zero_ps = {result['zero'] * 1e12:.2f}")
    for line in tdc_sweep.threshold_lines(result["sweep"]):
        print(line)
    for line in lines + budget_lines:
        print(line)
    print(f"ngspice_cpu_min = {ngspice_cpu / 60:.2f}")
    print(f"model_cpu_min = {model_cpu / 60:.2f}")
    for failure in failures:
        print(f"model_bench: failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    started = time.time()
    try:
        status = main()
    except (BenchError, loop_bench.BenchError, model_run.ModelError, ValueError, OSError,
            RuntimeError) as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        status = 1
    say(f"ended after {time.time() - started:.0f} s")
    sys.exit(status)
