#!/usr/bin/env python3
"""TDC transfer curve and dither step"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import postlib  # noqa: E402

REF_PERIOD = 6.4e-9
BITS = 25
CODES = 4
# Conversions of each pass, in the deck's order. The tdc bench runs a short
# sweep around zero, then the low end and the high end. The tdc_dither bench
# runs a long sweep, then dither codes 0 to 3 past the high end. The
# tdc_mismatch bench runs one low conversion, one at zero skew, then dither
# codes 0 to 3 high inside the range.
TRANSFER_SWEEP = 3
ENDS = 4
DITHER_SWEEP = 13
PASSES = {
    "transfer": {"tdc_pass1": TRANSFER_SWEEP, "tdc_pass2": 2 * ENDS},
    "dither": {"tdc_pass1": DITHER_SWEEP + CODES},
    "mismatch": {"tdc_pass1": 2 + CODES},
}
# Each group of conversions is planned on a straight line of skews. Measured
# skews that stray further than this from it mean a broken stimulus or too
# coarse a time step.
SCATTER_LIMIT = 1.5e-12
# the first two reference cycles, while the buffer and its divider start
WARM_UP = 11.2e-9
# The tdc_mismatch bench starts converting at the reference edge that its plan
# file names, counted from the first rising edge.
FIRST_REF_EDGE = 1.6e-9
PLAN = "tdc_plan"
# The dither delay is read one cell into both start lines, because the loads
# also slow the start edge, and that slope moves the first cells' delay as well.
# Each line sets the thresholds of one half, so the two delays are averaged.
TAPS = ["v(xtdc.start_fast1)", "v(xtdc.start_slow1)"]
NAMES = ["v(vdd)", "v(ref)", "v(stop)", "v(clk78)", "v(dither1)", "v(dither0)",
         "i(vdd_tdc)", "i(vdd_refbuf)"] + TAPS + [f"v(q{k})" for k in range(BITS)]


def fail(message):
    postlib.fail("tdc_post", message)


def conversions(t, ref, clk78, half, warm_up=WARM_UP):
    """Rising ref edges at which clk78 is low, after the warm-up."""
    edges = measure.crossings(t, ref, half, "rise")
    edges = edges[edges > warm_up]
    low = np.interp(edges, t, clk78) < half
    return edges[low]


def read_word(t, bits, at, half):
    return np.array([np.interp(at, t, bit) > half for bit in bits], dtype=int)


def last_change(t, bits, start, end, half):
    """Latest crossing of any bit in [start, end), or None."""
    latest = None
    for bit in bits:
        edges = measure.crossings(t, bit, half, "both")
        edges = edges[(edges >= start) & (edges < end)]
        if edges.size and (latest is None or edges[-1] > latest):
            latest = edges[-1]
    return latest


def mean_current(t, current, start, end):
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no current samples in {start:g} s to {end:g} s")
    return -np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def line_scatter(values):
    """Largest distance of a sequence from its least-squares straight line."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a line needs at least two points")
    index = np.arange(values.size)
    line = np.polyval(np.polyfit(index, values, 1), index)
    return float(np.max(np.abs(values - line)))


