#!/usr/bin/env python3
# isf bench

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_post  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
from loop_bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "isf.sp"
F_TARGET = 5.0e9

# code search, at 50 points a cycle as the loop bench reads its codes
SEARCH_TMAX = 4e-12
SEARCH_RUN = 3e-9
SEARCH_FROM = 1.5e-9

# kicked runs, at 200 points a cycle
TMAX = 1e-12
INSTANTS = 64
RUNS = 4
FIRST_KICK = 1.5e-9
# A kick follows the one before it by SPACING cycles and the phase step to its
# instant. A run steps about a third of a cycle from kick to kick, so that the
# swing and phase changes of its kicks cancel instead of adding up.
SPACING = 4.0
PHASE_STEP = 0.3
# A kick rings for about two cycles, so its phase shift is read at READ cycles
# from a fit of the crossings after SETTLE cycles.
SETTLE = 2.5
READ = 3.0
# A crossing this many cycles before a kick already carries part of its pulse.
GUARD = 0.1
# The run goes on this many cycles past its last kick.
TAIL = 4.0
KICK_SHARE = 0.01
LINEARITY_KICKS = 4

# The drift that follows each kick is fitted with one time constant from this grid.
TAU_CYCLES = np.geomspace(0.5, 50.0, 61)

# frequency probe across the collectors
PROBE_C = 20e-15
PROBE_RUN = 3e-9
PROBE_FROM = 1.5e-9

# A kicked run must match its reference this closely before its first kick.
BEFORE_KICK_RAD = 1e-6

SLOTS = 2
LEDGER = loop_bench.CpuLedger()


def say(text):
    print(f"isf: {text}", flush=True)


# carrier phase

