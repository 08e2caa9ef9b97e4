"""Tests of the model's agreement with the transistor loop"""

import json
import re
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import agreement  # noqa: E402
import loop_bench  # noqa: E402
import model_run  # noqa: E402

VDD = 1.2
T_REF = agreement.T_REF
T_UPDATE = 2 * T_REF
STEP = 7.2e-12
ZERO = -4.3e-12

# the loop bench's start at tt in the CI run of 207d518
LOOP_SUMMARY = {
    "corner": "tt", "cycles": 16, "phase_steps": 1.5, "coarse": 16, "fine": 276,
    "integ": 275.892578125, "fine_hz": [4934416794.588238, 4994794918.253822, 5057198409.01765],
    "tdc_step_s": 7.209167315804248e-12, "tdc_zero_s": -4.3159919206326956e-12,
    "deck_hz": 5.0005081e9, "deck_fine": 278,
}


def linear_start(step_hz=240e3, integrator=260.25, fine=260):
    """A start whose fine curve is a straight line, so every known answer is exact."""
    return agreement.Start(corner="tt", coarse=16, fine=fine, integrator=integrator,
                           band_hz=5e9 - step_hz * integrator,
                           gains_hz=[step_hz * (1 << bit) for bit in range(9)],
                           step_s=STEP, zero_s=ZERO)


# the figure

def test_identical_phases_give_zero():
    transistor = np.array([13.7, 13.1, 12.2, 11.6, 11.3]) * 1e-12
    assert agreement.movement_share(transistor, transistor) == 0.0


@pytest.mark.parametrize("scale, share", [(0.5, 50.0), (2.0, 100.0), (-1.0, 200.0)])
def test_a_scaled_movement_gives_its_share(scale, share):
    # half, twice and the swapped movement of the transistor phase from its start
    transistor = np.array([13.7, 13.1, 12.2, 11.6, 11.3, 11.4, 11.8, 12.1]) * 1e-12
    model = transistor[0] + scale * (transistor - transistor[0])
    found = agreement.movement_share(model, transistor)
    print(f"movement times {scale:g}: {found:.3f} %")
    assert found == pytest.approx(share, rel=1e-9)


def test_the_share_is_of_the_transistor_movement():
    # The same difference over a run that moves twice as far reads half.
    transistor = np.array([2.0, 1.2, 0.8, 0.5]) * 1e-12
    model = transistor + np.array([0.0, 0.1, 0.2, 0.3]) * 1e-12
    moved = math.sqrt(np.mean((transistor - transistor[0]) ** 2))
    expected = 100 * math.sqrt(np.mean(np.array([0, 0.1, 0.2, 0.3]) ** 2)) * 1e-12 / moved
    assert agreement.movement_share(model, transistor) == pytest.approx(expected)
    wider = transistor[0] + 2 * (transistor - transistor[0])
    model = wider + np.array([0.0, 0.1, 0.2, 0.3]) * 1e-12
    assert agreement.movement_share(model, wider) == pytest.approx(expected / 2)


