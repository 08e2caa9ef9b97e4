#!/usr/bin/env python3
# model against the transistor loop

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402

F_REF = 156.25e6
T_REF = 1.0 / F_REF
F_TARGET = 32.0 * F_REF
FINE_BITS = 9
FINE_TOP = (1 << FINE_BITS) - 1
FINE_MID = 256
TDC_BITS = 25
FINE_CODES = (0, 256, FINE_TOP)

# The model releases reset at update 2, and its register writes and the DCO
# start (22.4 ns at slow) end before update 12, where the loop starts.
RELEASE_UPDATE = 2
LOCK_UPDATE = 12

# alpha in quarters, beta as a shift and the count gain, the logic's defaults
# and the co-simulation wrapper's
GAINS = (3, 8, 48)

# a model skew this large means the divider gave no edge
NO_EDGE_PS = 1e6

# a divider edge farther than this from its conversion is no reading of it
EDGE_LIMIT = T_REF / 2


class AgreementError(Exception):
    pass


def say(text):
    print(f"agreement: {text}", flush=True)


# the figure

def rms_share(model, transistor, first_error):
    """RMS of model less transistor error over the updates, in percent of |first_error|."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1 or model.size == 0:
        raise AgreementError("the model and transistor errors must hold one value an update")
    if model.size != transistor.size:
        raise AgreementError(f"{model.size} model updates against {transistor.size} "
                             "transistor ones")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise AgreementError("an update's error is not a finite number")
    if not (math.isfinite(first_error) and first_error != 0):
        raise AgreementError(f"the first error is {first_error!r}, so there is no share of it")
    return float(100.0 * np.sqrt(np.mean((model - transistor) ** 2)) / abs(first_error))


# edges

def rising(t, v, level):
    return measure.crossings(t, v, level=level, edge="rise")


def conversions(t, ref, clk78, vdd, t_from):
    """Converting reference edge of every update after t_from.

    Each is the last ref rise before a clk78 rise, as the logic samples the
    TDC word on that clk78 rise.
    """
    samples = rising(t, clk78, vdd / 2)
    samples = samples[samples > t_from]
    ref_edges = rising(t, ref, vdd / 2)
    if len(samples) == 0:
        raise AgreementError(f"no clk78 rise after {t_from * 1e9:.3f} ns")
    found = []
    for sample in samples:
        before = ref_edges[ref_edges < sample]
        if len(before) == 0:
            raise AgreementError(f"no reference edge before the clk78 rise at "
                                 f"{sample * 1e9:.3f} ns")
        found.append(before[-1])
    return np.array(found)


def update_skews(conversion_times, divider_edges):
    """Nearest divider edge less the converting reference edge, one an update."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size == 0:
        raise AgreementError("no divider edge in the run")
    skews = []
    for conversion in conversion_times:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - conversion))]
        if abs(nearest - conversion) > EDGE_LIMIT:
            raise AgreementError(f"no divider edge within {EDGE_LIMIT * 1e9:.1f} ns of the "
                                 f"conversion at {conversion * 1e9:.3f} ns")
        skews.append(nearest - conversion)
    return np.array(skews)


# start of the model

@dataclass
class Start:
    """Codes, DCO table and TDC of a transistor run at its first conversion.

    band_hz is the DCO frequency at fine code 0 of the run's band, and the
    TDC reads zero error at a skew of zero_s.
    """
    corner: str
    coarse: int
    fine: int
    integrator: float
    band_hz: float
    gains_hz: list
    step_s: float
    zero_s: float
    logic_gains: tuple = GAINS

    def check(self):
        if not 0 <= self.coarse <= 31 or not 0 <= self.fine <= FINE_TOP:
            raise AgreementError(f"coarse {self.coarse} or fine {self.fine} is out of range")
        if not 0 <= self.integrator < FINE_TOP + 1:
            raise AgreementError(f"the integrator {self.integrator:g} is outside the fine range")
        if len(self.gains_hz) != FINE_BITS or min(self.gains_hz) <= 0:
            raise AgreementError(f"{len(self.gains_hz)} fine gains, {FINE_BITS} positive ones "
                                 "needed")
        if not (self.step_s > 0 and math.isfinite(self.zero_s) and self.band_hz > 0):
            raise AgreementError("the TDC step, TDC zero or band frequency is not usable")
        alpha, beta, count = self.logic_gains
        if not (0 <= alpha <= 15 and 0 <= beta <= 15 and 0 <= count <= 255):
            raise AgreementError(f"logic gains {self.logic_gains} are outside their fields")