def _whole_cycles(t, v, t_from, t_to):
    """Rising crossings of v about its mean that bound whole cycles in the window."""
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"too few samples from {t_from:g} s to {t_to:g} s")
    edges = measure.crossings(t, v - np.mean(v[inside]), 0.0, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 2:
        raise ValueError(f"no whole cycle from {t_from:g} s to {t_to:g} s")
    return edges[0], edges[-1], edges.size - 1


def fundamental(t, v, t_from, t_to):
    """Amplitude, angular frequency and phase at the window's first rising edge.

    The fundamental over the whole cycles in the window is
    amplitude * cos(omega * (time - start) + phase); the Fourier integral takes
    v as linear between samples.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    start, stop, cycles = _whole_cycles(t, v, t_from, t_to)
    omega = 2 * math.pi * cycles / (stop - start)

    # integrate each linear piece exactly
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    phase = np.exp(-1j * omega * (times - start))
    slope = np.diff(values) / np.diff(times)
    e0, e1 = phase[:-1], phase[1:]
    part = (values[:-1] * e0 - values[1:] * e1) / (1j * omega) + slope * (e1 - e0) / omega**2
    coefficient = 2 * np.sum(part) / (stop - start)
    return float(abs(coefficient)), omega, float(np.angle(coefficient)), start


def carrier_phase(t, v, at, cycles=2.0):
    """Phase of the fundamental at a time, 0 at its positive peak, from 0 to 2 pi."""
    period_guess = _period_guess(t, v, at)
    half = cycles * period_guess / 2 + period_guess / 2
    amplitude, omega, phase, start = fundamental(t, v, at - half, at + half)
    if amplitude == 0:
        raise ValueError(f"no carrier at {at:g} s")
    return float((omega * (at - start) + phase) % (2 * math.pi)), omega


def _period_guess(t, v, at):
    edges = measure.crossings(t, v, 0.0, "rise")
    if edges.size < 3:
        raise ValueError("fewer than three rising crossings in the waveform")
    nearest = int(np.clip(np.searchsorted(edges, at), 1, edges.size - 1))
    return float(edges[nearest] - edges[nearest - 1])


def kick_time(t, v, target, after):
    """The first time from after on at which the carrier phase is target."""
    when = after
    for _ in range(3):
        theta, omega = carrier_phase(t, v, when)
        step = ((target - theta + math.pi) % (2 * math.pi)) - math.pi
        if when == after and step < 0:
            step += 2 * math.pi
        when += step / omega
    theta, _ = carrier_phase(t, v, when)
    if abs(((theta - target + math.pi) % (2 * math.pi)) - math.pi) > 1e-3:
        raise ValueError(f"no time near {after:g} s has carrier phase {target:.4f}")
    return when


# phase shifts

def crossing_phases(t_ref, v_ref, t_kick, v_kick, period):
    """Reference crossing times and the kicked run's phase lead there, in radians.

    Rising and falling zero crossings are paired in order. A lead is positive
    when the kicked run crosses earlier.
    """
    times, leads = [], []
    for edge in ("rise", "fall"):
        reference = measure.crossings(t_ref, v_ref, 0.0, edge)
        kicked = measure.crossings(t_kick, v_kick, 0.0, edge)
        kicked = kicked[kicked <= t_kick[-1]]
        count = min(reference.size, kicked.size)
        if count < 4:
            raise ValueError(f"{count} {edge} crossings to compare, at least 4 are needed")
        reference = reference[reference <= t_kick[-1] - period / 4]
        count = min(count, reference.size)
        offset = kicked[:count] - reference[:count]
        if np.any(np.abs(offset) > period / 4):
            at = reference[int(np.argmax(np.abs(offset) > period / 4))]
            raise ValueError(f"the kicked run's {edge} crossings part from the reference's "
                             f"near {at * 1e9:.3f} ns, a cycle was gained or lost")
        times.append(reference[:count])
        leads.append(-2 * math.pi * offset / period)
    times, leads = np.concatenate(times), np.concatenate(leads)
    order = np.argsort(times)
    return times[order], leads[order]


def fit_shifts(times, leads, kicks, period, settle=SETTLE, read=READ, taus=TAU_CYCLES):
    """Phase shift of every kick read cycles after it, and its settled value.

    After its fast ringing each kick leaves a step P and a drift A exp(-age/tau),
    the amplitude's return turned into phase. The run's phase is the sum over
    the kicks before each crossing. Crossings from GUARD cycles before a kick to
    settle cycles after it are left out, P and A come from least squares, and tau from a grid.
    Returns the shifts at read, the settled shifts, tau in cycles and the
    lead that the earlier kicks leave at each kick, which moves the carrier
    phase that the kick meets.
    """
    times, leads = np.asarray(times, dtype=float), np.asarray(leads, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise ValueError("no kick to fit")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times do not rise")
    if not read >= settle:
        raise ValueError(f"the shift is read at {read:g} cycles, inside the {settle:g}-cycle ringing")

    # the runs must agree before the first kick
    before = times < kicks[0] - GUARD * period
    if np.any(np.abs(leads[before]) > BEFORE_KICK_RAD):
        raise ValueError(f"the kicked run leads the reference by up to "
                         f"{np.max(np.abs(leads[before])):.3g} rad before its first kick")

    # crossings clear of every kick's ringing
    age = (times[:, None] - kicks[None, :]) / period
    ringing = np.any((age >= -GUARD) & (age < settle), axis=1)
    keep = (times >= kicks[0]) & ~ringing
    latest = np.searchsorted(kicks, times[keep]) - 1
    counts = np.bincount(latest, minlength=kicks.size)
    if np.any(counts < 2):
        raise ValueError(f"kick {int(np.argmin(counts))} has {int(counts.min())} clean crossings "
                         "after it, at least 2 are needed")
    age = age[keep]
    after = age >= 0
    y = leads[keep]

    best = None
    for tau in taus:
        decay = np.where(after, np.exp(-np.clip(age, 0, None) / tau), 0.0)
        matrix = np.hstack([after.astype(float), decay])
        solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        residual = float(np.sum((matrix @ solution - y) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, solution = best
    steps, drifts = solution[:kicks.size], solution[kicks.size:]

    # the lead that the earlier kicks leave at each kick
    gap = (kicks[:, None] - kicks[None, :]) / period
    earlier = gap > 0
    before = np.sum(np.where(earlier, steps[None, :] + drifts[None, :]
                             * np.exp(-np.clip(gap, 0, None) / tau), 0.0), axis=1)
    return steps + drifts * math.exp(-read / tau), steps, float(tau), before


# ISF figures

def isf_from_shifts(shifts, charge, qmax):
    """Gamma = qmax * (phase lead) / (kicked charge)."""
    shifts = np.asarray(shifts, dtype=float)
    if not np.all(np.isfinite(shifts)):
        raise ValueError("a phase shift is not finite")
    if charge == 0 or qmax <= 0:
        raise ValueError(f"kick charge {charge:g} C and qmax {qmax:g} C give no ISF")
    return qmax * shifts / charge


def closed_form(theta, zeta, psi=math.pi):
    """Closed-form Gamma for v = cos(theta) + zeta cos(3 theta + psi).

    Gamma follows the slope of v, scaled so that a squared wave (psi = pi)
    reads -1 and 1 at its crossings. Its rms is closed_form_rms(zeta) at any psi.
    """
    theta = np.asarray(theta, dtype=float)
    return -(np.sin(theta) + 3 * zeta * np.sin(3 * theta + psi)) / (1 + 3 * zeta)


def closed_form_rms(zeta):
    if zeta < 0:
        raise ValueError(f"zeta must not be negative, not {zeta:g}")
    return math.sqrt((1 + 9 * zeta**2) / 2) / (1 + 3 * zeta)


def correlation(measured, model):
    """Normalized inner product, signs and means kept: 1 for a match, -1 for a swapped sign."""
    a = np.asarray(measured, dtype=float)
    b = np.asarray(model, dtype=float)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError(f"{a.shape} samples against {b.shape}")
    if a.size < 8:
        raise ValueError(f"{a.size} samples, at least 8 are needed")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a sample is not finite")
    norm = math.sqrt(float(np.sum(a * a)) * float(np.sum(b * b)))
    if norm == 0:
        raise ValueError("a curve is zero everywhere")
    return float(np.sum(a * b) / norm)


def gamma_rms(theta, gamma):
    """RMS over one cycle, by the trapezoid rule around the circle."""
    theta = np.asarray(theta, dtype=float) % (2 * math.pi)
    gamma = np.asarray(gamma, dtype=float)
    if theta.shape != gamma.shape or theta.size < 8:
        raise ValueError("theta and gamma must match and hold at least 8 samples")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma))):
        raise ValueError("a sample is not finite")
    order = np.argsort(theta)
    theta, square = theta[order], gamma[order] ** 2
    closed = np.concatenate((theta, [theta[0] + 2 * math.pi]))
    gaps = np.diff(closed)
    if gaps.max() > 4 * 2 * math.pi / theta.size:
        raise ValueError(f"the samples leave a gap of {math.degrees(gaps.max()):.0f} degrees")
    values = np.concatenate((square, [square[0]]))
    return math.sqrt(float(np.sum(gaps * (values[:-1] + values[1:]) / 2)) / (2 * math.pi))


def equivalent_capacitance(f_bare, f_probed, probe):
    """Tank capacitance at the carrier from the frequency that a probe capacitance pulls."""
    if not f_probed < f_bare:
        raise ValueError(f"the probe did not lower the frequency ({f_bare:g} to {f_probed:g} Hz)")
    return probe / ((f_bare / f_probed) ** 2 - 1)


def peak_positions(theta, gamma):
    """Carrier phases of the largest and the smallest sample, in degrees."""
    theta = np.asarray(theta, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    return (math.degrees(theta[int(np.argmax(gamma))]) % 360,
            math.degrees(theta[int(np.argmin(gamma))]) % 360)


# runs

def write_corner(folder, env):
    lines = ["* corner and cells of this run",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")


class Runner:
    """Runs of one deck, each in its own folder under the bench's."""

    def __init__(self, folder, deck, code):
        self.folder = folder
        self.deck = Path(deck)
        self.code = code

    def run(self, name, stage, tstop, tmax, kicks=(), charge=0.0, probe=1e-18,
            columns=("dcol",)):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        for shared in [".spiceinit", "corner.inc"]:
            shutil.copy(self.folder / shared, folder / shared)
        shutil.copy(self.deck, folder / "isf.sp")
        coarse, fine = self.code
        # The control block reads tstop back with six digits, so round it up to 10 ps.
        tstop = math.ceil(tstop / 10e-12 - 1e-6) * 10e-12
        (folder / "isf_run.inc").write_text(
            "* code, length, step and probe of this run\n"
            f".param coarse={coarse} fine={fine} tstop={tstop:.6e} tmax={tmax:.3e} "
            f"cprobe={probe:.4e}\n")
        lines = ["* kicks of this run"]
        for index, when in enumerate(kicks):
            lines.append(f"xkick{index} col_p col_n isf_kick tk={when:.9e} q={charge:.6e}")
        (folder / "isf_kicks.inc").write_text("\n".join(lines) + "\n")

        # run and keep the CPU time
        started = time.time()
        (folder / "isf.txt").unlink(missing_ok=True)
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "isf.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        LEDGER.add(stage, cpu)
        code = os.waitstatus_to_exitcode(status)
        text = log_path.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice failed on {name} (exit {code}), see {log_path}")
        for marker in ["Error:", "error:", "Simulation interrupted", "doAnalyses: TRAN"]:
            if marker in text:
                raise BenchError(f"ngspice reported '{marker}' on {name}, see {log_path}")
        if not (folder / "isf.txt").is_file():
            raise BenchError(f"{name} wrote no isf.txt")
        data = read_run(folder / "isf.txt", tstop, columns)
        say(f"{name} ran in {time.time() - started:.0f} s ({cpu / 60:.2f} CPU-min)")
        return data


def read_run(path, tstop, columns=("dcol",)):
    """A run's waveforms, which must reach tstop."""
    data = measure.read_wrdata(path, list(columns))
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise ValueError(f"{path} ends at {data['time'][-1]:g} s, before {tstop:g} s")
    if data["time"].size < 100:
        raise ValueError(f"{path} holds {data['time'].size} rows")
    return data


def in_parallel(jobs, slots=SLOTS):
    """Run callables at most slots at a time; return their results in order."""
    return loop_bench.in_parallel(jobs, slots)


def search_code(folder, deck):
    """Coarse and fine code nearest 5 GHz, as the loop bench finds them."""
    fctl = [f"v(xcore.fctl{k})" for k in range(loop_bench.FINE_BITS)]
    columns = ["dcol"] + fctl

    def reading(coarse, fine):
        data = Runner(folder, deck, (coarse, fine)).run(
            f"search_c{coarse:02d}_f{fine:03d}", "code search", SEARCH_RUN, SEARCH_TMAX, columns=columns)
        t = data["time"]
        frequency = measure.frequency(t, data["dcol"], t_from=SEARCH_FROM, t_to=t[-1])
        window = t >= SEARCH_FROM
        return frequency, [float(np.mean(data[name][window])) for name in fctl]

    measured = {}
    code = loop_bench.OP_FIRST_CODES[1]
    while code is not None and len(measured) < loop_bench.COARSE_RUNS:
        measured[code] = reading(code, 256)[0]
        say(f"coarse {code:2d} fine 256: {measured[code] / 1e9:.5f} GHz")
        code = loop_bench.next_coarse(measured)
    coarse = loop_bench.pick_coarse(measured)
    low, high = in_parallel([lambda: reading(coarse, 0),
                             lambda: reading(coarse, loop_bench.FINE_TOP)])
    curve = loop_bench.FineCurve([low[0], measured[coarse], high[0]], low[1], high[1])
    fine = curve.code_for(F_TARGET)
    say(f"coarse {coarse} fine {fine}: {curve.frequency(fine) / 1e9:.5f} GHz at 50 points a cycle")
    return coarse, fine


def instant_stride(count):
    """Stride through count instants, near PHASE_STEP of them and prime to count."""
    stride = max(1, round(PHASE_STEP * count))
    while math.gcd(stride, count) != 1:
        stride += 1
    return stride


def schedule(t, v, runs, instants, first, period):
    """Kick times of each run, with the carrier phase that each kick targets.

    Run r holds the instants r, r + runs, r + 2 runs and so on, taken with a
    stride of about PHASE_STEP of a cycle (instant_stride).
    """
    if instants % runs:
        raise ValueError(f"{instants} instants do not split into {runs} runs")
    count = instants // runs
    stride = instant_stride(count)
    plans = []
    for run in range(runs):
        kicks, targets = [], []
        after = first
        for index in range(count):
            instant = run + runs * ((index * stride) % count)
            target = 2 * math.pi * instant / instants
            when = kick_time(t, v, target, after)
            kicks.append(when)
            targets.append(target)
            after = when + SPACING * period
        plans.append((np.array(kicks), np.array(targets)))
    return plans


def run_shifts(reference, data, kicks, period):
    times, leads = crossing_phases(reference["time"], reference["dcol"], data["time"],
                                   data["dcol"], period)
    return fit_shifts(times, leads, kicks, period)


# bench

def parse(argv):
    parser = argparse.ArgumentParser(description="ISF of the DCO by charge kicks")
    parser.add_argument("--deck", default=str(DECK), help="oscillator deck")
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="run at this code instead of searching for 5 GHz")
    parser.add_argument("--runs", type=int, default=RUNS,
                        help=f"kicked runs sharing the {INSTANTS} instants")
    parser.add_argument("--no-linearity", action="store_true",
                        help="leave out the run at twice the charge")
    args = parser.parse_args(argv)
    if args.runs < 1 or INSTANTS % args.runs:
        raise BenchError(f"--runs {args.runs} does not divide {INSTANTS}")
    if not Path(args.deck).is_file():
        raise BenchError(f"no deck {args.deck}")
    return args