def test_a_still_transistor_run_fails():
    still = np.full(8, 9.4e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.movement_share(still + 1e-13, still)

    # a movement just under the floor fails and just over it reads
    ramp = np.arange(8) - 3.5
    under = 9.4e-12 + ramp * 0.099e-12 / math.sqrt(np.mean((ramp + 3.5) ** 2))
    with pytest.raises(agreement.AgreementError):
        agreement.movement_share(under, under)
    over = 9.4e-12 + ramp * 0.101e-12 / math.sqrt(np.mean((ramp + 3.5) ** 2))
    assert agreement.movement_share(over, over) == 0.0


@pytest.mark.parametrize("model, transistor", [
    ([2.0, 1.0, 0.5], [2.0, 1.0]),
    ([2.0, 1.0], [2.0, 1.0, 0.5]),
    ([], []),
    ([2.0, math.nan], [2.0, 1.0]),
    ([2.0, 1.0], [2.0, math.inf]),
    (None, [2.0, 1.0]),
])
def test_a_missing_update_or_bad_value_fails(model, transistor):
    scale = 1e-12
    model = None if model is None else np.array(model) * scale
    with pytest.raises((agreement.AgreementError, TypeError, ValueError)):
        agreement.movement_share(model, np.array(transistor) * scale)


# DCO from a phase record

def phase_record(centre_hz, gain_hz, codes, held, fraction=0.73, first=9.4e-12):
    """Conversions, divider edges and clk78 rises of a DCO at centre + gain * (code - held)."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    conversions = 6.1e-9 + T_UPDATE * np.arange(count)
    samples = conversions + (1 - fraction) * T_UPDATE
    edges = [conversions[0] + first]
    for k in range(1, count):
        mean = (1 - fraction) * codes[k - 1] + fraction * codes[k]
        edges.append(edges[-1] + 64 / (centre_hz + gain_hz * (mean - held)))
    return conversions, np.array(edges), samples


CODES = [276, 276, 277, 277, 276, 277, 278, 277]


def fit(centre_hz, gain_hz, codes=CODES):
    conversions, edges, samples = phase_record(centre_hz, gain_hz, codes, 276)
    fractions = agreement.rise_fractions(conversions, samples)
    return agreement.fit_dco(edges, codes, fractions, 276, agreement.correction_acts(conversions))


def test_a_known_gain_and_centre_come_back():
    found = fit(5.0000259e9, 277.5e3)
    print(f"centre {found.centre_hz:.1f} Hz, gain {found.gain_hz:.1f} Hz")
    assert found.centre_hz == pytest.approx(5.0000259e9, abs=0.5)
    assert found.gain_hz == pytest.approx(277.5e3, rel=1e-4)

    # twice the gain reads twice, and a swapped sign reads negative
    assert fit(5.0000259e9, 555e3).gain_hz == pytest.approx(555e3, rel=1e-4)
    assert fit(5.0000259e9, -277.5e3).gain_hz == pytest.approx(-277.5e3, rel=1e-4)

    # a centre 1 LSB higher reads 1 LSB higher
    assert fit(5.0000259e9 + 241e3, 277.5e3).centre_hz - found.centre_hz == pytest.approx(
        241e3, abs=0.5)


def test_the_first_interval_is_the_held_code_alone():
    conversions, _, samples = phase_record(5e9, 241e3, CODES, 276)
    fractions = agreement.rise_fractions(conversions, samples)
    assert agreement.correction_acts(conversions) == 2
    assert fractions == pytest.approx([0.73] * 7)
    assert agreement.acting_codes(CODES, fractions)[:2] == pytest.approx([276, 276.73])


def test_a_dco_fit_without_a_moving_code_fails():
    with pytest.raises(agreement.AgreementError):
        fit(5e9, 241e3, codes=[276] * 8)

    # a code that left the held one before the first correction acted
    with pytest.raises(agreement.AgreementError):
        fit(5e9, 241e3, codes=[276, 277, 277, 276, 276, 277, 278, 277])


@pytest.mark.parametrize("edges, codes, fractions", [
    ([1e-9], [276], []),
    ([1e-9, 1e-9 - 1e-12, 2e-9], [276, 276, 277], [0.7, 0.7]),
    ([1e-9, math.nan, 2e-9], [276, 276, 277], [0.7, 0.7]),
    ([1e-9, 13.8e-9, 26.6e-9], [276, 276, 277], [0.7]),
    ([1e-9, 13.8e-9, 26.6e-9], [276, 276, 277], [0.7, 1.3]),
])
def test_a_garbled_phase_record_fails(edges, codes, fractions):
    with pytest.raises(agreement.AgreementError):
        agreement.fit_dco(edges, codes, fractions, 276, 2)


def test_model_gain_from_its_visited_codes():
    assert agreement.code_gain([276, 277, 276, 278], [5e9, 5e9 + 241e3, 5e9, 5e9 + 482e3]) \
        == pytest.approx(241e3)
    with pytest.raises(agreement.AgreementError):
        agreement.code_gain([276, 276], [5e9, 5e9])


# dither and swap alignment

def test_prbs_dither_follows_the_rtl():
    # from the reset state 0x7fff the register shifts in prbs[14] ^ prbs[13] = 0
    assert agreement.prbs_dither(0x7FFF, 3) == [3, 2, 2]
    assert agreement.prbs_dither(0x4000, 2) == [0, 1]
    assert agreement.prbs_dither(0x0101, 2) == [3, 0]
    assert agreement.prbs_dither(0x0001, 2) == [1, 0]
    with pytest.raises(agreement.AgreementError):
        agreement.prbs_dither(0, 4)


def test_check_sequence_finds_every_differing_update():
    agreement.check_sequence("dither", [1, 3, 0], [1, 3, 0, 2])
    agreement.check_sequence("dither", [0, 0, 0], None)
    with pytest.raises(agreement.AgreementError, match=r"\[2\]"):
        agreement.check_sequence("dither", [1, 2, 0], [1, 3, 0])
    with pytest.raises(agreement.AgreementError):
        agreement.check_sequence("swap", [0, 1, 0], None)
    with pytest.raises(agreement.AgreementError):
        agreement.check_sequence("swap", [0, 1, 0], [0, 1])


def test_tdc_offsets_split_the_two_zeros():
    start = linear_start()
    assert agreement.tdc_offsets(start) == (0.0, ZERO)
    swapped = agreement.Start(**dict(vars(start), zero_swapped_s=-6.3e-12))
    common, core = agreement.tdc_offsets(swapped)
    assert common == pytest.approx((ZERO - 6.3e-12) / 2)
    assert core == pytest.approx((ZERO + 6.3e-12) / 2)
    assert common + core == pytest.approx(ZERO) and common - core == pytest.approx(-6.3e-12)


# edges

def pwl_clock(rises, high=T_REF / 2, edge=40e-12):
    """Breakpoints of a logic clock with linear edges centred on each rise and fall."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return points


def on_grid(signals, t_end):
    """Every signal at the union of all breakpoints, so each edge crosses VDD/2 exactly mid-edge."""
    grid = sorted({0.0, t_end} | {t for points in signals.values() for t, _ in points})
    t = np.array(grid)
    columns = {"time": t}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = np.interp(t, times, values)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.15e")


def loop_edges(skews, first=6.1e-9, clock_delay=3.466e-9):
    """Reference, divider and clk78 edges of a run whose converting edges see the skews.

    Every second reference edge converts, and clk78 rises clock_delay after
    it. The divider also gives an edge 3 ps late at every other reference edge.
    """
    count = len(skews)
    ref = first + T_REF * np.arange(2 * count + 1)
    conversions = ref[0:2 * count:2]
    divider = np.sort(np.concatenate([conversions + np.asarray(skews), ref[1::2] + 3e-12]))
    clk78 = conversions + clock_delay
    return ref, divider, clk78, conversions


def test_conversions_are_the_edges_before_each_clk78_rise():
    ref, _, clk78, expected = loop_edges([10e-12, 5e-12, 2e-12])
    columns = on_grid({"ref": pwl_clock(ref), "clk78": pwl_clock(clk78, high=T_REF)},
                      ref[-1] + T_REF)
    found = agreement.conversions(columns["time"], columns["ref"], columns["clk78"], VDD,
                                  t_from=clk78[0] - T_REF)
    assert found == pytest.approx(expected, abs=1e-15)

    # a release after the first clk78 rise drops its update
    later = agreement.conversions(columns["time"], columns["ref"], columns["clk78"], VDD,
                                  t_from=clk78[0] + 1e-9)
    assert later == pytest.approx(expected[1:], abs=1e-15)


def test_skews_are_the_nearest_divider_edge_less_the_conversion():
    skews = [13.8e-12, 8.0e-12, -2.5e-12, -7.1e-12]
    ref, divider, _, conversions = loop_edges(skews)
    found = agreement.update_skews(conversions, divider)
    print("skews " + " ".join(f"{s * 1e12:.2f}" for s in found) + " ps")
    assert found == pytest.approx(skews, abs=1e-18)

    # reference and divider swapped read every skew with the other sign
    swapped = agreement.update_skews(conversions + np.array(skews), conversions)
    assert swapped == pytest.approx([-s for s in skews], abs=1e-18)


def test_a_missing_divider_edge_fails():
    skews = [13.8e-12, 8.0e-12, -2.5e-12]
    _, divider, _, conversions = loop_edges(skews)
    with pytest.raises(agreement.AgreementError):
        agreement.update_skews(conversions, [])
    lone = divider[divider < conversions[0] + 1e-9]
    with pytest.raises(agreement.AgreementError):
        agreement.update_skews(conversions, lone)


# start and parameters

def test_loop_start_runs_the_held_code_at_the_deck_frequency(capsys):
    start = agreement.loop_start(LOOP_SUMMARY, (3, 8, 48))
    step = start.gains_hz[0]
    print(f"step {step / 1e3:.2f} kHz, band at code 0 {start.band_hz / 1e9:.6f} GHz")
    assert step == pytest.approx(241.0e3, abs=0.1e3)
    assert start.gains_hz == pytest.approx([step * 2 ** k for k in range(9)])
    assert start.band_hz + step * 278 == pytest.approx(5.0005081e9, abs=1e-3)
    assert (start.dither, start.swap) == (None, None)

    # a straight fine curve gives its own slope
    straight = dict(LOOP_SUMMARY, fine_hz=[4.9e9, 4.9e9 + 256 * 250e3, 4.9e9 + 511 * 250e3])
    assert agreement.loop_start(straight).gains_hz[0] == pytest.approx(250e3)

    # a summary without deck_hz fails, unless an old run is analysed again
    old = {key: value for key, value in LOOP_SUMMARY.items() if not key.startswith("deck")}
    with pytest.raises(agreement.AgreementError, match="deck_hz"):
        agreement.loop_start(old)
    capsys.readouterr()
    start = agreement.loop_start(old, old_run=True)
    assert start.band_hz + step * start.integrator == pytest.approx(5e9, abs=1e-3)
    assert "preset run" in capsys.readouterr().out


# 0x1234 steps to 0x2468 and then to 0x48d1
DITHERED = dict(LOOP_SUMMARY, dither_on=True, dither=agreement.prbs_dither(0x1234, 8),
                prbs_first=0x48D1, swap_on=True, swap=[1, 0, 1, 0, 1, 0, 1, 0], swap_first=1,
                tdc_zero_swapped_s=-6.1e-12)


def test_prbs_of_the_first_update_steps_back_to_the_first_dither():
    assert agreement.prbs_back(0x48D1) == 0x1234
    assert agreement.prbs_back(0x48D1, 1) == 0x2468
    assert agreement.prbs_back(0x0001, 1) == 0x4000

    # the loop bench's dithered tt run kept 0x7f80 with the dither 2 2 2 2 0 0 0 0
    assert agreement.prbs_dither(agreement.prbs_back(0x7F80), 8) == [2, 2, 2, 2, 0, 0, 0, 0]


def test_loop_start_takes_the_dither_and_swap():
    start = agreement.loop_start(DITHERED)
    assert (start.prbs, start.swap_first, start.zero_swapped_s) == (0x1234, 1, -6.1e-12)
    assert start.dither == agreement.prbs_dither(0x1234, 8)
    case = agreement.lock_case(start, 9e-12, 8)
    assert (case["lock_dither"], case["lock_prbs"]) == (1, 0x1234)
    assert case["lock_dither_first"] == start.dither[0]
    assert (case["lock_swap"], case["lock_swap_first"]) == (1, 1)
    assert "lock_dither" not in agreement.lock_case(agreement.loop_start(LOOP_SUMMARY), 9e-12, 8)


@pytest.mark.parametrize("change", [
    {"fine_hz": [4.9e9, 5.0e9]}, {"integ": None}, {"tdc_step_s": -7e-12}, {"coarse": "16"},
    {"fine_hz": [5.1e9, 5.0e9, 4.9e9]}, {"integ": 600.0}, {"deck_hz": "5e9"},
    {"deck_fine": None}, {"deck_fine": 512}, {"dither_on": 1},
    {"prbs_first": None}, {"prbs_first": 0}, {"prbs_first": 0x48D3},
    {"dither": [0, 1, 4, 2, 3, 1, 0, 2]}, {"dither": None},
    {"dither": agreement.prbs_dither(0x1234, 8)[:5] + [1, 1, 1]}, {"swap": [1, 1, 0, 1, 0, 1, 0, 1]},
    {"swap_first": 0}, {"swap_first": None}, {"tdc_zero_swapped_s": "x"},
    {"tdc_zero_swapped_s": None}, {"swap_on": "yes"},
])
def test_loop_start_refuses_a_bad_summary(change):
    summary = dict(DITHERED, **change)
    summary = {key: value for key, value in summary.items() if value is not None}
    with pytest.raises(agreement.AgreementError):
        agreement.loop_start(summary)


def test_settle_start_takes_its_own_table():
    summary = {"corner": "slow", "coarse": 27, "fine": 223, "integ": 222.5, "band_hz": 4.94e9,
               "gains_hz": [228e3 * 2 ** k for k in range(9)], "tdc_step_s": 9.5e-12,
               "tdc_zero_s": -7.3e-12}
    start = agreement.settle_start(summary)
    assert (start.coarse, start.fine, start.band_hz) == (27, 223, 4.94e9)
    with pytest.raises(agreement.AgreementError):
        agreement.settle_start(dict(summary, gains_hz=[1.0] * 8))


def test_model_parameters_carry_the_table_and_the_tdc():
    start = linear_start()
    parameters = agreement.model_parameters(start)
    band = parameters["band_hz"][16] + parameters["band_shift_hz"][0]

    # model frequency at a code: band at 256 plus the bits away from 256
    for code in (0, 260, 511):
        bits = sum(g * (((code >> k) & 1) - ((256 >> k) & 1))
                   for k, g in enumerate(parameters["fine_bit_hz"]))
        assert band + bits == pytest.approx(start.band_hz + 240e3 * code, abs=1e-3)
    thresholds = np.array(parameters["tdc_threshold_ps"])
    assert thresholds[12] == pytest.approx(ZERO * 1e12)
    assert np.diff(thresholds) == pytest.approx([STEP * 1e12] * 24)
    assert parameters["tdc_common_delay_ps"] == [0.0]
    typed = json.loads((Path(ROOT) / "model" / "params" / "tt.json").read_text())
    assert parameters["dither_step_ps"][0] == pytest.approx(
        typed["dither_step_ps"] * STEP * 1e12 / typed["tdc_step_ps"])
    assert parameters["dco_noise_ps"] == [0.0] and parameters["ref_noise_ps"] == [0.0]

    # a swapped zero splits the zero into a common delay and the core's offset
    swapped = agreement.model_parameters(agreement.Start(**dict(vars(start),
                                                                zero_swapped_s=-6.3e-12)))
    assert swapped["tdc_common_delay_ps"][0] == pytest.approx(-5.3, abs=1e-9)
    assert swapped["tdc_threshold_ps"][12] == pytest.approx(1.0, abs=1e-9)

    with pytest.raises(agreement.AgreementError):
        agreement.model_parameters(agreement.Start(**dict(vars(start), corner="nokit")))


def test_preset_gains_from_the_logic_build(tmp_path):
    (tmp_path / "txclock_preset.svh").write_text(
        "// txclock cosim preset\nlocalparam logic [15:0] PRESET_GAINS = 16'h3083;\n")
    assert agreement.preset_gains(tmp_path) == (3, 8, 48)
    (tmp_path / "txclock_preset.svh").write_text("localparam logic [15:0] PRESET_GAINS = 16'hzz;\n")
    with pytest.raises(agreement.AgreementError):
        agreement.preset_gains(tmp_path)
    with pytest.raises(agreement.AgreementError):
        agreement.preset_gains(tmp_path / "missing")


def test_vdd_from_the_run_header(tmp_path):
    (tmp_path / "header.spice").write_text("* slow\n.temp 125\n.param vdd=1.14\n.param vcc=1.425\n")
    assert agreement.folder_vdd(tmp_path) == 1.14
    (tmp_path / "header.spice").write_text("* slow\n.param vcc=1.425\n")
    with pytest.raises(agreement.AgreementError):
        agreement.folder_vdd(tmp_path)


# model from a start in lock

def test_model_holds_its_start_and_drifts_at_its_frequency(binary, tmp_path):
    # 1.9 steps reads 1.5, so y = 260.25 + 0.75 * 1.5 = 261.375 and code 261 two updates on
    start = linear_start()
    first = ZERO + 1.9 * STEP
    run = agreement.run_model(start, first, 6, tmp_path, binary)
    skews = run.skews_s
    print("model skews " + " ".join(f"{s * 1e12:.4f}" for s in skews) + " ps; codes "
          + " ".join(str(c) for c in run.fine))
    assert skews[0] == pytest.approx(first, abs=1e-16)
    assert list(run.tdc[:2]) == [1.5, 1.5]
    assert list(run.fine[:3]) == [260, 260, 261]
    assert not run.dither.any() and not run.swap.any()

    # code 260 runs 0.25 codes slow, so the divider falls behind by that share of an update
    slow = -0.25 * 240e3
    drift = -slow / (5e9 + slow) * T_UPDATE
    assert skews[1] - skews[0] == pytest.approx(drift, abs=1e-17)

    # code 261 for three quarters of the next update runs 0.75 codes fast
    # The model times each skew at its own update's frequency, which moves
    # this difference by under 1 fs.
    fast = 0.75 * 240e3
    moved = -slow / (5e9 + slow) * T_UPDATE * 0.25 - fast / (5e9 + fast) * T_UPDATE * 0.75
    assert skews[2] - skews[1] == pytest.approx(moved, abs=1e-15)


def test_model_starts_from_the_integrator_preset(binary, tmp_path):
    # 0.7 steps reads 0.5, so y = 260.75 + 0.375 = 261.125 and code 261, where
    # an integrator loaded from the fine code would give 260.375 and code 260
    start = linear_start(integrator=260.75, fine=260)
    run = agreement.run_model(start, ZERO + 0.7 * STEP, 3, tmp_path, binary)
    assert run.tdc[0] == 0.5
    assert list(run.fine) == [260, 260, 261]


def model_record(run, first=6.1e-9):
    """A transistor record with the model run's phase, codes and clk78 rises."""
    conversions = first + T_UPDATE * np.arange(run.skews_s.size)
    return agreement.Record(conversions, run.skews_s.copy(), conversions + 0.25 * T_UPDATE,
                            run.fine.copy())


def test_model_against_its_own_run_and_a_known_offset(binary, tmp_path):
    start = linear_start()
    own = agreement.run_model(start, ZERO + 1.9 * STEP, 8, tmp_path / "own", binary)
    result = agreement.compare(start, model_record(own), tmp_path / "same", binary)
    assert result.pct == pytest.approx(0.0, abs=1e-6)
    assert result.movement_s == pytest.approx(
        math.sqrt(np.mean((own.skews_s - own.skews_s[0]) ** 2)))

    # an offset on every update after the first
    offset = 0.2e-12
    record = model_record(own)
    record.skews_s = own.skews_s + offset * (np.arange(8) > 0)
    result = agreement.compare(start, record, tmp_path / "offset", binary)
    moved = math.sqrt(np.mean((record.skews_s - record.skews_s[0]) ** 2))
    expected = 100 * offset * math.sqrt(7 / 8) / moved
    print(f"offset of {offset * 1e12:g} ps: {result.pct:.3f} %, expected {expected:.3f} %")
    assert result.pct == pytest.approx(expected, rel=1e-6)

    # a transistor run that moves the other way from its start
    record.skews_s = 2 * own.skews_s[0] - own.skews_s
    result = agreement.compare(start, record, tmp_path / "turned", binary)
    print(f"turned run: {result.pct:.2f} %")
    assert result.pct == pytest.approx(200.0, rel=1e-6)


def test_centre_offset_and_gain_from_model_runs(binary, tmp_path):
    start = linear_start()
    first = ZERO + 1.9 * STEP
    own = model_record(agreement.run_model(start, first, 8, tmp_path / "own", binary))
    result = agreement.model_agreement(start, own, tmp_path / "same", binary)
    print(f"own run: centre {result.centre_offset_lsb:+.4f} LSB, gain "
          f"{result.gain_fit_hz:.0f} against {result.model_gain_hz:.0f} Hz")
    assert result.centre_offset_lsb == pytest.approx(0.0, abs=0.01)
    assert result.model_gain_hz == pytest.approx(240e3, rel=1e-6)
    assert result.gain_fit_hz == pytest.approx(240e3, rel=0.01)

    # a model 1 LSB fast at the held code reads +1 LSB
    fast = agreement.Start(**dict(vars(start), band_hz=start.band_hz + 240e3))
    result = agreement.model_agreement(fast, own, tmp_path / "fast", binary)
    print(f"model 1 LSB fast: centre {result.centre_offset_lsb:+.4f} LSB, {result.pct:.1f} %")
    assert result.centre_offset_lsb == pytest.approx(1.0, abs=0.01)
    assert result.pct > 20

    # a transistor run at twice the gain reads twice the model's
    doubled = agreement.Start(**dict(vars(start), gains_hz=[g * 2 for g in start.gains_hz],
                                     band_hz=start.band_hz - 240e3 * 260))
    record = model_record(agreement.run_model(doubled, first, 8, tmp_path / "twice", binary))
    result = agreement.model_agreement(start, record, tmp_path / "double", binary)
    print(f"twice the gain: {result.gain_fit_hz:.0f} Hz, centre "
          f"{result.centre_offset_lsb:+.4f} LSB, {result.pct:.1f} %")
    assert result.gain_fit_hz / result.model_gain_hz == pytest.approx(2.0, rel=0.02)
    assert result.centre_offset_lsb == pytest.approx(0.0, abs=0.01)


def test_loop_agreement_takes_the_fine_runs_step(binary, tmp_path):
    summary = dict(LOOP_SUMMARY, integ=275.8926, deck_fine=276, tdc_step_s=STEP, tdc_zero_s=ZERO)

    def agree(step_hz, name):
        """A loop run on a DCO at step_hz a code, compared at the fine runs' 241 kHz."""
        start = linear_start(step_hz=step_hz, integrator=275.8926, fine=276)
        record = model_record(agreement.run_model(start, ZERO + 1.9 * STEP, 8,
                                                  tmp_path / name, binary))
        summary["deck_hz"] = start.band_hz + step_hz * 276
        used, result = agreement.loop_agreement(summary, (3, 8, 48), record,
                                                tmp_path / f"{name}_model", binary)
        print(f"{name}: gain {result.gain_fit_hz:.0f} Hz, {result.pct:.3f} %")
        assert used.gains_hz[0] == pytest.approx(241e3, rel=2e-3)
        return record, result

    # a DCO at the fine runs' step agrees
    _, result = agree(241e3, "step")
    assert result.pct == pytest.approx(0.0, abs=0.5)
    assert result.centre_offset_lsb == pytest.approx(0.0, abs=0.01)

    # a DCO at 200 kHz a code reads its gain error
    _, result = agree(200e3, "low")
    assert result.gain_fit_hz / result.lsb_hz == pytest.approx(200 / 241.0, rel=2e-3)
    assert 10 < result.pct < 30

    # a DCO at half the step fails the row
    record, result = agree(120.5e3, "half")
    assert result.pct > 20

    # a record whose gain fits negative is still modelled at the step, and fails
    record.skews_s = 2 * record.skews_s[0] - record.skews_s
    _, result = agreement.loop_agreement(summary, (3, 8, 48), record, tmp_path / "turned", binary)
    print(f"turned: gain {result.gain_fit_hz:.0f} Hz, {result.pct:.3f} %")
    assert result.gain_fit_hz < 0
    assert result.pct > 20


def test_model_follows_the_runs_dither_and_swap(binary, tmp_path):
    prbs = 0x2B5D
    start = agreement.Start(**dict(vars(linear_start()), dither=agreement.prbs_dither(prbs, 8),
                                   prbs=prbs, swap=[1, 0] * 4, swap_first=1,
                                   zero_swapped_s=-6.3e-12))
    start.check()

    # the swapped first conversion reads the skew from the swapped zero
    first = -6.3e-12 - 1.9 * STEP
    run = agreement.run_model(start, first, 8, tmp_path / "aligned", binary)
    print(f"dither {list(run.dither)}, swap {list(run.swap)}, tdc {list(run.tdc)}")
    assert list(run.dither) == agreement.prbs_dither(prbs, 8)
    assert list(run.swap) == [1, 0] * 4
    expected = np.floor(1.9 - run.dither[0] * 1.8728 / 7.21) + 0.5
    assert run.tdc[0] == expected
    agreement.compare(start, model_record(run), tmp_path / "same", binary)

    # a run that starts its dither one update late is followed from its second update
    late = agreement.Start(**dict(vars(start), dither=[0] + start.dither[1:]))
    late.check()
    run = agreement.run_model(late, first, 8, tmp_path / "late", binary)
    assert list(run.dither) == [0] + agreement.prbs_dither(prbs, 8)[1:]
    agreement.compare(late, model_record(run), tmp_path / "late_same", binary)

    # a run whose dither differs from the model's at one update fails
    start.dither = list(start.dither)
    start.dither[5] = (start.dither[5] + 1) % 4
    with pytest.raises(agreement.AgreementError, match="dither"):
        agreement.compare(start, model_record(run), tmp_path / "differs", binary)


def test_reference_wander_from_the_conversions():
    conversions = 6.1e-9 + T_UPDATE * np.arange(4) + np.array([0, 0.22, 0.39, 0.53]) * 1e-12
    assert agreement.reference_wander(conversions) == pytest.approx(
        np.array([0, 0.22, 0.39, 0.53]) * 1e-12, abs=1e-18)
    with pytest.raises(agreement.AgreementError):
        agreement.reference_wander(6.1e-9 + T_UPDATE * np.arange(4) + [0, 0, 60e-12, 0])
    with pytest.raises(agreement.AgreementError):
        agreement.reference_wander([6.1e-9])


def test_model_reference_moves_with_the_run(binary, tmp_path):
    # a reference edge 0.5 ps late reads a skew 0.5 ps smaller
    start = linear_start()
    first = ZERO + 1.9 * STEP
    still = agreement.run_model(start, first, 6, tmp_path / "still", binary)
    wander = np.array([0, 0, 0.5, 0.5, 0.8, 0.8]) * 1e-12
    moved = agreement.run_model(start, first, 6, tmp_path / "moved", binary, wander)
    print("skew change " + " ".join(f"{d * 1e12:+.4f}" for d in moved.skews_s - still.skews_s))
    assert list(moved.fine) == list(still.fine)
    assert moved.skews_s - still.skews_s == pytest.approx(-wander, abs=2e-16)

    # compare hands the record's wander to the model
    record = model_record(moved)
    record.conversions_s = record.conversions_s + wander
    result = agreement.compare(start, record, tmp_path / "same", binary)
    assert result.pct == pytest.approx(0.0, abs=1e-6)


def test_a_first_reading_of_the_other_sign_fails(binary, tmp_path):
    # ref less divider instead of divider less ref starts the model on the other side
    start = linear_start()
    skews = np.array([1.9, 1.1, 0.9]) * STEP + ZERO
    conversions = 6.1e-9 + T_UPDATE * np.arange(3)
    agreement.compare(start, agreement.Record(conversions, skews), tmp_path / "right", binary,
                      first_reading=1.5)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, agreement.Record(conversions, 2 * ZERO - skews),
                          tmp_path / "swapped", binary, first_reading=1.5)