def number(summary, name):
    value = summary.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"the summary has no number {name}")
    return float(value)


def fine_step(frequencies, code):
    """Step of one fine code near code, from the loop bench's runs at codes 0, 256 and 511."""
    if len(frequencies) != len(FINE_CODES):
        raise AgreementError(f"{len(frequencies)} fine runs, {len(FINE_CODES)} expected")
    poly = np.polyfit(FINE_CODES, frequencies, 2)
    step = float(np.polyval(np.polyder(poly), code))
    if not step > 0:
        raise AgreementError(f"the fine step at code {code} is {step:g} Hz")
    return step


def loop_start(summary, logic_gains=GAINS):
    """Start of a loop bench run, whose integrator preset runs its band at 5 GHz.

    Each fine bit's gain is 2^k times the local step at the held code, as
    the loop bench takes it.
    """
    fine = int(number(summary, "fine"))
    integrator = number(summary, "integ")
    step = fine_step(summary.get("fine_hz", []), fine)
    start = Start(corner=str(summary.get("corner")), coarse=int(number(summary, "coarse")),
                  fine=fine, integrator=integrator, band_hz=F_TARGET - step * integrator,
                  gains_hz=[step * (1 << bit) for bit in range(FINE_BITS)],
                  step_s=number(summary, "tdc_step_s"), zero_s=number(summary, "tdc_zero_s"),
                  logic_gains=tuple(logic_gains))
    start.check()
    return start


def settle_start(summary, logic_gains=GAINS):
    """Start of a settle bench run, whose DCO table it fitted itself."""
    gains = summary.get("gains_hz")
    if not isinstance(gains, list) or not all(isinstance(g, (int, float)) for g in gains):
        raise AgreementError("the summary has no list gains_hz")
    start = Start(corner=str(summary.get("corner")), coarse=int(number(summary, "coarse")),
                  fine=int(number(summary, "fine")), integrator=number(summary, "integ"),
                  band_hz=number(summary, "band_hz"), gains_hz=[float(g) for g in gains],
                  step_s=number(summary, "tdc_step_s"), zero_s=number(summary, "tdc_zero_s"),
                  logic_gains=tuple(logic_gains))
    start.check()
    return start


PRESET_GAINS = re.compile(r"PRESET_GAINS\s*=\s*16'h([0-9a-fA-F]{1,4})\s*;")


def preset_gains(logic_folder):
    """alpha in quarters, beta shift and count gain of a run's co-simulation preset."""
    path = Path(logic_folder) / "txclock_preset.svh"
    try:
        match = PRESET_GAINS.search(path.read_text())
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from None
    if match is None:
        raise AgreementError(f"{path} sets no PRESET_GAINS")
    word = int(match.group(1), 16)
    return (word & 0xF, (word >> 4) & 0xF, word >> 8)


# model run

def model_parameters(start):
    """The corner's model parameters with the run's DCO table and TDC, and no noise."""
    path = model_run.MODEL / "params" / f"{start.corner}.json"
    if not path.is_file():
        raise AgreementError(f"no model parameters for corner {start.corner} ({path})")
    parameters = model_run.load_parameters(path)

    # move the table so that the run's band sits at its measured frequency
    mid = start.band_hz + sum(gain for bit, gain in enumerate(start.gains_hz)
                              if (FINE_MID >> bit) & 1)
    parameters["band_shift_hz"] = [mid - parameters["band_hz"][start.coarse]]
    parameters["fine_bit_hz"] = list(start.gains_hz)

    # Place the thresholds about the run's TDC zero, so that the model reads
    # the divider edge less the reference edge as the transistor TDC does.
    step_ps = start.step_s * 1e12
    parameters["tdc_step_ps"] = [step_ps]
    parameters["tdc_threshold_ps"] = [(k - 12) * step_ps + start.zero_s * 1e12
                                      for k in range(TDC_BITS)]
    parameters["dco_noise_ps"] = [0.0]
    parameters["ref_noise_ps"] = [0.0]
    return parameters


