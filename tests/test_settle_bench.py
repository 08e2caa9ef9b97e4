"""Tests of the settle bench's measurements on synthetic inputs"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_bench  # noqa: E402
import settle_bench  # noqa: E402

VDD = 1.2
T_REF = settle_bench.T_REF
BenchError = settle_bench.BenchError


def square(t, rises, high=T_REF / 2, edge=40e-12):
    """Logic waveform rising at each time in rises and falling high seconds later."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - high) / edge + 0.5, 0, 1)
    return VDD * v


# fitted DCO table

def test_table_splits_the_code_into_bit_gains():
    print("table from 5.000 GHz at code 200 and 250 kHz a code")
    table = settle_bench.DcoTable(5.0e9, 200, 250e3)
    assert table.band == pytest.approx(5.0e9 - 200 * 250e3)
    assert table.gains[0] == pytest.approx(250e3)
    assert table.gains[8] == pytest.approx(256 * 250e3)
    assert table.frequency(200) == pytest.approx(5.0e9)
    assert table.frequency(201) - table.frequency(200) == pytest.approx(250e3)
    assert table.frequency(511) == pytest.approx(5.0e9 + 311 * 250e3)


def test_table_preset_reaches_the_target():
    table = settle_bench.DcoTable(4.999e9, 300, 200e3)
    assert table.integrator_for(5.0e9) == pytest.approx(305.0)
    assert table.integrator_for(4.998e9) == pytest.approx(295.0)


def test_table_from_a_fine_curve_takes_the_local_step():
    print("quadratic fine curve, 300 kHz a code at 0 falling to 200 kHz at 511")
    codes = np.array(loop_bench.FineCurve.CODES, dtype=float)
    slope0, curvature = 300e3, -100e3 / (2 * 511)
    frequencies = 4.9e9 + slope0 * codes + curvature * codes ** 2
    curve = loop_bench.FineCurve(list(frequencies), [0.0] * 9, [1.0] * 9)
    table = settle_bench.DcoTable.from_curve(curve, 256)
    assert table.step == pytest.approx(slope0 + 2 * curvature * 256, rel=1e-6)
    assert table.frequency(256) == pytest.approx(frequencies[1], abs=1.0)
    assert table.gains[3] == pytest.approx(8 * table.step)


def test_table_refuses_garbled_inputs():
    for frequency, code, step in [(5e9, 200, 0.0), (5e9, 200, -250e3), (5e9, 600, 250e3),
                                  (float("nan"), 200, 250e3), (5e9, 200, float("inf"))]:
        with pytest.raises(BenchError):
            settle_bench.DcoTable(frequency, code, step)
    table = settle_bench.DcoTable(5.0e9, 200, 250e3)
    with pytest.raises(BenchError):
        table.integrator_for(5.2e9)
    with pytest.raises(BenchError):
        table.frequency(512)


def test_table_writes_every_bit():
    lines = settle_bench.DcoTable(5.0e9, 200, 250e3).parameters()
    assert lines[0] == ".param f_band=4.950000000e+09"
    assert ".param g_fine8=6.400000000e+07" in lines
    assert len(lines) == 1 + settle_bench.FINE_BITS


# phase and edges

def test_start_phase_puts_the_edge_where_asked():
    print("an edge at the source delay needs half a cycle, a quarter period later a quarter")
    delay = settle_bench.EDGE_DELAY
    assert settle_bench.start_phase(delay, 5e9) == pytest.approx(180.0)
    assert settle_bench.start_phase(delay + T_REF / 4, 5e9) == pytest.approx(90.0)
    assert settle_bench.start_phase(delay + 3 * T_REF / 4, 5e9) == pytest.approx(270.0)
    assert settle_bench.start_phase(delay + 7 * T_REF, 5e9) == pytest.approx(180.0, abs=1e-6)


