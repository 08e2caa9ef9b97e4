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
# Conversions of each pass, in the decks' order. Both benches start with the
# local group: dither codes 0 to 3 at -40 ps, zero skew with swap low and high,
# and codes 0 to 3 at +40 ps. The tdc bench adds the two late-edge conversions
# with swap low and high, then runs the low end and the high end.
LOCAL = 2 * CODES + 2
LATE = 2
ENDS = 4
PASSES = {
    "tdc": {"tdc_pass1": LOCAL + LATE, "tdc_pass2": 2 * ENDS},
    "mismatch": {"tdc_pass1": LOCAL},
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
NAMES = ["v(vdd)", "v(ref)", "v(stop)", "v(clk78)", "v(swap)", "v(dither1)", "v(dither0)",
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


def group_slope(codes, delays):
    """Least-squares slope of the start-edge delay against the dither code, in s."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise ValueError("dither codes and delays differ in shape")
    if sorted(codes.tolist()) != list(range(CODES)):
        raise ValueError(f"dither codes {codes.tolist()} are not 0 to {CODES - 1}, once each")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a dither delay is not finite")
    return float(np.polyfit(codes, delays, 1)[0])


def local_figures(low, high):
    """Local step near zero skew and the dither step against it.

    low and high are the groups at -40 ps and +40 ps, each a list of
    (skew, ones, code, delay) for dither codes 0 to 3. Each conversion reads
    the transfer curve at its skew less its dither delay over code 0's, so four
    codes a quarter step apart place each group's mean to about an eighth of a
    step. The dither step is the mean of the two groups' slopes, which is what
    one fit over both gives with the same codes in each.
    """
    points = []
    for label, group in (("low", low), ("high", high)):
        if len(group) != CODES:
            raise ValueError(f"the {label} group has {len(group)} conversions, "
                             f"the plan has {CODES}")
        skews, ones, codes, delays = (np.asarray(column, dtype=float) for column in zip(*group))
        if not np.all(np.isfinite(np.concatenate([skews, ones]))):
            raise ValueError(f"a skew or count of the {label} group is not finite")
        if np.any(ones != np.round(ones)):
            raise ValueError(f"a count of ones of the {label} group is not a whole number")
        saturated = ones[(ones <= 0) | (ones >= BITS)]
        if saturated.size:
            raise ValueError(f"a conversion of the {label} group reads {saturated[0]:.0f} "
                             f"ones, so it lies outside the range")
        slope = group_slope(codes, delays)
        shifted = skews - (delays - delays[codes == 0][0])
        points.append({"skew": float(shifted.mean()), "ones": float(ones.mean()),
                       "slope": slope, "shifted": shifted})
    low_point, high_point = points
    if not low_point["skew"] < 0 < high_point["skew"]:
        raise ValueError(f"the groups at {low_point['skew'] * 1e12:.2f} ps and "
                         f"{high_point['skew'] * 1e12:.2f} ps do not straddle zero skew")
    gap = high_point["ones"] - low_point["ones"]
    if gap <= 0:
        raise ValueError(f"the high group reads {high_point['ones']:.2f} ones, no more "
                         f"than the low group's {low_point['ones']:.2f}")

    # step over the groups, then the dither step against a quarter of it
    step = (high_point["skew"] - low_point["skew"]) / gap
    dither = (low_point["slope"] + high_point["slope"]) / 2
    return {
        "step_ps": step * 1e12,
        "codes": gap,
        "dither_step_ps": dither * 1e12,
        "dither_ratio": dither / (step / 4),
        "dither_low_ps": low_point["slope"] * 1e12,
        "dither_high_ps": high_point["slope"] * 1e12,
        "shifted": np.concatenate([low_point["shifted"], high_point["shifted"]]),
    }


def zero_figures(ones, ones_swapped):
    """Zero codes with swap low and high, and their mean as the loop sees it.

    A swapped conversion reads the negated skew, so it is decoded as
    -(ones - 12.5). An offset of the converter itself keeps its sign in the
    word, so it changes sign in the decoded value and drops out of the mean.
    """
    for count in (ones, ones_swapped):
        if not np.isfinite(count) or count != round(count) or not 0 <= count <= BITS:
            raise ValueError(f"a zero-skew count of {count} ones is not a whole number "
                             f"from 0 to {BITS}")
    unswapped = ones - BITS / 2
    swapped = -(ones_swapped - BITS / 2)
    return {"zero_code_unswapped": unswapped, "zero_code_swapped": swapped,
            "zero_code_mean": (unswapped + swapped) / 2,
            "offset_steps": (unswapped - swapped) / 2}


def late_check(row, swapped):
    """Fail unless a late divider edge reads as a late stop edge.

    The divider edge falls after clk78 does. Unarmed, it would pass at once as
    a runt and read all zeros with swap low, all ones with swap high.
    """
    state = "high" if swapped else "low"
    if row["swap"] != swapped:
        raise ValueError(f"the late conversion at {row['start'] * 1e9:.2f} ns runs with swap "
                         f"{'high' if row['swap'] else 'low'}, the plan has {state}")
    if row["late_fall"] is None or row["late_fall"] <= 0:
        raise ValueError(f"the divider edge before {row['start'] * 1e9:.2f} ns does not fall "
                         f"after clk78, so the arming of the swap-{state} side is not tested")
    expected = 0 if swapped else BITS
    if row["ones"] != expected:
        raise ValueError(f"the late conversion with swap {state} reads {row['ones']} ones, "
                         f"not {expected}, so a runt of the divider edge was converted")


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
    """Skew, word, swap, dither code and start-edge delay of each conversion of one pass."""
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
    stop_falls = measure.crossings(t, wave["v(stop)"], half, "fall")
    samples = measure.crossings(t, wave["v(clk78)"], half, "rise")
    clock_falls = measure.crossings(t, wave["v(clk78)"], half, "fall")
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

        # The swap of the next conversion changes just after the logic's sample,
        # and no bit may move from the sample until the clear.
        settle = last_change(t, bits, start, end, half)
        if settle is not None and settle >= sample[0]:
            raise ValueError(f"{path}: a bit of the word of {start * 1e9:.2f} ns changes at "
                             f"{settle * 1e9:.3f} ns, after the logic's sample at "
                             f"{sample[0] * 1e9:.3f} ns")

        # the divider edge's fall against clk78's before the conversion
        window = (start - REF_PERIOD, start)
        clock_fall = clock_falls[(clock_falls > window[0]) & (clock_falls < window[1])]
        stop_fall = stop_falls[(stop_falls > window[0]) & (stop_falls < window[1])]
        late_fall = None
        if clock_fall.size and stop_fall.size:
            late_fall = stop_fall[-1] - clock_fall[-1]

        word = read_word(t, bits, sample[0], half)
        bit1 = np.interp(start, t, wave["v(dither1)"]) > half
        bit0 = np.interp(start, t, wave["v(dither0)"]) > half
        rows.append({
            "start": start,
            "end": end,
            "skew": stops[np.argmin(np.abs(stops - start))] - start,
            "word": word,
            "ones": int(word.sum()),
            "swap": bool(np.interp(start, t, wave["v(swap)"]) > half),
            "code": 2 * int(bit1) + int(bit0),
            "delay": np.mean([edges[0] for edges in inner]) - start,
            "settle": settle,
            "late_fall": late_fall,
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


def check_plan(rows, codes, swaps):
    """Fail unless the conversions ran the planned dither codes and swap states."""
    found = [row["code"] for row in rows]
    if found != list(codes):
        raise ValueError(f"the conversions run dither codes {found}, the plan has {list(codes)}")
    found = [int(row["swap"]) for row in rows]
    if found != list(swaps):
        raise ValueError(f"the conversions run swap {found}, the plan has {list(swaps)}")


def split_local(rows):
    """The local group's low codes, zero conversions and high codes, checked."""
    codes = list(range(CODES)) + [0, 0] + list(range(CODES))
    swaps = [0] * (CODES + 1) + [1] + [0] * CODES
    check_plan(rows[:LOCAL], codes, swaps)
    low, zero, swapped, high = rows[:CODES], rows[CODES], rows[CODES + 1], rows[CODES + 2:LOCAL]
    for row in (zero, swapped):
        if abs(row["skew"]) > SCATTER_LIMIT:
            raise ValueError(f"the zero-skew conversion at {row['start'] * 1e9:.2f} ns sits at "
                             f"{row['skew'] * 1e12:.2f} ps, more than "
                             f"{SCATTER_LIMIT * 1e12:.1f} ps from zero")
    return low, zero, swapped, high


def local_of(low, high):
    return local_figures([(r["skew"], r["ones"], r["code"], r["delay"]) for r in low],
                         [(r["skew"], r["ones"], r["code"], r["delay"]) for r in high])


def word_figures(rows, wave, span):
    """Bubbles, settle time and supply currents."""
    bubbles = sum(int(np.any(row["word"][:row["ones"]] == 0)) for row in rows)
    changes = [row["settle"] - row["start"] for row in rows if row["settle"] is not None]
    if not changes:
        raise ValueError("no bit changed in any conversion")
    t = wave["time"]
    first, last = span[0]["start"], span[-1]["end"]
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


def print_local(rows, shifted):
    print("  conversion  swap  code  skew (ps)  shifted (ps)  ones  start-edge delay (ps)")
    labels = ["low"] * CODES + ["zero", "zero"] + ["high"] * CODES
    moved = list(shifted[:CODES]) + [rows[CODES]["skew"], rows[CODES + 1]["skew"]]
    moved += list(shifted[CODES:])
    for label, row, value in zip(labels, rows, moved):
        print(f"  {label:10s}  {int(row['swap']):4d}  {row['code']:4d}  {row['skew'] * 1e12:9.2f}"
              f"  {value * 1e12:12.2f}  {row['ones']:4d}  {row['delay'] * 1e12:.3f}")


def tdc(folder):
    """Figures of the tdc bench: transfer curve, zero in both swap states, dither step."""
    waves, rows = {}, {}
    for name, expected in PASSES["tdc"].items():
        waves[name], rows[name] = read_pass(os.path.join(folder, name), expected)
    first = rows["tdc_pass1"]
    low, zero, swapped, high = split_local(first)
    late, late_swapped = first[LOCAL], first[LOCAL + 1]
    low_end = rows["tdc_pass2"][:ENDS]
    high_end = rows["tdc_pass2"][ENDS:]
    print(f"found {LOCAL} local, {LATE} late-edge and {2 * ENDS} end conversions")

    # check the plan
    check_plan(rows["tdc_pass2"], [0] * 2 * ENDS, [0] * 2 * ENDS)
    scatter = check_groups((("low", low), ("high", high), ("low end", low_end),
                            ("high end", high_end)))
    late_check(late, False)
    late_check(late_swapped, True)

    # place the ends on the unswapped code 0 conversions
    labelled = [(low[0], "sweep"), (zero, "sweep"), (high[0], "sweep")]
    labelled += [(row, "low end") for row in low_end] + [(row, "high end") for row in high_end]
    labelled.sort(key=lambda pair: pair[0]["skew"])
    curve = [row for row, _ in labelled]
    figures = transfer_figures([row["skew"] for row in curve], [row["ones"] for row in curve],
                               [label for _, label in labelled])
    if figures["split"]:
        print("note: an end lies outside the conversions planned for it, so its gap is wide")

    # local step, dither step and zero in both states
    # A group outside the range leaves the local figures out, so their rows
    # fail as not measured while the transfer figures still show the cause.
    try:
        local = local_of(low, high)
    except ValueError as error:
        print(f"note: no local step or dither step, because {error}")
        local = None
    zeros = zero_figures(zero["ones"], swapped["ones"])
    words = word_figures(first + rows["tdc_pass2"], waves["tdc_pass1"], first)
    late_fall = min(late["late_fall"], late_swapped["late_fall"])

    write_curve(folder, curve)
    if local is not None:
        print_local(first, local["shifted"])
    print(f"late divider edge: swap low {late['ones']} ones, swap high "
          f"{late_swapped['ones']} ones")
    print(f"step_ps = {figures['step_ps']:.3f}")
    print(f"range_ps = {figures['range_ps']:.2f}")
    print(f"range_neg_ps = {figures['range_neg_ps']:.2f}")
    print(f"range_pos_ps = {figures['range_pos_ps']:.2f}")
    print(f"zero_code = {zeros['zero_code_unswapped']:.1f}")
    print(f"zero_code_swapped = {zeros['zero_code_swapped']:.1f}")
    print(f"zero_code_mean = {zeros['zero_code_mean']:.1f}")
    print(f"end_gap_steps = {figures['end_gap_steps']:.2f}")
    if local is not None:
        print(f"local_step_ps = {local['step_ps']:.3f}")
        print(f"dither_step_ps = {local['dither_step_ps']:.3f}")
        print(f"dither_ratio = {local['dither_ratio']:.3f}")
        print(f"dither_low_ps = {local['dither_low_ps']:.3f}")
        print(f"dither_high_ps = {local['dither_high_ps']:.3f}")
    print(f"late_fall_ps = {late_fall * 1e12:.1f}")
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
    """Figures of the tdc_mismatch bench: zero in both swap states, step and dither step."""
    first = read_plan(folder)
    warm_up = FIRST_REF_EDGE + (first - 0.5) * REF_PERIOD
    wave, rows = read_pass(os.path.join(folder, "tdc_pass1"), PASSES["mismatch"]["tdc_pass1"],
                           warm_up)
    low, zero, swapped, high = split_local(rows)
    print(f"found {LOCAL} local conversions from reference edge {first}")

    # check the plan
    scatter = check_groups((("low", low), ("high", high)))

    # zero as the loop reads it with the swap low, then the local step and dither step
    zeros = zero_figures(zero["ones"], swapped["ones"])
    local = local_of(low, high)
    bubbles = sum(int(np.any(row["word"][:row["ones"]] == 0)) for row in rows)

    print_local(rows, local["shifted"])
    print(f"zero_code = {zeros['zero_code_unswapped']:.1f}")
    print(f"zero_code_swapped = {zeros['zero_code_swapped']:.1f}")
    print(f"zero_code_mean = {zeros['zero_code_mean']:.1f}")
    print(f"offset_steps = {zeros['offset_steps']:.2f}")
    print(f"offset_size_steps = {abs(zeros['offset_steps']):.2f}")
    print(f"step_ps = {local['step_ps']:.3f}")
    print(f"local_codes = {local['codes']:.2f}")
    print(f"dither_step_ps = {local['dither_step_ps']:.3f}")
    print(f"dither_ratio = {local['dither_ratio']:.3f}")
    print(f"bubbles = {bubbles}")
    print(f"skew_scatter_ps = {scatter * 1e12:.2f}")


def main(argv):
    # pick the bench
    if len(argv) < 2 or argv[1] not in PASSES:
        fail(f"give the bench as the first argument, one of {', '.join(PASSES)}")
    mode = argv[1]
    folder = postlib.run_folder("tdc_post", [argv[0]] + argv[2:])
    print(f"tdc_post: {mode} figures from {folder}")
    if mode == "tdc":
        tdc(folder)
    else:
        mismatch(folder)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        fail(str(error))
