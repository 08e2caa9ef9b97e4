#!/usr/bin/env python3
# loop settling bench

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import loop_bench as loop  # noqa: E402
import measure  # noqa: E402

BenchError = loop.BenchError

T_REF = loop.T_REF
T_UPDATE = loop.T_UPDATE
F_TARGET = loop.F_TARGET
N_DIV = loop.N_DIV
FINE_BITS = loop.FINE_BITS
FINE_TOP = loop.FINE_TOP
TDC_BITS = loop.TDC_BITS

# The divider's d_osc output changes 1 ps after its event and the stop source
# then ramps over 40 ps like the TDC step deck's, so its mid-edge comes 21 ps
# after the event.
EDGE_DELAY = 1e-12 + 20e-12

# In lock the retime samples one DCO cycle after the divider's event, the
# middle of the two-cycle Johnson state.
RETIME_SAMPLE_CYCLES = 1.0

# clk78 starts high, so reference edges 1, 3, 5 and on convert. The logic,
# released while clk78 is high, samples edge 1's word at the next clk78 edge
# and acts on it one update later.
FIRST_CONVERSION_EDGE = 1
RELEASE = T_REF / 4

# settling
SETTLE_BOUND = 1.0
SETTLE_UPDATES = 8
MAX_UPDATES = 60
STOP_MARGIN = 10

# runs with an integrator offset
# The integral path takes 250 to 300 updates to bring a 4 LSB offset within one
# LSB, and the error reaches the two bins around zero some 150 updates later.
ABSORB_BOUND = 1.0
OFFSET_MAX_UPDATES = 480
OFFSET_STOP_MARGIN = 40

# The settling run holds reltol at 1e-4 like every TDC run. At the default the
# word moved by up to two steps against a skew that changed by half a step,
# the trapezoidal rule rang on ref and clk78, and at fast the step collapsed
# during a conversion.
SOLVER_OPTIONS = loop.TDC_OPTIONS

# filter defaults of the logic
ALPHA = 0.75
BETA = 2.0 ** -8
FRACTION_BITS = 10


def say(text):
    print(f"settle: {text}", flush=True)


# fitted DCO

class DcoTable:
    """Linear DCO model around one fine code: band frequency at code 0 and each bit's gain.

    The fine bank repeats one varactor unit 2^k times for bit k, so every
    bit's gain is 2^k times the local step of one code.
    """

    def __init__(self, frequency, code, step):
        if not all(math.isfinite(value) for value in (frequency, code, step)):
            raise BenchError(f"the DCO table has a non-finite input: {frequency}, {code}, {step}")
        if step <= 0:
            raise BenchError(f"the fine step is {step:g} Hz, not positive")
        if not 0 <= code <= FINE_TOP:
            raise BenchError(f"fine code {code} is outside 0..{FINE_TOP}")
        self.step = float(step)
        self.band = float(frequency) - self.step * code
        self.gains = [self.step * (1 << bit) for bit in range(FINE_BITS)]

    @classmethod
    def from_curve(cls, curve, code):
        return cls(curve.frequency(code), code, curve.step(code))

    def frequency(self, code):
        if not 0 <= code <= FINE_TOP:
            raise BenchError(f"fine code {code} is outside 0..{FINE_TOP}")
        return self.band + sum(gain for bit, gain in enumerate(self.gains) if (int(code) >> bit) & 1)

    def integrator_for(self, target):
        """Fine code, with its fraction, at which the table runs at the target."""
        integ = (target - self.band) / self.step
        if not 0 <= integ <= FINE_TOP:
            raise BenchError(f"the table reaches {target / 1e9:.4f} GHz at code {integ:.2f}, "
                             "outside the fine range")
        return integ

    def parameters(self):
        lines = [f".param f_band={self.band:.9e}"]
        lines += [f".param g_fine{bit}={gain:.9e}" for bit, gain in enumerate(self.gains)]
        return lines


# phase and edges