def lock_case(start, first_skew, updates):
    return {
        "updates": LOCK_UPDATE + updates + 1,
        "release": RELEASE_UPDATE,
        "lock_update": LOCK_UPDATE,
        "lock_coarse": start.coarse,
        "lock_fine": start.fine,
        "lock_integrator": round(start.integrator * 1024) / 1024,
        "lock_gains": list(start.logic_gains),
        "lock_skew_ps": first_skew * 1e12,
        "trace_from": 0,
    }


def run_model(start, first_skew, updates, folder, binary=None):
    """Skews, TDC errors and fine codes of the model from the start, one an update."""
    parameters = model_parameters(start)
    try:
        _, trace = model_run.run_case(parameters, lock_case(start, first_skew, updates), folder,
                                      "lock_start", trace=True, binary=binary)
    except model_run.ModelError as error:
        raise AgreementError(f"the model run failed: {error}") from None
    for name in ["update", "skew_ps", "ones", "fine"]:
        if name not in trace:
            raise AgreementError(f"the model trace has no {name}")
    rows = np.flatnonzero(trace["update"] >= LOCK_UPDATE)[:updates]
    if rows.size != updates:
        raise AgreementError(f"the model trace holds {rows.size} updates from the start, "
                             f"{updates} needed")
    skews = trace["skew_ps"][rows]
    if np.any(np.abs(skews) >= NO_EDGE_PS):
        raise AgreementError("the model's divider gave no edge at an update")
    if abs(skews[0] - first_skew * 1e12) > 1e-3:
        raise AgreementError(f"the model started at {skews[0]:.4f} ps, not "
                             f"{first_skew * 1e12:.4f} ps")
    return skews * 1e-12, trace["ones"][rows] - TDC_BITS / 2, trace["fine"][rows].astype(int)


@dataclass
class Result:
    pct: float
    first_error_s: float
    transistor_s: np.ndarray
    model_s: np.ndarray
    model_tdc: np.ndarray
    model_fine: np.ndarray


def compare(start, skews, folder, binary=None, first_reading=None):
    """Agreement of the model, run from start, with a transistor run's skews.

    skews are the transistor run's divider edge less converting reference
    edge in seconds, one an update from its first conversion. Both errors are
    taken less the TDC zero. first_reading is the transistor TDC's first
    word in steps, which the model's must match within one step. The model
    is built into folder unless a binary is given.
    """
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or skews.size < 2:
        raise AgreementError("at least two updates are needed")
    if not np.all(np.isfinite(skews)):
        raise AgreementError("a transistor skew is not a finite number")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if binary is None:
        try:
            binary = model_run.build(obj=folder / "obj")
        except model_run.ModelError as error:
            raise AgreementError(str(error)) from None
    first = float(skews[0] - start.zero_s)
    say(f"model from {first / start.step_s:.3f} steps at coarse {start.coarse}, fine {start.fine}, "
        f"integrator {start.integrator:.4f}, over {skews.size} updates")
    model, tdc, fine = run_model(start, float(skews[0]), skews.size, folder, binary)
    if first_reading is not None and abs(tdc[0] - first_reading) > 1:
        raise AgreementError(f"the model read {tdc[0]:g} steps first, the transistor TDC "
                             f"{first_reading:g}")
    pct = rms_share(model - start.zero_s, skews - start.zero_s, first)
    return Result(pct, first, skews, model, tdc, fine)


def report(result, start):
    """Both errors at every update in TDC steps, with the model's reading and code."""
    say("update  transistor_steps  model_steps  model_tdc  model_fine")
    for index, (transistor, model, tdc, fine) in enumerate(zip(
            result.transistor_s, result.model_s, result.model_tdc, result.model_fine)):
        say(f"{index + 1:6d} {(transistor - start.zero_s) / start.step_s:17.3f} "
            f"{(model - start.zero_s) / start.step_s:12.3f} {tdc:10.1f} {fine:11d}")


# saved runs

VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def folder_vdd(folder):
    """The logic supply from the header that signoff copied into a run folder."""
    path = Path(folder) / "header.spice"
    try:
        match = VDD_LINE.search(path.read_text())
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from None
    if match is None:
        raise AgreementError(f"{path} sets no vdd")
    return float(match.group(1))


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AgreementError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise AgreementError(f"{path} holds no table")
    return data