def fake_binary(path, trace_text):
    """A stand-in model that prints a summary and writes the given trace."""
    path.write_text("#!/bin/sh\n"
                    "while [ $# -gt 0 ]; do\n"
                    "  if [ \"$1\" = --trace ]; then trace=$2; shift; fi\n"
                    "  shift\n"
                    "done\n"
                    f"printf '%s' '{trace_text}' > \"$trace\"\n"
                    "echo 'lock_time_us = -1'\n")
    path.chmod(0o755)
    return path


def test_a_garbled_or_short_model_trace_fails(tmp_path):
    start = linear_start()
    record = agreement.Record(np.array([6.1e-9, 18.9e-9]), np.array([9e-12, 8e-12]))
    header = "update skew_ps ones fine dither swap freq_hz\n"
    garbled = fake_binary(tmp_path / "garbled",
                          header + "12 4.5 x 260 0 0 5e9\n13 4.1 14 260 0 0 5e9\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, record, tmp_path / "a", garbled)
    short = fake_binary(tmp_path / "short",
                        header + "11 0 12 256 0 0 5e9\n12 9.0 14 260 0 0 5e9\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, record, tmp_path / "b", short)
    no_edge = fake_binary(tmp_path / "no_edge",
                          header + "12 9.0 14 260 0 0 5e9\n13 1e9 14 260 0 0 5e9\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, record, tmp_path / "c", no_edge)
    no_swap = fake_binary(tmp_path / "no_swap", "update skew_ps ones fine dither freq_hz\n"
                          "12 9.0 14 260 0 5e9\n13 8.0 14 260 0 5e9\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, record, tmp_path / "d", no_swap)


# saved folders

def loop_folder(path, skews, summary=LOOP_SUMMARY, names=("v(xtop.ref)", "v(xtop.divout)"),
                first_reading=1.5, codes=None):
    """A loop bench folder whose waveform has the skews at its conversions.

    clk78 rises 10 ps after a quarter update from each conversion, near where the
    model's codes change and clear of the reference's fall.
    """
    ref, divider, clk78, conversions = loop_edges(skews, clock_delay=0.25 * T_UPDATE + 10e-12)
    path.mkdir(parents=True, exist_ok=True)
    columns = on_grid({names[0]: pwl_clock(ref), names[1]: pwl_clock(divider),
                       "v(clk78)": pwl_clock(clk78, high=T_REF)}, ref[-1] + T_REF)
    write_wrdata(path / "loop_loop.txt", columns)
    codes = [summary["fine"]] * len(skews) if codes is None else [int(c) for c in codes]
    (path / "loop_summary.json").write_text(json.dumps(
        dict(summary, conversions=conversions.tolist(), samples=clk78.tolist(), codes=codes,
             errors=[first_reading])))
    (path / "header.spice").write_text(f"* tt\n.param vdd={VDD}\n")
    (path / "logic").mkdir(exist_ok=True)
    (path / "logic" / "txclock.json").write_text(json.dumps(
        {"handover_ps": round((clk78[0] - T_REF) * 1e12)}))
    (path / "logic" / "txclock_preset.svh").write_text(
        "localparam logic [15:0] PRESET_GAINS = 16'h3083;\n")
    return path


def test_loop_folder_against_the_model_itself(binary, tmp_path, capsys):
    start = agreement.loop_start(LOOP_SUMMARY)
    own = agreement.run_model(start, 9.44e-12, 8, tmp_path / "own", binary)
    folder = loop_folder(tmp_path / "same", own.skews_s, codes=own.fine)
    _, result = agreement.from_loop_folder(folder, binary=binary)
    print(f"own run read back from its edges: {result.pct:.6f} %, centre "
          f"{result.centre_offset_lsb:+.4f} LSB, gain ratio "
          f"{result.gain_fit_hz / result.model_gain_hz:.4f}")
    assert result.pct == pytest.approx(0.0, abs=0.1)
    assert result.centre_offset_lsb == pytest.approx(0.0, abs=0.01)
    assert result.gain_fit_hz / result.model_gain_hz == pytest.approx(1.0, abs=1e-3)
    assert result.gain_fit_hz / result.lsb_hz == pytest.approx(1.0, abs=1e-3)

    # a whole deck read 1 LSB fast leaves the model at the run's own centre,
    # and the deck's reading is printed 1 LSB from it
    fast = dict(LOOP_SUMMARY, deck_hz=LOOP_SUMMARY["deck_hz"] + result.gain_fit_hz)
    folder = loop_folder(tmp_path / "fast", own.skews_s, summary=fast, codes=own.fine)
    capsys.readouterr()
    _, result = agreement.from_loop_folder(folder, binary=binary)
    printed = capsys.readouterr().out
    print(printed)
    assert result.centre_offset_lsb == pytest.approx(0.0, abs=0.01)
    assert result.pct == pytest.approx(0.0, abs=0.1)
    assert re.search(r"reads \+1\.00\d LSB from the run's own centre", printed)

    # the summary's codes and clk78 rises must be there
    for name in ["codes", "samples"]:
        summary = json.loads((folder / "loop_summary.json").read_text())
        summary[name] = summary[name][:-1]
        (folder / "loop_summary.json").write_text(json.dumps(summary))
        with pytest.raises(agreement.AgreementError):
            agreement.from_loop_folder(folder, binary=binary)


def test_settle_folder_reads_its_stop_edges(binary, tmp_path, capsys):
    summary = {"corner": "tt", "coarse": 16, "fine": 278, "integ": 277.6279296875,
               "band_hz": 4933075663.700625, "gains_hz": [241058.03 * 2 ** k for k in range(9)],
               "tdc_step_s": 7.209e-12, "tdc_zero_s": -4.316e-12}
    start = agreement.settle_start(summary)
    own = agreement.run_model(start, 37.5e-12, 12, tmp_path / "own", binary)
    folder = loop_folder(tmp_path / "settle", own.skews_s, summary, names=("v(ref)", "v(stop)"),
                         first_reading=5.5)
    (folder / "loop_loop.txt").rename(folder / "settle_settle.txt")
    (folder / "loop_summary.json").rename(folder / "settle_summary.json")
    (folder / "logic").rename(folder / "settle_logic")
    _, result = agreement.from_settle_folder(folder, binary=binary)
    assert result.pct == pytest.approx(0.0, abs=1e-3)

    # the command line says what the settle figure checks
    capsys.readouterr()
    assert agreement.main(["settle", str(folder), "--binary", str(binary)]) == 0
    out = capsys.readouterr().out
    assert "refbuf, the TDC and the logic" in out and "agreement_pct = 0.00" in out


def test_a_garbled_or_missing_file_fails(tmp_path):
    skews = [9.4e-12, 3.7e-12, 2.8e-12]
    folder = loop_folder(tmp_path / "run", skews)
    wave = (folder / "loop_loop.txt").read_text().splitlines()
    wave[40] = wave[40].replace(" ", " x", 1)
    (folder / "loop_loop.txt").write_text("\n".join(wave) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.from_loop_folder(folder, binary="unused")

    for name in ["loop_loop.txt", "loop_summary.json", "header.spice", "logic/txclock.json",
                 "logic/txclock_preset.svh"]:
        folder = loop_folder(tmp_path / name.replace("/", "_"), skews)
        (folder / name).unlink()
        with pytest.raises(agreement.AgreementError):
            agreement.from_loop_folder(folder, binary="unused")

    # no TDC error in the summary
    folder = loop_folder(tmp_path / "errors", skews)
    summary = json.loads((folder / "loop_summary.json").read_text())
    del summary["errors"]
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    with pytest.raises(agreement.AgreementError):
        agreement.from_loop_folder(folder, binary="unused")

    # conversions that are not the summary's
    folder = loop_folder(tmp_path / "moved", skews)
    summary = json.loads((folder / "loop_summary.json").read_text())
    summary["conversions"][1] += 1e-9
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    with pytest.raises(agreement.AgreementError):
        agreement.from_loop_folder(folder, binary="unused")


def test_command_line_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "agreement.py"),
                             "settle", str(tmp_path)], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "agreement: failed" in result.stderr and "agreement_pct" not in result.stdout


# loop bench on a saved run

def test_loop_bench_analyse_arguments():
    args = loop_bench.parse(["--analyse", "build/run"])
    assert args.analyse == Path("build/run")
    for bad in (["--analyse", "build/run", "--cycles", "16"], ["--cycles", "16"],
                ["--phase-steps", "1.5"]):
        with pytest.raises(loop_bench.BenchError):
            loop_bench.parse(bad)


def test_loop_bench_analyse_needs_the_whole_summary(tmp_path):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.analyse_saved(tmp_path)
    (tmp_path / "loop_summary.json").write_text(json.dumps(LOOP_SUMMARY))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.analyse_saved(tmp_path)
