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
CLOCK_DELAY = 50e-12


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
                   thresholds=None, swaps=None, ahead=0.0, runt=False, disturb=None):
    """Columns of one bench pass from an ideal TDC.

    Threshold i sits at offset + (i - 12) step, behind the swap, the dither
    code delays the inner start edge by code * dither_step, and the word counts
    the thresholds below the skew that the start and stop sides see. With swap
    high that skew is negated. A sign of -1 turns the curve round, thresholds
    given in seconds replace the evenly spaced ones, and ahead delays the start
    port's edge ahead of the swap. A runt lets a stop edge that falls after
    clk78 set its side at once, and disturb names a conversion whose word
    changes after the logic's sample.
    """
    count = len(skews)
    swaps = [0] * count if swaps is None else list(swaps)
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

    # clk78 falls 50 ps after the falling reference edge before each conversion
    falls = refs + PERIOD / 2 + CLOCK_DELAY
    levels = [0.0 if (j + 1 - first) % 2 == 0 else VDD for j in range(falls.size)]
    signals["v(clk78)"] = ramp_points(falls, levels, VDD if first % 2 else 0.0)

    # swap changes 150 ps after clk78 rises, dither levels 4.8 ns ahead of each conversion
    changes = np.maximum(converting - 1.5 * PERIOD + CLOCK_DELAY + 100e-12, 100e-12)
    signals["v(swap)"] = ramp_points(changes, [VDD * s for s in swaps], 0.0)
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
    for skew, code, swap in zip(skews, codes, swaps):
        seen = skew - ahead
        # a divider edge still high at clk78's fall enters at once, ahead of ref
        if runt and skew - CLOCK_DELAY > 0:
            seen = -1.0
        seen = -seen if swap else seen
        words.append(int(np.sum(thresholds < sign * (seen - code * dither_step))))
    settles = list(converting + 1e-9)
    if disturb is not None:
        settles.insert(disturb + 1, converting[disturb] + PERIOD / 2 + CLOCK_DELAY + 300e-12)
        words.insert(disturb + 1, max(0, words[disturb] - 1))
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


def local_plan(codes=(0, 1, 2, 3), zero_skew=0.0, spread=40e-12):
    """The local group: codes at -40 ps, zero with swap low and high, codes at +40 ps."""
    skews = [-spread] * 4 + [zero_skew] * 2 + [spread] * 4
    return skews, list(codes) + [0, 0] + list(codes), [0] * 5 + [1] + [0] * 4


def end_plan(step, offset, miss=0.0):
    """Four conversions one step apart at each end. A miss in steps moves both
    groups outward from the true ends."""
    low = offset - (12 + miss) * step
    high = offset + (12 + miss) * step
    ends = [low + (k - 1.5) * step for k in range(4)]
    return ends + [high + (k - 1.5) * step for k in range(4)]


def write_tdc_run(folder, step=7.6e-12, offset=0.0, dither_step=None, sign=1, miss=0.0,
                  thresholds=None, late=300e-12, late_swaps=(0, 1), swaps=None, **options):
    dither_step = step / 4 if dither_step is None else dither_step
    skews, codes, plan_swaps = local_plan()
    skews += [late, late]
    codes += [0, 0]
    plan_swaps += list(late_swaps)
    write_wrdata(folder / "tdc_pass1",
                 synthetic_pass(skews, codes, step, offset, dither_step, sign,
                                thresholds=thresholds,
                                swaps=plan_swaps if swaps is None else swaps, **options))
    write_wrdata(folder / "tdc_pass2",
                 synthetic_pass(end_plan(step, offset, miss), [0] * 8, step, offset, 0.0, sign,
                                first=3, thresholds=thresholds))