def test_divider_edges_invert_the_start_phase():
    for target, frequency in [(20.1e-9, 5.0e9), (19.75e-9, 5.01e9), (6.61e-9, 4.95e9)]:
        phase = settle_bench.start_phase(target, frequency)
        edges = settle_bench.divider_edges(phase, frequency, 40e-9)
        assert np.min(np.abs(edges - target)) < 1e-15
        assert np.diff(edges) == pytest.approx(settle_bench.N_DIV / frequency)
    edges = settle_bench.divider_edges(180.0, 5e9, 12e-9)
    assert edges == pytest.approx([settle_bench.EDGE_DELAY, settle_bench.EDGE_DELAY + T_REF])


def test_phase_refuses_garbled_inputs():
    for frequency in [0.0, -5e9, float("nan")]:
        with pytest.raises(BenchError):
            settle_bench.start_phase(20e-9, frequency)
        with pytest.raises(BenchError):
            settle_bench.divider_edges(90.0, frequency, 20e-9)
    with pytest.raises(BenchError):
        settle_bench.start_phase(float("nan"), 5e9)


# path delays and skews

def test_reference_delay_from_whole_periods():
    t = np.arange(0, 8 * T_REF, 1e-12)
    ref = square(t, [k * T_REF + 130e-12 for k in range(8)])
    assert settle_bench.reference_delay(t, ref, VDD) == pytest.approx(130e-12, abs=0.5e-12)


def test_reference_delay_refuses_spread_or_nothing():
    t = np.arange(0, 8 * T_REF, 1e-12)
    ref = square(t, [k * T_REF + 130e-12 + (30e-12 if k == 5 else 0) for k in range(8)])
    with pytest.raises(BenchError):
        settle_bench.reference_delay(t, ref, VDD)
    with pytest.raises(BenchError):
        settle_bench.reference_delay(t, np.zeros_like(t), VDD)


def test_stop_delay_from_source_mid_edges():
    t = np.arange(0, 6 * T_REF, 1e-12)
    mids = np.array([k * T_REF + 0.5e-9 for k in range(5)])
    stop = square(t, mids + 75e-12)
    assert settle_bench.stop_delay(t, stop, mids, VDD) == pytest.approx(75e-12, abs=0.5e-12)
    with pytest.raises(BenchError):
        settle_bench.stop_delay(t, square(t, mids[:3] + 75e-12), mids, VDD)
    with pytest.raises(BenchError):
        settle_bench.stop_delay(t, stop, [], VDD)


def test_step_run_mids_follow_the_step_deck():
    mids = settle_bench.step_run_mids(100e-12)
    assert len(mids) == 2 * len(loop_bench.TDC_SKEWS)
    assert mids[0] == pytest.approx(loop_bench.TDC_WARM_UP * T_REF + 100e-12
                                    + loop_bench.TDC_SKEWS[0])
    assert mids[1] - mids[0] == pytest.approx(T_REF)
    assert mids[2] - mids[1] == pytest.approx(T_REF + loop_bench.TDC_SKEWS[1]
                                              - loop_bench.TDC_SKEWS[0])


def test_update_skews_keep_sign_and_order():
    print("stop 30 ps late at the first conversion, 20 ps early at the second")
    t = np.arange(0, 6 * T_REF, 1e-12)
    conversions = np.array([T_REF + 0.1e-9, 3 * T_REF + 0.1e-9])
    stop = square(t, [conversions[0] + 30e-12, 2 * T_REF + 0.1e-9,
                      conversions[1] - 20e-12, 4 * T_REF + 0.1e-9])
    skews = settle_bench.update_skews(t, stop, VDD, conversions)
    assert skews == pytest.approx([30e-12, -20e-12], abs=0.5e-12)
    with pytest.raises(BenchError):
        settle_bench.update_skews(t, square(t, [5 * T_REF]), VDD, conversions)
    with pytest.raises(BenchError):
        settle_bench.update_skews(t, np.zeros_like(t), VDD, conversions)


# settling

def test_settling_finds_the_last_excursion():
    errors = [6.5, 4.5, 2.5, 1.5, 0.5, -1.5, 0.5, -0.5, 0.5, 0.5, -0.5, 0.5, -0.5, 0.5, 0.5]
    settled_lsb, settled_from = settle_bench.settling(errors)
    assert settled_lsb == 0.5
    assert settled_from == 6