def start_phase(t_edge, frequency):
    """Divider start phase in degrees that puts a stop source mid-edge at t_edge.

    The divider runs at the DCO frequency over 32 and rises as its phase
    passes half a cycle.
    """
    if not (frequency > 0 and math.isfinite(frequency) and math.isfinite(t_edge)):
        raise BenchError(f"no start phase for an edge at {t_edge} s and {frequency} Hz")
    cycles = 0.5 - frequency / N_DIV * (t_edge - EDGE_DELAY)
    return float(360.0 * (cycles % 1.0))


def divider_edges(phase, frequency, t_to):
    """Stop source mid-edges from a start phase in degrees at a fixed frequency, up to t_to."""
    if not (frequency > 0 and math.isfinite(frequency) and math.isfinite(phase)):
        raise BenchError(f"no divider edges from {phase} degrees at {frequency} Hz")
    rate = frequency / N_DIV
    start = phase / 360.0
    first = math.ceil(start - 0.5 + rate * (-EDGE_DELAY))
    last = math.floor(start - 0.5 + rate * (t_to - EDGE_DELAY))
    edges = [(m + 0.5 - start) / rate + EDGE_DELAY for m in range(first, last + 1)]
    return np.array([edge for edge in edges if 0 <= edge <= t_to])


# delays of the reference and stop paths

