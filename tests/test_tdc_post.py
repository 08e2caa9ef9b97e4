"""Tests of the TDC bench figures"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import tdc_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "tdc_post.py")
VDD = 1.2
PERIOD = 6.4e-9
RAMP = 20e-12


# synthetic runs

def ramp_points(edges, levels, start_level):
    """Breakpoints of a signal that ramps linearly to levels[k] around edges[k]."""
    times, values = [0.0], [start_level]
    level = start_level
    for edge, new in zip(edges, levels):
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, new]
        level = new
    return np.array(times), np.array(values)


def synthetic_pass(skews, codes, step, offset, dither_step, sign=1, first=2,
                   thresholds=None):
    """Columns of one bench pass from an ideal TDC.

    Threshold i sits at offset + (i - 12) step, the dither code delays the
    inner start edge by code * dither_step, and the word counts the thresholds
    below the skew less that delay. A sign of -1 turns the curve round, and
    thresholds given in seconds replace the evenly spaced ones.
    """
    count = len(skews)
    last = first + 2 * count - 1
    refs = 1.6e-9 + PERIOD * np.arange(last + 1)
    converting = refs[first::2][:count]
    tstop = refs[-1] + 0.5e-9

    # Each conversion's skew also serves the reference edge before it.
    edge_skews = [skews[min(count - 1, max(0, (j - first + 1) // 2))] for j in range(last + 1)]
    signals = {}
    signals["v(ref)"] = ramp_points(np.repeat(refs, 2) + np.tile([0, PERIOD / 2], refs.size),
                                    np.tile([VDD, 0.0], refs.size), 0.0)
    stops = refs + np.array(edge_skews)
    signals["v(stop)"] = ramp_points(np.repeat(stops, 2) + np.tile([0, PERIOD / 2], stops.size),
                                     np.tile([VDD, 0.0], stops.size), 0.0)

    # clk78 falls on the falling reference edge before each conversion
    falls = refs + PERIOD / 2 + 50e-12
    levels = [0.0 if (j + 1 - first) % 2 == 0 else VDD for j in range(falls.size)]
    signals["v(clk78)"] = ramp_points(falls, levels, VDD if first % 2 else 0.0)

    # dither levels change 4.8 ns ahead of each conversion
    changes = converting - 0.75 * PERIOD
    signals["v(dither1)"] = ramp_points(changes, [VDD * (c // 2) for c in codes], 0.0)
    signals["v(dither0)"] = ramp_points(changes, [VDD * (c % 2) for c in codes], 0.0)

    # inner start edge, cleared at the next reference edge
    delays = 190e-12 + np.array(codes) * dither_step
    inner = np.sort(np.concatenate([converting + delays, converting + PERIOD + 100e-12]))
    signals["v(xtdc.start_fast1)"] = ramp_points(inner, np.tile([VDD, 0.0], count), 0.0)

    # words settle 1 ns after each conversion and hold until the next one
    if thresholds is None:
        thresholds = offset + (np.arange(25) - 12) * step
    words = []
    for skew, code in zip(skews, codes):
        ones = int(np.sum(thresholds < sign * (skew - code * dither_step)))
        words.append(ones)
    settles = converting + 1e-9
    for k in range(25):
        signals[f"v(q{k})"] = ramp_points(settles, [VDD if k < n else 0.0 for n in words], 0.0)

    # put every column on one grid holding every breakpoint
    grid = np.concatenate([np.linspace(0, tstop, 2000)] + [pts[0] for pts in signals.values()])
    grid = np.unique(np.round(grid[(grid >= 0) & (grid <= tstop)], 16))
    columns = {"time": grid, "v(vdd)": np.full(grid.size, VDD)}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(grid, times, values)
    columns["v(xtdc.start0)"] = columns["v(xtdc.start_fast1)"]
    columns["v(xtdc.start_slow1)"] = columns["v(xtdc.start_fast1)"]
    columns["i(vdd_tdc)"] = np.full(grid.size, -300e-6)
    columns["i(vdd_refbuf)"] = np.full(grid.size, -100e-6)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


def transfer_plan(step, offset, miss=0.0):
    """The tdc bench's plan: three around zero, then four one step apart at each end.

    A miss in steps moves both end groups outward from the true ends.
    """
    sweep = [-40e-12, 0.0, 40e-12]
    low = offset - (12 + miss) * step
    high = offset + (12 + miss) * step
    ends = [low + (k - 1.5) * step for k in range(4)]
    ends += [high + (k - 1.5) * step for k in range(4)]
    return sweep, ends


def write_transfer_run(folder, step=7.6e-12, offset=0.0, sign=1, miss=0.0, thresholds=None):
    sweep, ends = transfer_plan(step, offset, miss)
    write_wrdata(folder / "tdc_pass1",
                 synthetic_pass(sweep, [0] * 3, step, offset, 0.0, sign, thresholds=thresholds))
    write_wrdata(folder / "tdc_pass2",
                 synthetic_pass(ends, [0] * 8, step, offset, 0.0, sign, first=3,
                                thresholds=thresholds))


def write_dither_run(folder, step=7.6e-12, offset=0.0, dither_step=1.9e-12, dither_skew=250e-12):
    sweep = list(-40e-12 + np.arange(13) * 80e-12 / 12)
    write_wrdata(folder / "tdc_pass1",
                 synthetic_pass(sweep + [dither_skew] * 4, [0] * 13 + [0, 1, 2, 3],
                                step, offset, dither_step))


def write_mismatch_run(folder, step=8e-12, offset=-3e-12, dither_step=None, pair=None,
                       first=1, plan=None, sign=1, zero_skew=0.0, codes=(0, 1, 2, 3)):
    """The tdc_mismatch plan: -pair, zero skew, then four dither codes at +pair.

    The pair defaults to 9.3 steps, inside the range and off the thresholds.
    """
    dither_step = step / 4 if dither_step is None else dither_step
    pair = 9.3 * step if pair is None else pair
    skews = [-pair, zero_skew] + [pair] * 4
    write_wrdata(folder / "tdc_pass1",
                 synthetic_pass(skews, [0, 0] + list(codes), step, offset, dither_step, sign,
                                first=first))
    (folder / "tdc_plan").write_text(f"first_edge {first}\n" if plan is None else plan)


def run_post(folder, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, SCRIPT] + ([mode] if mode else [])
    return subprocess.run(command, env=env, capture_output=True, text=True)


def figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


# tdc bench runs

@pytest.mark.parametrize("step", [5e-12, 10e-12])
def test_known_step_and_range(tmp_path, step):
    write_transfer_run(tmp_path, step=step)
    result = run_post(tmp_path, "transfer")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # Each end is read to within half a step, so the step to within 1/24.
    assert found["step_ps"] == pytest.approx(step * 1e12, rel=0.042)
    assert found["range_ps"] == pytest.approx(12 * step * 1e12, abs=0.5 * step * 1e12)
    assert found["range_neg_ps"] < 0 < found["range_pos_ps"]
    assert found["zero_code"] == -0.5
    assert found["end_gap_steps"] == pytest.approx(1.0, rel=0.05)
    assert found["bubbles"] == 0
    assert found["current_tdc_ua"] == pytest.approx(300, rel=1e-6)
    assert "dither_ratio" not in found
    assert "note:" not in result.stdout
    assert (tmp_path / "tdc_transfer.txt").exists()


@pytest.mark.parametrize("offset", [15e-12, -15e-12])
def test_range_takes_the_smaller_end(tmp_path, offset):
    step = 7.5e-12
    write_transfer_run(tmp_path, step=step, offset=offset)
    result = run_post(tmp_path, "transfer")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = (12 * step - abs(offset)) * 1e12
    assert found["range_ps"] == pytest.approx(expected, abs=0.5 * step * 1e12)
    assert found["range_ps"] == min(-found["range_neg_ps"], found["range_pos_ps"])
    assert found["zero_code"] == pytest.approx(-offset / step, abs=1.0)
    assert np.sign(found["zero_code"]) == -np.sign(offset)


def test_missed_ends_widen_the_gap(tmp_path):
    # Both end groups 2 steps outside the true ends read only 0 and 25 ones.
    write_transfer_run(tmp_path, step=8e-12, miss=2.0)
    result = run_post(tmp_path, "transfer")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["end_gap_steps"] > 4
    assert "note:" in result.stdout


def test_missing_negative_half_reads_a_short_range(tmp_path):
    # The fault patch's curve: all 25 thresholds at positive skew, from 2 ps up.
    step = 8e-12
    thresholds = 2e-12 + np.sort(np.concatenate([np.arange(12), np.arange(13)])) * step
    write_transfer_run(tmp_path, step=step, thresholds=thresholds)
    result = run_post(tmp_path, "transfer")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["range_ps"] < 40
    assert found["range_neg_ps"] > 0
    assert found["zero_code"] == -12.5


def test_swapped_sign_fails(tmp_path):
    write_transfer_run(tmp_path, sign=-1)
    result = run_post(tmp_path, "transfer")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_missing_pass_fails(tmp_path):
    write_transfer_run(tmp_path)
    (tmp_path / "tdc_pass2").unlink()
    result = run_post(tmp_path, "transfer")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


@pytest.mark.parametrize("mode", ["transfer", "dither"])
def test_missing_folder_contents_fail(tmp_path, mode):
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("mode", [None, "ends"])
def test_unknown_mode_fails(tmp_path, mode):
    write_transfer_run(tmp_path)
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_garbled_pass_fails(tmp_path):
    write_transfer_run(tmp_path)
    with open(tmp_path / "tdc_pass1", "a", encoding="ascii") as handle:
        handle.write("1 2 garbage\n")
    result = run_post(tmp_path, "transfer")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_short_pass_fails(tmp_path):
    write_transfer_run(tmp_path)
    columns = synthetic_pass([0.0] * 5, [0] * 5, 7.6e-12, 0.0, 0.0)
    write_wrdata(tmp_path / "tdc_pass2", columns)
    result = run_post(tmp_path, "transfer")
    assert result.returncode != 0
    assert "conversions" in result.stderr


# tdc_dither bench runs

@pytest.mark.parametrize("step", [5e-12, 10e-12])
def test_known_sweep_step(tmp_path, step):
    write_dither_run(tmp_path, step=step, dither_step=step / 4)
    result = run_post(tmp_path, "dither")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["sweep_step_ps"] == pytest.approx(step * 1e12, rel=0.05)
    assert found["dither_step_ps"] == pytest.approx(step * 1e12 / 4, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.0, rel=0.05)
    assert found["bubbles"] == 0
    assert "range_ps" not in found


def test_known_dither_step(tmp_path):
    write_dither_run(tmp_path, step=8e-12, dither_step=2.6e-12)
    result = run_post(tmp_path, "dither")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["dither_step_ps"] == pytest.approx(2.6, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(2.6 / 2.0, rel=0.05)


def test_dither_inside_the_range_fails(tmp_path):
    write_dither_run(tmp_path, step=8e-12, dither_skew=60e-12)
    result = run_post(tmp_path, "dither")
    assert result.returncode != 0
    assert "trail" in result.stderr
    assert "dither_ratio =" not in result.stdout


def test_dither_run_under_transfer_fails(tmp_path):
    write_dither_run(tmp_path)
    result = run_post(tmp_path, "transfer")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


# tdc_mismatch bench runs

@pytest.mark.parametrize("step", [5e-12, 10e-12])
@pytest.mark.parametrize("first", [1, 2])
def test_mismatch_known_step(tmp_path, step, first):
    write_mismatch_run(tmp_path, step=step, first=first)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # The low point is read to half a step and the high group to an eighth,
    # over a pair about 18.6 steps apart.
    assert found["step_ps"] == pytest.approx(step * 1e12, rel=0.035)
    assert found["pair_codes"] == pytest.approx(18.6, abs=0.65)
    assert found["dither_step_ps"] == pytest.approx(step * 1e12 / 4, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.0, rel=0.035)
    assert found["zero_code"] == 0.5
    assert found["bubbles"] == 0
    assert "range_ps" not in found


def test_mismatch_known_dither_step(tmp_path):
    write_mismatch_run(tmp_path, step=8e-12, dither_step=2.6e-12)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["dither_step_ps"] == pytest.approx(2.6, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.3, rel=0.035)
    assert found["step_ps"] == pytest.approx(8.0, rel=0.035)


@pytest.mark.parametrize("offset, code", [(3e-12, -0.5), (-3e-12, 0.5), (-11e-12, 1.5),
                                          (13e-12, -1.5)])
def test_mismatch_zero_code_follows_the_middle_threshold(tmp_path, offset, code):
    write_mismatch_run(tmp_path, step=8e-12, offset=offset)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["zero_code"] == code


def test_mismatch_swapped_sign_fails(tmp_path):
    write_mismatch_run(tmp_path, sign=-1)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_mismatch_pair_outside_the_range_fails(tmp_path):
    write_mismatch_run(tmp_path, step=8e-12, pair=110e-12)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "outside the range" in result.stderr
    assert "dither_ratio =" not in result.stdout


def test_mismatch_zero_conversion_off_zero_fails(tmp_path):
    write_mismatch_run(tmp_path, zero_skew=4e-12)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "from zero" in result.stderr
    assert "zero_code =" not in result.stdout


def test_mismatch_codes_out_of_order_fail(tmp_path):
    write_mismatch_run(tmp_path, codes=(1, 0, 2, 3))
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "dither codes" in result.stderr


@pytest.mark.parametrize("plan", [None, "", "first_edge 4\n", "first_edge one\n", "first 1\n"])
def test_mismatch_bad_plan_fails(tmp_path, plan):
    write_mismatch_run(tmp_path, plan=plan or "")
    if plan is None:
        (tmp_path / "tdc_plan").unlink()
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_mismatch_plan_of_another_edge_fails(tmp_path):
    # a plan from edge 2 leaves out the conversion at edge 1
    write_mismatch_run(tmp_path, first=1, plan="first_edge 2\n")
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "conversions" in result.stderr


def test_mismatch_garbled_pass_fails(tmp_path):
    write_mismatch_run(tmp_path)
    with open(tmp_path / "tdc_pass1", "a", encoding="ascii") as handle:
        handle.write("1 2 garbage\n")
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_mismatch_run_under_dither_fails(tmp_path):
    write_mismatch_run(tmp_path)
    result = run_post(tmp_path, "dither")
    assert result.returncode != 0
    assert "dither_ratio =" not in result.stdout


# figure helpers

def test_end_thresholds_known_answer():
    groups = ["low"] * 2 + ["sweep"] * 3 + ["high"] * 2
    skews = np.array([-100, -90, -40, 0, 40, 90, 100]) * 1e-12
    ones = [0, 1, 8, 12, 17, 24, 25]
    ends = tdc_post.end_thresholds(skews, ones, groups)
    assert ends["low"] == pytest.approx(-95e-12)
    assert ends["high"] == pytest.approx(95e-12)
    assert ends["gap_low"] == pytest.approx(10e-12)
    assert not ends["split_low"] and not ends["split_high"]

    # a jump of two places the first threshold a quarter into the gap
    ends = tdc_post.end_thresholds(skews, [0, 2, 8, 12, 17, 23, 25], groups)
    assert ends["low"] == pytest.approx(-97.5e-12)
    assert ends["high"] == pytest.approx(97.5e-12)

    # an end between two groups is flagged
    ends = tdc_post.end_thresholds(skews, [0, 0, 8, 12, 17, 24, 25], groups)
    assert ends["split_low"] and not ends["split_high"]
    assert ends["gap_low"] == pytest.approx(50e-12)


def test_transfer_figures_take_the_smaller_end():
    groups = ["low"] * 2 + ["sweep"] * 3 + ["high"] * 2
    near = tdc_post.transfer_figures(np.array([-60, -50, -40, 0, 40, 90, 100]) * 1e-12,
                                     [0, 1, 3, 13, 17, 24, 25], groups)
    far = tdc_post.transfer_figures(np.array([-100, -90, -40, 0, 40, 50, 60]) * 1e-12,
                                    [0, 1, 8, 13, 22, 24, 25], groups)
    assert near["range_ps"] == pytest.approx(55.0)
    assert far["range_ps"] == pytest.approx(55.0)
    assert near["range_neg_ps"] == pytest.approx(-55.0)
    assert far["range_pos_ps"] == pytest.approx(55.0)
    assert near["step_ps"] == pytest.approx(150.0 / 24)
    assert near["zero_code"] == pytest.approx(0.5)


@pytest.mark.parametrize("skews, ones, why", [
    ([-10, 0, 10], [0, 13, 24], "do not reach"),
    ([-10, 0, 10], [1, 13, 25], "do not reach"),
    ([-10, 0, 10], [0, 14, 13], "falls"),
    ([-10, 10, 0], [0, 13, 25], "rise strictly"),
    ([-10, 0, 10], [0, 12.5, 25], "whole number"),
    ([-10, 0, 10], [0, 26, 25], "whole number"),
    ([-10, float("nan"), 10], [0, 13, 25], "not finite"),
])
def test_end_thresholds_reject_bad_input(skews, ones, why):
    with pytest.raises(ValueError, match=why):
        tdc_post.end_thresholds(np.array(skews) * 1e-12, ones, ["sweep"] * 3)


def test_dither_figures_known_answer():
    result = tdc_post.dither_figures([0, 1, 2, 3], [190e-12, 192e-12, 194e-12, 196e-12], 8.0)
    assert result["dither_step_ps"] == pytest.approx(2.0)
    assert result["dither_ratio"] == pytest.approx(1.0)
    doubled = tdc_post.dither_figures([0, 1, 2, 3], [0, 4e-12, 8e-12, 12e-12], 8.0)
    assert doubled["dither_ratio"] == pytest.approx(2.0)


def test_dither_figures_any_order_and_sign():
    result = tdc_post.dither_figures([3, 1, 0, 2], [6e-12, 2e-12, 0, 4e-12], 8.0)
    assert result["dither_ratio"] == pytest.approx(1.0)
    falling = tdc_post.dither_figures([0, 1, 2, 3], [6e-12, 4e-12, 2e-12, 0], 8.0)
    assert falling["dither_ratio"] == pytest.approx(-1.0)


def test_dither_figures_reject_bad_input():
    with pytest.raises(ValueError):
        tdc_post.dither_figures([0, 1, 1, 3], [0, 1e-12, 2e-12, 3e-12], 8.0)
    with pytest.raises(ValueError):
        tdc_post.dither_figures([0, 1, 2], [0, 1e-12, 2e-12], 8.0)
    with pytest.raises(ValueError):
        tdc_post.dither_figures([0, 1, 2, 3], [0, 1e-12, float("nan"), 3e-12], 8.0)
    with pytest.raises(ValueError):
        tdc_post.dither_figures([0, 1, 2, 3], [0, 1e-12, 2e-12, 3e-12], 0.0)


def test_pair_step_known_answer():
    # high point: mean skew 80 - 3 = 77 ps at 21.5 ones; low point 3 ones at -80 ps
    pair = tdc_post.pair_step(-80e-12, 3, [80e-12] * 4, [22, 22, 21, 21], [0, 1, 2, 3],
                              [200e-12, 202e-12, 204e-12, 206e-12])
    assert pair["step"] == pytest.approx(157e-12 / 18.5)
    assert pair["gap"] == pytest.approx(18.5)
    assert pair["shifted"] * 1e12 == pytest.approx([80, 78, 76, 74])

    # the same conversions in another code order
    shuffled = tdc_post.pair_step(-80e-12, 3, [80e-12] * 4, [21, 22, 21, 22], [3, 0, 2, 1],
                                  [206e-12, 200e-12, 204e-12, 202e-12])
    assert shuffled["step"] == pytest.approx(pair["step"])

    # dither delays twice as long move the high point down by 3 ps more
    doubled = tdc_post.pair_step(-80e-12, 3, [80e-12] * 4, [22, 22, 21, 21], [0, 1, 2, 3],
                                 [200e-12, 204e-12, 208e-12, 212e-12])
    assert doubled["step"] == pytest.approx(154e-12 / 18.5)


@pytest.mark.parametrize("low_skew, low_ones, high_ones, codes, why", [
    (80e-12, 22, [3, 3, 3, 3], [0, 1, 2, 3], "straddle"),
    (-80e-12, 22, [3, 3, 3, 3], [0, 1, 2, 3], "no more"),
    (-80e-12, 0, [22, 22, 21, 21], [0, 1, 2, 3], "outside the range"),
    (-80e-12, 3, [25, 22, 21, 21], [0, 1, 2, 3], "outside the range"),
    (-80e-12, 3.5, [22, 22, 21, 21], [0, 1, 2, 3], "whole number"),
    (-80e-12, 3, [22, 22, 21, 21], [0, 1, 1, 3], "once each"),
    (-80e-12, 3, [22, 22, 21], [0, 1, 2], "needs 4"),
    (float("nan"), 3, [22, 22, 21, 21], [0, 1, 2, 3], "not finite"),
])
def test_pair_step_rejects_bad_input(low_skew, low_ones, high_ones, codes, why):
    delays = [200e-12 + 2e-12 * code for code in codes]
    with pytest.raises(ValueError, match=why):
        tdc_post.pair_step(low_skew, low_ones, [80e-12] * len(codes), high_ones, codes, delays)


def test_line_scatter_known_answer():
    assert tdc_post.line_scatter([1.0, 2.0, 3.0, 4.0]) == pytest.approx(0.0, abs=1e-12)
    assert tdc_post.line_scatter([5.0, 5.0, 5.0]) == pytest.approx(0.0, abs=1e-12)
    # one point 1.0 off a line of four: the fit leaves 0.7 at that point
    assert tdc_post.line_scatter([0.0, 1.0, 3.0, 3.0]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        tdc_post.line_scatter([1.0])
