#!/usr/bin/env python3
"""Divider chain figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import postlib  # noqa: E402

RATIO = 32
BITS = 8
# start-up of the oscillator, div2 and the Johnson counter
SETTLE = 8e-9
MIN_CYCLES = 3
MIN_SAMPLES = 4
CLOCK_PAIRS = [
    ("v(xdiv2.ck_p)", "v(xdiv2.m_ea)"),
    ("v(xdiv2.ck_n)", "v(xdiv2.m_eb)"),
    ("v(xdiv2.ck_n)", "v(xdiv2.s_ea)"),
    ("v(xdiv2.ck_p)", "v(xdiv2.s_eb)"),
]
TAILS = ["v(xdiv2.tail_m)", "v(xdiv2.tail_s)"]


def fail(message):
    postlib.fail("div_post", message)


def run_folder():
    return postlib.run_folder("div_post")


def johnson_states():
    """The 16 legal words, state7 as the most significant bit."""
    states = []
    word = 0
    for _ in range(2 * BITS):
        states.append(word)
        word = ((word << 1) & 0xFF) | (1 - (word >> 7))
    return states


def worst_count(counts):
    """The count farthest from RATIO, the first of equals."""
    counts = [int(count) for count in counts]
    if not counts:
        raise ValueError("no divider cycles to count")
    return max(counts, key=lambda count: abs(count - RATIO))


def cycle_counts(t, dco, divout, half, start):
    """DCO cycles in each whole divider cycle after start."""
    edges = measure.crossings(t, divout, half, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise ValueError(
            f"{edges.size} rising divider edges after {start * 1e9:.1f} ns, "
            f"{MIN_CYCLES + 1} are needed")
    return [measure.count_rising(t, dco, first, second, 0.0)
            for first, second in zip(edges[:-1], edges[1:])]


def retimed_words(t, bits, ref, half, start):
    """Retimed word read midway between rising ref edges after start."""
    edges = measure.crossings(t, ref, half, "rise")
    edges = edges[edges >= start]
    if edges.size < MIN_SAMPLES + 1:
        raise ValueError(
            f"{edges.size} rising ref edges after {start * 1e9:.1f} ns, "
            f"{MIN_SAMPLES + 1} are needed")
    words = []
    for first, second in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (first + second)
        word = 0
        for index, bit in enumerate(bits):
            if np.interp(middle, t, bit) > half:
                word |= 1 << index
        words.append(word)
    return words


def count_illegal(words):
    legal = set(johnson_states())
    return sum(1 for word in words if word not in legal)


def mean_current(t, current, start):
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no current samples after {start * 1e9:.1f} ns")
    times = t[inside]
    return -np.trapezoid(current[inside], times) / (times[-1] - times[0])


def main():
    folder = run_folder()
    path = os.path.join(folder, "div_wave")
    names = ["v(vdd)", "v(col_p)", "v(col_n)", "v(divout)", "v(ref)",
             "i(vcc_div)", "i(vdd_div)"]
    names += [f"v(rstate{k})" for k in range(BITS)]
    names += sorted({node for pair in CLOCK_PAIRS for node in pair})
    names += TAILS

    # read the waveforms
    print(f"reading {path}")
    wave = measure.read_wrdata(path, names)
    t = wave["time"]
    if t[-1] <= SETTLE:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the settling time")
    half = float(np.median(wave["v(vdd)"])) / 2
    inside = t >= SETTLE

    # count oscillator cycles per divider cycle
    dco = wave["v(col_p)"] - wave["v(col_n)"]
    counts = cycle_counts(t, dco, wave["v(divout)"], half, SETTLE)
    print(f"counted {len(counts)} divider cycles: {' '.join(str(c) for c in counts)}")

    # check the retimed words
    bits = [wave[f"v(rstate{k})"] for k in range(BITS)]
    words = retimed_words(t, bits, wave["v(ref)"], half, SETTLE)
    print(f"read {len(words)} retimed words: {' '.join(f'{w:08b}' for w in words)}")

    # clock-pair junctions and tail headroom
    vbc = max(float(np.max(wave[base][inside] - wave[collector][inside]))
              for base, collector in CLOCK_PAIRS)
    tail = min(float(np.min(wave[node][inside])) for node in TAILS)

    # supply current of the divider chain
    current = (mean_current(t, wave["i(vcc_div)"], SETTLE)
               + mean_current(t, wave["i(vdd_div)"], SETTLE))

    # print the figures
    print(f"count = {worst_count(counts)}")
    print(f"vbc_max_v = {vbc:.4f}")
    print(f"tail_min_v = {tail:.4f}")
    print(f"retime_bad = {count_illegal(words)}")
    print(f"idiv_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(str(error))
