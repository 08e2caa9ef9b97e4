#!/usr/bin/env python3
# TDC threshold sweep

import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_bench  # noqa: E402
import measure  # noqa: E402

ARBITERS = loop_bench.TDC_BITS
MIDDLE = ARBITERS // 2

# The loop's small-signal gain follows the steps that the dither spreads the
# phase error over, so the arbiters within four steps of the middle are
# placed to a quarter picosecond. The others keep the step run's bins.
RESOLVED = tuple(range(MIDDLE - 4, MIDDLE + 5))
RESOLUTION = 0.25e-12
ROUNDS = 12

# A bracket that the step run leaves open on one side is closed from the
# step line, this many steps past the nearest conversion.
OPEN_REACH = 1.5

# Each run warms up for two conversions' worth of reference periods, so a
# round is split over several runs only where each gets this many.
SPLIT_LEAST = 4

# conversions whose residual delay aims the next one at a skew
NEAR = 3


class SweepError(Exception):
    pass


def say(text):
    print(f"tdc_sweep: {text}", flush=True)


@dataclass
class Sweep:
    thresholds: list
    low: np.ndarray
    high: np.ndarray
    clipped: list
    conversions: int
    rounds: int


# brackets

def brackets(skews, bits, resolution=RESOLUTION):
    """Greatest skew that reads 0 and least skew that reads 1, for every arbiter.

    skews holds the skew at the TDC ports of each conversion and bits its
    word, column k for arbiter k. An arbiter with no 0 has -inf as its low
    end and one with no 1 has +inf as its high end. Where an arbiter reads
    1 below a skew at which it reads 0, its threshold lies where both
    decisions were seen, and that span is its bracket. A span wider than the
    resolution means no threshold to that resolution, which fails.
    """
    skews = np.asarray(skews, dtype=float)
    bits = np.asarray(bits)
    if skews.ndim != 1 or bits.shape != (skews.size, ARBITERS):
        raise SweepError(f"{skews.size} skews against words of shape {bits.shape}")
    if not np.all(np.isfinite(skews)):
        raise SweepError("a skew is not a finite number")
    if not np.all((bits == 0) | (bits == 1)):
        raise SweepError("a word holds a bit that is neither 0 nor 1")
    low = np.full(ARBITERS, -math.inf)
    high = np.full(ARBITERS, math.inf)
    for k in range(ARBITERS):
        zeros = skews[bits[:, k] == 0]
        ones = skews[bits[:, k] == 1]
        if zeros.size:
            low[k] = zeros.max()
        if ones.size:
            high[k] = ones.min()
        if low[k] >= high[k]:
            if low[k] - high[k] > resolution:
                raise SweepError(f"arbiter {k} reads 1 at {high[k] * 1e12:+.3f} ps and 0 at "
                                 f"{low[k] * 1e12:+.3f} ps of skew")
            low[k], high[k] = high[k], low[k]
    return low, high


def open_arbiters(low, high, arbiters=RESOLVED, resolution=RESOLUTION):
    """Arbiters whose bracket is still wider than the resolution."""
    return [k for k in arbiters
            if not (math.isfinite(low[k]) and math.isfinite(high[k])
                    and high[k] - low[k] <= resolution)]


def probe_targets(low, high, step, arbiters=RESOLVED, resolution=RESOLUTION, extra=None):
    """Skews of the next conversions: the open brackets split evenly.

    Arbiters that share a bracket (m of them, each counting one and its
    extra conversions) get m conversions spread evenly across it, so no two
    conversions fall on one skew. A bracket open on one side is closed
    OPEN_REACH steps past its conversion, so a sweep whose first run misses
    an end still converges.
    """
    extra = extra or {}
    shared = {}
    for k in open_arbiters(low, high, arbiters, resolution):
        lower, upper = low[k], high[k]
        if not (math.isfinite(lower) or math.isfinite(upper)):
            raise SweepError(f"arbiter {k} has no conversion on either side of its threshold")
        if not math.isfinite(lower):
            lower = upper - OPEN_REACH * step
        if not math.isfinite(upper):
            upper = lower + OPEN_REACH * step
        shared[(lower, upper)] = shared.get((lower, upper), 0) + 1 + extra.get(k, 0)
    targets = []
    for (lower, upper), count in shared.items():
        targets += [lower + (upper - lower) * i / (count + 1) for i in range(1, count + 1)]
    return sorted(targets)


