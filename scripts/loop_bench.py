#!/usr/bin/env python3
# closed-loop bench

import argparse
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agreement  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
F_REF = 156.25e6
T_REF = 1.0 / F_REF
T_UPDATE = 2.0 * T_REF
F_TARGET = 5.0e9
N_DIV = 32
FINE_BITS = 9
COARSE_BITS = 5
TDC_BITS = 25
FINE_TOP = (1 << FINE_BITS) - 1

# The divider's enable time in benches/loop.sp (.param t_div_en). Released at
# 0.3 ns, while the DCO swing was still tens of millivolts, div2 missed one of
# its first cycles in the loop run and not in the preset run, which differ by
# one fine code, and the loop's first error read a whole DCO period late. The
# divider must therefore see at least DIVIDER_SWING of the final swing when
# its clear is released.
T_DIV_EN = 2.0e-9
DIVIDER_SWING = 0.5

# The DCO must be at full swing by T_START, which the preset run checks.
T_START = 5.2e-9
FULL_SWING = 0.9

# The first conversion reads the third divider edge after the clear or a later
# one. With the clear released at 0.3 ns the first edge came 3 to 6 ps late on
# its DCO edge and the second about 1 ps, while the third was within 0.5 ps of
# the edges that follow.
SETTLED_EDGE = 3

# A code takes effect 1.25 updates after its TDC sample.
CORRECTION_DELAY = 1.25 * T_UPDATE
SPUR_UPDATES = 8

# oscillator runs
# A step of either code shifts the bases' bias, which then drifts for tens of
# nanoseconds, so every code gets its own run from an operating point.
OSC_RUN = 7.0e-9
OSC_SETTLE = 2.5e-9
OP_FIRST_CODES = [15, 16, 14, 17]
COARSE_RUNS = 4
BAND_STEP = 25e6

# The preset run goes two reference periods past the start, so that it shows
# the divider's first two edges and the first clk78 edge. The second divider
# edge comes about 14 ns after the divider's clear is released. The whole deck's
# frequency moves with the reference buffer's and the TDC's switching, by some 50 ppm
# between the halves of a 9.4 ns window at tt, so it is measured over whole
# reference periods.
PRESET_AFTER_START = 2 * T_REF

# the TDC arms on the clk78 fall, which trails the reference fall by up to this much
ARM_MARGIN = 0.5e-9

# The loop runs with the dither on and the swap off, as the logic leaves
# reset. With the swap on, the TDC offset that it turns moves the two states'
# quantization grids apart, and the model's 1 ps bandwidth at slow fell from
# 0.998 to 0.19 MHz.
DITHER_ON = True
SWAP_ON = False


OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# analog instances and internal nets of txclock_analog, named as in the oscillator deck
TOP_INSTANCES = {"xbias", "xcore", "xtcoil", "xcoil", "xdiv2", "xc2c", "xdiv16", "xbuf", "xdac", "xrefbuf"}
TOP_NETS = {"vb", "vin_buf", "tail_top", "tail_bot", "ib_div", "ib_c2c", "ib_buf", "ib_dac", "ib_cmp",
            "col_p", "col_n", "base_p", "base_n", "d2_p", "d2_n", "clk25", "divout", "ref",
            "trim_p", "trim_n"} | {f"state{k}" for k in range(8)}
SHARED_NETS = {"vcc", "vdd", "clk78", "ref_in", "ref_src", "el_p", "el_n"}
RENAMED_NETS = {"out_p": "clk_out_p", "out_n": "clk_out_n"}

FIRST_NODESET = """* the bias cell near its working point (pgate 0.67 V below vcc, core_a one Vbe)
.nodeset v(vb)=1.05 v(xbias.pgate)={vcc-0.67} v(xbias.core_a)=0.77
"""


class BenchError(Exception):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VCC"]
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise BenchError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_corner(folder, env):
    lines = ["* corner and cells of this run",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'circuits' / 'txclock.sp'}"]
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")


def run_folder(env, corner=None):
    """SIGNOFF_DIR, made if missing, with its .spiceinit and the corner include of corner(folder, env)."""
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (corner or write_corner)(folder, env)
    return folder


# running decks

class CpuLedger:
    """CPU seconds of every ngspice run, by stage."""

    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = {}

    def add(self, stage, seconds):
        with self.lock:
            self.seconds[stage] = self.seconds.get(stage, 0.0) + seconds

    def report(self):
        for stage, seconds in self.seconds.items():
            say(f"cpu {stage}: {seconds / 60:.1f} min")
        say(f"cpu total: {sum(self.seconds.values()) / 60:.1f} min")


LEDGER = CpuLedger()


class Background:
    """One job in its own thread; result() raises the job's bench error after join()."""

    def __init__(self, job, *args):
        self.outcome = {}
        self.thread = threading.Thread(target=self._run, args=(job, args))
        self.thread.start()

    def _run(self, job, args):
        try:
            self.outcome["value"] = job(*args)
        except (BenchError, ValueError, OSError) as error:
            self.outcome["error"] = error

    def join(self):
        self.thread.join()

    def result(self):
        if "error" in self.outcome:
            raise self.outcome["error"]
        return self.outcome["value"]