def main(argv=None):
    args = parse(argv)
    env = loop_bench.environment()
    folder = loop_bench.run_folder(env, write_corner)
    say(f"corner {env['SIGNOFF_CORNER']}, deck {args.deck}, run folder {folder}")

    # code nearest 5 GHz
    code = tuple(args.code) if args.code else search_code(folder, args.deck)
    runner = Runner(folder, args.deck, code)

    # reference and probe runs
    # The reference must outlast every kicked run, so its length comes from the
    # longest schedule at a period 1 % longer than 5 GHz's.
    kicks_a_run = INSTANTS // args.runs
    period_guess = 1.01 / F_TARGET
    step = SPACING + instant_stride(kicks_a_run) / kicks_a_run + 0.05
    length = max(FIRST_KICK + (1 + (kicks_a_run - 1) * step + TAIL + 1) * period_guess,
                 PROBE_RUN)
    say(f"reference run to {length * 1e9:.2f} ns, {kicks_a_run} kicks a run in {args.runs} runs")
    reference, probed = in_parallel([lambda: runner.run("reference", "reference", length, TMAX),
                                     lambda: runner.run("probe", "probe", PROBE_RUN, TMAX,
                                                probe=PROBE_C)])
    t, v = reference["time"], reference["dcol"]
    period = 1 / measure.frequency(t, v, t_from=FIRST_KICK, t_to=t[-1])
    f_bare = measure.frequency(t, v, t_from=PROBE_FROM, t_to=PROBE_RUN)
    f_probed = measure.frequency(probed["time"], probed["dcol"], t_from=PROBE_FROM, t_to=PROBE_RUN)
    capacitance = equivalent_capacitance(f_bare, f_probed, PROBE_C)
    amplitude = fundamental(t, v, FIRST_KICK, t[-1])[0]

    # qmax is the charge swing of the equivalent tank capacitance at the
    # fundamental, so an ideal LC tank reads Gamma = -sin(theta)
    qmax = capacitance * amplitude
    charge = KICK_SHARE * qmax
    zeta = measure.harmonic_ratio(t, v, 3, t_from=FIRST_KICK, t_to=t[-1])
    psi = dco_post.harmonic_phase_deg(t, v, 3, FIRST_KICK, t[-1])
    say(f"carrier {1 / period / 1e9:.5f} GHz at 200 points a cycle, fundamental "
        f"{amplitude:.4f} V across the collectors, probe pulls {f_bare / 1e9:.5f} to "
        f"{f_probed / 1e9:.5f} GHz")
    say(f"tank {capacitance * 1e15:.1f} fF at the carrier, qmax {qmax * 1e15:.1f} fC, "
        f"kick {charge * 1e15:.2f} fC")

    # kicked runs
    plans = schedule(t, v, args.runs, INSTANTS, FIRST_KICK, period)
    last = max(kicks[-1] for kicks, _ in plans) + TAIL * period
    if last > t[-1]:
        raise BenchError(f"the kicked runs need {last * 1e9:.2f} ns of reference, "
                         f"which ends at {t[-1] * 1e9:.2f} ns")
    jobs = []
    for index, (kicks, _) in enumerate(plans):
        jobs.append(lambda k=kicks, i=index: runner.run(f"kicked_{i:02d}", "kicked",
                                                         k[-1] + TAIL * period, TMAX,
                                                         kicks=k, charge=charge))
    if not args.no_linearity:
        twice = plans[0][0][:LINEARITY_KICKS]
        jobs.append(lambda: runner.run("double", "linearity", twice[-1] + TAIL * period, TMAX,
                                       kicks=twice, charge=2 * charge))
    results = in_parallel(jobs)

    # phase shifts and ISF
    theta, gamma, settled, taus = [], [], [], []
    for (kicks, _), data in zip(plans, results):
        read, steps, tau, before = run_shifts(reference, data, kicks, period)
        theta.append([(carrier_phase(t, v, when)[0] + lead) % (2 * math.pi)
                      for when, lead in zip(kicks, before)])
        gamma.append(isf_from_shifts(read, charge, qmax))
        settled.append(isf_from_shifts(steps, charge, qmax))
        taus.append(tau)
    theta = np.concatenate(theta)
    gamma, settled = np.concatenate(gamma), np.concatenate(settled)
    order = np.argsort(theta)
    theta, gamma, settled = theta[order], gamma[order], settled[order]

    # linearity at twice the charge
    linearity = None
    if not args.no_linearity:
        kicks = plans[0][0][:LINEARITY_KICKS]
        read = run_shifts(reference, results[-1], kicks, period)[0]
        doubled = isf_from_shifts(read, 2 * charge, qmax)
        single = isf_from_shifts(run_shifts(reference, results[0], plans[0][0], period)[0],
                                 charge, qmax)[:LINEARITY_KICKS]
        linearity = float(np.max(np.abs(doubled - single)) / np.max(np.abs(gamma)) * 100)
        say("linearity: " + ", ".join(f"{a:+.4f} at 1x, {b:+.4f} at 2x"
                                      for a, b in zip(single, doubled)))

    # compare with the closed form
    model = closed_form(theta, zeta, math.radians(psi))
    squared = closed_form(theta, zeta, math.pi)
    sine = -np.sin(theta)
    table = ["theta_deg gamma gamma_settled closed_form"]
    for row in zip(np.degrees(theta), gamma, settled, model):
        table.append(" ".join(f"{value:.6g}" for value in row))
    (folder / "isf_curve.txt").write_text("\n".join(table) + "\n")
    say(" theta   gamma  settled  closed form")
    for row in zip(np.degrees(theta), gamma, settled, model):
        say(f"{row[0]:6.1f} {row[1]:+.4f} {row[2]:+.4f} {row[3]:+.4f}")
    high, low = peak_positions(theta, gamma)
    say(f"drift time constant {np.median(taus):.2f} cycles; ISF largest at {high:.1f} deg, "
        f"smallest at {low:.1f} deg; mean {np.mean(gamma):+.4f}")
    for stage, seconds in LEDGER.seconds.items():
        say(f"cpu {stage}: {seconds / 60:.2f} min")
    cpu = sum(LEDGER.seconds.values()) / 60
    say(f"cpu total: {cpu:.2f} min")

    print(f"correlation = {correlation(gamma, model):.4f}")
    print(f"gamma_rms = {gamma_rms(theta, gamma):.4f}")
    print(f"zeta = {zeta:.4f}")
    print(f"psi_deg = {psi:.1f}")
    print(f"gamma_rms_closed = {closed_form_rms(zeta):.4f}")
    print(f"correlation_squared = {correlation(gamma, squared):.4f}")
    print(f"correlation_sine = {correlation(gamma, sine):.4f}")
    print(f"correlation_settled = {correlation(settled, model):.4f}")
    print(f"gamma_rms_settled = {gamma_rms(theta, settled):.4f}")
    print(f"gamma_mean = {np.mean(gamma):.4f}")
    print(f"gamma_max_deg = {high:.1f}")
    print(f"gamma_min_deg = {low:.1f}")
    if linearity is not None:
        print(f"linearity_pct = {linearity:.2f}")
    print(f"qmax_fc = {qmax * 1e15:.2f}")
    print(f"kick_fc = {charge * 1e15:.3f}")
    print(f"tank_ff = {capacitance * 1e15:.1f}")
    print(f"coarse = {code[0]}")
    print(f"fine = {code[1]}")
    print(f"cpu_min = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"isf: failed: {error}", file=sys.stderr)
        sys.exit(1)