def test_settling_takes_the_worst_of_the_window_in_either_order():
    tail = [0.5, -0.5, 0.5, 0.5, -0.5, 0.5, -0.5]
    assert settle_bench.settling([3.5] + tail + [1.5])[0] == 1.5
    assert settle_bench.settling([3.5, -1.5] + tail)[0] == 1.5
    assert settle_bench.settling([3.5, -2.5] + tail)[0] == 2.5
    assert settle_bench.settling([3.5, 0.5] + tail)[0] == 0.5


def test_settling_with_the_swap_judges_pairs_of_the_window():
    """Words of +-1.5 about zero, as a 1.5-step TDC offset reads with the swap."""
    tail = [1.5, -1.5] * 4
    assert settle_bench.settling([3.5] + tail, swapped=True)[0] == 0.0
    assert settle_bench.settling([3.5] + tail)[0] == 1.5
    assert settle_bench.settling([3.5] + tail[:-1] + [3.5], swapped=True)[0] == 2.5


def test_settling_reports_a_run_that_ends_outside():
    settled_lsb, settled_from = settle_bench.settling([0.5] * 10 + [1.5])
    assert settled_lsb == 1.5
    assert settled_from is None
    assert settle_bench.settling([0.5] * 10)[1] == 0


def test_settling_refuses_short_or_garbled_runs():
    with pytest.raises(BenchError):
        settle_bench.settling([0.5] * 7)
    with pytest.raises(BenchError):
        settle_bench.settling([0.5] * 8 + [float("nan")])
    with pytest.raises(BenchError):
        settle_bench.settling([])


def test_tdc_reading_is_mid_rise():
    assert settle_bench.tdc_reading(0.2) == 0.5
    assert settle_bench.tdc_reading(-0.2) == -0.5
    assert settle_bench.tdc_reading(6.0) == 6.5
    assert settle_bench.tdc_reading(30.0) == 12.5
    assert settle_bench.tdc_reading(-30.0) == -12.5


def test_model_pulls_in_faster_with_more_gain():
    print("model from 6 steps at the typical gain and at twice it")
    slow = settle_bench.predict_errors(6.0, 0.08, 60)
    fast = settle_bench.predict_errors(6.0, 0.16, 60)
    assert slow[0] == 6.5
    slow_from = settle_bench.settling(slow)[1]
    fast_from = settle_bench.settling(fast)[1]
    assert slow_from is not None and fast_from is not None
    assert fast_from < slow_from
    assert 15 < slow_from < 45
    print(f"settled from update {slow_from + 1} and {fast_from + 1}")


def test_model_pulls_negative_errors_up():
    readings = settle_bench.predict_errors(-6.0, 0.08, 60)
    assert readings[0] == -5.5
    assert settle_bench.settling(readings)[1] is not None


def test_model_refuses_a_dead_or_reversed_loop():
    for epsilon in [0.0, -0.08, float("nan")]:
        with pytest.raises(BenchError):
            settle_bench.predict_errors(6.0, epsilon, 60)


def test_planned_updates_stay_within_the_limit():
    updates, settled_from, absorbed_from = settle_bench.planned_updates(6.0, 0.08)
    assert absorbed_from == 0
    assert updates == settled_from + settle_bench.SETTLE_UPDATES + settle_bench.STOP_MARGIN
    updates, _, _ = settle_bench.planned_updates(6.0, 0.01)
    assert updates == settle_bench.MAX_UPDATES


# integrator offset

def test_model_without_offset_is_unchanged():
    readings, integrators = settle_bench.loop_model(6.0, 0.08, 60)
    assert readings == settle_bench.predict_errors(6.0, 0.08, 60)
    assert integrators[0] == pytest.approx(6.5 * settle_bench.BETA)
    assert integrators[1] - integrators[0] == pytest.approx(readings[1] * settle_bench.BETA)


def test_model_offset_drifts_the_phase_its_own_way():
    print("4 codes fast pull 0.2 steps down by 0.32, 4 codes slow push it up by 0.32")
    fast, fast_integrators = settle_bench.loop_model(0.2, 0.08, 3, offset=4.0)
    slow, _ = settle_bench.loop_model(0.2, 0.08, 3, offset=-4.0)
    assert fast[:2] == [0.5, -0.5]
    assert slow[:2] == [0.5, 0.5]
    assert fast_integrators[0] == pytest.approx(4.0 + 0.5 * settle_bench.BETA)