def dither_figures(codes, delays, step_ps):
    """Dither step in ps and its ratio to a quarter TDC step.

    The step is the least-squares slope of the start-edge delay against the
    code, so it weighs the low bit, the high bit and both together.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise ValueError("dither codes and delays differ in shape")
    if sorted(codes.tolist()) != list(range(CODES)):
        raise ValueError(f"dither codes {codes.tolist()} are not 0 to {CODES - 1}, once each")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a dither delay is not finite")
    if not np.isfinite(step_ps) or step_ps <= 0:
        raise ValueError(f"the TDC step {step_ps} ps is not positive")
    slope = float(np.polyfit(codes, delays, 1)[0]) * 1e12
    return {"dither_step_ps": slope, "dither_ratio": slope / (step_ps / 4)}


def pair_step(low_skew, low_ones, high_skews, high_ones, codes, delays):
    """TDC step in seconds from the low conversion and the dithered high group.

    Each high conversion reads the transfer curve at its skew less its dither
    delay over code 0's, so the four codes, a quarter step apart, place the high
    end of the pair to about an eighth of a step. Their mean skew and mean
    count make the high point.
    """
    high_skews = np.asarray(high_skews, dtype=float)
    high_ones = np.asarray(high_ones, dtype=float)
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if not high_skews.shape == high_ones.shape == codes.shape == delays.shape == (CODES,):
        raise ValueError(f"the high group needs {CODES} skews, counts, codes and delays")
    if sorted(codes.tolist()) != list(range(CODES)):
        raise ValueError(f"high group codes {codes.tolist()} are not 0 to {CODES - 1}, once each")
    values = np.concatenate([[low_skew, low_ones], high_skews, high_ones, delays])
    if not np.all(np.isfinite(values)):
        raise ValueError("a skew, count or delay of the pair is not finite")
    counts = np.concatenate([[low_ones], high_ones])
    if np.any(counts != np.round(counts)):
        raise ValueError("a count of ones is not a whole number")
    saturated = counts[(counts <= 0) | (counts >= BITS)]
    if saturated.size:
        raise ValueError(f"a conversion of the pair reads {saturated[0]:.0f} ones, "
                         f"so it lies outside the range")

    # move each high conversion by its dither delay
    shifted = high_skews - (delays - delays[codes == 0][0])
    if not low_skew < 0 < shifted.min():
        raise ValueError(f"the pair at {low_skew * 1e12:.2f} ps and "
                         f"{shifted.min() * 1e12:.2f} ps does not straddle zero skew")
    gap = high_ones.mean() - low_ones
    if gap <= 0:
        raise ValueError(f"the high group reads {high_ones.mean():.2f} ones, no more "
                         f"than the low conversion's {low_ones:.0f}")
    return {"step": float((shifted.mean() - low_skew) / gap), "gap": float(gap),
            "shifted": shifted}


def end_thresholds(skews, ones, groups):
    """Low and high end of the transfer curve, and the skew gap around each.

    The first and the last threshold are placed inside the pair of conversions
    that straddles them, spread evenly when the count jumps by more than one,
    as for the whole curve. An end straddled by two conversions of different
    planned groups lies between the plans, so its gap is wide.
    """
    skews = np.asarray(skews, dtype=float)
    ones = np.asarray(ones, dtype=float)
    if skews.shape != ones.shape or skews.ndim != 1 or len(groups) != skews.size:
        raise ValueError("skews, counts and groups differ in length")
    if skews.size < 2:
        raise ValueError("the ends need at least two conversions")
    if not np.all(np.isfinite(skews)):
        raise ValueError("a skew is not finite")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews do not rise strictly")
    if np.any(ones != np.round(ones)) or ones.min() < 0 or ones.max() > BITS:
        raise ValueError(f"a count of ones is not a whole number from 0 to {BITS}")
    falls = np.flatnonzero(np.diff(ones) < 0)
    if falls.size:
        raise ValueError(f"the count of ones falls after {skews[falls[0]] * 1e12:.3f} ps")
    if ones[0] != 0 or ones[-1] != BITS:
        raise ValueError(f"the conversions read from {ones[0]:.0f} to {ones[-1]:.0f} ones "
                         f"and do not reach 0 and {BITS}")

    # straddle the first threshold
    below = int(np.flatnonzero(ones == 0)[-1])
    jump = ones[below + 1]
    gap_low = skews[below + 1] - skews[below]
    low = skews[below] + gap_low * 0.5 / jump

    # straddle the last threshold
    above = int(np.flatnonzero(ones == BITS)[0])
    jump = BITS - ones[above - 1]
    gap_high = skews[above] - skews[above - 1]
    high = skews[above - 1] + gap_high * (jump - 0.5) / jump

    return {
        "low": float(low),
        "high": float(high),
        "gap_low": float(gap_low),
        "gap_high": float(gap_high),
        "split_low": groups[below] != groups[below + 1],
        "split_high": groups[above - 1] != groups[above],
    }


def transfer_figures(skews, ones, groups):
    """Step, signed range, zero code and end gaps of the transfer curve."""
    ends = end_thresholds(skews, ones, groups)
    step = (ends["high"] - ends["low"]) / (BITS - 1)
    if step <= 0:
        raise ValueError("the high end does not lie above the low end")

    # read the code nearest zero skew
    skews = np.asarray(skews, dtype=float)
    if not skews[0] <= 0 <= skews[-1]:
        raise ValueError("the conversions do not span zero skew")
    distance = np.abs(skews)
    nearest = np.flatnonzero(distance == distance.min())
    zero_ones = float(np.mean(np.asarray(ones, dtype=float)[nearest]))

    return {
        "step_ps": step * 1e12,
        "range_neg_ps": ends["low"] * 1e12,
        "range_pos_ps": ends["high"] * 1e12,
        "range_ps": min(-ends["low"], ends["high"]) * 1e12,
        "zero_code": zero_ones - BITS / 2,
        "end_gap_steps": max(ends["gap_low"], ends["gap_high"]) / step,
        "split": ends["split_low"] or ends["split_high"],
    }


def read_pass(path, expected, warm_up=WARM_UP):
    """Skew, word, dither code and start-edge delay of each conversion of one pass."""
    print(f"reading {path}")
    wave = measure.read_wrdata(path, NAMES)
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    bits = [wave[f"v(q{k})"] for k in range(BITS)]

    # find the conversions
    starts = conversions(t, wave["v(ref)"], wave["v(clk78)"], half, warm_up)
    if starts.size != expected:
        raise ValueError(f"{path}: {starts.size} conversions after the warm-up, "
                         f"the pass has {expected}")

    # The word is held until the next rising reference edge, at which clk78 is
    # high and the lines are cleared.
    rises = measure.crossings(t, wave["v(ref)"], half, "rise")
    stops = measure.crossings(t, wave["v(stop)"], half, "rise")
    samples = measure.crossings(t, wave["v(clk78)"], half, "rise")
    taps = [measure.crossings(t, wave[tap], half, "rise") for tap in TAPS]
    if stops.size == 0:
        raise ValueError(f"{path}: stop never rises")

    rows = []
    for start in starts:
        later = rises[rises > start + REF_PERIOD / 2]
        if later.size == 0:
            raise ValueError(f"{path}: the run ends before the reference edge after "
                             f"{start * 1e9:.2f} ns")
        end = later[0]
        sample = samples[(samples > start) & (samples < end)]
        if sample.size == 0:
            raise ValueError(f"{path}: no rising clk78 edge while the word of "
                             f"{start * 1e9:.2f} ns is held")
        inner = [edges[(edges > start) & (edges < end)] for edges in taps]
        if any(edges.size == 0 for edges in inner):
            raise ValueError(f"{path}: a start-line tap of {start * 1e9:.2f} ns does not rise")
        word = read_word(t, bits, sample[0], half)
        bit1 = np.interp(start, t, wave["v(dither1)"]) > half
        bit0 = np.interp(start, t, wave["v(dither0)"]) > half
        rows.append({
            "start": start,
            "end": end,
            "skew": stops[np.argmin(np.abs(stops - start))] - start,
            "word": word,
            "ones": int(word.sum()),
            "code": 2 * int(bit1) + int(bit0),
            "delay": np.mean([edges[0] for edges in inner]) - start,
            "settle": last_change(t, bits, start, end, half),
        })
    return wave, rows


def check_groups(groups):
    """Fail on a group whose skews stray from their line; return the worst stray."""
    scatter = 0.0
    for label, group in groups:
        spread = line_scatter([row["skew"] for row in group])
        if spread > SCATTER_LIMIT:
            raise ValueError(f"{label} skews stray {spread * 1e12:.2f} ps from a straight "
                             f"line, more than {SCATTER_LIMIT * 1e12:.1f} ps")
        scatter = max(scatter, spread)
    return scatter


def check_code_zero(rows):
    for row in rows:
        if row["code"] != 0:
            raise ValueError(f"dither code {row['code']} on the conversion at "
                             f"{row['start'] * 1e9:.2f} ns, the transfer needs code 0")


def word_figures(curve, wave, sweep):
    """Bubbles, settle time and supply currents over the sweep."""
    bubbles = sum(int(np.any(row["word"][:row["ones"]] == 0)) for row in curve)
    changes = [row["settle"] - row["start"] for row in curve if row["settle"] is not None]
    if not changes:
        raise ValueError("no bit changed during the sweep")
    t = wave["time"]
    first, last = sweep[0]["start"], sweep[-1]["end"]
    return {
        "settle_ns": max(changes) * 1e9,
        "bubbles": bubbles,
        "current_tdc_ua": mean_current(t, wave["i(vdd_tdc)"], first, last) * 1e6,
        "current_refbuf_ua": mean_current(t, wave["i(vdd_refbuf)"], first, last) * 1e6,
    }


def write_curve(folder, curve):
    table = os.path.join(folder, "tdc_transfer.txt")
    with open(table, "w", encoding="ascii") as handle:
        handle.write("skew_ps ones word_q24_to_q0\n")
        for row in curve:
            word = "".join(str(bit) for bit in row["word"][::-1])
            handle.write(f"{row['skew'] * 1e12:.3f} {row['ones']} {word}\n")
    print(f"transfer curve in {table}")
    print("  skew (ps)  ones  q24 ... q0")
    for row in curve:
        word = "".join(str(bit) for bit in row["word"][::-1])
        print(f"  {row['skew'] * 1e12:9.2f}  {row['ones']:4d}  {word}")


def transfer(folder):
    """Figures of the tdc bench: step, range and zero code."""
    waves, rows = {}, {}
    for name, expected in PASSES["transfer"].items():
        waves[name], rows[name] = read_pass(os.path.join(folder, name), expected)
    sweep = rows["tdc_pass1"]
    low_end = rows["tdc_pass2"][:ENDS]
    high_end = rows["tdc_pass2"][ENDS:]
    print(f"found {TRANSFER_SWEEP} sweep and {2 * ENDS} end conversions")

    # check the plan
    scatter = check_groups((("sweep", sweep), ("low end", low_end), ("high end", high_end)))
    check_code_zero(sweep + low_end + high_end)

    # place the ends
    labelled = [(row, "sweep") for row in sweep] + [(row, "low end") for row in low_end]
    labelled += [(row, "high end") for row in high_end]
    labelled.sort(key=lambda pair: pair[0]["skew"])
    curve = [row for row, _ in labelled]
    figures = transfer_figures([row["skew"] for row in curve], [row["ones"] for row in curve],
                               [label for _, label in labelled])
    if figures["split"]:
        print("note: an end lies outside the conversions planned for it, so its gap is wide")
    words = word_figures(curve, waves["tdc_pass1"], sweep)

    write_curve(folder, curve)
    print(f"step_ps = {figures['step_ps']:.3f}")
    print(f"range_ps = {figures['range_ps']:.2f}")
    print(f"range_neg_ps = {figures['range_neg_ps']:.2f}")
    print(f"range_pos_ps = {figures['range_pos_ps']:.2f}")
    print(f"zero_code = {figures['zero_code']:.1f}")
    print(f"end_gap_steps = {figures['end_gap_steps']:.2f}")
    print(f"settle_ns = {words['settle_ns']:.3f}")
    print(f"bubbles = {words['bubbles']}")
    print(f"skew_scatter_ps = {scatter * 1e12:.2f}")
    print(f"current_tdc_ua = {words['current_tdc_ua']:.1f}")
    print(f"current_refbuf_ua = {words['current_refbuf_ua']:.1f}")


def dither(folder):
    """Figures of the tdc_dither bench: step near zero skew and the dither step."""
    wave, rows = read_pass(os.path.join(folder, "tdc_pass1"), PASSES["dither"]["tdc_pass1"])
    sweep = rows[:DITHER_SWEEP]
    codes = rows[DITHER_SWEEP:]
    print(f"found {DITHER_SWEEP} sweep and {CODES} dither conversions")

    # check the plan
    scatter = check_groups((("sweep", sweep), ("dither", codes)))
    check_code_zero(sweep)
    for row in codes:
        if row["ones"] != BITS:
            raise ValueError(f"the dither conversion at {row['start'] * 1e9:.2f} ns reads "
                             f"{row['ones']} ones, so stop does not trail past the high end")

    # fit the step over the unsaturated sweep words
    curve = sorted(sweep, key=lambda row: row["skew"])
    step = measure.tdc_step_fit([row["skew"] for row in curve],
                                [row["ones"] for row in curve]) * 1e12

    # read the dither step from the inner start edge
    figures = dither_figures([row["code"] for row in codes],
                             [row["delay"] for row in codes], step)
    words = word_figures(curve, wave, sweep)

    write_curve(folder, curve)
    print("  dither code  start-edge delay (ps)")
    for row in codes:
        print(f"  {row['code']:11d}  {row['delay'] * 1e12:.3f}")
    print(f"sweep_step_ps = {step:.3f}")
    print(f"dither_step_ps = {figures['dither_step_ps']:.3f}")
    print(f"dither_ratio = {figures['dither_ratio']:.3f}")
    print(f"settle_ns = {words['settle_ns']:.3f}")
    print(f"bubbles = {words['bubbles']}")
    print(f"skew_scatter_ps = {scatter * 1e12:.2f}")
    print(f"current_tdc_ua = {words['current_tdc_ua']:.1f}")
    print(f"current_refbuf_ua = {words['current_refbuf_ua']:.1f}")


def read_plan(folder):
    """First converting reference edge from the mismatch deck's plan file."""
    path = os.path.join(folder, PLAN)
    try:
        with open(path, encoding="ascii") as handle:
            fields = handle.read().split()
    except OSError as error:
        raise ValueError(f"no plan file: {error}") from None
    if len(fields) != 2 or fields[0] != "first_edge" or fields[1] not in ("1", "2", "3"):
        raise ValueError(f"{path} does not read 'first_edge 1', 2 or 3")
    return int(fields[1])


