"""Loop model figures on synthetic responses"""

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_run  # noqa: E402

T = model_run.T_UPDATE
PARAMS = os.path.join(ROOT, "model", "params")


def first_order(f, corner):
    return 1 / (1 + 1j * f / corner)


def second_order(f, natural, damping):
    """Type-II loop: (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * np.asarray(f)
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn**2) / (s**2 + 2 * damping * wn * s + wn**2)


def dense_figures(response):
    f = np.logspace(4, 8, 200001)
    gain = np.abs(response(f))
    below = np.flatnonzero(20 * np.log10(gain) < -3)[0]
    return f[below], 20 * np.log10(gain.max())


# tone response

def test_tone_response_reads_gain_and_phase():
    print("tone: gain 0.7 at -40 degrees under noise")
    rng = np.random.default_rng(5)
    n = 8192
    f = model_run.coherent(0.9e6)
    t = np.arange(n) * T
    stimulus = 4.0 * np.sin(2 * np.pi * f * t)
    response = 2.8 * np.sin(2 * np.pi * f * t - math.radians(40)) + 3.0 + rng.normal(0, 0.5, n)
    h = model_run.tone_response(stimulus, response, f)
    assert abs(h) == pytest.approx(0.7, rel=0.01)
    assert math.degrees(np.angle(h)) == pytest.approx(-40, abs=1)

    # the other way round reads the inverse, so a swapped pair shows
    h_back = model_run.tone_response(response, stimulus, f)
    assert abs(h_back) == pytest.approx(1 / 0.7, rel=0.02)


def test_tone_response_needs_a_stimulus_at_the_offset():
    n = 1024
    f = model_run.coherent(1e6, window=n)
    t = np.arange(n) * T
    tone = np.sin(2 * np.pi * f * t)
    other = np.sin(2 * np.pi * 3 * f * t)
    for stimulus, response in [(np.zeros(n), tone), (other, tone)]:
        with pytest.raises(model_run.ModelError):
            model_run.tone_response(stimulus, response, f)
    with pytest.raises(model_run.ModelError):
        model_run.tone_response(tone, tone[:-1], f)
    bad = tone.copy()
    bad[7] = np.nan
    with pytest.raises(model_run.ModelError):
        model_run.tone_response(tone, bad, f)
    with pytest.raises(model_run.ModelError):
        model_run.tone_response(tone, tone, 0.6 / T)


def test_coherent_offsets_hold_whole_cycles():
    for f in model_run.OFFSETS_HZ:
        moved = model_run.coherent(f)
        cycles = moved * model_run.WINDOW_UPDATES * T
        assert cycles == pytest.approx(round(cycles), abs=1e-9)
        assert moved == pytest.approx(f, rel=0.05)


# bandwidth and peaking

@pytest.mark.parametrize("corner", [0.5e6, 1.0e6, 2.0e6])
def test_first_order_bandwidth(corner):
    print(f"first order, corner {corner / 1e6} MHz")
    offsets = np.array(model_run.OFFSETS_HZ) * (corner / 1e6)
    bandwidth, peaking = model_run.bandwidth_and_peaking(offsets, np.abs(first_order(offsets, corner)))
    assert bandwidth == pytest.approx(corner, rel=0.03)
    assert peaking == 0.0


@pytest.mark.parametrize("natural, damping", [(0.35e6, 0.7), (0.5e6, 1.7), (0.8e6, 0.5)])
def test_second_order_bandwidth_and_peaking(natural, damping):
    bandwidth, peaking = dense_figures(lambda f: second_order(f, natural, damping))
    print(f"second order: wn {natural / 1e6} MHz, zeta {damping}: "
          f"{bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB")
    offsets = np.logspace(np.log10(bandwidth / 20), np.log10(bandwidth * 5), 60)
    measured = model_run.bandwidth_and_peaking(offsets, np.abs(second_order(offsets, natural, damping)))
    assert measured[0] == pytest.approx(bandwidth, rel=0.01)
    assert measured[1] == pytest.approx(peaking, abs=0.03)

    # the dozen offsets of the bench
    scale = bandwidth / 1e6
    offsets = np.array(model_run.OFFSETS_HZ) * scale
    coarse = model_run.bandwidth_and_peaking(offsets, np.abs(second_order(offsets, natural, damping)))
    assert coarse[0] == pytest.approx(bandwidth, rel=0.06)
    assert coarse[1] == pytest.approx(peaking, abs=0.25)


def test_bandwidth_sees_a_factor_of_two():
    offsets = np.array(model_run.OFFSETS_HZ)
    low = model_run.bandwidth_and_peaking(offsets, np.abs(second_order(offsets, 0.4e6, 1.0)))[0]
    high = model_run.bandwidth_and_peaking(offsets, np.abs(second_order(offsets, 0.8e6, 1.0)))[0]
    assert high / low == pytest.approx(2.0, rel=0.05)


# seed sets

def test_averaged_figures_are_the_means_in_any_order():
    sets = [(0.9e6, 0.35), (1.05e6, 0.74), (1.2e6, 0.5)]
    for order in (sets, sets[::-1], [sets[1], sets[2], sets[0]]):
        bandwidth, peaking = model_run.averaged_figures(order)
        print(f"seed sets {order}: {bandwidth / 1e6:.4f} MHz, {peaking:.3f} dB")
        assert bandwidth == pytest.approx(1.05e6, rel=1e-12)
        assert peaking == pytest.approx(0.53, abs=1e-12)


@pytest.mark.parametrize("sets", [
    [],
    [(1e6, 0.5)],
    [(1e6, 0.5), (math.nan, 0.5)],
    [(1e6, 0.5), (-1e6, 0.5)],
    [(1e6, 0.5), (1e6, math.inf)],
    [(1e6, 0.5), (1e6, -0.1)],
    [(1e6, 0.5), (1e6,)],
])
def test_averaged_figures_reject_what_they_cannot_average(sets):
    with pytest.raises(model_run.ModelError):
        model_run.averaged_figures(sets)


def test_seed_sets_average_synthetic_sweeps(monkeypatch, tmp_path):
    # Every run of a set responds as a type-II loop of that set's natural frequency
    natural = [0.45e6, 0.6e6, 0.9e6]
    offsets = [model_run.coherent(f) for f in model_run.OFFSETS_HZ]
    calls = []

    def fake_run(parameters, case, folder, name, trace=False, extra=(), binary=None):
        calls.append((name, case["ref_seed"], case["dco_seed"]))
        number = (case["ref_seed"] - model_run.SEED_SETS[0]) // 100
        n = model_run.WINDOW_UPDATES + model_run.SETTLE_UPDATES
        t = np.arange(n) * T
        f = case["ref_mod_hz"]
        h = second_order(f, natural[number], 1.0)
        stimulus = case["ref_mod_ps"] * np.sin(2 * np.pi * f * t)
        response = abs(h) * case["ref_mod_ps"] * np.sin(2 * np.pi * f * t + np.angle(h))
        columns = {"update": np.arange(n, dtype=float), "modulate": np.ones(n),
                   "ref_mod_ps": stimulus, "out_ps": response}
        return {"first_lock_update": 100.0, "lock_time_us": 1.0}, columns

    monkeypatch.setattr(model_run, "run_case", fake_run)
    (bandwidth, peaking), per_set = model_run.seed_averaged_sweep({}, tmp_path, offsets, 1.0, "bw", 1)
    truth = [dense_figures(lambda f, wn=wn: second_order(f, wn, 1.0)) for wn in natural]
    print("sets: " + ", ".join(f"{b / 1e6:.3f} MHz {p:.2f} dB" for b, p in per_set)
          + f"; mean {bandwidth / 1e6:.3f} MHz {peaking:.2f} dB")
    for (measured, measured_peaking), (true, true_peaking) in zip(per_set, truth):
        assert measured == pytest.approx(true, rel=0.06)
        assert measured_peaking == pytest.approx(true_peaking, abs=0.25)
    assert bandwidth == pytest.approx(np.mean([b for b, _ in truth]), rel=0.06)
    assert bandwidth == pytest.approx(np.mean([b for b, _ in per_set]), rel=1e-12)
    assert peaking == pytest.approx(np.mean([p for _, p in per_set]), abs=1e-12)

    # Each set runs every offset once, with seeds and names of its own
    assert len(calls) == len(offsets) * len(model_run.SEED_SETS)
    assert len({name for name, _, _ in calls}) == len(calls)
    assert len({seed for _, seed, _ in calls} | {seed for _, _, seed in calls}) == 2 * len(calls)


def test_bandwidth_rejects_what_it_cannot_read():
    offsets = np.array(model_run.OFFSETS_HZ)
    gains = np.abs(first_order(offsets, 1e6))
    cases = [
        (offsets[:3], gains[:3]),
        (offsets, gains[:-1]),
        (offsets, np.abs(first_order(offsets, 0.02e6))),
        (offsets, np.abs(first_order(offsets, 50e6))),
        (offsets, np.where(np.arange(gains.size) == 4, np.nan, gains)),
        (offsets, -gains),
        (np.where(np.arange(offsets.size) == 3, offsets[2], offsets), gains),
    ]
    for frequencies, magnitudes in cases:
        with pytest.raises(model_run.ModelError):
            model_run.bandwidth_and_peaking(frequencies, magnitudes)


def test_worst_bandwidth_in_both_orders():
    assert model_run.worst_bandwidth([0.5e6, 1.9e6]) == 1.9e6
    assert model_run.worst_bandwidth([1.9e6, 0.5e6]) == 1.9e6
    assert model_run.worst_bandwidth([0.45e6, 1.5e6]) == 0.45e6
    assert model_run.worst_bandwidth([1.5e6, 0.45e6]) == 0.45e6
    assert model_run.worst_bandwidth([2.4e6, 0.9e6]) == 2.4e6
    for bad in ([], [0.0, 1e6], [math.nan]):
        with pytest.raises(model_run.ModelError):
            model_run.worst_bandwidth(bad)


# lock time

def test_worst_lock_in_both_orders():
    assert model_run.worst_lock([("a", 12.5), ("b", 15.25)]) == ("b", 15.25)
    assert model_run.worst_lock([("b", 15.25), ("a", 12.5)]) == ("b", 15.25)
    assert model_run.worst_lock([("a", 12.5), ("never", -1.0), ("b", 15.0)]) == ("never", math.inf)
    with pytest.raises(model_run.ModelError):
        model_run.worst_lock([])


def test_lock_cases_cover_the_residual_and_phase():
    parameters = model_run.load_parameters(os.path.join(PARAMS, "tt.json"))
    cases = model_run.lock_cases(parameters)
    residuals = sorted({round(residual) for residual, _, _ in cases})
    phases = sorted({phase for _, phase, _ in cases})
    below, above = model_run.gaps_around_target(parameters)
    print(f"gaps {below / 1e6:.2f} and {above / 1e6:.2f} MHz, {len(cases)} starts")
    assert below == pytest.approx(25.2e6, rel=0.02) and above == pytest.approx(25.6e6, rel=0.02)
    assert residuals[0] == pytest.approx(-(above / 2 + model_run.F_COUNT), abs=1)
    assert residuals[-1] == pytest.approx(below / 2 + model_run.F_COUNT, abs=1)
    assert len(residuals) == 7 and len(cases) == 7 * len(phases)
    assert min(phases) == -8 and max(phases) >= 7
    bands = np.array(parameters["band_hz"])
    for residual, _, case in cases:
        shifted = bands + case["band_shift_hz"]
        nearest = shifted[np.argmin(np.abs(shifted - 5e9 - residual))]
        assert nearest - 5e9 == pytest.approx(residual, abs=1e3)


@pytest.mark.parametrize("side", ["below", "above"])
def test_lock_residuals_take_each_side_of_a_trim_step(side):
    print(f"lock sweep: a 14 MHz trim step {side} the band nearest 5 GHz widens that side alone")
    bands = 4.9e9 + 25e6 * np.arange(32) - 16 * 25e6
    step_at = 16 if side == "below" else 17
    bands[step_at:] += 14e6
    bands -= bands[16] - 5.001e9
    residuals = model_run.lock_residuals({"band_hz": list(bands)})
    wide, narrow = 39e6 / 2 + model_run.F_COUNT, 25e6 / 2 + model_run.F_COUNT
    lowest, highest = (-narrow, wide) if side == "below" else (-wide, narrow)
    assert residuals[0] == pytest.approx(lowest, abs=1)
    assert residuals[-1] == pytest.approx(highest, abs=1)
    middle = 39e6 / 2 if side == "below" else -39e6 / 2
    assert any(r == pytest.approx(middle, abs=1) for r in residuals)
    assert 0.0 in residuals and len(residuals) == 7


@pytest.mark.parametrize("first, second", [(20e6, 35e6), (35e6, 20e6)])
def test_widest_gap_and_the_gaps_around_the_target(first, second):
    bands = 4.6e9 + 25e6 * np.arange(32)
    bands[5:] += first - 25e6
    bands[20:] += second - 25e6
    code, gap = model_run.widest_gap(bands)
    assert (code, gap) == pytest.approx((20, second) if second > first else (5, first))
    nearest = 19
    shifted = list(bands - bands[nearest] + 5e9)
    assert model_run.gaps_around_target({"band_hz": shifted}) == pytest.approx((25e6, second))
    assert model_run.gaps_around_target({"band_hz": list(bands - bands[31] + 5e9)}) == \
        pytest.approx((25e6, 25e6))
    with pytest.raises(model_run.ModelError):
        model_run.widest_gap([5e9])


# outputs after reset

def trace_pair(n=20):
    columns = {name: np.zeros(n) for name in model_run.LOGIC_COLUMNS}
    columns["update"] = np.arange(n, dtype=float)
    return columns, {name: column.copy() for name, column in columns.items()}


def test_x_sensitive_counts_only_after_reset():
    first, second = trace_pair()
    assert model_run.x_sensitive(first, second) == 0
    second["fine"][1] = 300
    assert model_run.x_sensitive(first, second) == 0
    second["lock"][10] = 1
    second["dither"][12] = 2
    second["fine"][12] = 2
    assert model_run.x_sensitive(first, second) == 2
    del second["lol"]
    with pytest.raises(model_run.ModelError):
        model_run.x_sensitive(first, second)
    first, second = trace_pair()
    with pytest.raises(model_run.ModelError):
        model_run.x_sensitive(first, {name: column[:-1] for name, column in second.items()})


# parameters

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_files_load(corner):
    parameters = model_run.load_parameters(os.path.join(PARAMS, f"{corner}.json"))
    below, above = model_run.gaps_around_target(parameters)
    lsb = parameters["fine_bit_hz"][0]
    print(f"{corner}: gaps {below / 1e6:.1f} and {above / 1e6:.1f} MHz, fine LSB {lsb / 1e3:.1f} kHz")
    assert 20e6 < below < 31e6 and 20e6 < above < 31e6
    residual = model_run.nominal_residual(parameters)
    assert -above / 2 < residual < below / 2
    assert parameters["fine_bit_hz"][8] == pytest.approx(256 * lsb)
    # swept thresholds: zero skew reads +-0.5, steps near one step
    step = parameters["tdc_step_ps"][0]
    thresholds = np.array(parameters["tdc_threshold_ps"])
    assert thresholds[11] < 0 < thresholds[13]
    assert np.all(np.abs(np.diff(thresholds[8:17]) / step - 1) < 0.25)
    assert parameters["tdc_offset_ps"] == [0.0]


def test_parameters_fail_when_missing_or_garbled(tmp_path):
    good = json.loads(open(os.path.join(PARAMS, "tt.json")).read())
    edits = [
        lambda d: d.pop("band_hz"),
        lambda d: d.pop("tdc_offset_ps"),
        lambda d: d.__setitem__("tdc_offset_ps", None),
        lambda d: d.__setitem__("fine_bit_hz", d["fine_bit_hz"][:8]),
        lambda d: d.__setitem__("band_hz", d["band_hz"][::-1]),
        lambda d: d.__setitem__("tdc_step_ps", "7.2"),
        lambda d: d.__setitem__("dither_step_ps", float("nan")),
        lambda d: d.__setitem__("tdc_threshold_ps", [0.0] * 25),
        lambda d: d.__setitem__("dco_noise_ps", -0.1),
    ]
    for index, edit in enumerate(edits):
        data = json.loads(json.dumps(good))
        edit(data)
        path = tmp_path / f"bad{index}.json"
        path.write_text(json.dumps(data))
        with pytest.raises(model_run.ModelError):
            model_run.load_parameters(path)
    trimmed = json.loads(json.dumps(good))
    for code in model_run.TRIM_CODES:
        trimmed["band_hz"][code:] = [f - 40e6 for f in trimmed["band_hz"][code:]]
    path = tmp_path / "trim_falls.json"
    path.write_text(json.dumps(trimmed))
    assert model_run.load_parameters(path)["band_hz"][16] < model_run.load_parameters(path)["band_hz"][15]
    trimmed["band_hz"][12:] = [f - 40e6 for f in trimmed["band_hz"][12:]]
    path.write_text(json.dumps(trimmed))
    with pytest.raises(model_run.ModelError, match="at code 12"):
        model_run.load_parameters(path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"band_hz": [1, 2,')
    with pytest.raises(model_run.ModelError):
        model_run.load_parameters(garbled)
    with pytest.raises(OSError):
        model_run.load_parameters(tmp_path / "missing.json")
