#!/usr/bin/env python3
"""TDC transfer curve"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import postlib  # noqa: E402

REF_PERIOD = 6.4e-9
CONVERSIONS = 75
BITS = 25
# The bench steps the skew linearly. Measured skews that stray further than
# this from a straight line mean a broken stimulus or too coarse a time step.
SCATTER_LIMIT = 1.5e-12
# the bench's first two cycles, before its stop edges start
WARM_UP = 11.2e-9


def fail(message):
    postlib.fail("tdc_post", message)


def run_folder():
    return postlib.run_folder("tdc_post")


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


def main():
    folder = run_folder()
    path = os.path.join(folder, "tdc_wave")
    names = ["v(vdd)", "v(ref)", "v(stop)", "v(clk78)", "i(vdd_tdc)", "i(vdd_refbuf)"]
    names += [f"v(q{k})" for k in range(BITS)]

    # read the waveforms
    print(f"reading {path}")
    wave = measure.read_wrdata(path, names)
    t = wave["time"]
    half = float(np.median(wave["v(vdd)"])) / 2
    bits = [wave[f"v(q{k})"] for k in range(BITS)]

    # find the conversions
    found = conversions(t, wave["v(ref)"], wave["v(clk78)"], half)
    if found.size < CONVERSIONS:
        fail(f"{found.size} conversions after the warm-up, the sweep has {CONVERSIONS}")

    # The word is held until the next rising reference edge, at which clk78 is
    # high and the lines are cleared.
    starts = found[:CONVERSIONS]
    rises = measure.crossings(t, wave["v(ref)"], half, "rise")
    ends = []
    for start in starts:
        later = rises[rises > start + REF_PERIOD / 2]
        if later.size == 0:
            fail(f"the run ends before the reference edge after {start * 1e9:.2f} ns")
        ends.append(later[0])
    stops = measure.crossings(t, wave["v(stop)"], half, "rise")
    samples = measure.crossings(t, wave["v(clk78)"], half, "rise")
    print(f"found {starts.size} conversions from {starts[0] * 1e9:.2f} ns")

    # read the word of each conversion where the logic samples it
    skews, ones, words = [], [], []
    settle = 0.0
    bubbles = 0
    for start, end in zip(starts, ends):
        nearest = stops[np.argmin(np.abs(stops - start))]
        later = samples[samples > start]
        if later.size == 0 or later[0] >= end:
            fail(f"no rising clk78 edge while the word of {start * 1e9:.2f} ns is held")
        word = read_word(t, bits, later[0], half)
        count = int(word.sum())
        if np.any(word[:count] == 0):
            bubbles += 1
        skews.append(nearest - start)
        ones.append(count)
        words.append("".join(str(bit) for bit in word[::-1]))

        # A change after the sample point would also count here, so the
        # settling figure covers the hold up to the next reference edge.
        changed = last_change(t, bits, start, end, half)
        if changed is not None:
            settle = max(settle, changed - start)
    if settle == 0.0:
        fail("no bit changed during the sweep")

    # check the sweep against a straight line
    index = np.arange(CONVERSIONS)
    measured = np.array(skews)
    line = np.polyval(np.polyfit(index, measured, 1), index)
    scatter = float(np.max(np.abs(measured - line)))
    if scatter > SCATTER_LIMIT:
        fail(f"measured skews stray {scatter * 1e12:.2f} ps from a straight line, "
             f"more than {SCATTER_LIMIT * 1e12:.1f} ps")

    # fit the transfer curve
    transfer = measure.tdc_transfer(measured, np.array(ones))

    # average the supply currents over the sweep
    last = starts[0] + CONVERSIONS * 2 * REF_PERIOD
    current_tdc = mean_current(t, wave["i(vdd_tdc)"], starts[0], min(last, t[-1]))
    current_refbuf = mean_current(t, wave["i(vdd_refbuf)"], starts[0], min(last, t[-1]))

    # write the transfer curve
    table = os.path.join(folder, "tdc_transfer.txt")
    with open(table, "w", encoding="ascii") as handle:
        handle.write("skew_ps ones word_q24_to_q0\n")
        for skew, count, word in zip(skews, ones, words):
            handle.write(f"{skew * 1e12:.3f} {count} {word}\n")
    print(f"transfer curve in {table}")
    print("  skew (ps)  ones  q24 ... q0")
    for skew, count, word in zip(skews, ones, words):
        print(f"  {skew * 1e12:9.2f}  {count:4d}  {word}")

    # print the figures
    print(f"step_ps = {transfer['step_ps']:.3f}")
    print(f"range_ps = {transfer['range_ps']:.2f}")
    print(f"range_neg_ps = {transfer['range_neg_ps']:.2f}")
    print(f"range_pos_ps = {transfer['range_pos_ps']:.2f}")
    print(f"zero_code = {transfer['zero_code']:.1f}")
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