def mismatch(folder):
    """Figures of the tdc_mismatch bench: zero code, step and dither step of one sample."""
    first = read_plan(folder)
    warm_up = FIRST_REF_EDGE + (first - 0.5) * REF_PERIOD
    wave, rows = read_pass(os.path.join(folder, "tdc_pass1"), PASSES["mismatch"]["tdc_pass1"],
                           warm_up)
    low, zero, high = rows[0], rows[1], rows[2:]
    print(f"found 1 low, 1 zero-skew and {CODES} dither conversions from reference edge {first}")

    # check the plan
    scatter = check_groups((("high", high),))
    check_code_zero([low, zero])
    if [row["code"] for row in high] != list(range(CODES)):
        raise ValueError(f"the high group runs dither codes {[row['code'] for row in high]}, "
                         f"the plan has 0 to {CODES - 1}")
    if abs(zero["skew"]) > SCATTER_LIMIT:
        raise ValueError(f"the zero-skew conversion sits at {zero['skew'] * 1e12:.2f} ps, more "
                         f"than {SCATTER_LIMIT * 1e12:.1f} ps from zero")

    # step from the pair, then the dither step against it
    pair = pair_step(low["skew"], low["ones"], [row["skew"] for row in high],
                     [row["ones"] for row in high], [row["code"] for row in high],
                     [row["delay"] for row in high])
    step = pair["step"] * 1e12
    figures = dither_figures([row["code"] for row in high], [row["delay"] for row in high], step)
    bubbles = sum(int(np.any(row["word"][:row["ones"]] == 0)) for row in rows)

    print("  conversion  code  skew (ps)  shifted (ps)  ones  start-edge delay (ps)")
    shifted = [low["skew"], zero["skew"]] + list(pair["shifted"])
    for label, row, moved in zip(["low", "zero"] + ["high"] * CODES, rows, shifted):
        print(f"  {label:10s}  {row['code']:4d}  {row['skew'] * 1e12:9.2f}  {moved * 1e12:12.2f}"
              f"  {row['ones']:4d}  {row['delay'] * 1e12:.3f}")
    print(f"zero_code = {zero['ones'] - BITS / 2:.1f}")
    print(f"step_ps = {step:.3f}")
    print(f"pair_codes = {pair['gap']:.2f}")
    print(f"dither_step_ps = {figures['dither_step_ps']:.3f}")
    print(f"dither_ratio = {figures['dither_ratio']:.3f}")
    print(f"bubbles = {bubbles}")
    print(f"skew_scatter_ps = {scatter * 1e12:.2f}")


def main(argv):
    # pick the bench
    if len(argv) < 2 or argv[1] not in PASSES:
        fail(f"give the bench as the first argument, one of {', '.join(PASSES)}")
    mode = argv[1]
    folder = postlib.run_folder("tdc_post", [argv[0]] + argv[2:])
    print(f"tdc_post: {mode} figures from {folder}")
    if mode == "transfer":
        transfer(folder)
    elif mode == "dither":
        dither(folder)
    else:
        mismatch(folder)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        fail(str(error))