def write_mismatch_run(folder, step=8e-12, offset=-3e-12, dither_step=None, first=1, plan=None,
                       sign=1, zero_skew=0.0, codes=(0, 1, 2, 3), spread=40e-12, **options):
    dither_step = step / 4 if dither_step is None else dither_step
    skews, plan_codes, swaps = local_plan(codes, zero_skew, spread)
    write_wrdata(folder / "tdc_pass1",
                 synthetic_pass(skews, plan_codes, step, offset, dither_step, sign, first=first,
                                swaps=swaps, **options))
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
    write_tdc_run(tmp_path, step=step)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # Each end is read to within half a step, so the step to within 1/24.
    assert found["step_ps"] == pytest.approx(step * 1e12, rel=0.042)
    assert found["range_ps"] == pytest.approx(12 * step * 1e12, abs=0.5 * step * 1e12)
    assert found["range_neg_ps"] < 0 < found["range_pos_ps"]
    assert found["zero_code"] == -0.5
    assert found["zero_code_swapped"] == 0.5
    assert found["zero_code_mean"] == 0.0
    assert found["end_gap_steps"] == pytest.approx(1.0, rel=0.05)

    # each group to an eighth of a step, over 80 ps
    assert found["local_step_ps"] == pytest.approx(step * 1e12, rel=0.035)
    assert found["dither_step_ps"] == pytest.approx(step * 1e12 / 4, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.0, rel=0.035)
    assert found["late_fall_ps"] == pytest.approx(250.0, abs=1.0)
    assert found["bubbles"] == 0
    assert found["current_tdc_ua"] == pytest.approx(300, rel=1e-6)
    assert "note:" not in result.stdout
    assert (tmp_path / "tdc_transfer.txt").exists()


def test_known_dither_step(tmp_path):
    write_tdc_run(tmp_path, step=8e-12, dither_step=2.6e-12)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["dither_step_ps"] == pytest.approx(2.6, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.3, rel=0.035)
    assert found["local_step_ps"] == pytest.approx(8.0, rel=0.035)


@pytest.mark.parametrize("offset", [15e-12, -15e-12])
def test_range_takes_the_smaller_end(tmp_path, offset):
    step = 7.5e-12
    write_tdc_run(tmp_path, step=step, offset=offset)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = (12 * step - abs(offset)) * 1e12
    assert found["range_ps"] == pytest.approx(expected, abs=0.5 * step * 1e12)
    assert found["range_ps"] == min(-found["range_neg_ps"], found["range_pos_ps"])
    assert found["zero_code"] == pytest.approx(-offset / step, abs=1.0)
    assert np.sign(found["zero_code"]) == -np.sign(offset)

    # an offset behind the swap changes sign in the swapped word
    assert found["zero_code_swapped"] == -found["zero_code"]
    assert found["zero_code_mean"] == 0.0


@pytest.mark.parametrize("ahead, code", [(11e-12, -1.5), (-11e-12, 1.5)])
def test_offset_ahead_of_the_swap_stays_in_both_states(tmp_path, ahead, code):
    write_tdc_run(tmp_path, step=8e-12, ahead=ahead)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_code"] == code
    assert found["zero_code_swapped"] == code
    assert found["zero_code_mean"] == code


def test_missed_ends_widen_the_gap(tmp_path):
    # Both end groups 2 steps outside the true ends read only 0 and 25 ones.
    write_tdc_run(tmp_path, step=8e-12, miss=2.0)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["end_gap_steps"] > 4
    assert "note:" in result.stdout


def test_missing_negative_half_reads_a_short_range(tmp_path):
    # The fault patch's curve: all 25 thresholds at positive skew, from 2 ps up.
    # The group at -40 ps then reads no ones, so the local figures are left out.
    step = 8e-12
    thresholds = 2e-12 + np.sort(np.concatenate([np.arange(12), np.arange(13)])) * step
    write_tdc_run(tmp_path, step=step, thresholds=thresholds)
    result = run_post(tmp_path, "tdc")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["range_ps"] < 40
    assert found["range_neg_ps"] > 0
    assert found["zero_code"] == -12.5
    assert "note: no local step" in result.stdout
    assert "outside the range" in result.stdout
    assert "dither_ratio" not in found
    assert "local_step_ps" not in found


def test_swapped_sign_fails(tmp_path):
    write_tdc_run(tmp_path, sign=-1)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_runt_of_the_late_edge_fails(tmp_path):
    write_tdc_run(tmp_path, runt=True)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "runt" in result.stderr
    assert "step_ps =" not in result.stdout


def test_late_edge_that_is_not_late_fails(tmp_path):
    # falls 20 ps before clk78, so it tests no arming
    write_tdc_run(tmp_path, late=30e-12)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "not tested" in result.stderr