def split(targets, jobs):
    """Targets dealt over the runs of a round, in skew order within each run."""
    count = max(1, min(jobs, len(targets) // SPLIT_LEAST))
    return [sorted(targets)[index::count] for index in range(count)]


def aimed_delays(programmed, realised, positions, near=NEAR):
    """delay(position, target): the programmed-to-realised delay expected for a conversion.

    Every run starts from the same operating point, so the reference
    buffer's coupling drifts alike in each and the reference edge at a given
    conversion of a run lands alike. The TDC's inputs also load the stop
    edge a little differently at each skew. The delays are therefore fitted
    by least squares as a term for each place in a run plus a quadratic in
    the skew, and the mean residual of the near conversions nearest the
    target is added. What is left is time-step noise of a few tenths of a
    picosecond.
    """
    delays = np.asarray(realised, dtype=float) - np.asarray(programmed, dtype=float)
    realised = np.asarray(realised, dtype=float)
    positions = np.asarray(positions)
    if delays.size == 0 or positions.shape != delays.shape:
        raise SweepError("no conversion to take the stop path's delay from")
    places = [int(p) for p in np.unique(positions)]
    scale = 1e-10

    def terms(position, skew):
        row = [1.0 if position == place else 0.0 for place in places]
        if len(places) + 2 < delays.size:
            row += [skew / scale, (skew / scale) ** 2]
        return row

    matrix = np.array([terms(int(p), r) for p, r in zip(positions, realised)])
    coefficients = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    residuals = delays - matrix @ coefficients

    def delay(position, target):
        place = position if position in places else places[-1]
        nearest = np.argsort(np.abs(realised - target))[:near]
        return float(np.array(terms(place, target)) @ coefficients + np.mean(residuals[nearest]))
    return delay


# thresholds

def placed_thresholds(low, high, step, arbiters=RESOLVED):
    """Thresholds of every arbiter in seconds, and the arbiters whose line was clipped.

    A resolved arbiter sits at its bracket's middle. The others run on from
    the nearest resolved one by the step, and where that leaves the step
    run's bracket the threshold is moved inside it, a twentieth of the
    bracket from its edge.
    """
    if not (math.isfinite(step) and step > 0):
        raise SweepError(f"a step of {step:g} s places no threshold")
    for k in arbiters:
        if not (math.isfinite(low[k]) and math.isfinite(high[k])):
            raise SweepError(f"arbiter {k} is not bracketed on both sides")
    thresholds = [math.nan] * ARBITERS
    for k in arbiters:
        thresholds[k] = (low[k] + high[k]) / 2
    clipped = []
    first, last = min(arbiters), max(arbiters)
    outer = [(k, k + 1) for k in range(first - 1, -1, -1)]
    outer += [(k, k - 1) for k in range(last + 1, ARBITERS)]
    for k, neighbour in outer:
        value = thresholds[neighbour] + (k - neighbour) * step
        margin = (high[k] - low[k]) / 20 if math.isfinite(high[k] - low[k]) else 0.0
        if value <= low[k]:
            value = low[k] + margin
            clipped.append(k)
        elif value >= high[k]:
            value = high[k] - margin
            clipped.append(k)
        thresholds[k] = value
    if np.any(np.diff(thresholds) <= 0):
        raise SweepError("the placed thresholds do not rise with the arbiter: "
                         + ", ".join(f"{v * 1e12:+.2f}" for v in thresholds))
    return thresholds, clipped


# sweep

def sweep(run, start, step, arbiters=RESOLVED, resolution=RESOLUTION, rounds=ROUNDS, jobs=1):
    """Bisect every listed arbiter's threshold to the resolution, in skew at the TDC ports.

    start is (programmed, realised, bits) of one run's conversions already
    made, in run order, and run(number, parts) makes one run of each part,
    a list of programmed skews, and returns (programmed, realised, bits) of
    each in run order. Each round converts once in the bracket of every
    open arbiter, aimed by the delay at the same place in earlier runs and
    by the conversions nearest its skew, and an arbiter whose bracket did not
    narrow gets one more, up to three. An arbiter still open after the last
    round fails.
    """
    programmed, realised, bits = (np.asarray(part) for part in start)
    if realised.size == 0:
        raise SweepError("the sweep has no first conversions")
    positions = np.arange(realised.size)
    missed = {}
    done = 0
    for number in range(1, rounds + 1):
        low, high = brackets(realised, bits, resolution)
        targets = probe_targets(low, high, step, arbiters, resolution, missed)
        if not targets:
            break
        delay = aimed_delays(programmed, realised, positions)
        parts = split(targets, jobs)
        plans = [[target - delay(place, target) for place, target in enumerate(part)]
                 for part in parts]
        results = run(number, plans)
        if len(results) != len(plans):
            raise SweepError(f"round {number} planned {len(plans)} runs and read {len(results)}")
        landed = 0
        for part, plan, result in zip(parts, plans, results):
            new_programmed, new_realised, new_bits = (np.asarray(item) for item in result)
            if new_realised.size != len(plan) or new_bits.shape != (len(plan), ARBITERS):
                raise SweepError(f"round {number} planned {len(plan)} conversions in a run and "
                                 f"read {new_realised.size}")
            landed += int(np.sum(np.abs(new_realised - np.asarray(part)) <= resolution / 2))
            programmed = np.concatenate([programmed, new_programmed])
            realised = np.concatenate([realised, new_realised])
            bits = np.concatenate([bits, new_bits])
            positions = np.concatenate([positions, np.arange(len(plan))])

        # an arbiter whose bracket did not narrow gets more conversions next round
        opened = open_arbiters(low, high, arbiters, resolution)
        new_low, new_high = brackets(realised, bits, resolution)
        missed = {k: min(missed.get(k, 0) + 1, 2) for k in opened
                  if new_high[k] - new_low[k] >= high[k] - low[k]}
        say(f"round {number}: {len(targets)} conversions in {len(plans)} runs for arbiters "
            + ", ".join(str(k) for k in opened)
            + f", {landed} within {resolution * 1e12 / 2:g} ps of their target")
        done = number
    low, high = brackets(realised, bits, resolution)
    still = open_arbiters(low, high, arbiters, resolution)
    if still:
        raise SweepError(f"after {rounds} rounds arbiters "
                         + ", ".join(f"{k} ({(high[k] - low[k]) * 1e12:.3f} ps)" for k in still)
                         + f" are still wider than {resolution * 1e12:g} ps")
    thresholds, clipped = placed_thresholds(low, high, step, arbiters)
    return Sweep(thresholds, low, high, clipped, int(realised.size), done)


# transistor runs

def deck_runner(folder, vdd, delay, bias, options=loop_bench.TDC_OPTIONS):
    """run(number, parts) for sweep() on the loop bench's TDC step deck, swap low.

    The runs of a round go side by side, each in a folder of its own under
    folder and each conversion at its own pair of reference periods after
    the deck's warm-up. Each run's stimulus is kept beside its waveforms.
    """
    folder = Path(folder)

    def part(number, index, plan):
        part_folder = folder / f"part{index}"
        part_folder.mkdir(exist_ok=True)
        for shared in [".spiceinit", "corner.inc"]:
            shutil.copy(folder / shared, part_folder / shared)
        lines = loop_bench.tdc_run_lines(plan, vdd, delay, bias, options)
        name = f"tdc_sweep{number}"
        (part_folder / "tdc_step_run.inc").write_text("\n".join(lines) + "\n")
        shutil.copy(part_folder / "tdc_step_run.inc", part_folder / f"{name}_run.inc")
        loop_bench.run_ngspice(part_folder, "loop_tdc_step.sp", name, "TDC threshold sweep",
                               ["tdc_step.txt"])
        data = measure.read_wrdata(part_folder / f"{name}_tdc_step.txt")
        return programmed_conversions(data, vdd, delay, plan)

    def run(number, plans):
        jobs = [lambda index=index, plan=plan: part(number, index, plan)
                for index, plan in enumerate(plans)]
        return loop_bench.in_parallel(jobs, len(jobs))
    return run


def programmed_conversions(data, vdd, delay, plan):
    """(programmed, realised, bits) of a run made from tdc_run_lines(plan, ...), in run order.

    Skew i holds reference periods 2i and 2i + 1 after the warm-up, so every
    conversion is matched to its period, and each skew must have exactly one.
    """
    edges, realised, bits = loop_bench.conversion_bits(data, vdd, least=1)
    periods = np.round((edges - delay) / loop_bench.T_REF).astype(int) - loop_bench.TDC_WARM_UP
    index = periods // 2
    if index.tolist() != list(range(len(plan))):
        raise SweepError(f"{len(plan)} skews were planned and the conversions fall on pairs "
                         + ", ".join(str(i) for i in index))
    return np.asarray(plan, dtype=float), realised, bits


def start_table(data, vdd, delay, skews=None):
    """(programmed, realised, bits) of the loop bench's TDC step run."""
    return programmed_conversions(data, vdd, delay, loop_bench.TDC_SKEWS if skews is None else skews)


def threshold_lines(result, arbiters=RESOLVED):
    """Figure lines of a sweep: the resolved thresholds, their steps and the widest bracket."""
    lines = [f"tdc_threshold_{k}_ps = {result.thresholds[k] * 1e12:.3f}" for k in arbiters]
    for k in arbiters[:-1]:
        lines.append(f"tdc_step_{k}_{k + 1}_ps = "
                     f"{(result.thresholds[k + 1] - result.thresholds[k]) * 1e12:.3f}")
    widest = max(result.high[k] - result.low[k] for k in arbiters)
    lines.append(f"tdc_bracket_max_ps = {widest * 1e12:.3f}")
    lines.append(f"tdc_sweep_conversions = {result.conversions}")
    return lines