def reference_delay(t, ref, vdd, t_from=0.0):
    """Mean delay from the reference source's rising edges (at whole periods) to ref."""
    edges = loop.rising(t, ref, vdd / 2)
    edges = edges[edges > t_from]
    if len(edges) == 0:
        raise BenchError("no reference edge to time")
    delays = edges - np.floor(edges / T_REF) * T_REF
    if np.ptp(delays) > 20e-12:
        raise BenchError(f"the reference delay spreads by {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def stop_delay(t, stop, mids, vdd, limit=300e-12):
    """Mean delay from each stop source's mid-edge to the next rising stop edge."""
    edges = loop.rising(t, stop, vdd / 2)
    if len(mids) == 0:
        raise BenchError("no stop source edge to time")
    delays = []
    for mid in mids:
        after = edges[edges > mid]
        if len(after) == 0 or after[0] - mid > limit:
            raise BenchError(f"no stop edge within {limit * 1e12:.0f} ps of the source at "
                             f"{mid * 1e9:.3f} ns")
        delays.append(after[0] - mid)
    return float(np.mean(delays))


def step_run_mids(delay):
    """Mid-edges of the stop source in the TDC step run."""
    skews = []
    for skew in loop.TDC_SKEWS:
        skews += [skew, skew]
    return np.array([(loop.TDC_WARM_UP + index) * T_REF + delay + skew
                     for index, skew in enumerate(skews)])


def update_skews(t, stop, vdd, conversions):
    """Stop edge less reference edge at each conversion, from the nearest stop edge."""
    edges = loop.rising(t, stop, vdd / 2)
    if len(edges) == 0:
        raise BenchError("no stop edge in the run")
    skews = []
    for conversion in conversions:
        nearest = edges[np.argmin(np.abs(edges - conversion))]
        if abs(nearest - conversion) > T_REF / 2:
            raise BenchError(f"no stop edge near the conversion at {conversion * 1e9:.3f} ns")
        skews.append(nearest - conversion)
    return np.array(skews)


# settling

def stays_within(values, bound):
    """0-based update from which |value| <= bound to the end, or None when the last is outside."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise BenchError("no update to judge")
    if not np.all(np.isfinite(values)):
        raise BenchError("an update's value is not a number")
    outside = np.flatnonzero(np.abs(values) > bound)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        return None
    return int(outside[-1] + 1)


def settling(errors, bound=SETTLE_BOUND, window=SETTLE_UPDATES, swapped=False):
    """Largest |error| over the last window updates, and the update from which |error| <= bound.

    The second value is a 0-based index, or None when the last error is
    outside the bound. With the swap running, the largest |error| is taken
    over the means of successive pairs in the window, as the lock detector
    judges them.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < window:
        raise BenchError(f"{errors.size} updates, at least {window} needed")
    settled_from = stays_within(errors, bound)
    last = errors[-window:]
    if swapped:
        last = loop.pair_means(last)
    return float(np.max(np.abs(last))), settled_from


def tdc_reading(error):
    """Mid-rise TDC reading of a phase error in steps, saturated at the ends."""
    return float(np.clip(math.floor(error) + 0.5, -TDC_BITS / 2, TDC_BITS / 2))


def loop_model(first_error, epsilon, updates, offset=0.0, alpha=ALPHA, beta=BETA):
    """TDC readings and integrator of a phase-domain model of the loop from a first error in steps.

    epsilon is the phase error change per update for one fine code. Codes
    and the integrator count from the code that runs at the target, and the
    integrator starts offset codes away from it with the nearest code held.
    A word is sampled a quarter update after its conversion and its code
    comes out one update later, so that code runs for the last three
    quarters of the second update after the conversion and the one before it
    for the first quarter.
    """
    if not (epsilon > 0 and math.isfinite(epsilon)):
        raise BenchError(f"the loop gain {epsilon:g} is not positive")
    if not math.isfinite(offset):
        raise BenchError(f"the integrator offset {offset} is not a number")
    scale = 1 << FRACTION_BITS
    error = float(first_error)
    integrator = float(offset)
    residue = 0.0
    held = math.floor(offset + 0.5)
    codes = [held, held]
    readings = []
    integrators = []
    for _ in range(updates):
        reading = tdc_reading(error)
        readings.append(reading)
        y = math.floor((integrator + alpha * reading) * scale) / scale
        integrator += beta * reading
        integrators.append(integrator)
        total = y + residue
        codes.append(math.floor(total))
        residue = total - codes[-1]
        error -= epsilon * (0.25 * codes[-3] + 0.75 * codes[-2])
    return readings, integrators


def predict_errors(first_error, epsilon, updates, alpha=ALPHA, beta=BETA):
    """TDC readings of the loop model from a first error in steps, with no offset."""
    return loop_model(first_error, epsilon, updates, alpha=alpha, beta=beta)[0]


def planned_updates(first_error, epsilon, offset=0.0, limit=MAX_UPDATES, margin=STOP_MARGIN):
    """Updates to run, and the model's updates from which the error settles and the offset is gone.

    The run goes to the later of the two, then the settled window and a
    margin, and at most to limit. Either update is None where the model
    does not reach it within limit.
    """
    readings, integrators = loop_model(first_error, epsilon, limit, offset)
    _, settled_from = settling(readings)
    absorbed_from = stays_within(integrators, ABSORB_BOUND)
    if settled_from is None or absorbed_from is None:
        return limit, settled_from, absorbed_from
    later = max(settled_from, absorbed_from)
    return min(limit, later + SETTLE_UPDATES + margin), settled_from, absorbed_from


def first_reading_bounds(table, skew, step, dither):
    """Least and greatest decoded first error, in steps, that the step run's transfer allows.

    The dither delays the start edge by a quarter step a code, which the
    step run's transfer, taken with the dither off, sees as that much less
    skew.
    """
    low, high = loop.transfer_counts(*table, skew - dither * step / 4)
    return loop.tdc_error(low) + dither / 4, loop.tdc_error(high) + dither / 4


# The divider edge is placed from the step run's stop path, and its first skew
# landed 0.15 step early at tt and 0.34 step early at fast (settle bench in the
# CI run of 284e3d0). A pull-in from 6 steps does not need the loop bench's
# quarter step, and the transfer check still holds the reading to its bin.
SKEW_TOLERANCE = 0.5


def check_first_reading(first, bounds, fitted, planned, tolerance=SKEW_TOLERANCE):
    """The first reading must lie where the step run's transfer puts it, and the skew near the plan."""
    low, high = bounds
    if not low <= first <= high:
        raise BenchError(f"the first TDC error is {first:g} steps, and the step run's transfer "
                         f"allows {low:g} to {high:g} at that skew")
    if not math.isfinite(fitted) or abs(fitted - planned) > tolerance:
        raise BenchError(f"the first skew is {fitted:.3f} steps, planned {planned:g} within "
                         f"{tolerance:g}")


def integrator_residues(traced, lock, updates):
    """The logic's integrator less the fitted code for 5 GHz at each of the first updates.

    The run can end just before the logic traces its last update, as in
    misread_updates.
    """
    if len(traced) < updates - 1 or updates < 1:
        raise BenchError(f"{len(traced)} traced updates for {updates} TDC words")
    residues = np.array([update["integrator"] for update in traced[:updates]]) - lock
    if not np.all(np.isfinite(residues)):
        raise BenchError("a traced integrator is not a number")
    return residues


def update_name(index):
    """An update counted from 1, or none."""
    return "none" if index is None else str(index + 1)


# deck

def write_run(folder, lines):
    def write_solver(solver):
        options = f".options {solver} {SOLVER_OPTIONS}"
        (folder / "settle_run.inc").write_text("\n".join(lines + [options]) + "\n")
    return write_solver


def parse(argv):
    parser = argparse.ArgumentParser(description="loop settling with a phase-domain DCO")
    parser.add_argument("--phase-steps", type=float, default=6.0,
                        help="planned TDC error at the first update, in steps")
    parser.add_argument("--offset-lsb", type=float, default=0.0,
                        help="integrator preset less the fitted code for 5 GHz, in fine LSB; "
                             f"a run with an offset goes to at most {OFFSET_MAX_UPDATES} updates")
    args = parser.parse_args(argv)
    if not 0 < abs(args.phase_steps) < TDC_BITS / 2 - 1:
        raise BenchError(f"--phase-steps {args.phase_steps:g} is outside the TDC range")
    if not math.isfinite(args.offset_lsb) or abs(args.offset_lsb) > FINE_TOP / 4:
        raise BenchError(f"--offset-lsb {args.offset_lsb:g} is outside a quarter of the fine range")
    return args


def main(argv=None):
    args = parse(argv)
    env = loop.environment()
    folder = loop.run_folder(env)
    vdd = float(env["SIGNOFF_VDD"])
    started = time.time()
    say(f"corner {env['SIGNOFF_CORNER']}, run folder {folder}")

    # report the reused loop bench steps under this bench's name
    loop.say = say

    # first band, with the operating point and the reference buffer
    osc, delay_estimate, bias = loop.first_band(folder, vdd)

    # step the TDC alongside the band search
    tdc = loop.Background(loop.tdc_step_runs, folder, vdd, delay_estimate, bias)
    try:
        coarse = osc.search()
    finally:
        tdc.join()
    step, zero, zero_swapped = tdc.result()
    say(f"coarse {coarse} after {len(osc.coarse)} runs; TDC step {step * 1e12:.2f} ps, "
        f"zero at {zero * 1e12:.1f} ps of skew")

    # delays of the reference and stop paths in the TDC step deck
    steps = measure.read_wrdata(folder / "tdc_step_tdc_step.txt")
    t_warm = (loop.TDC_WARM_UP - 0.5) * T_REF
    ref_delay = reference_delay(steps["time"], steps["v(ref)"], vdd, t_from=t_warm)
    stop_path = stop_delay(steps["time"], steps["v(stop)"], step_run_mids(delay_estimate), vdd)
    say(f"reference path {ref_delay * 1e12:.1f} ps, stop path {stop_path * 1e12:.1f} ps")

    # fitted DCO table and preset
    curve = osc.fine_run(coarse)
    fine = curve.code_for(F_TARGET)
    table = DcoTable.from_curve(curve, fine)
    lock = table.integrator_for(F_TARGET)
    integ = lock + args.offset_lsb
    if not 0 <= integ <= FINE_TOP:
        raise BenchError(f"the offset puts the integrator at {integ:.2f}, outside the fine range")
    held = int(round(integ))
    frequency = table.frequency(held)
    say(f"table: {table.band / 1e9:.6f} GHz at code 0, {table.step / 1e3:.1f} kHz a code; "
        f"{lock:.3f} for 5 GHz, integrator {integ:.3f}, code {held} at {frequency / 1e9:.6f} GHz")

    # place the first conversion at the planned error
    conversion = FIRST_CONVERSION_EDGE * T_REF + ref_delay
    source_edge = conversion + zero + args.phase_steps * step - stop_path
    phase = start_phase(source_edge, frequency)
    retime = zero - stop_path - EDGE_DELAY + RETIME_SAMPLE_CYCLES / F_TARGET
    if not 0 < retime < T_REF / 4:
        raise BenchError(f"the retime delay comes out at {retime * 1e12:.1f} ps")

    # run length from the model
    epsilon = table.step * T_UPDATE / (F_TARGET * step)
    if args.offset_lsb:
        updates, predicted, predicted_absorbed = planned_updates(
            args.phase_steps, epsilon, args.offset_lsb, OFFSET_MAX_UPDATES, OFFSET_STOP_MARGIN)
    else:
        updates, predicted, predicted_absorbed = planned_updates(args.phase_steps, epsilon)
    tstop = conversion + (updates - 1) * T_UPDATE + T_REF / 2 + 0.6e-9
    say(f"first conversion at {conversion * 1e9:.3f} ns, divider start phase {phase:.4f} degrees, "
        f"retime {retime * 1e12:.1f} ps after ref")
    absorbing = ""
    if args.offset_lsb:
        absorbing = f" and absorbs the offset from update {update_name(predicted_absorbed)}"
    say(f"loop gain {epsilon:.4f} steps a code; the model settles from update "
        f"{update_name(predicted)}{absorbing}, so {updates} updates to {tstop * 1e9:.1f} ns")

    # closed loop
    first_dither, first_swap, _ = loop.cosim.preset_start()
    if first_swap:
        raise BenchError("the first conversion is planned unswapped")
    logic = loop.logic_lines(folder, "settle_logic", coarse, held, RELEASE, integ=integ,
                             trace=True, dither=loop.DITHER_ON, swap=loop.SWAP_ON)
    (folder / "settle_logic.inc").write_text(logic)
    preset = json.loads((folder / "settle_logic" / "txclock.json").read_text())["integrator"]
    lines = ["* length, reference coupling, start phase, DCO table, retime and solver of this run",
             f".param tstop={tstop:.6e}", f".param refbuf_bias={bias:.6f}",
             f".param phase_start={phase:.9f}",
             f".param t_retime={retime:.6e}"] + table.parameters()
    log, _ = loop.run_with_fallback(folder, "settle.sp", "settle", "settling", ["settle.txt"],
                                    write_run(folder, lines))
    loop.cosim.check_log(log)
    data = measure.read_wrdata(folder / "settle_settle.txt")
    data["v(xtop.ref)"] = data["v(ref)"]
    decoded = loop.decode_updates(data, vdd, t_start=RELEASE)
    if len(decoded) < updates:
        raise BenchError(f"{len(decoded)} updates in the run, {updates} planned")
    decoded = decoded.first(updates)
    conversions, errors, codes = decoded.conversions, decoded.errors, decoded.codes
    if abs(conversions[0] - conversion) > 0.2e-9:
        raise BenchError(f"the first conversion came at {conversions[0] * 1e9:.3f} ns, "
                         f"planned {conversion * 1e9:.3f} ns")
    measured_skews = update_skews(data["time"], data["v(stop)"], vdd, conversions)
    skews = (measured_skews - zero) / step
    traced = loop.traced_updates(log)

    say("update  conversion_ns  word  dither  swap  error  skew_steps  fine")
    for index in range(len(decoded)):
        say(f"{index + 1:6d} {conversions[index] * 1e9:14.3f} {decoded.words[index]:5.1f} "
            f"{decoded.dithers[index]:7d} {decoded.swaps[index]:5d} {errors[index]:6.2f} "
            f"{skews[index]:11.2f} {codes[index]:5d}")

    # check the first reading against the step run and every reading against the logic's
    first = float(errors[0])
    bounds = first_reading_bounds(loop.step_table(steps, vdd), measured_skews[0], step,
                                  first_dither)
    linear = tdc_reading(args.phase_steps - first_dither / 4) + first_dither / 4
    say(f"first error {first:g} steps (word {decoded.words[0]:g}, dither {decoded.dithers[0]}), "
        f"skew {skews[0]:.3f} steps, planned {args.phase_steps:g}; the step run's transfer "
        f"allows {bounds[0]:g} to {bounds[1]:g}, the linear fit reads {linear:g}")
    check_first_reading(first, bounds, float(skews[0]), args.phase_steps)
    loop.check_decode(decoded, traced)

    # figures
    swapped = bool(np.any(decoded.swaps))
    settled_lsb, settled_from = settling(errors, swapped=swapped)
    single_lsb, _ = settling(errors)
    if settled_from is None or len(errors) - settled_from < SETTLE_UPDATES:
        say(f"the error is within +-{SETTLE_BOUND:g} step for fewer than {SETTLE_UPDATES} "
            "updates at the end of the run")
    residues = integrator_residues(traced, lock, updates)
    absorbed_from = stays_within(residues, ABSORB_BOUND)
    say(f"integrator {residues[-1]:+.3f} LSB from the fitted code for 5 GHz at the last update, "
        f"within +-{ABSORB_BOUND:g} from update {update_name(absorbed_from)}")
    loop.LEDGER.report()
    say(f"wall time {(time.time() - started) / 60:.1f} min")

    print(f"settled_lsb = {settled_lsb:g}")
    print(f"settled_single_lsb = {single_lsb:g}")
    print(f"updates = {len(errors):d}")
    print(f"first_error_lsb = {first:g}")
    print(f"settled_update = {-1 if settled_from is None else settled_from + 1:d}")
    print(f"model_settled_update = {-1 if predicted is None else predicted + 1:d}")
    print(f"tdc_step_ps = {step * 1e12:.2f}")
    print(f"fine_lsb_khz = {table.step / 1e3:.1f}")
    if args.offset_lsb:
        print(f"offset_lsb = {args.offset_lsb:g}")
        print(f"absorbed_update = {-1 if absorbed_from is None else absorbed_from + 1:d}")
        print(f"model_absorbed_update = "
              f"{-1 if predicted_absorbed is None else predicted_absorbed + 1:d}")
        print(f"integrator_residue_lsb = {residues[-1]:.4f}")
    (folder / "settle_summary.json").write_text(json.dumps({
        "corner": env["SIGNOFF_CORNER"], "phase_steps": args.phase_steps,
        "offset_lsb": args.offset_lsb, "solver": SOLVER_OPTIONS, "coarse": coarse,
        "fine": held, "integ": preset, "lock_integ": lock, "band_hz": table.band,
        "gains_hz": table.gains,
        "fine_hz": curve.frequencies, "tdc_step_s": step, "tdc_zero_s": zero,
        "tdc_zero_swapped_s": zero_swapped,
        "ref_delay_s": ref_delay, "stop_delay_s": stop_path, "start_phase": phase,
        "retime_s": retime, "epsilon": epsilon, "errors": errors.tolist(),
        "codes": codes.tolist(), "skews_steps": skews.tolist(),
        "conversions": conversions.tolist(), "y": [u["y"] for u in traced],
        "integrator": [u["integrator"] for u in traced],
        "dither_on": loop.DITHER_ON, "swap_on": loop.SWAP_ON,
        **loop.alignment(decoded, traced, skews, args.phase_steps),
        "cpu_s": loop.LEDGER.seconds}, indent=1))

    # model from the same start, over the whole settling
    try:
        start, result = agreement.from_settle_folder(folder, vdd)
    except agreement.AgreementError as error:
        raise BenchError(f"agreement: {error}") from None
    agreement.report(result, start)
    say(agreement.SETTLE_NOTE)
    print(f"agreement_pct = {result.pct:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"settle: failed: {error}", file=sys.stderr)
        sys.exit(1)