def test_model_absorbs_an_offset_at_the_integral_rate():
    print("4 LSB at beta 2^-8 takes about alpha/beta ln 4 = 266 updates, at 2^-7 half that")
    for offset in [4.0, -4.0]:
        _, integrators = settle_bench.loop_model(6.0, 0.08, 600, offset=offset)
        absorbed = settle_bench.stays_within(integrators, settle_bench.ABSORB_BOUND)
        assert 200 < absorbed < 340
        assert abs(integrators[-1]) < 0.5
        _, faster = settle_bench.loop_model(6.0, 0.08, 600, offset=offset, beta=2.0 ** -7)
        faster_absorbed = settle_bench.stays_within(faster, settle_bench.ABSORB_BOUND)
        assert 0.35 * absorbed < faster_absorbed < 0.65 * absorbed
        print(f"offset {offset:+g}: within one LSB from update {absorbed + 1}, "
              f"{faster_absorbed + 1} at twice the integral gain")


def test_model_refuses_a_garbled_offset():
    with pytest.raises(BenchError):
        settle_bench.loop_model(6.0, 0.08, 60, offset=float("nan"))


def test_planned_updates_with_an_offset_cover_the_absorption():
    updates, settled_from, absorbed_from = settle_bench.planned_updates(
        6.0, 0.08, 4.0, settle_bench.OFFSET_MAX_UPDATES, settle_bench.OFFSET_STOP_MARGIN)
    assert 200 < absorbed_from < settled_from
    planned = settled_from + settle_bench.SETTLE_UPDATES + settle_bench.OFFSET_STOP_MARGIN
    assert updates == min(settle_bench.OFFSET_MAX_UPDATES, planned)
    print(f"offset run: absorbed from update {absorbed_from + 1}, settled from "
          f"{settled_from + 1}, {updates} updates")
    updates, settled_from, absorbed_from = settle_bench.planned_updates(6.0, 0.08, 4.0)
    assert updates == settle_bench.MAX_UPDATES
    assert absorbed_from is None


def test_stays_within_finds_the_last_excursion_in_either_order():
    assert settle_bench.stays_within([4.0, 2.0, 1.5, 0.9, 0.2, -0.4], 1.0) == 3
    assert settle_bench.stays_within([-4.0, -2.0, -1.5, -0.9, -0.2, 0.4], 1.0) == 3
    assert settle_bench.stays_within([0.2, 1.5, 0.2, 0.3], 1.0) == 2
    assert settle_bench.stays_within([0.2, 0.3, 0.2, 1.5], 1.0) is None
    assert settle_bench.stays_within([0.2, -0.3], 1.0) == 0
    with pytest.raises(BenchError):
        settle_bench.stays_within([], 1.0)
    with pytest.raises(BenchError):
        settle_bench.stays_within([0.2, float("nan")], 1.0)


def test_integrator_residues_count_from_the_fitted_code():
    traced = [{"integrator": value} for value in [293.25, 292.5, 290.0, 289.75]]
    residues = settle_bench.integrator_residues(traced, 289.125, 4)
    assert residues == pytest.approx([4.125, 3.375, 0.875, 0.625])
    assert settle_bench.stays_within(residues, settle_bench.ABSORB_BOUND) == 2
    assert len(settle_bench.integrator_residues(traced, 289.125, 5)) == 4
    with pytest.raises(BenchError):
        settle_bench.integrator_residues(traced, 289.125, 6)
    with pytest.raises(BenchError):
        settle_bench.integrator_residues(traced + [{"integrator": float("nan")}], 289.125, 5)


# solver

