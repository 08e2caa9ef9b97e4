#!/usr/bin/env python3
"""Logic bench around the loop model, with the Icarus reset test and synthesis."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "cases" / "logic"
PLANT = "logic_plant.sv"
TOP = "txclock_logic"

sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

# Icarus benches, name: (bench module, plusargs)
BENCHES = {
    "reset": ("logic_reset", []),
    "registers": ("logic_registers", []),
    "sequencer": ("logic_sequencer", []),
    "lock": ("logic_lock", []),
    "duty": ("logic_duty", []),
    "band": ("logic_band", []),
    "pullin": ("logic_band", ["+pullin"]),
}
UNIT_BENCHES = [name for name in BENCHES if name != "reset"]

TIMEOUT_S = 300

CORNERS = ["tt", "slow", "fast"]
TARGET_HZ = 32 * model_run.F_REF
UPDATE_US = model_run.T_UPDATE * 1e6
RELEASE = model_run.RELEASE_UPDATE
RUN_UPDATES = RELEASE + int(60.0 / UPDATE_US)
LOCK_LIMIT_US = 20.0

# Control words: {swap, dither, duty start, auto-relock, enable, manual, run}
CONTROL_ADDRESS = 0
CONTROL_DEFAULT = 0b0111101
CONTROL_NO_DUTY = model_run.CONTROL_NO_DUTY
CONTROL_MANUAL_HOLD = 0b0001110
CONTROL_MANUAL_RUN = 0b0001111
CONTROL_QUIET = 0b0001101
SWAP_ON = 1 << 6

STATUS_BITS = {"lock": 0, "lol": 1, "cal_fail": 2, "band_fail": 3, "duty_fail": 4,
               "integrator_edge": 5, "loop_active": 6, "duty_busy": 7, "sequence_ready": 8}

# Sequencer waits, in updates
BIAS_WAIT = 78
START_WAIT = 39
FINE_MID = 256


def say(text):
    print(f"logic: {text}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the PATH")
    return path


def rtl_sources(rtl_dir):
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL in {rtl_dir}")
    return sources


# Icarus benches

def parse_log(text, reset=False):
    """Return checks, failure lines and unknown outputs from a bench log.

    A log without its DONE line, with a DONE count that disagrees with its
    PASS and FAIL lines, or with no checks at all is an error, and so is a
    reset log without its unknown_outputs line.
    """
    lines = text.splitlines()
    passes = [line for line in lines if line.startswith("PASS ")]
    failures = [line for line in lines if line.startswith("FAIL ")]
    done = re.findall(r"^DONE (\d+) checks$", text, re.MULTILINE)
    if len(done) != 1:
        raise ValueError("the bench did not finish (no single DONE line)")
    checks = int(done[0])
    if checks == 0:
        raise ValueError("the bench made no checks")
    if checks != len(passes) + len(failures):
        raise ValueError(f"DONE counts {checks} checks but the log shows "
                         f"{len(passes)} passes and {len(failures)} failures")
    result = {"checks": checks, "failures": failures}
    if reset:
        unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
        if len(unknown) != 1:
            raise ValueError("the reset bench printed no unknown_outputs")
        result["unknown_outputs"] = int(unknown[0])
    return result


def run_bench(name, workdir, rtl_dir=RTL):
    """Compile and run one Icarus bench; return its parsed result and log."""
    if name not in BENCHES:
        raise ValueError(f"unknown bench {name}")
    module, plusargs = BENCHES[name]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    model = workdir / f"{name}.vvp"
    sources = rtl_sources(rtl_dir) + [BENCH_DIR / PLANT, BENCH_DIR / f"{module}.sv"]
    command = [tool("iverilog"), "-g2012", "-I", str(BENCH_DIR), "-s", module, "-o", str(model)]
    command += [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(model)] + plusargs, capture_output=True,
                            text=True, timeout=TIMEOUT_S, cwd=workdir)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on {name}:\n{log}")
    parsed = parse_log(log, reset=name == "reset")
    parsed["log"] = log
    return parsed


def synthesise(sources, top, workdir):
    """Synthesise with Yosys and return the cell count and the latch count."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stat = workdir / f"{top}_stat.json"
    script = (f"read_slang {' '.join(str(s) for s in sources)} --top {top}; "
              f"synth -top {top} -flatten; check -assert; tee -q -o {stat} stat -json")
    result = subprocess.run([tool("yosys"), "-q", "-l", str(workdir / f"{top}_yosys.log"),
                             "-p", script], capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not stat.is_file():
        raise RuntimeError(f"yosys failed on {top}:\n{result.stdout}{result.stderr}")
    modules = json.loads(stat.read_text())["modules"]
    cells = modules.get(f"\\{top}")
    if cells is None:
        raise RuntimeError(f"no module {top} in the Yosys statistics")
    types = cells.get("num_cells_by_type", {})
    latches = sum(count for kind, count in types.items() if "latch" in kind.lower())
    return {"cells": int(cells["num_cells"]), "latches": latches}


# trace reading

def status_bit(trace, name):
    """One flag of the status word read on every update."""
    if "rdata" not in trace:
        raise model_run.ModelError("the trace has no register read")
    return (trace["rdata"].astype(int) >> STATUS_BITS[name]) & 1


def first_update(trace, mask):
    """Update of the first true entry of mask, or None."""
    places = np.flatnonzero(mask)
    return int(trace["update"][places[0]]) if places.size else None


def rises(trace, column):
    """Updates at which a 0/1 column goes from 0 to 1."""
    values = np.asarray(trace[column]).astype(int)
    places = np.flatnonzero((values[1:] == 1) & (values[:-1] == 0)) + 1
    return [int(u) for u in trace["update"][places]]


def last_change(trace, column, before):
    """Update at which a column last took a new value before an update."""
    values = np.asarray(trace[column])
    inside = trace["update"] < before
    changes = np.flatnonzero(np.diff(values[inside]) != 0) + 1
    return int(trace["update"][changes[-1]]) if changes.size else None


def bracket(bands, target=TARGET_HZ):
    """The two bands on either side of the target, lower first."""
    bands = np.asarray(bands, dtype=float)
    above = np.flatnonzero(bands > target)
    if above.size == 0 or above[0] == 0:
        raise model_run.ModelError("the target is outside the band table")
    return int(above[0] - 1), int(above[0])


def fine_offset(fine_bit_hz, offset_hz):
    """Fine code offset from mid-scale that moves the DCO by offset_hz."""
    return offset_hz / fine_bit_hz[0]


def alpha_response(step_ps, step_ps_per_code, alpha_quarters):
    """Fine code change from the proportional path for a phase step.

    A later reference reads as a negative error, so the code falls.
    """
    return -alpha_quarters / 4.0 * step_ps / step_ps_per_code


# model cases

class ModelBench:
    def __init__(self, binary, folder):
        self.binary = binary
        self.folder = Path(folder)
        self.parameters = {corner: model_run.load_parameters(ROOT / "model" / "params" / f"{corner}.json")
                           for corner in CORNERS}
        self.case = None
        self.checks = 0
        self.failures = []

    def check(self, ok, text):
        self.checks += 1
        if ok:
            say(f"{self.case}: PASS {text}")
        else:
            self.failures.append(f"{self.case}: {text}")
            say(f"{self.case}: FAIL {text}")
        return ok

    def run(self, parameters, case, name, trace=True):
        return model_run.run_case(parameters, case, self.folder / self.case, name, trace=trace,
                                  binary=self.binary)

    def centred(self, corner):
        return -model_run.nominal_residual(self.parameters[corner])

    def corner(self, corner):
        """The corner's parameters and the band shift that centres its table."""
        return self.parameters[corner], self.centred(corner)


def quiet_case(shift_hz, control=CONTROL_NO_DUTY, **extra):
    case = {"updates": RUN_UPDATES, "release": RELEASE, "band_shift_hz": shift_hz,
            "write": [model_run.CONTROL_UPDATE, CONTROL_ADDRESS, control]}
    case.update(extra)
    return case


def lock_us(update):
    return (update - RELEASE) * UPDATE_US


def check_lock_from_reset(bench, corner):
    """Lock from reset with the corner's own table, then the duty calibration."""
    parameters = bench.parameters[corner]
    case = {"updates": RUN_UPDATES, "release": RELEASE, "stop_after_lock": 400}
    summary, trace = bench.run(parameters, case, "run")
    low, high = bracket(parameters["band_hz"])
    update = trace["update"]

    bias_at = first_update(trace, trace["enables"].astype(int) == 8)
    blocks_at = first_update(trace, trace["enables"].astype(int) == 15)
    ready_at = first_update(trace, status_bit(trace, "sequence_ready") == 1)
    bias_wait = blocks_at - bias_at if None not in (bias_at, blocks_at) else None
    start_wait = ready_at - blocks_at + 1 if None not in (blocks_at, ready_at) else None
    bench.check(bias_wait == BIAS_WAIT, f"blocks enabled {bias_wait} updates after the bias ({BIAS_WAIT})")
    bench.check(start_wait == START_WAIT, f"search started {start_wait} updates after the blocks ({START_WAIT})")

    first = summary["first_lock_update"]
    bench.check(0 <= summary["lock_time_us"] <= LOCK_LIMIT_US,
                f"lock {summary['lock_time_us']:.2f} us after reset (limit {LOCK_LIMIT_US:.0f})")
    if first < 0:
        return
    locked = update >= first
    coarse = int(trace["coarse"][locked][0])
    bench.check(coarse in (low, high), f"band {coarse} in lock, 5.000 GHz lies between {low} and {high}")
    bench.check(summary["lol_updates"] == 0 and summary["cal_fail_update"] < 0,
                f"lol on {summary['lol_updates']:.0f} updates, cal_fail at update "
                f"{summary['cal_fail_update']:.0f}")
    bench.check(np.all(trace["lock"][locked] == 1) and summary["lock_rises"] == 1,
                f"lock held to the end, {summary['lock_rises']:.0f} rise")
    frequency = trace["freq_hz"][locked].mean()
    bench.check(abs(frequency - TARGET_HZ) < 0.1e6, f"{frequency / 1e9:.6f} GHz in lock")
    fine = trace["fine"][locked]
    bench.check(fine.min() > 0 and fine.max() < 511, f"fine code {fine.min():.0f} to {fine.max():.0f} in lock")

    swapped = np.flatnonzero(locked & (trace["dcc_swap"] == 1))
    busy = status_bit(trace, "duty_busy")
    ended = swapped.size > 0 and busy[-1] == 0 and not status_bit(trace, "duty_fail")[-1]
    duty = trace["duty_pct"][-1]
    bench.check(ended and abs(duty - 50) <= 2 * parameters["dac_lsb_pct"][0],
                f"duty calibration ended at {duty:.3f} % (code {trace['dcc_code'][-1]:.0f})")


def check_starts(bench):
    """Band residuals and start phases at every corner, no lol before lock."""
    for corner in CORNERS:
        parameters = bench.parameters[corner]
        worst = 0.0
        for index, (residual, phase, case) in enumerate(model_run.lock_cases(parameters)):
            summary, _ = bench.run(parameters, case, f"{corner}_{index:02d}", trace=False)
            time_us = summary["lock_time_us"]
            ok = 0 <= time_us <= LOCK_LIMIT_US and summary["lol_updates"] == 0 \
                and summary["cal_fail_update"] < 0
            worst = max(worst, time_us if time_us >= 0 else np.inf)
            bench.check(ok, f"{corner} residual {residual / 1e6:+6.2f} MHz, phase {phase:+.0f}: "
                        f"lock {time_us:.2f} us, lol {summary['lol_updates']:.0f}, "
                        f"cal_fail {int(summary['cal_fail_update'] >= 0)}")
        say(f"starts: {corner} slowest lock {worst:.2f} us")


def check_midway(bench):
    """5.000 GHz midway between two bands at the slow corner."""
    parameters = bench.parameters["slow"]
    bands = parameters["band_hz"]
    low, high = bracket(bands)
    shift = TARGET_HZ - (bands[low] + bands[high]) / 2
    case = quiet_case(shift, stop_after_lock=256)
    summary, trace = bench.run(parameters, case, "run")
    bench.check(0 <= summary["lock_time_us"] <= LOCK_LIMIT_US and summary["cal_fail_update"] < 0
                and summary["lol_updates"] == 0,
                f"lock {summary['lock_time_us']:.2f} us, cal_fail at update {summary['cal_fail_update']:.0f}")
    if summary["first_lock_update"] < 0:
        return
    locked = trace["update"] >= summary["first_lock_update"]
    coarse = int(trace["coarse"][locked][0])
    bench.check(coarse in (low, high), f"band {coarse}, between {low} and {high}")
    want = FINE_MID + fine_offset(parameters["fine_bit_hz"], TARGET_HZ - bands[coarse] - shift)
    fine = trace["fine"][locked][-128:].mean()
    bench.check(abs(fine - want) < 2, f"fine code {fine:.1f} in lock, {want:.1f} expected")


def check_no_band(bench):
    """A band table wholly above 5.000 GHz, and one wholly below."""
    parameters = bench.parameters["slow"]
    bands = parameters["band_hz"]
    span = sum(parameters["fine_bit_hz"]) / 2
    for label, shift, end in [("above", TARGET_HZ + span + 20e6 - bands[0], 0),
                              ("below", TARGET_HZ - span - 20e6 - bands[-1], 31)]:
        case = quiet_case(shift, updates=2000)
        summary, trace = bench.run(parameters, case, label)
        failed = status_bit(trace, "band_fail")
        bench.check(summary["cal_fail_update"] > 0 and failed[-1] == 1 and trace["cal_fail"][-1] == 1,
                    f"table {label}: cal_fail from update {summary['cal_fail_update']:.0f}, "
                    f"band_fail {failed[-1]} at the end")
        bench.check(summary["first_lock_update"] < 0 and summary["lol_updates"] == 0
                    and not status_bit(trace, "loop_active").any(),
                    f"table {label}: lock never, lol never, loop never released")
        bench.check(int(trace["coarse"][-1]) == end, f"table {label}: search ended at band "
                    f"{trace['coarse'][-1]:.0f} ({end})")


FREE_HZ = 4.3e9
FREE_INSIDE_NS = 450.0
FREE_PAST_NS = 1500.0


def check_free_divider(bench):
    """div2 free-running until the DCO swing is full."""
    parameters, shift = bench.corner("tt")
    clean, _ = bench.run(parameters, quiet_case(shift, stop_after_lock=256), "clean", trace=False)

    case = quiet_case(shift, stop_after_lock=256, div_free_ns=FREE_INSIDE_NS, div_free_hz=FREE_HZ)
    summary, trace = bench.run(parameters, case, "inside")
    free = trace["div_free"] == 1
    free_end = int(trace["update"][free][-1]) + 1 if free.any() else None
    ready_at = first_update(trace, status_bit(trace, "sequence_ready") == 1)
    bench.check(free.sum() >= FREE_INSIDE_NS / (UPDATE_US * 1e3) - 1,
                f"div2 free-ran for {free.sum()} updates")
    bench.check(free_end is not None and ready_at is not None and free_end <= ready_at,
                f"free run ended at update {free_end}, search started at {ready_at}")
    bench.check(0 <= summary["lock_time_us"] <= LOCK_LIMIT_US and summary["cal_fail_update"] < 0
                and summary["lol_updates"] == 0 and summary["final_coarse"] == clean["final_coarse"],
                f"lock {summary['lock_time_us']:.2f} us on band {summary['final_coarse']:.0f} "
                f"({clean['final_coarse']:.0f} without the free run)")

    # A free run past the wait spoils the first trial, so the band is flagged
    case = quiet_case(shift, updates=2000, div_free_ns=FREE_PAST_NS, div_free_hz=FREE_HZ)
    summary, _ = bench.run(parameters, case, "past", trace=False)
    bench.check(summary["cal_fail_update"] > 0 and summary["first_lock_update"] < 0,
                f"free run 1 us past the wait: cal_fail at update {summary['cal_fail_update']:.0f}, "
                f"lock at {summary['first_lock_update']:.0f}")


WRONG_BAND_HZ = 60e6
WRONG_BAND_DELAY = 8


def check_wrong_band(bench):
    """The band table moves after the search, so the re-measure fails."""
    parameters, shift = bench.corner("tt")
    clean, trace = bench.run(parameters, quiet_case(shift, stop_after_lock=16), "clean")
    chosen_at = last_change(trace, "coarse", clean["first_lock_update"])
    if not bench.check(chosen_at is not None and clean["first_lock_update"] > 0,
                       f"search chose band {clean['final_coarse']:.0f} at update {chosen_at}"):
        return
    for sign in (1, -1):
        step = sign * WRONG_BAND_HZ
        moved = [float(band + step) for band in parameters["band_hz"]]
        case = quiet_case(shift, updates=2000, drift_band_hz=moved,
                          drift_at=chosen_at + WRONG_BAND_DELAY)
        summary, trace = bench.run(parameters, case, f"step_{sign:+d}")
        failed = status_bit(trace, "band_fail")
        coarse = int(trace["coarse"][-1])
        label = f"table moved {step / 1e6:+.0f} MHz in the re-measure"
        bench.check(summary["cal_fail_update"] > 0 and failed[-1] == 1,
                    f"{label}: cal_fail at update {summary['cal_fail_update']:.0f}")
        bench.check(summary["first_lock_update"] < 0 and summary["lol_updates"] == 0,
                    f"{label}: lock never, lol never")
        bench.check(0 < coarse < 31 and coarse == clean["final_coarse"],
                    f"{label}: inner band {coarse} kept")


REF_STEPS_PS = [150.0, 1000.0, -1000.0]
REF_STEP_AFTER_LOCK = 300
LOL_LIMIT_UPDATES = 16


def check_relock(bench):
    """Loss of lock after a reference phase step, and relock by a new search."""
    parameters, shift = bench.corner("tt")
    tdc_range = max(abs(parameters["tdc_threshold_ps"][0]), abs(parameters["tdc_threshold_ps"][-1]))
    for step in REF_STEPS_PS:
        case = quiet_case(shift, updates=RELEASE + REF_STEP_AFTER_LOCK + 3000, ref_step_ps=step,
                          ref_step_after_lock=REF_STEP_AFTER_LOCK)
        summary, trace = bench.run(parameters, case, f"step_{step:+.0f}")
        label = f"step {step:+.0f} ps (TDC range {tdc_range:.0f} ps)"
        step_at = int(summary["ref_step_update"])
        lol_at = rises(trace, "lol")
        lock_at = rises(trace, "lock")
        if not bench.check(step_at > 0 and lol_at and 0 <= lol_at[0] - step_at <= LOL_LIMIT_UPDATES
                           and trace["lock"][np.flatnonzero(trace["update"] == lol_at[0])[0]] == 0,
                           f"{label}: lol {lol_at[0] - step_at if lol_at else None} updates after the "
                           f"step, lock dropped"):
            continue
        band = int(trace["coarse"][np.flatnonzero(trace["update"] == step_at)[0]])
        relock = [u for u in lock_at if u > lol_at[0]]
        between = (trace["update"] > lol_at[0]) & (trace["update"] < (relock[0] if relock else np.inf))
        bench.check(np.any(trace["coarse"][between] != band), f"{label}: band search ran again")
        bench.check(bool(relock) and lock_us(relock[0]) - lock_us(lol_at[0]) <= LOCK_LIMIT_US,
                    f"{label}: relock {lock_us(relock[0]) - lock_us(lol_at[0]) if relock else np.inf:.2f} us "
                    f"after lol")
        if relock:
            after = trace["update"] >= relock[0]
            bench.check(np.all(trace["lol"][after] == 0) and np.all(trace["lock"][after] == 1)
                        and summary["cal_fail_update"] < 0 and int(trace["coarse"][-1]) == band,
                        f"{label}: lol cleared, lock held, band {trace['coarse'][-1]:.0f} again")


# The corner tables hold process and supply as well as temperature, so
# drifting the band in use from one to another would move it by hundreds
# of MHz. The drift is the frequency plan's tracking margin instead, down
# when hot and up when cold, from a band half a band step off.
DRIFT_HZ = 35e6
DRIFT_UPDATES = 20000
DRIFT_AFTER_LOCK = 500
DRIFT_RESIDUAL_STEPS = 0.45


def check_drift(bench):
    """A slow drift of the band table while locked."""
    parameters = bench.parameters["tt"]
    below, above = model_run.gaps_around_target(parameters)
    for label, drift, gap in [("hot", -DRIFT_HZ, above), ("cold", DRIFT_HZ, below)]:
        # Start with the fine code already off mid-scale the drift's way
        # The offset is a share of the gap on that side, because a trim step
        # can widen one side alone.
        shift = bench.centred("tt") + np.sign(drift) * DRIFT_RESIDUAL_STEPS * gap
        moved = [float(band + drift) for band in parameters["band_hz"]]
        case = quiet_case(shift, updates=RELEASE + 2000 + DRIFT_AFTER_LOCK + DRIFT_UPDATES,
                          drift_band_hz=moved, drift_after_lock=DRIFT_AFTER_LOCK,
                          drift_updates=DRIFT_UPDATES)
        summary, trace = bench.run(parameters, case, label)
        first = summary["first_lock_update"]
        if not bench.check(first > 0 and summary["drift_update"] > 0,
                           f"{label}: lock at update {first:.0f}, drift from {summary['drift_update']:.0f}"):
            continue
        locked = trace["update"] >= first
        drifting = trace["update"] >= summary["drift_update"]
        before = trace["fine"][locked & ~drifting][-128:].mean()
        fine = trace["fine"][locked]
        bench.check(summary["lol_updates"] == 0 and summary["lock_rises"] == 1
                    and np.all(trace["lock"][locked] == 1),
                    f"{label}: drift {drift / 1e6:+.0f} MHz without lol, lock held")
        bench.check(np.all(trace["coarse"][locked] == trace["coarse"][locked][0])
                    and not status_bit(trace, "integrator_edge")[locked].any()
                    and fine.min() > 0 and fine.max() < 511,
                    f"{label}: band {trace['coarse'][locked][0]:.0f} kept, fine {fine.min():.0f} to "
                    f"{fine.max():.0f}, no integrator flag")
        moved_codes = fine[-128:].mean() - before
        want = fine_offset(parameters["fine_bit_hz"], -drift)
        bench.check(abs(moved_codes - want) < 0.05 * abs(want) + 2,
                    f"{label}: fine code moved {moved_codes:+.1f}, {want:+.1f} expected")
        frequency = trace["freq_hz"][-256:].mean()
        bench.check(abs(frequency - TARGET_HZ) < 0.1e6, f"{label}: {frequency / 1e9:.6f} GHz at the end")


# The fine bank reaches about 61 MHz either side of mid-scale at tt, so 75 MHz
# of drift from a centred code runs the integrator into an end. The ramp is
# kept slow, because the loop lags it by the ramp rate over beta (half a step
# here) and a lag past 1.5 steps would keep lock from rising again.
CLAMP_DRIFT_HZ = 75e6
CLAMP_DRIFT_UPDATES = 150000
CLAMP_SETTLE_UPDATES = 3000
FINE_MARGIN = 16
ALPHA_QUARTERS = 3
EDGE_TOLERANCE = 2.0
EDGE_WINDOW = 32
END_REGION = 64
PINNED_UPDATES = 64


def wraps(fine, end_region=END_REGION):
    """Places at which the fine code jumps from near one end to near the other."""
    fine = np.asarray(fine, dtype=int)
    low = fine < end_region
    high = fine > 511 - end_region
    return np.flatnonzero((low[1:] & high[:-1]) | (high[1:] & low[:-1])) + 1


def edge_boundary(end):
    """Fine code at which the integrator flag of an end switches."""
    return FINE_MARGIN if end == 0 else 512 - FINE_MARGIN


def integrator_level(fine, skew_ps, step_ps, alpha_quarters=ALPHA_QUARTERS):
    """Mean integrator over some updates, the mean fine code less the proportional term.

    A ramping table leaves a steady phase error, so the fine code runs
    ahead of the integrator by alpha times that error.
    """
    fine = np.asarray(fine, dtype=float)
    skew = np.asarray(skew_ps, dtype=float)
    if fine.size == 0 or fine.shape != skew.shape or not np.all(np.isfinite(skew)):
        raise model_run.ModelError("no updates, or skews that are not finite, to place the integrator")
    return float(fine.mean() - alpha_quarters / 4 * skew.mean() / step_ps)


def check_integrator_clamp(bench):
    """A drift past the fine span runs the integrator into either end."""
    parameters, shift = bench.corner("tt")
    for label, drift, end in [("hot", -CLAMP_DRIFT_HZ, 511), ("cold", CLAMP_DRIFT_HZ, 0)]:
        moved = [float(band + drift) for band in parameters["band_hz"]]
        updates = RELEASE + 2000 + DRIFT_AFTER_LOCK + CLAMP_DRIFT_UPDATES + CLAMP_SETTLE_UPDATES
        case = quiet_case(shift, updates=updates, drift_band_hz=moved, drift_after_lock=DRIFT_AFTER_LOCK,
                          drift_updates=CLAMP_DRIFT_UPDATES)
        summary, trace = bench.run(parameters, case, label)
        first = summary["first_lock_update"]
        if not bench.check(first > 0 and summary["drift_update"] > 0,
                           f"{label}: lock at update {first:.0f}, drift from {summary['drift_update']:.0f}"):
            continue
        update = trace["update"]
        fine = trace["fine"].astype(int)
        coarse = trace["coarse"].astype(int)
        flag = status_bit(trace, "integrator_edge")
        band = int(coarse[update == first][0])

        # Check that the fine code clamps and never wraps
        jumps = wraps(fine)
        bench.check(jumps.size == 0, f"{label}: fine code jumped between the ends "
                    f"{jumps.size} times" + (f", first at update {update[jumps[0]]:.0f} "
                                             f"({fine[jumps[0] - 1]} to {fine[jumps[0]]})" if jumps.size else ""))

        # Find the flag, the end and the loss of lock
        flag_at = first_update(trace, (update >= first) & (flag == 1))
        end_at = first_update(trace, (update >= first) & (fine == end))
        lol_at = [u for u in rises(trace, "lol") if u > first]
        if not bench.check(None not in (flag_at, end_at) and bool(lol_at) and flag_at <= end_at < lol_at[0],
                           f"{label}: integrator flag at update {flag_at}, fine {end} at {end_at}, "
                           f"lol at {lol_at[0] if lol_at else None}, in that order"):
            continue
        lol_at = lol_at[0]

        # Flag within the margin of the end, band kept, lock held
        before = (update >= flag_at - EDGE_WINDOW) & (update < flag_at)
        level = integrator_level(fine[before], trace["skew_ps"][before], parameters["tdc_step_ps"][0])
        boundary = edge_boundary(end)
        bench.check(abs(level - boundary) <= EDGE_TOLERANCE,
                    f"{label}: flag rose with the integrator at {level:.1f}, {boundary} expected")
        tracking = (update >= first) & (update < lol_at)
        bench.check(np.all(trace["lock"][tracking] == 1) and np.all(coarse[tracking] == band)
                    and np.all(flag[(update >= flag_at) & (update < lol_at)] == 1),
                    f"{label}: lock, band {band} and the flag held until lol")

        # Pinned at the end while the phase runs off
        pinned = (update >= lol_at - PINNED_UPDATES) & (update < lol_at)
        bench.check(np.all(fine[pinned] == end), f"{label}: fine code {end} on the last "
                    f"{PINNED_UPDATES} updates before lol, {lol_at - end_at} updates after it first read {end}")

        # Lost and searched again, with the band moved the drift's way
        at_lol = np.flatnonzero(update == lol_at)[0]
        relock = [u for u in rises(trace, "lock") if u > lol_at]
        bench.check(trace["lock"][at_lol] == 0 and bool(relock)
                    and lock_us(relock[0]) - lock_us(lol_at) <= LOCK_LIMIT_US,
                    f"{label}: lock dropped at lol, relock "
                    f"{lock_us(relock[0]) - lock_us(lol_at) if relock else np.inf:.2f} us later")
        if not relock:
            continue
        after = update >= relock[0]
        new_band = int(coarse[after][0])
        moved_right = new_band > band if drift < 0 else new_band < band
        frequency = trace["freq_hz"][-256:].mean()
        bench.check(moved_right and np.all(trace["lock"][after] == 1) and np.all(trace["lol"][after] == 0)
                    and not flag[after].any() and abs(frequency - TARGET_HZ) < 0.1e6,
                    f"{label}: band {band} to {new_band}, lock held and flag clear after relock, "
                    f"{frequency / 1e9:.6f} GHz at the end")


MANUAL_BAND = 20
MANUAL_FINE = 300
MANUAL_RUN_AT = 300
LONG_WINDOW = 200
ALPHA_STEP_PS = 60.0
ALPHA_AFTER_LOCK = 400


def check_registers(bench):
    """Manual codes, the lock window and the proportional gain by register."""
    parameters, shift = bench.corner("tt")
    low, high = bracket([band + shift for band in parameters["band_hz"]])
    band = low if abs(parameters["band_hz"][low] + shift - TARGET_HZ) \
        < abs(parameters["band_hz"][high] + shift - TARGET_HZ) else high

    # Hold manual codes, then run the loop from them in the right band
    writes = [model_run.CONTROL_UPDATE, CONTROL_ADDRESS, CONTROL_MANUAL_HOLD,
              5, 2, MANUAL_BAND, 6, 3, MANUAL_FINE,
              MANUAL_RUN_AT, 2, band, MANUAL_RUN_AT + 1, CONTROL_ADDRESS, CONTROL_MANUAL_RUN]
    summary, trace = bench.run(parameters, quiet_case(shift, updates=3000, write=writes), "manual")
    held = (trace["update"] >= 10) & (trace["update"] < MANUAL_RUN_AT)
    gains = parameters["fine_bit_hz"]
    want = parameters["band_hz"][MANUAL_BAND] + shift + sum(
        gains[k] * (((MANUAL_FINE >> k) & 1) - ((FINE_MID >> k) & 1)) for k in range(9))
    bench.check(np.all(trace["coarse"][held] == MANUAL_BAND) and np.all(trace["fine"][held] == MANUAL_FINE)
                and np.all(trace["enables"][held] == 15) and not trace["lock"][held].any(),
                f"manual hold: band {trace['coarse'][held][-1]:.0f}, fine {trace['fine'][held][-1]:.0f}, "
                f"enables {int(trace['enables'][held][-1]):04b}, lock low")
    bench.check(np.all(np.abs(trace["freq_hz"][held] - want) < 1.0),
                f"manual hold: {trace['freq_hz'][held][-1] / 1e9:.6f} GHz, {want / 1e9:.6f} expected")
    running = trace["update"] > MANUAL_RUN_AT + 2
    bench.check(summary["first_lock_update"] > MANUAL_RUN_AT and np.all(trace["coarse"][running] == band)
                and summary["lol_updates"] == 0
                and lock_us(summary["first_lock_update"]) - lock_us(MANUAL_RUN_AT) <= LOCK_LIMIT_US,
                f"manual run: lock {lock_us(summary['first_lock_update']) - lock_us(MANUAL_RUN_AT):.2f} us "
                f"after the run bit, band {band} held, no search")

    # A longer lock window delays lock by the extra updates at least
    firsts = []
    for window in (64, LONG_WINDOW):
        writes = [model_run.CONTROL_UPDATE, CONTROL_ADDRESS, CONTROL_NO_DUTY, 5, 5, (6 << 8) | window]
        summary, _ = bench.run(parameters, quiet_case(shift, write=writes, stop_after_lock=8),
                               f"window_{window}", trace=False)
        firsts.append(summary["first_lock_update"])
    delay = firsts[1] - firsts[0]
    bench.check(min(firsts) > 0 and LONG_WINDOW - 64 <= delay <= 2 * LONG_WINDOW,
                f"lock window {LONG_WINDOW}: lock {delay:.0f} updates after window 64 "
                f"(at least {LONG_WINDOW - 64})")

    # The proportional step after a small phase step, with noise and dither off
    step_ps = parameters["tdc_step_ps"][0]
    for alpha in (3, 12):
        writes = [model_run.CONTROL_UPDATE, CONTROL_ADDRESS, CONTROL_QUIET,
                  5, 4, (48 << 8) | (8 << 4) | alpha]
        case = quiet_case(shift, write=writes, ref_noise_ps=0.0, dco_noise_ps=0.0,
                          ref_step_ps=ALPHA_STEP_PS, ref_step_after_lock=ALPHA_AFTER_LOCK,
                          stop_after_lock=ALPHA_AFTER_LOCK + 64)
        summary, trace = bench.run(parameters, case, f"alpha_{alpha}")
        at = summary["ref_step_update"]
        if not bench.check(at > 0, f"alpha {alpha}/4: step at update {at:.0f}"):
            continue
        update = trace["update"]
        before = trace["fine"][(update >= at - 64) & (update < at)].mean()
        jump = trace["fine"][(update >= at) & (update < at + 4)].min() - before
        want = alpha_response(ALPHA_STEP_PS, step_ps, alpha)
        bench.check(abs(jump - want) <= 1.5 and summary["lol_updates"] == 0,
                    f"alpha {alpha}/4: fine code moved {jump:+.1f} on a {ALPHA_STEP_PS:.0f} ps step, "
                    f"{want:+.1f} expected")


DUTY_OFFSET_PCT = 1.5
DUTY_HOLD = 400
DUTY_ADDRESS = 6


def check_duty(bench):
    """Comparator offsets of both signs, and a comparator stuck at 0 and at 1."""
    parameters, shift = bench.corner("tt")
    lsb = parameters["dac_lsb_pct"][0]
    codes = {}
    for offset in (0.0, DUTY_OFFSET_PCT, -DUTY_OFFSET_PCT):
        table = dict(parameters, comparator_offset_pct=[offset])
        case = quiet_case(shift, control=CONTROL_DEFAULT, stop_after_lock=DUTY_HOLD,
                          read_address=DUTY_ADDRESS)
        summary, trace = bench.run(table, case, f"offset_{offset:+.1f}")
        code = int(summary["final_dcc_code"])
        first = int(trace["rdata"][-1]) >> 8 & 0x3f
        codes[offset] = code
        locked = trace["update"] >= summary["first_lock_update"]
        label = f"offset {offset:+.1f} %"
        bench.check(summary["first_lock_update"] > 0 and summary["cal_fail_update"] < 0
                    and np.all(trace["lock"][locked] == 1) and trace["dcc_swap"][locked].any(),
                    f"{label}: both searches ran, lock held, cal_fail low")
        bench.check(abs(summary["final_duty_pct"] - 50) <= 1.5 * lsb + 1e-9 and abs(code - codes[0.0]) <= 1,
                    f"{label}: code {code} ({codes[0.0]} without offset), duty {summary['final_duty_pct']:.3f} %")
        # The first search stops below the duty's code by the offset when it is positive
        spread = first - code
        want = -offset / lsb
        bench.check(abs(spread - want) <= 2, f"{label}: first search {first}, {spread:+d} from the code, "
                    f"{want:+.1f} expected")

    for level in (0, 1):
        case = quiet_case(shift, control=CONTROL_DEFAULT, stop_after_lock=DUTY_HOLD, comparator_stuck=level)
        summary, trace = bench.run(parameters, case, f"stuck_{level}")
        locked = trace["update"] >= summary["first_lock_update"]
        label = f"stuck at {level}"
        bench.check(summary["cal_fail_update"] > summary["first_lock_update"] > 0
                    and status_bit(trace, "duty_fail")[-1] == 1 and status_bit(trace, "band_fail")[-1] == 0,
                    f"{label}: cal_fail at update {summary['cal_fail_update']:.0f}, duty_fail set, "
                    f"band_fail clear")
        bench.check(int(trace["dcc_code"][-1]) == 32 and np.all(trace["lock"][locked] == 1),
                    f"{label}: zero trim (code {trace['dcc_code'][-1]:.0f}), lock held")


# One TDC mismatch sample in five reads its zero about 1.5 steps off
OFFSET_STEPS = 1.5
OFFSET_AFTER_LOCK = 1024
OFFSET_WINDOW = 4096
OFFSET_BATCHES = 16
REGISTER_TDC_ERROR = 7


def signed_words(values):
    """16-bit register words as signed integers."""
    words = np.asarray(values).astype(int)
    if np.any((words < 0) | (words > 0xFFFF)):
        raise model_run.ModelError("a register word is outside 16 bits")
    return np.where(words >= 0x8000, words - 0x10000, words)


def conversions(trace):
    """Decoded error in steps, swap and true skew in ps of every conversion.

    The trace must read register 7, which shows a conversion's decoded error
    two updates after it.
    """
    missing = [name for name in ("update", "rdata", "tdc_swap", "skew_ps") if name not in trace]
    if missing:
        raise model_run.ModelError(f"the trace has no {', '.join(missing)}")
    if trace["update"].size < 3 or np.any(np.diff(trace["update"]) != 1):
        raise model_run.ModelError("the trace does not hold consecutive updates")
    decoded = signed_words(trace["rdata"])[2:] / 4.0
    return decoded, trace["tdc_swap"][:-2].astype(int), np.asarray(trace["skew_ps"][:-2], dtype=float)


def batch_error(values, batches=OFFSET_BATCHES):
    """Standard error of the mean from the means of equal batches."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * batches or not np.all(np.isfinite(values)):
        raise model_run.ModelError(f"{values.size} values are too few for {batches} batches")
    size = values.size // batches
    means = values[:size * batches].reshape(batches, size).mean(axis=1)
    return float(means.std(ddof=1) / np.sqrt(batches))


def dither_bias(parameters):
    """Largest mean decode error left by the quarter-step dither, in steps.

    The mean of the decoded error over the four dither codes departs from the
    skew periodically by up to an eighth of a step. A dither step that misses
    a quarter step by a share r adds up to 0.75 r, its error at the top code.
    """
    ratio = parameters["dither_step_ps"][0] / (parameters["tdc_step_ps"][0] / 4)
    return 0.125 + 0.75 * abs(ratio - 1)


def check_tdc_offset(bench):
    """A constant TDC offset of either sign, with the swap on and off.

    The corner's thresholds carry the TDC's own zero, so they are moved to
    put arbiter 12 at zero skew first, and the planted offset is then the
    whole offset.
    """
    parameters, shift = bench.corner("tt")
    step = parameters["tdc_step_ps"][0]
    bias = dither_bias(parameters)
    centred = [value - parameters["tdc_threshold_ps"][12] for value in parameters["tdc_threshold_ps"]]
    for steps in (OFFSET_STEPS, -OFFSET_STEPS):
        table = dict(parameters, tdc_threshold_ps=centred, tdc_offset_ps=[steps * step])
        for swap in (True, False):
            control = CONTROL_NO_DUTY | SWAP_ON if swap else CONTROL_NO_DUTY
            name = f"{'plus' if steps > 0 else 'minus'}_{'swap' if swap else 'fixed'}"
            label = f"offset {steps:+.1f} steps, swap {'on' if swap else 'off'}"
            case = quiet_case(shift, control=control, read_address=REGISTER_TDC_ERROR,
                              stop_after_lock=OFFSET_AFTER_LOCK + OFFSET_WINDOW + 2)
            summary, trace = bench.run(table, case, name)
            first = summary["first_lock_update"]
            locked = trace["update"] >= first
            if not bench.check(0 <= summary["lock_time_us"] <= LOCK_LIMIT_US and summary["lol_updates"] == 0
                               and np.all(trace["lock"][locked] == 1),
                               f"{label}: lock {summary['lock_time_us']:.2f} us, lol on "
                               f"{summary['lol_updates']:.0f} updates, lock held"):
                continue

            # Mean skew at the divider over the window
            decoded, swapped, skew = conversions(trace)
            window = slice(-OFFSET_WINDOW, None)
            decoded, swapped, skew = decoded[window], swapped[window], skew[window] / step
            want = 0.0 if swap else steps
            bound = bias + 4 * batch_error(skew)
            bench.check(abs(skew.mean() - want) <= bound,
                        f"{label}: mean skew {skew.mean():+.3f} steps over {OFFSET_WINDOW} updates, "
                        f"{want:+.1f} expected within {bound:.3f}")
            if not swap:
                bench.check(not swapped.any(), f"{label}: swap held low")
                continue

            # Each swap state reads the offset with its own sign
            bench.check(np.all(np.diff(swapped) != 0), f"{label}: swap toggled on every update")
            split = abs(skew[swapped == 1].mean() - skew[swapped == 0].mean()) / 2
            for state, sign in ((1, 1), (0, -1)):
                values = decoded[swapped == state]
                bound = bias + split + 4 * batch_error(values)
                bench.check(abs(values.mean() - sign * steps) <= bound,
                            f"{label}: decoded error {values.mean():+.3f} steps with swap {state}, "
                            f"{sign * steps:+.1f} expected within {bound:.3f}")


MODEL_CASES = {
    "lock_tt": lambda bench: check_lock_from_reset(bench, "tt"),
    "lock_slow": lambda bench: check_lock_from_reset(bench, "slow"),
    "lock_fast": lambda bench: check_lock_from_reset(bench, "fast"),
    "starts": check_starts,
    "midway": check_midway,
    "no_band": check_no_band,
    "free_divider": check_free_divider,
    "wrong_band": check_wrong_band,
    "relock": check_relock,
    "drift": check_drift,
    "integrator_clamp": check_integrator_clamp,
    "register_writes": check_registers,
    "duty_comparator": check_duty,
    "tdc_offset": check_tdc_offset,
}


def run_model_cases(names, workdir, rtl_dir):
    """Build the model and run the named cases; return cases, checks, failures, errors."""
    say("building the loop model in Verilator")
    binary = model_run.build(obj=Path(workdir) / "model" / "obj", rtl=rtl_dir)
    bench = ModelBench(binary, Path(workdir) / "model")
    errors = []
    for name in names:
        bench.case = name
        say(f"case {name}")
        before = len(bench.failures)
        try:
            MODEL_CASES[name](bench)
        except model_run.ModelError as error:
            text = str(error)
            if "Assertion failed" in text:
                lines = [line for line in text.splitlines() if "Assertion failed" in line]
                bench.check(False, f"model assertion: {lines[0].strip()}")
            else:
                errors.append(f"{name}: {text}")
                say(f"{name}: cannot run: {text}")
        say(f"{name}: {len(bench.failures) - before} failed")
    return len(names), bench.checks, bench.failures, errors


def main(argv=None):
    choices = list(BENCHES) + list(MODEL_CASES) + ["synth"]
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="cases and benches to run, default all: " + " ".join(choices))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic sources")
    args = parser.parse_args(argv)

    names = args.names or choices
    unknown = [name for name in names if name not in choices]
    if unknown:
        parser.error("unknown case: " + " ".join(unknown))
    workdir = Path(args.workdir).resolve()
    started = os.times()

    cases = 0
    checks = 0
    failures = 0
    errors = 0
    unknown_outputs = None

    # Reset test and unit benches in Icarus
    for name in [name for name in names if name in BENCHES]:
        say(f"running the {name} bench in Icarus")
        try:
            result = run_bench(name, workdir / "icarus", args.rtl)
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            errors += 1
            say(f"{name}: cannot run: {error}")
            continue
        if name == "reset":
            cases += 1
            unknown_outputs = result["unknown_outputs"]
        checks += result["checks"]
        failures += len(result["failures"])
        for line in result["failures"]:
            say(f"{name}: {line}")
        say(f"{name}: {result['checks']} checks, {len(result['failures'])} failed")

    # Loop cases around the model
    model_names = [name for name in names if name in MODEL_CASES]
    if model_names:
        try:
            count, model_checks, model_failures, model_errors = run_model_cases(model_names, workdir, args.rtl)
            cases += count
            checks += model_checks
            failures += len(model_failures)
            errors += len(model_errors)
            for line in model_failures:
                say(f"failed: {line}")
        except (model_run.ModelError, OSError) as error:
            errors += 1
            say(f"model cases cannot run: {error}")

    # Synthesis, an extra check only
    if "synth" in names:
        say(f"synthesising {TOP} in Yosys")
        try:
            figures = synthesise(rtl_sources(args.rtl), TOP, workdir / "synth")
            checks += 1
            if figures["latches"]:
                failures += 1
                say(f"synth: {figures['latches']} latches")
            print(f"synth_cells = {figures['cells']}")
            print(f"latches = {figures['latches']}")
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            errors += 1
            say(f"synth: cannot run: {error}")

    finished = os.times()
    cpu = sum(finished[k] - started[k] for k in range(4))
    print(f"logic_cpu_s = {cpu:.1f}")
    print(f"checks = {checks}")
    print(f"cases = {cases}")
    print(f"failures = {failures + errors}")
    if unknown_outputs is not None:
        print(f"unknown_outputs = {unknown_outputs}")
    if errors:
        say(f"{errors} parts could not run")
        return 1
    if "reset" in names and unknown_outputs is None:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
