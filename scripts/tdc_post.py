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
SWEEP = 13
CODES = 4
ENDS = 6
# Conversions of each pass, in the bench's order: the sweep around zero; the
# low end, the high end, then dither codes 1 to 3 at the skew of the last
# conversion, which serves as code 0.
PASSES = {"tdc_pass1": SWEEP, "tdc_pass2": 2 * ENDS + CODES - 1}
# Each group of conversions is planned on a straight line of skews. Measured
# skews that stray further than this from it mean a broken stimulus or too
# coarse a time step.
SCATTER_LIMIT = 1.5e-12
# the first two reference cycles, while the buffer and its divider start
WARM_UP = 11.2e-9
# The dither delay is read one cell into both start lines, because the loads
# also slow the start edge, and that slope moves the first cells' delay as well.
# Each line sets the thresholds of one half, so the two delays are averaged.
TAPS = ["v(xtdc.start_fast1)", "v(xtdc.start_slow1)"]
NAMES = ["v(vdd)", "v(ref)", "v(stop)", "v(clk78)", "v(dither1)", "v(dither0)",
         "i(vdd_tdc)", "i(vdd_refbuf)"] + TAPS + [f"v(q{k})" for k in range(BITS)]


def fail(message):
    postlib.fail("tdc_post", message)


def conversions(t, ref, clk78, half):
    """Rising ref edges at which clk78 is low, after the warm-up."""
    edges = measure.crossings(t, ref, half, "rise")
    edges = edges[edges > WARM_UP]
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


def read_pass(path, expected):
    """Skew, word, dither code and start-edge delay of each conversion of one pass."""
    print(f"reading {path}")
    wave = measure.read_wrdata(path, NAMES)
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    bits = [wave[f"v(q{k})"] for k in range(BITS)]

    # find the conversions
    starts = conversions(t, wave["v(ref)"], wave["v(clk78)"], half)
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


def main():
    folder = postlib.run_folder("tdc_post")

    # read both passes
    waves, rows = {}, {}
    for name, expected in PASSES.items():
        waves[name], rows[name] = read_pass(os.path.join(folder, name), expected)
    sweep = rows["tdc_pass1"]
    low_end = rows["tdc_pass2"][:ENDS]
    high_end = rows["tdc_pass2"][ENDS:2 * ENDS]
    dither = rows["tdc_pass2"][2 * ENDS - 1:]
    print(f"found {SWEEP} sweep, {CODES} dither and {2 * ENDS} end conversions")

    # check each group against its planned line
    scatter = 0.0
    for label, group in (("sweep", sweep), ("low end", low_end), ("high end", high_end),
                         ("dither", dither)):
        spread = line_scatter([row["skew"] for row in group])
        if spread > SCATTER_LIMIT:
            raise ValueError(f"{label} skews stray {spread * 1e12:.2f} ps from a straight "
                             f"line, more than {SCATTER_LIMIT * 1e12:.1f} ps")
        scatter = max(scatter, spread)
    for row in sweep + low_end + high_end:
        if row["code"] != 0:
            raise ValueError(f"dither code {row['code']} on the conversion at "
                             f"{row['start'] * 1e9:.2f} ns, the transfer needs code 0")

    # fit the transfer curve
    curve = sorted(sweep + low_end + high_end, key=lambda row: row["skew"])
    skews = np.array([row["skew"] for row in curve])
    ones = np.array([row["ones"] for row in curve])
    transfer = measure.tdc_transfer(skews, ones)

    # read the dither step from the inner start edge
    figures = dither_figures([row["code"] for row in dither],
                             [row["delay"] for row in dither], transfer["step_ps"])

    # check the words
    bubbles = sum(int(np.any(row["word"][:row["ones"]] == 0)) for row in curve)
    changes = [row["settle"] - row["start"] for row in curve if row["settle"] is not None]
    if not changes:
        raise ValueError("no bit changed during the sweep")
    settle = max(changes)

    # average the supply currents over the sweep
    wave = waves["tdc_pass1"]
    t = wave["time"]
    first, last = sweep[0]["start"], sweep[-1]["end"]
    current_tdc = mean_current(t, wave["i(vdd_tdc)"], first, last)
    current_refbuf = mean_current(t, wave["i(vdd_refbuf)"], first, last)

    # write the transfer curve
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
    print("  dither code  start-edge delay (ps)")
    for row in dither:
        print(f"  {row['code']:11d}  {row['delay'] * 1e12:.3f}")

    # print the figures
    print(f"step_ps = {transfer['step_ps']:.3f}")
    print(f"range_ps = {transfer['range_ps']:.2f}")
    print(f"range_neg_ps = {transfer['range_neg_ps']:.2f}")
    print(f"range_pos_ps = {transfer['range_pos_ps']:.2f}")
    print(f"zero_code = {transfer['zero_code']:.1f}")
    print(f"dither_step_ps = {figures['dither_step_ps']:.3f}")
    print(f"dither_ratio = {figures['dither_ratio']:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"bubbles = {bubbles}")
    print(f"skew_scatter_ps = {scatter * 1e12:.2f}")
    print(f"current_tdc_ua = {current_tdc * 1e6:.1f}")
    print(f"current_refbuf_ua = {current_refbuf * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(str(error))