@pytest.mark.parametrize("late_swaps", [(0, 0), (1, 1), (1, 0)])
def test_late_edges_in_the_wrong_states_fail(tmp_path, late_swaps):
    write_tdc_run(tmp_path, late_swaps=late_swaps)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "swap" in result.stderr
    assert "step_ps =" not in result.stdout


def test_unswapped_zero_pair_fails(tmp_path):
    write_tdc_run(tmp_path, swaps=[0] * 10 + [0, 1])
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "the plan has" in result.stderr


@pytest.mark.parametrize("disturb", [5, 10])
def test_word_changed_after_the_sample_fails(tmp_path, disturb):
    write_tdc_run(tmp_path, disturb=disturb)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "after the logic's sample" in result.stderr


def test_missing_pass_fails(tmp_path):
    write_tdc_run(tmp_path)
    (tmp_path / "tdc_pass2").unlink()
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


@pytest.mark.parametrize("mode", ["tdc", "mismatch"])
def test_missing_folder_contents_fail(tmp_path, mode):
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("mode", [None, "ends", "transfer", "dither"])
def test_unknown_mode_fails(tmp_path, mode):
    write_tdc_run(tmp_path)
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_garbled_pass_fails(tmp_path):
    write_tdc_run(tmp_path)
    with open(tmp_path / "tdc_pass1", "a", encoding="ascii") as handle:
        handle.write("1 2 garbage\n")
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_short_pass_fails(tmp_path):
    write_tdc_run(tmp_path)
    columns = synthetic_pass([0.0] * 5, [0] * 5, 7.6e-12, 0.0, 0.0)
    write_wrdata(tmp_path / "tdc_pass2", columns)
    result = run_post(tmp_path, "tdc")
    assert result.returncode != 0
    assert "conversions" in result.stderr


# tdc_mismatch bench runs

@pytest.mark.parametrize("step", [5e-12, 10e-12])
@pytest.mark.parametrize("first", [1, 2])
def test_mismatch_known_step(tmp_path, step, first):
    write_mismatch_run(tmp_path, step=step, first=first)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # each group to an eighth of a step, over 80 ps
    assert found["step_ps"] == pytest.approx(step * 1e12, rel=0.035)
    assert found["local_codes"] == pytest.approx(80 / (step * 1e12), abs=0.3)
    assert found["dither_step_ps"] == pytest.approx(step * 1e12 / 4, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.0, rel=0.035)
    assert found["zero_code"] == 0.5
    assert found["zero_code_swapped"] == -0.5
    assert found["zero_code_mean"] == 0.0
    assert found["offset_steps"] == 0.5
    assert found["bubbles"] == 0
    assert "range_ps" not in found


def test_mismatch_reads_what_the_tdc_bench_reads(tmp_path):
    (tmp_path / "tdc").mkdir()
    (tmp_path / "mismatch").mkdir()
    write_tdc_run(tmp_path / "tdc", step=6e-12, offset=-3e-12, dither_step=1.7e-12)
    write_mismatch_run(tmp_path / "mismatch", step=6e-12, offset=-3e-12, dither_step=1.7e-12)
    tdc = figures(run_post(tmp_path / "tdc", "tdc").stdout)
    mismatch = figures(run_post(tmp_path / "mismatch", "mismatch").stdout)
    assert mismatch["step_ps"] == pytest.approx(tdc["local_step_ps"], rel=1e-6)
    assert mismatch["dither_ratio"] == pytest.approx(tdc["dither_ratio"], rel=1e-6)
    assert mismatch["zero_code"] == tdc["zero_code"]
    assert mismatch["zero_code_mean"] == tdc["zero_code_mean"]


def test_mismatch_known_dither_step(tmp_path):
    write_mismatch_run(tmp_path, step=8e-12, dither_step=2.6e-12)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["dither_step_ps"] == pytest.approx(2.6, rel=1e-3)
    assert found["dither_ratio"] == pytest.approx(1.3, rel=0.035)
    assert found["step_ps"] == pytest.approx(8.0, rel=0.035)


@pytest.mark.parametrize("offset, unswapped", [(3e-12, -0.5), (-3e-12, 0.5), (-11e-12, 1.5),
                                               (13e-12, -1.5)])