def test_step_run_adds_only_the_solver_line(tmp_path, monkeypatch):
    print("the TDC step include holds reltol at 1e-4 unless told otherwise")
    monkeypatch.setattr(loop_bench, "run_ngspice", lambda *args: "")
    monkeypatch.setattr(loop_bench.measure, "read_wrdata", lambda path: {})
    monkeypatch.setattr(loop_bench, "tdc_step_fit", lambda data, vdd: (5e-12, 0.0))
    loop_bench.tdc_step_run(tmp_path, VDD, 60e-12, 0.67, None)
    plain = (tmp_path / "tdc_step_run.inc").read_text().splitlines()
    loop_bench.tdc_step_run(tmp_path, VDD, 60e-12, 0.67)
    tight = (tmp_path / "tdc_step_run.inc").read_text().splitlines()
    assert tight[:-1] == plain
    assert tight[-1] == ".options reltol=1e-4"
    assert tight[-1] == f".options {settle_bench.SOLVER_OPTIONS}"
    assert not any(line.startswith(".options") for line in plain)


def test_both_decks_run_at_one_tolerance(tmp_path):
    settle_bench.write_run(tmp_path, [".param tstop=1e-9"])("klu")
    options = (tmp_path / "settle_run.inc").read_text().splitlines()[-1].split()
    assert options == [".options", "klu"] + settle_bench.SOLVER_OPTIONS.split()
    assert "reltol=1e-4" in settle_bench.SOLVER_OPTIONS.split()
    print("settle.sp keeps the step deck's trtol of 7, which ngspice would lower to 1")
    deck = open(os.path.join(ROOT, "benches", "settle.sp")).read().lower()
    assert "\nset xtrtol=7\n" in deck
    assert not any(line.startswith(".options") and "reltol" in line for line in deck.splitlines())


def test_first_reading_bounds_from_the_transfer():
    """At tt the step run read 19 ones from 37 to 58 ps: a first conversion at 52 ps
    with dither 2 (a quarter step of 8.6 ps each) sees 47.7 ps, so it must read 19
    ones, 6.5 steps, and decodes to 7.0 with the dither added back."""
    table = (np.array([-15.3, -5.2, 5.2, 16.0, 27.9, 37.4, 48.1, 58.0]) * 1e-12,
             np.array([11, 13, 14, 15, 17, 19, 19, 19]))
    assert settle_bench.first_reading_bounds(table, 52e-12, 8.6e-12, 2) == (7.0, 7.0)
    assert settle_bench.first_reading_bounds(table, 52e-12, 8.6e-12, 0) == (6.5, 6.5)
    assert settle_bench.first_reading_bounds(table, 32e-12, 8.6e-12, 3) == (2.5 + 0.75, 4.5 + 0.75)
    assert settle_bench.first_reading_bounds(table, 80e-12, 8.6e-12, 1) == (6.75, 12.75)

    # the reading must lie inside and the skew within half a step of the plan
    settle_bench.check_first_reading(7.0, (7.0, 7.0), 6.1, 6.0)
    settle_bench.check_first_reading(7.0, (7.0, 7.0), 5.66, 6.0)
    for first, fitted in [(6.0, 6.0), (7.5, 6.0), (7.0, 6.6), (7.0, 5.4), (7.0, float("nan"))]:
        with pytest.raises(BenchError):
            settle_bench.check_first_reading(first, (7.0, 7.0), fitted, 6.0)
    settle_bench.check_first_reading(-5.5, (-6.0, -5.0), -5.8, -6.0)
    with pytest.raises(BenchError):
        settle_bench.check_first_reading(5.5, (-6.0, -5.0), -5.8, -6.0)


# command line and environment

def test_phase_steps_outside_the_range_fail():
    with pytest.raises(BenchError):
        settle_bench.parse(["--phase-steps", "12"])
    with pytest.raises(BenchError):
        settle_bench.parse(["--phase-steps", "0"])
    assert settle_bench.parse(["--phase-steps", "-6"]).phase_steps == -6.0


def test_offset_option():
    assert settle_bench.parse([]).offset_lsb == 0.0
    assert settle_bench.parse(["--offset-lsb", "4"]).offset_lsb == 4.0
    assert settle_bench.parse(["--offset-lsb", "-4"]).offset_lsb == -4.0
    for garbled in ["nan", "inf", "200"]:
        with pytest.raises(BenchError):
            settle_bench.parse(["--offset-lsb", garbled])


def test_missing_environment_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_VCC"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        settle_bench.main(["--phase-steps", "6"])