def handover(folder, logic):
    """The logic's release time in seconds, from its co-simulation preset."""
    return number(read_json(Path(folder) / logic / "txclock.json"), "handover_ps") * 1e-12


def read_waveform(path, names):
    try:
        return measure.read_wrdata(path, names=names)
    except ValueError as error:
        raise AgreementError(str(error)) from None


def loop_skews(data, vdd, release):
    """Conversions and skews of a closed-loop run on the whole deck."""
    t = data["time"]
    times = conversions(t, data["v(xtop.ref)"], data["v(clk78)"], vdd, release)
    return times, update_skews(times, rising(t, data["v(xtop.divout)"], vdd / 2))


def settle_skews(data, vdd, release, updates):
    """Conversions and skews of the settle bench's run over its updates."""
    t = data["time"]
    times = conversions(t, data["v(ref)"], data["v(clk78)"], vdd, release)
    if len(times) < updates:
        raise AgreementError(f"{len(times)} updates in the waveform, {updates} in the summary")
    times = times[:updates]
    return times, update_skews(times, rising(t, data["v(stop)"], vdd / 2))


def saved_conversions(summary):
    saved = summary.get("conversions")
    if not isinstance(saved, list) or len(saved) < 2:
        raise AgreementError("the summary lists fewer than two conversions")
    try:
        return np.array(saved, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError("the summary's conversions are not numbers") from None


def first_reading(summary):
    errors = summary.get("errors")
    if not isinstance(errors, list) or not errors:
        raise AgreementError("the summary lists no TDC error")
    return number({"errors": errors[0]}, "errors")


def check_conversions(times, saved):
    """The conversions read from the waveform must be the bench's own."""
    if saved.shape != times.shape or np.max(np.abs(saved - times)) > 1e-12:
        raise AgreementError(f"the {len(times)} conversions in the waveform are not the "
                             f"{saved.size} of the summary")


def from_loop_folder(folder, vdd=None, binary=None):
    folder = Path(folder)
    summary = read_json(folder / "loop_summary.json")
    start = loop_start(summary, preset_gains(folder / "logic"))
    vdd = folder_vdd(folder) if vdd is None else vdd
    data = read_waveform(folder / "loop_loop.txt", ["v(xtop.ref)", "v(xtop.divout)", "v(clk78)"])
    times, skews = loop_skews(data, vdd, handover(folder, "logic"))
    check_conversions(times, saved_conversions(summary))
    return start, compare(start, skews, folder / "agreement", binary, first_reading(summary))


def from_settle_folder(folder, vdd=None, binary=None):
    folder = Path(folder)
    summary = read_json(folder / "settle_summary.json")
    start = settle_start(summary, preset_gains(folder / "settle_logic"))
    vdd = folder_vdd(folder) if vdd is None else vdd
    data = read_waveform(folder / "settle_settle.txt", ["v(ref)", "v(stop)", "v(clk78)"])
    saved = saved_conversions(summary)
    times, skews = settle_skews(data, vdd, handover(folder, "settle_logic"), saved.size)
    check_conversions(times, saved)
    return start, compare(start, skews, folder / "agreement", binary, first_reading(summary))


def parse(argv):
    parser = argparse.ArgumentParser(
        description="agreement of the loop model with a saved transistor run")
    parser.add_argument("bench", choices=["loop", "settle"], help="bench that wrote the run folder")
    parser.add_argument("folder", type=Path, help="run folder of that bench at one corner")
    parser.add_argument("--vdd", type=float, help="logic supply, by default from header.spice")
    parser.add_argument("--binary", type=Path,
                        help="model binary, by default built into the folder")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    say(f"{args.bench} run in {args.folder}")
    reader = from_loop_folder if args.bench == "loop" else from_settle_folder
    start, result = reader(args.folder, args.vdd, args.binary)
    report(result, start)
    print(f"agreement_pct = {result.pct:.2f}")
    print(f"agreement_first_error_ps = {result.first_error_s * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreementError, OSError, ValueError) as error:
        print(f"agreement: failed: {error}", file=sys.stderr)
        sys.exit(1)