def in_parallel(jobs, slots):
    """Run callables at most slots at a time; return their results in order.

    Every job runs even when one fails, and the first failure in job order is
    raised at the end.
    """
    results = [None] * len(jobs)
    pending = queue.Queue()
    for index, job in enumerate(jobs):
        pending.put((index, job))

    def worker():
        while True:
            try:
                index, job = pending.get_nowait()
            except queue.Empty:
                return
            try:
                results[index] = job()
            except (BenchError, ValueError, OSError) as error:
                results[index] = error

    threads = [threading.Thread(target=worker) for _ in range(min(slots, len(jobs)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for result in results:
        if isinstance(result, Exception):
            raise result
    return results


def run_ngspice(folder, deck, name, stage, outputs):
    """Run a deck from benches/ in folder, keep its log and outputs under name."""
    shutil.copy(BENCHES / deck, folder / deck)
    log_path = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    LEDGER.add(stage, cpu)
    log_text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {process.returncode}), see {log_path.name}")
    for marker in ["Error:", "error:", "Simulation interrupted", "doAnalyses: TRAN"]:
        if marker in log_text:
            raise BenchError(f"ngspice reported '{marker}' on {name}, see {log_path.name}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name} wrote no {output}")
        (folder / output).rename(folder / f"{name}_{output}")
    say(f"{name} ran in {time.time() - started:.0f} s ({cpu / 60:.1f} CPU-min)")
    return log_text


SOLVER_NAMES = {"klu": "KLU", "sparse": "the sparse solver"}


def run_with_fallback(folder, deck, name, stage, outputs, write_solver,
                      solvers=("klu", "sparse")):
    """Run with the first solver; where it finds no operating point, once more with the second."""
    first, second = solvers
    write_solver(first)
    try:
        return run_ngspice(folder, deck, name, stage, outputs), first
    except BenchError:
        log = (folder / f"{name}.log").read_text(errors="replace")
        if "could not be simulated" not in log and "singular" not in log.lower():
            raise
    (folder / f"{name}.log").rename(folder / f"{name}_{first}.log")
    say(f"{name}: no operating point with {SOLVER_NAMES[first]}, so again with "
        f"{SOLVER_NAMES[second]}")
    write_solver(second)
    return run_ngspice(folder, deck, name, stage, outputs), second


# codes and operating points

def bus(prefix, bits):
    return [f"{prefix}{k}" for k in range(bits - 1, -1, -1)]


def tdc_error(ones):
    """TDC error in steps from the count of ones: 12 ones read -0.5, 13 read +0.5."""
    return ones - TDC_BITS / 2


def code_sources(prefix, bits, value):
    """Static logic levels for a code, each through a 1 kohm source resistance."""
    lines = []
    for bit in range(bits - 1, -1, -1):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit}_src {prefix}{bit}_src 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return lines


def read_operating_point(path):
    """Node voltages from ngspice's 'print all', leaving out device-internal nodes."""
    voltages = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if "#" in name:
            continue
        voltages[name] = float(value)
    if not voltages:
        raise BenchError(f"{path} holds no node voltage")
    bad = [name for name, value in voltages.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"{path}: no finite voltage at {', '.join(bad[:5])}")
    return voltages


def write_nodesets(path, voltages, prefix=""):
    names = sorted(voltages)
    lines = ["* node voltages of a saved operating point"]
    for index in range(0, len(names), 6):
        lines.append(".nodeset " + " ".join(f"v({prefix}{name})={voltages[name]:.6g}"
                                           for name in names[index:index + 6]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise BenchError("the log holds no initial transient solution") from None
    voltages = {}
    for line in lines[start + 5:]:
        parts = line.split()
        if len(parts) != 2:
            break
        if "#" in parts[0]:
            continue
        try:
            value = float(parts[1])
        except ValueError:
            raise BenchError(f"unreadable line in the initial solution: {line.strip()}") from None
        if not np.isfinite(value):
            raise BenchError(f"no finite voltage at {parts[0]} in the initial solution")
        voltages[parts[0]] = value
    if len(voltages) < 10:
        raise BenchError(f"the initial solution holds {len(voltages)} node voltages")
    return voltages


def top_level_voltages(osc_voltages):
    """The oscillator deck's node voltages under their names in the whole deck."""
    mapped = {}
    for name, value in osc_voltages.items():
        first = name.split(".", 1)[0]
        if first in TOP_INSTANCES or name in TOP_NETS:
            mapped[f"xtop.{name}"] = value
        elif name in SHARED_NETS:
            mapped[name] = value
        elif name in RENAMED_NETS:
            mapped[RENAMED_NETS[name]] = value
    if not any(name.startswith("xtop.xcore.") for name in mapped):
        raise BenchError("the oscillator operating point has no node inside xcore")
    return mapped


# block gains

def oscillator_reading(data):
    """Frequency and mean fine control voltages of an oscillator run after its start."""
    t = data["time"]
    if t[-1] < OSC_RUN - 1e-12:
        raise BenchError(f"the oscillator run ends at {t[-1] * 1e9:.2f} ns")
    frequency = measure.frequency(t, data["dcol"], t_from=OSC_SETTLE, t_to=OSC_RUN)
    window = t >= OSC_SETTLE
    fctl = [float(np.mean(data[f"v(xcore.fctl{k})"][window])) for k in range(FINE_BITS)]
    return frequency, fctl


def next_coarse(measured):
    """Next coarse code to run, or None when the nearest band has been run.

    measured maps code to frequency at mid-scale fine. The next code comes
    from the two measured codes around the target (or the nearest two), at the
    assumed band step until two codes are known.
    """
    codes = sorted(measured)
    frequencies = np.array([measured[code] for code in codes])
    if len(codes) == 1:
        slope = BAND_STEP
        base_code, base = codes[0], frequencies[0]
    else:
        if np.any(np.diff(frequencies) <= 0):
            raise BenchError("the bands do not rise with the coarse code: " + ", ".join(
                f"{code} {measured[code] / 1e9:.4f} GHz" for code in codes))
        below = [code for code in codes if measured[code] <= F_TARGET]
        above = [code for code in codes if measured[code] > F_TARGET]
        if below and above:
            low, high = below[-1], above[0]
        elif below:
            low, high = codes[-2], codes[-1]
        else:
            low, high = codes[0], codes[1]
        slope = (measured[high] - measured[low]) / (high - low)
        base_code, base = low, measured[low]
    estimate = base_code + (F_TARGET - base) / slope
    code = int(np.clip(round(estimate), 0, (1 << COARSE_BITS) - 1))
    if code in measured:
        return None
    return code


def pick_coarse(measured):
    """The measured coarse code nearest the target; it must lie within one band step."""
    codes = sorted(measured)
    nearest = min(codes, key=lambda code: abs(measured[code] - F_TARGET))
    if len(codes) > 1:
        step = (measured[codes[-1]] - measured[codes[0]]) / (codes[-1] - codes[0])
    else:
        step = BAND_STEP
    if abs(measured[nearest] - F_TARGET) > step:
        raise BenchError(f"no band near 5 GHz: coarse {nearest} runs at "
                         f"{measured[nearest] / 1e9:.4f} GHz")
    return nearest


class FineCurve:
    """Frequency against fine code from runs at codes 0, 256 and 511 of one band.

    The bits repeat one varactor unit 2^k times, so each bit's gain is 2^k
    times the local step of a quadratic through the three runs. Each bit's
    control node swing comes from the runs at codes 0 and 511.
    """

    CODES = (0, 256, FINE_TOP)

    def __init__(self, frequencies, fctl_low, fctl_high):
        if len(frequencies) != len(self.CODES):
            raise BenchError(f"{len(frequencies)} fine runs, {len(self.CODES)} expected")
        if not frequencies[0] < frequencies[1] < frequencies[2]:
            raise BenchError("the frequency does not rise with the fine code: " + ", ".join(
                f"{f / 1e9:.5f}" for f in frequencies))
        self.frequencies = list(frequencies)
        self.poly = np.polyfit(self.CODES, frequencies, 2)
        self.swings = np.array(fctl_high) - np.array(fctl_low)
        if len(self.swings) != FINE_BITS:
            raise BenchError(f"{len(self.swings)} control nodes, {FINE_BITS} expected")
        dead = np.flatnonzero(self.swings < 0.3)
        if dead.size:
            raise BenchError(f"fine bit {dead[0]} moves its control node by only "
                             f"{self.swings[dead[0]]:.3f} V")

    def frequency(self, code):
        return float(np.polyval(self.poly, code))

    def step(self, code):
        """Frequency step of one fine code near code."""
        step = float(np.polyval(np.polyder(self.poly), code))
        if step <= 0:
            raise BenchError(f"the fine step at code {code:g} is {step:g} Hz, not positive")
        return step

    def code_for(self, target):
        """Whole fine code whose frequency is nearest the target."""
        codes = np.arange(FINE_TOP + 1)
        return int(codes[np.argmin(np.abs(np.polyval(self.poly, codes) - target))])

    def gains_hz_per_v(self, code):
        """Each bit's gain near code, per volt of its control node."""
        step = self.step(code)
        return [float(step * (1 << bit) / self.swings[bit]) for bit in range(FINE_BITS)]


class Oscillator:
    """Short runs of the oscillator deck, one code each."""

    def __init__(self, folder, length=OSC_RUN, stimulus="", solvers=("klu", "sparse")):
        self.folder = folder
        self.length = length
        self.stimulus = stimulus
        self.solvers = solvers
        self.nodesets = None
        self.voltages = None
        self.coarse = {}

    def run(self, name, coarse, fine, nodesets_text):
        """One run in its own folder under the bench's, so that two can run at once."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        for shared in [".spiceinit", "corner.inc"]:
            shutil.copy(self.folder / shared, folder / shared)
        lines = ["* codes of this run"] + code_sources("coarse", COARSE_BITS, coarse) \
            + code_sources("fine", FINE_BITS, fine)
        (folder / "osc_codes.inc").write_text("\n".join(lines) + "\n")
        (folder / "osc_nodesets.inc").write_text(nodesets_text + self.stimulus)

        def write_solver(solver):
            (folder / "osc_run.inc").write_text(f"* length and solver of this run\n"
                                                f".param tstop={self.length:.6e}\n"
                                                f".options {solver}\n")

        run_with_fallback(folder, "loop_osc.sp", name, "oscillator",
                          ["osc.txt", "osc_op.txt"], write_solver, self.solvers)
        data = measure.read_wrdata(folder / f"{name}_osc.txt")
        return data, folder / f"{name}_osc_op.txt"

    def coarse_run(self, coarse):
        """One coarse code at mid-scale fine; the first run keeps its operating point."""
        if self.nodesets is not None:
            data, _ = self.run(f"osc_c{coarse:02d}", coarse, 256, self.nodesets)
            return data, self.measure(data, coarse)
        failures = []
        for code in [coarse] + [code for code in OP_FIRST_CODES if code != coarse]:
            try:
                data, op_path = self.run(f"osc_c{code:02d}", code, 256, FIRST_NODESET)
            except BenchError as error:
                failures.append(str(error))
                say(f"no operating point at coarse {code}")
                continue
            self.voltages = read_operating_point(op_path)
            self.nodesets = write_nodesets(self.folder / "osc_saved_nodesets.inc",
                                           self.voltages).read_text()
            say(f"operating point at coarse {code}: {len(self.voltages)} nodes")
            return data, self.measure(data, code)
        raise BenchError("no operating point of the oscillator deck: " + "; ".join(failures))

    def measure(self, data, coarse):
        frequency = oscillator_reading(data)[0]
        self.coarse[coarse] = frequency
        say(f"coarse {coarse:2d} fine 256: {frequency / 1e9:.5f} GHz")
        return frequency

    def search(self):
        """Run coarse codes after the first until the band nearest 5 GHz is known."""
        while len(self.coarse) < COARSE_RUNS:
            code = next_coarse(self.coarse)
            if code is None:
                break
            self.coarse_run(code)
        return pick_coarse(self.coarse)

    def fine_run(self, coarse):
        """Runs at fine codes 0 and 511 of the chosen band, side by side, with its run at 256."""
        def job(code):
            return lambda: oscillator_reading(
                self.run(f"osc_c{coarse:02d}_f{code:03d}", coarse, code, self.nodesets)[0])

        low, high = in_parallel([job(0), job(FINE_TOP)], 2)
        for code, reading in [(0, low), (FINE_TOP, high)]:
            say(f"coarse {coarse:2d} fine {code:3d}: {reading[0] / 1e9:.5f} GHz")
        return FineCurve([low[0], self.coarse[coarse], high[0]], low[1], high[1])


def refbuf_delay(data, vdd):
    """Reference buffer delay from the source's edge (at 20 ps) to ref's rising edge."""
    t = data["time"]
    edges = rising(t, data["v(ref)"], vdd / 2)
    edges = edges[edges > T_REF / 2]
    if len(edges) == 0:
        raise BenchError("no reference edge after the first in the oscillator run")
    sources = np.round((edges - 20e-12) / T_REF) * T_REF + 20e-12
    return float(np.mean(edges - sources))


def first_band(folder, vdd):
    """Oscillator after its first band run, the reference buffer delay and its input bias."""
    osc = Oscillator(folder)
    first_data, _ = osc.coarse_run(OP_FIRST_CODES[0])
    delay_estimate = refbuf_delay(first_data, vdd)
    if "xrefbuf.in" not in osc.voltages:
        raise BenchError("the oscillator operating point has no node xrefbuf.in")
    bias = osc.voltages["xrefbuf.in"]
    say(f"reference buffer delay {delay_estimate * 1e12:.0f} ps, input self-bias {bias:.4f} V")
    return osc, delay_estimate, bias


# TDC step

# Skews about the expected zero, each at two reference edges after the
# warm-up, of which one converts. The stop driver adds about 15 ps to the
# stop source's skew, so the sweep is set that much lower to centre it on zero
# at the TDC. The fit takes only the skews within 50 ps of zero, where the TDC
# must read linearly.
STOP_PATH_ESTIMATE = 15e-12
TDC_SKEWS = [k * 10e-12 - STOP_PATH_ESTIMATE for k in range(-5, 6)]
TDC_FIT_WINDOW = 50e-12
TDC_WARM_UP = 4

# Every TDC run holds reltol at 1e-4, as the tdc bench does. At the default
# the time step grows to 20 to 45 ps through a conversion, and the arbiters'
# decisions follow the time points.
TDC_OPTIONS = "reltol=1e-4"


def tdc_run_lines(skews, vdd, delay, bias, options=TDC_OPTIONS, swapped=False):
    """Include of a TDC run: a stop edge at each skew for two reference periods, one converting."""
    held = [skew for skew in skews for _ in range(2)]
    points = ["0 0"]
    for index, skew in enumerate(held):
        edge = (TDC_WARM_UP + index) * T_REF + delay + skew
        points.append(f"{edge - 20e-12:.6e} 0 {edge + 20e-12:.6e} {vdd:g}")
        points.append(f"{edge + T_REF / 2 - 20e-12:.6e} {vdd:g} {edge + T_REF / 2 + 20e-12:.6e} 0")
    tstop = (TDC_WARM_UP + len(held) + 0.5) * T_REF
    lines = ["* length, stop and reference coupling of this run",
             f".param tstop={tstop:.6e}",
             f".param refbuf_bias={bias:.6f}",
             ".ic v(xrefbuf.in)={refbuf_bias-vdd/2}",
             f"vstop stop_src 0 pwl({' '.join(points)})",
             f".param swap_level={vdd if swapped else 0:g}"]
    if options:
        lines.append(f".options {options}")
    return lines


def tdc_step_run(folder, vdd, delay, bias, options=TDC_OPTIONS, swapped=False):
    """TDC step and zero skew from a short sweep inside its range.

    options is an .options line's settings for this run alone. A swapped
    run holds the TDC's swap high and returns the skew at which the decoded
    error of a swapped conversion changes sign.
    """
    lines = tdc_run_lines(TDC_SKEWS, vdd, delay, bias, options, swapped)
    (folder / "tdc_step_run.inc").write_text("\n".join(lines) + "\n")
    name = "tdc_step_swapped" if swapped else "tdc_step"
    run_ngspice(folder, "loop_tdc_step.sp", name, "TDC step", ["tdc_step.txt"])
    data = measure.read_wrdata(folder / f"{name}_tdc_step.txt")
    return tdc_swapped_fit(data, vdd) if swapped else tdc_step_fit(data, vdd)


def tdc_step_runs(folder, vdd, delay, bias, options=TDC_OPTIONS, swap=None):
    """Step, zero and, when the loop runs the swap, the swapped zero.

    The swapped run goes side by side in its own folder under the bench's.
    """
    swap = SWAP_ON if swap is None else swap
    if not swap:
        return (*tdc_step_run(folder, vdd, delay, bias, options), None)
    swapped_folder = folder / "tdc_swapped"
    swapped_folder.mkdir(exist_ok=True)
    for shared in [".spiceinit", "corner.inc"]:
        shutil.copy(folder / shared, swapped_folder / shared)
    (step, zero), (swapped_step, zero_swapped) = in_parallel([
        lambda: tdc_step_run(folder, vdd, delay, bias, options),
        lambda: tdc_step_run(swapped_folder, vdd, delay, bias, options, swapped=True)], 2)
    say(f"swapped TDC step {swapped_step * 1e12:.2f} ps, zero at {zero_swapped * 1e12:.1f} ps "
        f"of skew against {zero * 1e12:.1f} ps unswapped")
    return step, zero, zero_swapped


def tdc_step_fit(data, vdd):
    """Step and zero skew from the converting edges of a TDC step run."""
    skews, counts = step_table(data, vdd)
    inside = step_bins(skews, counts)
    for skew, count, kept in zip(skews, counts, inside):
        say(f"TDC skew {skew * 1e12:7.1f} ps: {count} ones{'' if kept else ', not fitted'}")
    step = measure.tdc_step_fit(skews[inside], counts[inside])

    # the skew that reads 12.5 ones, where the error changes sign
    zero = float(np.mean(skews[inside] - (counts[inside] - TDC_BITS / 2) * step))
    return step, zero


def tdc_swapped_fit(data, vdd):
    """Step and zero skew of a swapped TDC step run.

    A swapped conversion reads the negated skew, so its table is mirrored
    before the fit, and the zero is mirrored back.
    """
    skews, counts = step_table(data, vdd)
    mirrored = -skews[::-1]
    counts = counts[::-1]
    inside = step_bins(mirrored, counts)
    for skew, count, kept in zip(-mirrored, counts, inside):
        say(f"TDC skew {skew * 1e12:7.1f} ps swapped: {count} ones{'' if kept else ', not fitted'}")
    step = measure.tdc_step_fit(mirrored[inside], counts[inside])
    zero = -float(np.mean(mirrored[inside] - (counts[inside] - TDC_BITS / 2) * step))
    return step, zero


def step_table(data, vdd):
    """Measured skew and count of ones of every conversion of a TDC step run, by skew."""
    _, measured, bits = conversion_bits(data, vdd)
    ones = bits.sum(axis=1)
    order = np.argsort(measured)
    return measured[order], ones[order]


def conversion_bits(data, vdd, least=3):
    """Converting reference edges of a TDC run, the skew at the TDC ports and the word of each.

    The skew is the nearest stop edge less the reference edge, both at half
    supply. The word is read 4 ns after the edge, column k holding q[k]. A
    run with fewer than least conversions fails.
    """
    t = data["time"]
    ref_edges = rising(t, data["v(ref)"], vdd / 2)
    stop_edges = rising(t, data["v(stop)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > (TDC_WARM_UP - 0.5) * T_REF]
    converting = ref_edges[np.interp(ref_edges, t, data["v(clk78)"]) < vdd / 2]
    converting = converting[converting < t[-1] - T_REF / 2]
    if len(converting) < least or len(stop_edges) == 0:
        raise BenchError(f"the TDC run has fewer than {least} conversions")
    measured = np.array([stop_edges[np.argmin(np.abs(stop_edges - edge))] - edge
                         for edge in converting])
    bits = np.array([[int(np.interp(edge + 4e-9, t, data[f"v(q{k})"]) > vdd / 2)
                      for k in range(TDC_BITS)] for edge in converting])
    return converting, measured, bits


def transfer_counts(skews, counts, skew):
    """Least and greatest count of ones that a step run's measured transfer allows at a skew.

    Between two measured skews the count lies between theirs, and past
    either end it runs on to the end of the range.
    """
    skews = np.asarray(skews, dtype=float)
    counts = np.asarray(counts)
    if skews.size < 2 or skews.shape != counts.shape or np.any(np.diff(skews) <= 0):
        raise BenchError("the step run's transfer needs two or more conversions in skew order")
    if np.any(np.diff(counts) < 0):
        raise BenchError("the step run's count of ones falls with skew")
    if skew < skews[0]:
        return 0, int(counts[0])
    if skew > skews[-1]:
        return int(counts[-1]), TDC_BITS
    above = int(np.searchsorted(skews, skew))
    if skews[above] == skew:
        return int(counts[above]), int(counts[above])
    return int(counts[above - 1]), int(counts[above])


def step_bins(skews, counts):
    """Conversions that the step fit takes: inside the window and the range, count unrepeated.

    A count read at two skews says only that both lie in one bin, so none
    of its conversions places a threshold.
    """
    skews = np.asarray(skews, dtype=float)
    counts = np.asarray(counts)
    if skews.shape != counts.shape:
        raise BenchError(f"{skews.size} skews and {counts.size} counts")
    values, repeats = np.unique(counts, return_counts=True)
    repeated = np.isin(counts, values[repeats > 1])
    return (np.abs(skews) <= TDC_FIT_WINDOW) & (counts > 0) & (counts < TDC_BITS) & ~repeated


# whole deck

def rising(t, v, level):
    return measure.crossings(t, v, level=level, edge="rise")


def logic_lines(folder, name, coarse, fine, release, integ=None, trace=False, dither=True,
                swap=False):
    model = cosim.build(folder / name, coarse, fine, integ=integ, rst_ns=release * 1e9,
                        trace=trace, dither=dither, swap=swap)
    nodes = {signal: signal for signal in cosim.INPUTS + cosim.OUTPUTS if signal != "rst_n"}
    return cosim.netlist(model, nodes, vdd="vdd", relative_to=folder)


def reference_source(delay, vdd):
    """First level, second level and wait of the reference pulse for a delay.

    A delay of half a period or more starts the source high, with its first
    fall half a period before the delayed rise, so no level is held longer
    than a half period.
    """
    if not 0 <= delay < T_REF:
        raise BenchError(f"reference delay {delay * 1e12:.1f} ps is outside one period")
    if delay < T_REF / 2:
        return 0.0, vdd, delay
    return vdd, 0.0, delay - T_REF / 2


def coupling_offset(data, delay):
    """Start of the reference coupling capacitor that a delayed source needs, less the preset run's.

    The delayed source holds its first levels for delay before its first
    rise, while the preset run's source rises at once. The capacitor's
    voltage (xrefbuf.in less ref_in) moves over that wait as it moved in
    the preset run over the delay before its second rise, so the loop run
    starts that much lower and meets its first rise as the preset run met
    its own.
    """
    if not 0 <= delay < T_REF:
        raise BenchError(f"reference delay {delay * 1e12:.1f} ps is outside one period")
    t = data["time"]
    if t[-1] < T_REF:
        raise BenchError("the preset run ends before its second reference rise")
    held = data["v(xtop.xrefbuf.in)"] - data["v(ref_in)"]
    return -float(np.interp(T_REF, t, held) - np.interp(T_REF - delay, t, held))


def reference_shift(planned_edges, data, vdd):
    """Each reference edge of a run less the planned edge nearest it, over the planned span."""
    edges = rising(data["time"], data["v(xtop.ref)"], vdd / 2)
    edges = edges[(edges > planned_edges[0] - T_REF / 2) & (edges < planned_edges[-1] + T_REF / 2)]
    if len(edges) == 0:
        raise BenchError("no reference edge near the planned ones")
    return np.array([edge - planned_edges[np.argmin(np.abs(planned_edges - edge))]
                     for edge in edges])


def whole_deck(folder, name, stage, logic, tstop, ref_delay, bias, vdd, coupling=0.0):
    (folder / "loop_logic.inc").write_text(logic)
    first, second, wait = reference_source(ref_delay, vdd)

    def write_solver(choice):
        lines = ["* length, reference source, reference coupling and solver of this run",
                 f".param tstop={tstop:.6e}", f".param ref_first={first:g}",
                 f".param ref_second={second:g}", f".param ref_wait={wait:.6e}",
                 f".param refbuf_bias={bias:.6f}", f".param refbuf_offset={coupling:.6e}",
                 f".options {choice}"]
        (folder / "loop_run.inc").write_text("\n".join(lines) + "\n")

    return run_with_fallback(folder, "loop.sp", name, stage, ["loop.txt"], write_solver)[0]


def check_open_log(log):
    """An open-loop run's log may lack only the handover line."""
    try:
        cosim.check_log(log)
    except ValueError as error:
        if "never started" not in str(error):
            raise


def swing(t, dcol, at, width=0.4e-9):
    """Peak |dcol| over a window of two DCO cycles ending at a time."""
    window = (t > at - width) & (t <= at)
    if not window.any():
        raise BenchError(f"no samples before {at * 1e9:.2f} ns")
    return float(np.max(np.abs(dcol[window])))


def deck_frequency(t, dcol, t_from, t_to):
    """Frequency over a window and over each of its halves, in Hz.

    The window must be an even number of reference periods, so that each
    half is whole periods.
    """
    periods = (t_to - t_from) / T_REF
    if periods < 2 or abs(periods / 2 - round(periods / 2)) > 1e-6:
        raise BenchError(f"a {(t_to - t_from) * 1e9:.2f} ns window is not an even number of "
                         "reference periods")
    middle = (t_from + t_to) / 2
    return (measure.frequency(t, dcol, t_from=t_from, t_to=t_to),
            measure.frequency(t, dcol, t_from=t_from, t_to=middle),
            measure.frequency(t, dcol, t_from=middle, t_to=t_to))


def preset_from(data, fine, slope, vdd):
    """Frequency of the held code on the whole deck, checks of the start, and the edges."""
    t = data["time"]
    frequency, early, late = deck_frequency(t, data["dcol"], T_START,
                                            T_START + PRESET_AFTER_START)
    say(f"whole deck at fine {fine}: {frequency / 1e9:.7f} GHz from {T_START * 1e9:.1f} to "
        f"{(T_START + PRESET_AFTER_START) * 1e9:.1f} ns, halves {early / 1e9:.7f} and "
        f"{late / 1e9:.7f} GHz "
        f"({(late - early) / frequency * 1e6:+.2f} ppm)")
    start_swing = swing(t, data["dcol"], T_START)
    final_swing = swing(t, data["dcol"], t[-1])
    say(f"DCO swing {start_swing * 1e3:.0f} mV at {T_START * 1e9:.1f} ns, "
        f"{final_swing * 1e3:.0f} mV at {t[-1] * 1e9:.1f} ns")
    if start_swing < FULL_SWING * final_swing:
        raise BenchError(f"the DCO is at {start_swing / final_swing:.0%} of its swing at the start")
    release_swing = swing(t, data["dcol"], T_DIV_EN)
    say(f"DCO swing {release_swing * 1e3:.0f} mV when the divider's clear is released at "
        f"{T_DIV_EN * 1e9:.1f} ns")
    if release_swing < DIVIDER_SWING * final_swing:
        raise BenchError(f"the DCO is at {release_swing / final_swing:.0%} of its swing when the "
                         "divider's clear is released")

    # the divider must run at N from the start
    div_edges = rising(t, data["v(xtop.divout)"], vdd / 2)
    div_edges = div_edges[div_edges > T_START]
    if len(div_edges) < 2:
        raise BenchError("the divider shows fewer than two edges after the start")
    period = float(np.mean(np.diff(div_edges)))
    if abs(period * frequency / N_DIV - 1) > 0.01:
        raise BenchError(f"the divider period is {period * 1e9:.3f} ns at {frequency / 1e9:.4f} GHz")
    integ = fine + (F_TARGET - frequency) / slope
    if not 0 <= integ <= FINE_TOP:
        raise BenchError(f"the integrator preset {integ:.2f} lies outside the fine range")
    return frequency, integ


def plan_start(ref_edges, clk_edges, div_edges, frequency, shift_hz, skew, t_start=T_START):
    """Reference delay and logic release that make the first update see the skew.

    ref_edges, clk_edges and div_edges come from a run with no reference delay
    at the preset run's code, and a delay of less than one period moves the
    first two alike. A delay of half a period or more starts the source high
    (reference_source), and its extra first fall toggles clk78 once more, so
    clk78 then rises a reference period off the moved edges and the other
    reference edges convert. The deck starts clk78 high in both runs, since
    the flop's state at the operating point is otherwise arbitrary. The loop run holds a code shift_hz faster from
    time zero, so its divider edges come earlier by that share of their time.

    The deck holds the divider in its clear state until T_DIV_EN, so its edges
    scale with the time since then. Only the divider's edges from SETTLED_EDGE
    on after the clear are read, and the later ones are extended from the last
    given edge, which must not be the late first one. The TDC is armed half a
    reference period before it converts, and a divider edge in that half period
    reads as a full negative error, so a conversion with any other divider edge
    there is refused. The logic is released a reference period before the
    sample of the earliest clean conversion after t_start, so that conversion
    is its first reading. Returns the delay, the conversion time, the divider
    edge it is read against and the release time.
    """
    if len(div_edges) == 0 or len(ref_edges) == 0 or len(clk_edges) == 0:
        raise BenchError("no divider, reference or clk78 edge to plan the start from")
    if np.count_nonzero(div_edges > T_DIV_EN) < 2:
        raise BenchError("the divider shows fewer than two edges after its clear")
    div_period = N_DIV / frequency
    extended = np.concatenate([div_edges, div_edges[-1] + div_period * np.arange(1, 8)])
    moved = extended - (extended - T_DIV_EN) * shift_hz / F_TARGET
    settled = moved[moved > T_DIV_EN][SETTLED_EDGE - 1:]
    clk_extended = np.concatenate([clk_edges, clk_edges[-1] + T_UPDATE * np.arange(1, 6)])
    ref_extended = np.concatenate([ref_edges, ref_edges[-1] + T_REF * np.arange(1, 10)])
    best = None
    for divider in settled[settled > t_start]:
        for reference in ref_extended:
            delay = divider - skew - reference
            conversion = reference + delay
            if not 0 <= delay < T_REF or conversion < t_start:
                continue

            # the sample that reads this edge, if the edge converts
            clocks = clk_extended
            if delay >= T_REF / 2:
                clocks = np.concatenate([[clk_extended[0] - T_REF], clk_extended + T_REF])
            samples = clocks + delay
            samples = samples[samples > conversion]
            if len(samples) == 0:
                continue
            converting = ref_extended + delay
            converting = converting[converting < samples[0]]
            if len(converting) == 0 or not math.isclose(converting[-1], conversion, abs_tol=1e-13):
                continue

            armed = (moved > conversion - T_REF / 2 - ARM_MARGIN) & (moved < divider - 1e-12)
            if armed.any():
                continue
            if best is None or conversion < best[1]:
                release = max(t_start, samples[0] - T_REF)
                best = (delay, conversion, divider, release)
    if best is None:
        raise BenchError("no reference delay places the first conversion")
    return best


# loop figures

class Updates:
    """The TDC word, dither, swap and fine code at each update of a run.

    errors is the phase error that the logic takes from each conversion, in
    steps: the word with its dither added back in quarter steps, negated
    when the conversion was swapped.
    """

    def __init__(self, samples, conversions, words, dithers, swaps, codes):
        self.samples = np.asarray(samples, dtype=float)
        self.conversions = np.asarray(conversions, dtype=float)
        self.words = np.asarray(words, dtype=float)
        self.dithers = np.asarray(dithers, dtype=int)
        self.swaps = np.asarray(swaps, dtype=int)
        self.codes = np.asarray(codes, dtype=int)
        self.quarters = decoded_quarters(self.words, self.dithers, self.swaps)
        self.errors = self.quarters / 4.0

    def __len__(self):
        return len(self.samples)

    def first(self, count):
        """The first count updates."""
        return Updates(self.samples[:count], self.conversions[:count], self.words[:count],
                       self.dithers[:count], self.swaps[:count], self.codes[:count])


def decoded_quarters(words, dithers, swaps):
    """Phase error in quarter steps from TDC words in steps, dither codes and swap states."""
    words = np.asarray(words, dtype=float)
    dithers = np.asarray(dithers)
    swaps = np.asarray(swaps)
    if not (words.shape == dithers.shape == swaps.shape):
        raise BenchError("the words, dithers and swaps differ in length")
    if np.any((dithers < 0) | (dithers > 3)) or np.any((swaps != 0) & (swaps != 1)):
        raise BenchError("a dither code or swap state is out of range")
    doubled = 2 * words
    if np.any(doubled != np.round(doubled)) or np.any(np.round(doubled) % 2 == 0):
        raise BenchError("a TDC word is not a half-odd number of steps")
    quarters = np.round(4 * words).astype(int) + dithers.astype(int)
    return np.where(swaps == 1, -quarters, quarters)


def pin_levels(t, data, nodes, at, vdd):
    """Bits of a group of logic pins at each time, first node the most significant."""
    value = np.zeros(len(at), dtype=int)
    for node in nodes:
        if f"v({node})" not in data:
            raise BenchError(f"the run wrote no v({node})")
        value = 2 * value + (np.interp(at, t, data[f"v({node})"]) > vdd / 2).astype(int)
    return value


def decode_updates(data, vdd, t_start=T_START):
    """Sample times, conversion times, TDC words, dither, swap and fine codes at each update.

    The dither and swap pins are read at the conversion, the word and the
    fine code 100 ps before the logic samples them.
    """
    t = data["time"]
    samples = rising(t, data["v(clk78)"], vdd / 2)
    samples = samples[samples > t_start]
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    if len(samples) == 0:
        raise BenchError("no update after the start")
    conversions = []
    for sample in samples:
        before = ref_edges[ref_edges < sample]
        if len(before) == 0:
            raise BenchError(f"no reference edge before the sample at {sample * 1e9:.2f} ns")
        conversions.append(before[-1])
    conversions = np.array(conversions)
    before = samples - 100e-12
    ones = np.zeros(len(samples), dtype=int)
    for node in bus("q", TDC_BITS):
        ones += (np.interp(before, t, data[f"v({node})"]) > vdd / 2).astype(int)
    fine = pin_levels(t, data, bus("fine", FINE_BITS), before, vdd)
    dithers = pin_levels(t, data, ["dither1", "dither0"], conversions, vdd)
    swaps = pin_levels(t, data, ["tdc_swap"], conversions, vdd)
    return Updates(samples, conversions, tdc_error(ones), dithers, swaps, fine)


def check_decode(updates, traced):
    """The TDC word, dither, swap and decoded error against the logic's own, at every update.

    The run can end just before the logic traces its last update. Every
    update must lie in the zero count, where the logic's error is the
    decoded word.
    """
    count = len(updates)
    if len(traced) < count - 1 or count == 0:
        raise BenchError(f"{len(traced)} traced updates for {count} TDC words")
    for index, logic in enumerate(traced[:count]):
        name = f"update {index + 1}"
        if logic["phase"] != 0:
            raise BenchError(f"{name} lies outside the zero count (phase {logic['phase']})")
        if logic["tdc"] != updates.words[index]:
            raise BenchError(f"{name}: the logic read {logic['tdc']:g} steps, the TDC word "
                             f"{updates.words[index]:g}")
        if (logic["dither"], logic["swap"]) != (updates.dithers[index], updates.swaps[index]):
            raise BenchError(f"{name}: the logic took dither {logic['dither']} swap "
                             f"{logic['swap']}, the pins showed {updates.dithers[index]} and "
                             f"{updates.swaps[index]}")
        if abs(4 * logic["error"] - updates.quarters[index]) > 1e-6:
            raise BenchError(f"{name}: the logic's error is {logic['error']:g} steps, the "
                             f"decoded one {updates.errors[index]:g}")


def planned_first(phase_steps, dither, swap):
    """TDC word and decoded error of the first conversion, in steps.

    The skew is placed so that the word reads phase_steps in the middle of
    its bin, so the phase error there is the word plus the dither.
    """
    if swap:
        raise BenchError("the first conversion is planned unswapped")
    if not 0 <= dither <= 3:
        raise BenchError(f"dither {dither} is out of range")
    return phase_steps, phase_steps + dither / 4


FIRST_TOLERANCE = 0.25


def check_first_error(first, planned, fitted, planned_phase, tolerance=FIRST_TOLERANCE):
    """The first decoded reading must be the planned one and the fitted phase error lie near the plan."""
    if first != planned:
        raise BenchError(f"the first TDC error is {first:g} steps, planned {planned:g}")
    if not math.isfinite(fitted) or abs(fitted - planned_phase) > tolerance:
        raise BenchError(f"the first error from the reference and divider edges is "
                         f"{fitted:.3f} steps, planned {planned_phase:g} within {tolerance:g}")


def fitted_errors(conversions, divider_edges, zero, step):
    """Phase error in steps at each conversion from the divider edge nearest it."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size == 0:
        raise BenchError("no divider edge in the run")
    if not step > 0:
        raise BenchError(f"the TDC step {step:g} s is not positive")
    errors = []
    for conversion in conversions:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - conversion))]
        if abs(nearest - conversion) > T_REF / 2:
            raise BenchError(f"no divider edge near the conversion at {conversion * 1e9:.3f} ns")
        errors.append((nearest - conversion - zero) / step)
    return np.array(errors)


def pair_means(errors):
    """Mean of each error and the one before it, from the second error on.

    With the swap running, the two come from opposite swap states, so the
    TDC's own offset, which single words carry with alternate signs, cancels
    in their mean as it does in the lock detector.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise BenchError("a pair of errors needs two updates")
    return (errors[1:] + errors[:-1]) / 2


def settled(conversions, errors, swapped=False):
    """Largest |error| over the conversions after the first correction has acted.

    With the swap running, each error is judged as the mean of a pair of
    acted updates. Also returns the first acted update's index.
    """
    errors = np.asarray(errors, dtype=float)
    acted = conversions > conversions[0] + CORRECTION_DELAY
    if not acted.any():
        raise BenchError("no update after the first correction has acted")
    first = int(np.argmax(acted))
    if not swapped:
        return float(np.max(np.abs(errors[acted]))), first
    if errors.size - first < 2:
        raise BenchError("fewer than two updates after the first correction has acted")
    return float(np.max(np.abs(pair_means(errors[first:])))), first


def cycle_counts(data, vdd, t_start=T_START):
    """Whole DCO rising edges between successive reference edges after the start."""
    t = data["time"]
    dco_edges = rising(t, data["dcol"], 0.0)
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > t_start]
    if len(ref_edges) < 3:
        raise BenchError("fewer than three reference edges after the start")
    return np.array([int(np.count_nonzero((dco_edges >= low) & (dco_edges < high)))
                     for low, high in zip(ref_edges[:-1], ref_edges[1:])])


def worst_count(counts):
    """The count farthest from N, the first of equals."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise BenchError("no reference cycle to count")
    return int(counts[np.argmax(np.abs(counts - N_DIV))])


UPDATE_LINE = re.compile(
    r"txclock_cosim: update (\d+) ps tdc (\S+) error (\S+) phase (\S+) fine (\d+) "
    r"integrator (\S+) y (\S+) dither ([0-3]) swap ([01]) prbs (\d+)$")


def traced_updates(log):
    """The logic's own updates from a traced run's log.

    Each holds the time, TDC word and error in steps, detector phase, fine
    code, integrator, y, and the dither, swap and PRBS state of the update.
    """
    updates = []
    for line in log.splitlines():
        if "txclock_cosim: update" not in line:
            continue
        match = UPDATE_LINE.search(line.strip())
        if match is None:
            raise BenchError(f"unreadable update line: {line.strip()}")
        updates.append({"time": int(match.group(1)) * 1e-12, "tdc": float(match.group(2)),
                        "error": float(match.group(3)), "phase": int(match.group(4)),
                        "fine": int(match.group(5)), "integrator": float(match.group(6)),
                        "y": float(match.group(7)), "dither": int(match.group(8)),
                        "swap": int(match.group(9)), "prbs": int(match.group(10))})
    if len(updates) < 2:
        raise BenchError(f"{len(updates)} traced updates in the log, two are needed")
    return updates


def correction(updates, preset, first_error, second_error=None):
    """y at the second update less its preset, signed by the first error.

    With the swap running from the second update, the second and third
    updates' y are averaged and the sign is that of the first two errors'
    sum, because a single swapped word carries the TDC's offset.
    """
    if second_error is None:
        if first_error == 0:
            raise BenchError("the first error is zero, so the correction has no sign")
        return (updates[1]["y"] - preset) * np.sign(first_error)
    if len(updates) < 3:
        raise BenchError(f"{len(updates)} traced updates, three are needed for a swap pair")
    if first_error + second_error == 0:
        raise BenchError("the first two errors cancel, so the correction has no sign")
    return ((updates[1]["y"] + updates[2]["y"]) / 2 - preset) * np.sign(first_error + second_error)


def spur_window(t_end, updates=SPUR_UPDATES):
    return t_end - updates * T_UPDATE, t_end


def column(data, name):
    if name not in data:
        raise BenchError(f"the waveform has no column {name}")
    return data[name]


def period_steps(data, t_from, count):
    """Fine-code step over each update period from t_from, read from the code bits.

    The bits are read at the period boundaries against the middle of clk78's
    swing, and a bit caught between its levels there is refused, because the
    boundaries are meant to fall between code changes.
    """
    t = column(data, "time")
    clock = column(data, "v(clk78)")
    window = (t >= t_from) & (t <= t_from + count * T_UPDATE)
    if np.count_nonzero(window) < 2:
        raise BenchError("no samples of clk78 in the spur window")
    low, high = np.percentile(clock[window], [1, 99])
    if high - low < 0.5:
        raise BenchError(f"clk78 swings only {high - low:.3f} V, so the code bits have no levels")
    boundaries = np.minimum(t_from + T_UPDATE * np.arange(count + 1), t[-1])

    # decode the code at every boundary
    codes = np.zeros(count + 1, dtype=int)
    for bit in range(FINE_BITS):
        level = (np.interp(boundaries, t, column(data, f"v(fine{bit})")) - low) / (high - low)
        caught = np.flatnonzero((level > 0.25) & (level < 0.75))
        if caught.size:
            raise BenchError(f"fine bit {bit} is switching at the period boundary "
                             f"{boundaries[caught[0]] * 1e9:.3f} ns")
        codes += (level > 0.5).astype(int) << bit
    return np.diff(codes), codes


def spur_parts(data, gains_hz_per_v, t_from, t_to):
    """The step fit at 78.125 and 156.25 MHz over the whole update periods of the window."""
    count = int(math.floor((t_to - t_from) / T_UPDATE + 1e-6))
    if count < measure.SPUR_LEAST_PERIODS:
        raise BenchError(f"the spur window holds {count} update periods, at least "
                         f"{measure.SPUR_LEAST_PERIODS} are needed")
    t = column(data, "time")
    voltages = [column(data, f"v(xtop.xcore.fctl{k})") for k in range(FINE_BITS)]
    deviation = measure.fine_deviation(t, voltages, gains_hz_per_v)
    steps, codes = period_steps(data, t_from, count)
    parts = {}
    for name, offset in (("78", F_REF / 2), ("156", F_REF)):
        parts[name] = measure.spur_fit(t, deviation, steps, offset, t_from, T_UPDATE)
    parts["steps"], parts["codes"] = steps, codes
    return parts


def spurs(data, gains_hz_per_v, t_from, t_to):
    """Steady-state spurs at 78.125 and 156.25 MHz in dBc, from the periodic part of the fit."""
    parts = spur_parts(data, gains_hz_per_v, t_from, t_to)
    say("spur fit, code at each period boundary " + " ".join(str(c) for c in parts["codes"]))
    for name in ("78", "156"):
        fit = parts[name]
        say(f"spur {name}: |P| {abs(fit['periodic']) / 1e3:.4g} kHz, |G| "
            f"{abs(fit['per_step']) / 1e3:.4g} kHz a code, condition {fit['condition']:.2f}, "
            f"residual {fit['residual'] / 1e3:.4g} kHz, {fit['dbc']:.2f} dBc")
    return parts["78"]["dbc"], parts["156"]["dbc"]


def ripple(samples, codes, t_from, t_to):
    inside = (samples >= t_from) & (samples <= t_to)
    if inside.sum() < 2:
        raise BenchError("fewer than two updates in the ripple window")
    return int(codes[inside].max() - codes[inside].min())


def supply_power(data, t_from, t_to):
    t = data["time"]
    window = (t >= t_from) & (t <= t_to)
    if window.sum() < 10:
        raise BenchError("too few points to average the supply power")
    return float(np.trapezoid(data["ptot"][window], t[window]) / (t[window][-1] - t[window][0]))


def logic_power(folder):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "logic_power.sh"),
                             str(folder / "power")], capture_output=True, text=True)
    (folder / "logic_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("logic power run failed, see logic_power.log")
    for line in result.stdout.splitlines():
        if line.startswith("logic_power_mw"):
            return float(line.split("=")[1])
    raise BenchError("logic power run printed no logic_power_mw")


# bench

def parse(argv):
    parser = argparse.ArgumentParser(description="closed-loop bench on transistors")
    parser.add_argument("--cycles", type=int,
                        help="reference cycles of the closed-loop run")
    parser.add_argument("--phase-steps", type=float,
                        help="TDC error at the first update, in steps (a whole number and a half)")
    parser.add_argument("--analyse", type=Path, metavar="FOLDER",
                        help="redo the figures from the closed-loop run in FOLDER, a writable copy "
                             "of a run folder, without simulating")
    args = parser.parse_args(argv)
    if args.analyse is not None:
        if args.cycles is not None or args.phase_steps is not None:
            raise BenchError("--analyse takes the cycles and first error from the run's summary")
        return args
    if args.cycles is None or args.phase_steps is None:
        raise BenchError("a run needs --cycles and --phase-steps")
    if args.cycles < 2 * SPUR_UPDATES or args.cycles % 2:
        raise BenchError(f"--cycles {args.cycles} is not an even count of at least "
                         f"{2 * SPUR_UPDATES}")
    if not 0 < abs(args.phase_steps) < TDC_BITS / 2 or (2 * args.phase_steps) % 2 != 1:
        raise BenchError(f"--phase-steps {args.phase_steps:g} is not a TDC reading "
                         "(a half-odd number inside the range)")
    return args


# the start of a run, as the summary keeps it
RUN_KEYS = ["corner", "cycles", "phase_steps", "coarse", "fine", "integ", "fine_hz",
            "gains_hz_per_v", "tdc_step_s", "tdc_zero_s", "ref_delay_s", "cpu_s",
            "dither_on", "swap_on", "first_dither", "first_swap", "deck_fine", "deck_hz",
            "deck_halves_hz", "deck_window_s", "refbuf_offset_v"]


def analyse(folder, run, vdd, saved=False):
    """Print the figures of the closed-loop run in folder and write its summary.

    run holds the start of the run under RUN_KEYS, and any of
    agreement.START_KEYS that it has. Everything else comes from the run's
    log, waveform and logic build in folder. saved marks a run analysed again
    from its folder, which may predate the whole deck's frequency at the held
    code.
    """
    log = (folder / "loop.log").read_text(errors="replace")
    cosim.check_log(log)
    data = measure.read_wrdata(folder / "loop_loop.txt")
    release = agreement.handover(folder, "logic")
    decoded = decode_updates(data, vdd, t_start=release)
    samples, conversions, errors, codes = (decoded.samples, decoded.conversions, decoded.errors,
                                           decoded.codes)
    updates = traced_updates(log)
    fitted = fitted_errors(conversions, rising(data["time"], data["v(xtop.divout)"], vdd / 2),
                           run["tdc_zero_s"], run["tdc_step_s"])
    say("update  conversion_ns  word  dither  swap  error  fitted  fine")
    for index in range(len(decoded)):
        say(f"{index + 1:6d} {conversions[index] * 1e9:14.3f} {decoded.words[index]:5.1f} "
            f"{decoded.dithers[index]:7d} {decoded.swaps[index]:5d} {errors[index]:6.2f} "
            f"{fitted[index]:7.3f} {codes[index]:5d}")
    say("logic updates " + "; ".join(f"{u['time'] * 1e9:.2f} ns tdc {u['tdc']:g} error "
                                     f"{u['error']:g} y {u['y']:.4f}" for u in updates))

    # check the first reading against the plan and every reading against the logic's own
    first = float(errors[0])
    word, planned = planned_first(run["phase_steps"], run["first_dither"], run["first_swap"])
    say(f"first error {first:g} steps (word {decoded.words[0]:g}, dither {decoded.dithers[0]}), "
        f"{fitted[0]:.3f} from the edges; planned {planned:g} (word {word:g})")
    check_first_error(first, planned, float(fitted[0]), planned)
    check_decode(decoded, updates)

    # figures
    counts = cycle_counts(data, vdd, t_start=release)
    worst = worst_count(counts)
    swapped = bool(np.any(decoded.swaps))
    settled_lsb, first_acted = settled(conversions, errors, swapped)
    single_lsb, _ = settled(conversions, errors)
    t_from, t_to = spur_window(data["time"][-1])
    spur_78, spur_156 = spurs(data, run["gains_hz_per_v"], t_from, t_to)
    power = supply_power(data, t_from, t_to) * 1e3 + logic_power(folder)
    say("cycle counts " + " ".join(str(count) for count in counts))
    say(f"settled_lsb from update {first_acted + 1}; spurs, ripple and power over "
        f"{t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns")

    # model from the same start, codes and dither against the divider edges
    # A model that cannot run leaves the other figures printed and fails the bench.
    divider = rising(data["time"], data["v(xtop.divout)"], vdd / 2)
    try:
        record = agreement.Record(conversions, agreement.update_skews(conversions, divider),
                                  samples, codes)
        aligned = {**run, **alignment(decoded, updates, fitted, planned)}
        start, result = agreement.loop_agreement(aligned, agreement.preset_gains(folder / "logic"),
                                                 record, folder / "agreement", reading=first,
                                                 old_run=saved)
        agreement.report(result, start)
        failure = None
    except agreement.AgreementError as error:
        result, failure = None, error

    print(f"count = {worst:d}")
    print(f"first_error_lsb = {first:g}")
    second = float(errors[1]) if swapped else None
    print(f"correction_lsb = {correction(updates, run['integ'], first, second):.4f}")
    print(f"settled_lsb = {settled_lsb:g}")
    print(f"settled_single_lsb = {single_lsb:g}")
    print(f"ripple = {ripple(samples, codes, t_from, t_to):d}")
    print(f"first_fitted_steps = {fitted[0]:.3f}")
    print(f"spur_78_dbc = {spur_78:.2f}")
    print(f"spur_156_dbc = {spur_156:.2f}")
    print(f"spur_from_ns = {t_from * 1e9:.3f}")
    print(f"spur_to_ns = {t_to * 1e9:.3f}")
    print(f"power_mw = {power:.2f}")
    print(f"fine_lsb_khz = {agreement.fine_step(run['fine_hz'], run['fine']) / 1e3:.1f}")
    print(f"tdc_step_ps = {run['tdc_step_s'] * 1e12:.2f}")
    if result is not None:
        agreement.print_loop_figures(result)
    summary = {key: run[key] for key in RUN_KEYS}
    summary.update({key: run[key] for key in agreement.START_KEYS if key in run})
    summary.update({
        "errors": errors.tolist(), "codes": codes.tolist(), "counts": counts.tolist(),
        "samples": samples.tolist(), "conversions": conversions.tolist(),
        "y": [u["y"] for u in updates]})
    summary.update(alignment(decoded, updates, fitted, planned))
    if result is not None:
        summary.update({"skews_s": result.transistor_s.tolist(),
                        "model_skews_s": result.model.skews_s.tolist(),
                        "agreement_pct": result.pct,
                        "centre_offset_lsb": result.centre_offset_lsb,
                        "dco_gain_fit_hz": result.gain_fit_hz,
                        "model_gain_hz": result.model_gain_hz})
    (folder / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    if failure is not None:
        raise BenchError(f"no agreement_pct: {failure}")
    return 0


def alignment(decoded, traced, fitted, planned):
    """Summary entries that align a model run with the transistor run's dither and swap."""
    return {"words": decoded.words.tolist(), "dither": decoded.dithers.tolist(),
            "swap": decoded.swaps.tolist(), "errors_quarters": decoded.quarters.tolist(),
            "fitted_errors": [float(value) for value in fitted],
            "planned_error": planned, "prbs": [u["prbs"] for u in traced],
            "prbs_first": traced[0]["prbs"], "swap_first": traced[0]["swap"]}


def analyse_saved(folder):
    """Redo the figures of a saved run folder."""
    folder = folder.resolve()
    try:
        saved = json.loads((folder / "loop_summary.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the run's summary: {error}") from None
    missing = [key for key in RUN_KEYS if key not in saved]
    if missing:
        raise BenchError(f"the run's summary has no {', '.join(missing)}")
    vdd = os.environ.get("SIGNOFF_VDD")
    vdd = float(vdd) if vdd else agreement.folder_vdd(folder)
    say(f"corner {saved['corner']}, saved run in {folder}, vdd {vdd:g} V")
    run = {key: saved[key] for key in RUN_KEYS}
    run.update({key: saved[key] for key in agreement.START_KEYS if key in saved})
    return analyse(folder, run, vdd, saved=True)


def main(argv=None):
    args = parse(argv)
    if args.analyse is not None:
        return analyse_saved(args.analyse)
    env = environment()
    folder = run_folder(env)
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {env['SIGNOFF_CORNER']}, run folder {folder}")

    # first band, with the operating point and the reference buffer
    osc, delay_estimate, bias = first_band(folder, vdd)

    # step the TDC alongside the fine gains and the preset run
    tdc = Background(tdc_step_runs, folder, vdd, delay_estimate, bias)

    # find the band, then measure the fine bits
    try:
        coarse = osc.search()
        say(f"coarse {coarse} after {len(osc.coarse)} runs")
        curve = osc.fine_run(coarse)
        fine = curve.code_for(F_TARGET)
        slope = curve.step(fine)
        say(f"fine {fine}: {curve.frequency(fine) / 1e9:.5f} GHz on the oscillator deck, "
            f"{slope / 1e3:.1f} kHz a code")

        # preset run on the whole deck with the loop open
        seeds = write_nodesets(folder / "loop_seed_nodesets.inc", top_level_voltages(osc.voltages))
        shutil.copy(seeds, folder / "loop_nodesets.inc")
        logic = logic_lines(folder, "logic_open", coarse, fine, 1e-6)
        log = whole_deck(folder, "preset", "preset", logic, T_START + PRESET_AFTER_START,
                         0.0, bias, vdd)
        check_open_log(log)

        # the loop run starts from every node of the preset run's start
        write_nodesets(folder / "loop_nodesets.inc", initial_solution(log))
    finally:
        tdc.join()
    step, zero, zero_swapped = tdc.result()
    say(f"TDC step {step * 1e12:.2f} ps, zero at {zero * 1e12:.1f} ps of skew")

    # preset and first error from the preset run
    data = measure.read_wrdata(folder / "preset_loop.txt")
    frequency, integ = preset_from(data, fine, slope, vdd)
    deck_window = [T_START, T_START + PRESET_AFTER_START]
    deck_halves = deck_frequency(data["time"], data["dcol"], *deck_window)[1:]
    held = int(round(integ))
    say(f"fine {fine}: {frequency / 1e9:.6f} GHz on the whole deck, so the integrator starts "
        f"at {integ:.3f} and the code at {held}")
    t = data["time"]
    first_dither, first_swap, _ = cosim.preset_start()
    word, planned = planned_first(args.phase_steps, first_dither, first_swap)
    skew = zero + planned * step
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    delay, conversion, divider, release = plan_start(
        ref_edges, rising(t, data["v(clk78)"], vdd / 2),
        rising(t, data["v(xtop.divout)"], vdd / 2), frequency, (held - fine) * slope, skew)
    coupling = coupling_offset(data, delay)
    say(f"reference delay {delay * 1e12:.1f} ps: first conversion at {conversion * 1e9:.3f} ns "
        f"against the divider at {divider * 1e9:.3f} ns, planned {planned:g} steps (word {word:g}, "
        f"dither {first_dither}); logic released at {release * 1e9:.3f} ns; reference coupling "
        f"started {coupling * 1e3:+.2f} mV off the preset run's")

    # closed loop
    logic = logic_lines(folder, "logic", coarse, held, release, integ=integ, trace=True,
                        dither=DITHER_ON, swap=SWAP_ON)
    preset = json.loads((folder / "logic" / "txclock.json").read_text())["integrator"]
    t_stop = conversion + args.cycles * T_REF + 0.5e-9
    whole_deck(folder, "loop", "closed loop", logic, t_stop, delay, bias, vdd, coupling)
    LEDGER.report()
    moved = reference_shift(ref_edges + delay, measure.read_wrdata(folder / "loop_loop.txt"), vdd)
    say("closed-loop reference edges less the preset run's moved by the delay: "
        + " ".join(f"{value * 1e12:+.2f}" for value in moved) + " ps")

    return analyse(folder, {
        "corner": env["SIGNOFF_CORNER"], "cycles": args.cycles, "phase_steps": args.phase_steps,
        "coarse": coarse, "fine": held, "integ": preset, "fine_hz": curve.frequencies,
        "gains_hz_per_v": curve.gains_hz_per_v(held), "tdc_step_s": step, "tdc_zero_s": zero,
        "tdc_zero_swapped_s": zero_swapped, "ref_delay_s": delay, "cpu_s": LEDGER.seconds,
        "dither_on": DITHER_ON,        "swap_on": SWAP_ON, "first_dither": first_dither, "first_swap": first_swap,
        "deck_fine": fine, "deck_hz": frequency, "deck_halves_hz": list(deck_halves),
        "deck_window_s": deck_window, "refbuf_offset_v": coupling}, vdd)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