def test_mismatch_mean_zero_cancels_an_offset_behind_the_swap(tmp_path, offset, unswapped):
    write_mismatch_run(tmp_path, step=8e-12, offset=offset)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_code"] == unswapped
    assert found["zero_code_swapped"] == -unswapped
    assert found["zero_code_mean"] == 0.0
    assert found["offset_size_steps"] == abs(unswapped)


@pytest.mark.parametrize("ahead, code", [(13e-12, -1.5), (-5e-12, 0.5)])
def test_mismatch_mean_zero_keeps_an_offset_ahead_of_the_swap(tmp_path, ahead, code):
    write_mismatch_run(tmp_path, step=8e-12, offset=0.0, ahead=ahead)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_code"] == code
    assert found["zero_code_swapped"] == code
    assert found["zero_code_mean"] == code
    assert found["offset_size_steps"] == 0.0


def test_mismatch_swapped_sign_fails(tmp_path):
    write_mismatch_run(tmp_path, sign=-1)
    result = run_post(tmp_path, "mismatch")
    assert result.returncode != 0
    assert "step_ps =" not in result.stdout


def test_mismatch_groups_outside_the_range_fail(tmp_path):
    write_mismatch_run(tmp_path, step=8e-12, spread=110e-12)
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


def test_mismatch_run_under_tdc_fails(tmp_path):
    write_mismatch_run(tmp_path)
    result = run_post(tmp_path, "tdc")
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


def group(skew, ones, delays, codes=(0, 1, 2, 3)):
    return [(skew, count, code, delay) for count, code, delay in zip(ones, codes, delays)]


def test_local_figures_known_answer():
    # low point: mean skew -40 - 3 = -43 ps at 7.5 ones; high point 37 ps at 17.25
    delays = [200e-12, 202e-12, 204e-12, 206e-12]
    local = tdc_post.local_figures(group(-40e-12, [8, 8, 7, 7], delays),
                                   group(40e-12, [18, 17, 17, 17], delays))
    assert local["step_ps"] == pytest.approx(80 / 9.75)
    assert local["codes"] == pytest.approx(9.75)
    assert local["dither_step_ps"] == pytest.approx(2.0)
    assert local["dither_ratio"] == pytest.approx(2.0 / (80 / 9.75 / 4))
    assert local["shifted"] * 1e12 == pytest.approx([-40, -42, -44, -46, 40, 38, 36, 34])

    # the same conversions in another code order
    shuffled = tdc_post.local_figures(
        group(-40e-12, [7, 8, 7, 8], [206e-12, 200e-12, 204e-12, 202e-12], (3, 0, 2, 1)),
        group(40e-12, [17, 18, 17, 17], [206e-12, 200e-12, 204e-12, 202e-12], (3, 0, 2, 1)))
    assert shuffled["step_ps"] == pytest.approx(local["step_ps"])

    # the dither step is the mean of unequal group slopes, in either order
    steeper = [200e-12, 203e-12, 206e-12, 209e-12]
    for low, high in ((delays, steeper), (steeper, delays)):
        mixed = tdc_post.local_figures(group(-40e-12, [8, 8, 7, 7], low),
                                       group(40e-12, [18, 17, 17, 17], high))
        assert mixed["dither_step_ps"] == pytest.approx(2.5)
        assert mixed["dither_low_ps"] == pytest.approx(low[1] * 1e12 - 200)
        assert mixed["dither_high_ps"] == pytest.approx(high[1] * 1e12 - 200)


@pytest.mark.parametrize("low_skew, low_ones, high_ones, codes, why", [
    (80e-12, [22] * 4, [3] * 4, (0, 1, 2, 3), "straddle"),
    (-80e-12, [22] * 4, [3] * 4, (0, 1, 2, 3), "no more"),
    (-80e-12, [0, 3, 3, 3], [22] * 4, (0, 1, 2, 3), "outside the range"),
    (-80e-12, [3] * 4, [25, 22, 21, 21], (0, 1, 2, 3), "outside the range"),
    (-80e-12, [3.5, 3, 3, 3], [22] * 4, (0, 1, 2, 3), "whole number"),
    (-80e-12, [3] * 4, [22] * 4, (0, 1, 1, 3), "once each"),
    (-80e-12, [3] * 3, [22] * 3, (0, 1, 2), "the plan has 4"),
    (float("nan"), [3] * 4, [22] * 4, (0, 1, 2, 3), "not finite"),
])
def test_local_figures_reject_bad_input(low_skew, low_ones, high_ones, codes, why):
    delays = [200e-12 + 2e-12 * code for code in codes]
    with pytest.raises(ValueError, match=why):
        tdc_post.local_figures(group(low_skew, low_ones, delays, codes),
                               group(80e-12, high_ones, delays, codes))


