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
# 2.5 GHz in lock
LOCK_PERIOD = 400e-12
# (base, collector) of each HBT in div2, whose outputs are div_p and div_n
HBTS = [
    ("v(div_n)", "v(xdiv2.m_n)"),
    ("v(div_p)", "v(xdiv2.m_p)"),
    ("v(xdiv2.m_p)", "v(xdiv2.m_n)"),
    ("v(xdiv2.m_n)", "v(xdiv2.m_p)"),
    ("v(xdiv2.m_p)", "v(div_n)"),
    ("v(xdiv2.m_n)", "v(div_p)"),
    ("v(div_p)", "v(div_n)"),
    ("v(div_n)", "v(div_p)"),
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


def sample_delays(t, ref, sample_clock, half, start):
    """Delay from each rising ref edge after start to the next rising edge of the retime clock."""
    refs = measure.crossings(t, ref, half, "rise")
    refs = refs[refs >= start]
    clocks = measure.crossings(t, sample_clock, half, "rise")
    delays = []
    for edge in refs:
        later = clocks[clocks > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < MIN_SAMPLES:
        raise ValueError(
            f"{len(delays)} retime clock edges after {start * 1e9:.1f} ns, "
            f"{MIN_SAMPLES} are needed")
    return np.array(delays)


def state_transitions(t, bits, half, start):
    """Sorted times at which any state bit crosses half after start."""
    times = np.concatenate([measure.crossings(t, bit, half, "both") for bit in bits])
    return np.sort(times[times >= start])


def retime_margins(edges, delays, transitions, period, lock_period=LOCK_PERIOD):
    """Smallest distances from the retime sample back and on to a state transition.

    In lock each divider edge meets a reference edge, so each sample is placed
    one retime clock delay after a divider edge. One bit changes per divider
    clock, so the transition k places after the one at the divider edge is
    moved by k times the difference between the bench's clock period and the
    lock period. The DCO in the bench runs at its mid-scale code, not at 5 GHz.
    """
    edges = np.asarray(edges, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if transitions.size < 3 or delays.size == 0:
        raise ValueError("too few state transitions or retime clock edges")
    if not 0 < period < 4 * lock_period:
        raise ValueError(f"divider clock period {period * 1e12:.1f} ps is not credible")
    previous = []
    following = []
    for edge in edges:
        own = int(np.argmin(np.abs(transitions - edge)))
        if abs(transitions[own] - edge) > period / 4:
            raise ValueError(
                f"no state transition within a quarter period of the divider edge "
                f"at {edge * 1e9:.3f} ns")
        if own == 0 or own == transitions.size - 1:
            continue
        steps = np.arange(transitions.size) - own
        placed = transitions - steps * (period - lock_period)
        for delay in delays:
            sample = edge + delay
            before = placed[placed <= sample]
            after = placed[placed > sample]
            if before.size and after.size:
                previous.append(sample - before[-1])
                following.append(after[0] - sample)
    if not previous:
        raise ValueError("no divider edge with state transitions on both sides")
    return min(previous), min(following)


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
    names = ["v(vdd)", "v(col_p)", "v(col_n)", "v(divout)", "v(ref)", "v(clk25)",
             "v(xretime.ck)", "i(vcc_div)", "i(vdd_div)"]
    names += [f"v(rstate{k})" for k in range(BITS)]
    names += [f"v(state{k})" for k in range(BITS)]
    names += sorted({node for pair in HBTS for node in pair})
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

    # place the retime samples as in lock
    clock_edges = measure.crossings(t, wave["v(clk25)"], half, "rise")
    clock_edges = clock_edges[clock_edges >= SETTLE]
    if clock_edges.size < 2:
        raise ValueError("clk25 does not toggle after the settling time")
    period = float(np.mean(np.diff(clock_edges)))
    delays = sample_delays(t, wave["v(ref)"], wave["v(xretime.ck)"], half, SETTLE)
    transitions = state_transitions(
        t, [wave[f"v(state{k})"] for k in range(BITS)], half, SETTLE)
    edges = measure.crossings(t, wave["v(divout)"], half, "rise")
    edges = edges[edges >= SETTLE]
    before, after = retime_margins(edges, delays, transitions, period)
    print(f"retime clock {np.mean(delays) * 1e12:.1f} ps after ref, divider clock "
          f"{period * 1e12:.1f} ps; in lock the sample sits {before * 1e12:.1f} ps after "
          f"a state transition and {after * 1e12:.1f} ps before the next")

    # junctions and tail headroom
    vbc = max(float(np.max(wave[base][inside] - wave[collector][inside]))
              for base, collector in HBTS)
    tail = min(float(np.min(wave[node][inside])) for node in TAILS)

    # supply current of the divider chain
    current = (mean_current(t, wave["i(vcc_div)"], SETTLE)
               + mean_current(t, wave["i(vdd_div)"], SETTLE))

    # print the figures
    print(f"count = {worst_count(counts)}")
    print(f"vbc_max_v = {vbc:.4f}")
    print(f"tail_min_v = {tail:.4f}")
    print(f"retime_bad = {count_illegal(words)}")
    print(f"retime_margin_ps = {min(before, after) * 1e12:.1f}")
    print(f"idiv_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(str(error))