def test_local_figures_reject_a_bad_delay():
    delays = [200e-12, float("nan"), 204e-12, 206e-12]
    with pytest.raises(ValueError, match="not finite"):
        tdc_post.local_figures(group(-40e-12, [8, 8, 7, 7], delays),
                               group(40e-12, [18, 17, 17, 17], delays))


@pytest.mark.parametrize("ones, swapped, unswapped_code, swapped_code, mean, offset", [
    (13, 13, 0.5, -0.5, 0.0, 0.5),
    (11, 11, -1.5, 1.5, 0.0, -1.5),
    (11, 14, -1.5, -1.5, -1.5, 0.0),
    (14, 11, 1.5, 1.5, 1.5, 0.0),
    (12, 14, -0.5, -1.5, -1.0, 0.5),
    (14, 14, 1.5, -1.5, 0.0, 1.5),
    (25, 0, 12.5, 12.5, 12.5, 0.0),
])
def test_zero_figures_known_answer(ones, swapped, unswapped_code, swapped_code, mean, offset):
    """The offset is the part that the swap turns: half the states' difference."""
    found = tdc_post.zero_figures(ones, swapped)
    assert found["zero_code_unswapped"] == unswapped_code
    assert found["zero_code_swapped"] == swapped_code
    assert found["zero_code_mean"] == mean
    assert found["offset_steps"] == offset


@pytest.mark.parametrize("ones, swapped", [(12.5, 12), (12, float("nan")), (26, 12), (12, -1)])
def test_zero_figures_reject_bad_counts(ones, swapped):
    with pytest.raises(ValueError, match="whole number"):
        tdc_post.zero_figures(ones, swapped)


def late_row(ones, swap, late_fall=200e-12):
    return {"start": 100e-9, "ones": ones, "swap": swap, "late_fall": late_fall}


def test_late_check_known_answer():
    tdc_post.late_check(late_row(25, False), False)
    tdc_post.late_check(late_row(0, True), True)
    with pytest.raises(ValueError, match="runt"):
        tdc_post.late_check(late_row(0, False), False)
    with pytest.raises(ValueError, match="runt"):
        tdc_post.late_check(late_row(25, True), True)
    with pytest.raises(ValueError, match="runt"):
        tdc_post.late_check(late_row(24, False), False)
    with pytest.raises(ValueError, match="plan has high"):
        tdc_post.late_check(late_row(0, False), True)
    for late_fall in (None, -10e-12, 0.0):
        with pytest.raises(ValueError, match="not tested"):
            tdc_post.late_check(late_row(25, False, late_fall), False)


def test_group_slope_known_answer():
    assert tdc_post.group_slope([0, 1, 2, 3], [0, 4e-12, 8e-12, 12e-12]) == pytest.approx(4e-12)
    assert tdc_post.group_slope([3, 1, 0, 2], [6e-12, 2e-12, 0, 4e-12]) == pytest.approx(2e-12)
    assert tdc_post.group_slope([0, 1, 2, 3], [6e-12, 4e-12, 2e-12, 0]) == pytest.approx(-2e-12)
    with pytest.raises(ValueError):
        tdc_post.group_slope([0, 1, 1, 3], [0, 1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        tdc_post.group_slope([0, 1, 2], [0, 1e-12, 2e-12])
    with pytest.raises(ValueError):
        tdc_post.group_slope([0, 1, 2, 3], [0, 1e-12, float("nan"), 3e-12])


def test_line_scatter_known_answer():
    assert tdc_post.line_scatter([1.0, 2.0, 3.0, 4.0]) == pytest.approx(0.0, abs=1e-12)
    assert tdc_post.line_scatter([5.0, 5.0, 5.0]) == pytest.approx(0.0, abs=1e-12)
    # one point 1.0 off a line of four: the fit leaves 0.7 at that point
    assert tdc_post.line_scatter([0.0, 1.0, 3.0, 3.0]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        tdc_post.line_scatter([1.0])
