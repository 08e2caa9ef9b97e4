"""TDC threshold sweep"""

import math

import numpy as np
import pytest

import tdc_sweep as sweep_module

PS = 1e-12
STEP = 5.4 * PS

# Uneven thresholds like a vernier's, with narrow steps next to the middle
TRUTH = np.array([(k - 12) * STEP for k in range(25)], dtype=float)
TRUTH[11] = -4.7 * PS
TRUTH[13] = 4.0 * PS
TRUTH[14] = 9.2 * PS
TRUTH[10] = -10.3 * PS
TRUTH += 1.3 * PS


class FakeTdc:
    """Conversions of a TDC with known thresholds, its stop path 15 ps long.

    drift moves the reference edge by that much at each conversion of a
    run, as the reference buffer's coupling settles, noise adds seeded
    time-step noise of that size to every skew, and cluster snaps every
    realised skew to a grid.
    """

    def __init__(self, thresholds=TRUTH, path=15 * PS, cluster=0.0, drift=0.0, noise=0.0):
        self.thresholds = np.asarray(thresholds)
        self.path = path
        self.cluster = cluster
        self.drift = drift
        self.noise = noise
        self.random = np.random.default_rng(7)
        self.rounds = []

    def convert(self, programmed):
        programmed = np.asarray(programmed, dtype=float)
        realised = programmed + self.path + self.drift * np.arange(programmed.size)
        realised = realised + self.noise * self.random.uniform(-1, 1, programmed.size)
        if self.cluster:
            realised = np.round(realised / self.cluster) * self.cluster
        bits = (realised[:, None] > self.thresholds[None, :]).astype(int)
        return programmed, realised, bits

    def run(self, number, plans):
        self.rounds.append([list(plan) for plan in plans])
        return [self.convert(plan) for plan in plans]


def start(tdc):
    return tdc.convert([k * 10 * PS - 15 * PS for k in range(-5, 6)])


def test_sweep_places_the_middle_arbiters_to_a_quarter_picosecond():
    print("sweep: uneven thresholds, 15 ps stop path, each resolved arbiter within 0.125 ps")
    tdc = FakeTdc()
    result = sweep_module.sweep(tdc.run, start(tdc), STEP)
    for k in sweep_module.RESOLVED:
        assert result.high[k] - result.low[k] <= 0.25 * PS
        assert result.thresholds[k] == pytest.approx(TRUTH[k], abs=0.125 * PS)
    assert result.thresholds[13] - result.thresholds[12] == pytest.approx(4.0 * PS, abs=0.25 * PS)
    assert np.all(np.diff(result.thresholds) > 0)
    assert result.rounds <= 7
    assert result.conversions == 11 + sum(len(plan) for plans in tdc.rounds for plan in plans)


@pytest.mark.parametrize("jobs", [1, 2])
def test_sweep_aims_through_a_drifting_reference_edge(jobs):
    print(f"sweep: reference edge drifting 0.15 ps a conversion, 0.15 ps of noise, {jobs} runs a round")
    tdc = FakeTdc(drift=-0.15 * PS, noise=0.15 * PS)
    result = sweep_module.sweep(tdc.run, start(tdc), STEP, jobs=jobs)
    for k in sweep_module.RESOLVED:
        assert result.thresholds[k] == pytest.approx(TRUTH[k], abs=0.125 * PS)
    assert result.rounds <= 10
    if jobs == 2:
        assert len(tdc.rounds[0]) == 2


def test_sweep_fails_when_skews_cluster_wider_than_the_resolution():
    print("sweep: realised skews on a 1 ps grid cannot resolve 0.25 ps, so it fails")
    tdc = FakeTdc(cluster=1.0 * PS)
    with pytest.raises(sweep_module.SweepError, match="still wider than 0.25 ps"):
        sweep_module.sweep(tdc.run, start(tdc), STEP, rounds=6)


def test_sweep_fails_on_a_run_that_reads_fewer_conversions():
    print("sweep: a round that returns one conversion fewer than planned fails")
    tdc = FakeTdc()

    def short_run(number, plans):
        programmed, realised, bits = tdc.convert(plans[0])
        return [(programmed[:-1], realised[:-1], bits[:-1])] + [tdc.convert(p) for p in plans[1:]]

    with pytest.raises(sweep_module.SweepError, match="planned"):
        sweep_module.sweep(short_run, start(tdc), STEP)


def test_brackets_of_a_known_word():
    print("brackets: arbiter k's bracket lies between the skews around its threshold")
    tdc = FakeTdc()
    _, realised, bits = tdc.convert(np.array([-20, -3, 0, 3, 20]) * PS - 15 * PS)
    low, high = sweep_module.brackets(realised, bits)
    assert low[12] == pytest.approx(0.0) and high[12] == pytest.approx(3 * PS)
    assert low[24] == pytest.approx(20 * PS) and high[24] == math.inf
    assert low[0] == -math.inf and high[0] == pytest.approx(-20 * PS)


@pytest.mark.parametrize("garble", ["bubble", "shape", "level", "nan"])
def test_brackets_refuse_a_garbled_table(garble):
    print(f"brackets: a {garble} table fails")
    tdc = FakeTdc()
    _, realised, bits = tdc.convert(np.array([-20, -3, 0, 3, 20]) * PS - 15 * PS)
    if garble == "bubble":
        bits[4, 12] = 0
    elif garble == "shape":
        bits = bits[:, :24]
    elif garble == "level":
        bits = bits * 2
    else:
        realised[2] = math.nan
    with pytest.raises(sweep_module.SweepError):
        sweep_module.brackets(realised, bits)


def test_probes_close_a_one_sided_bracket_from_the_step():
    print("probes: a bracket open above is closed 1.5 steps past its conversion")
    low = np.full(25, -math.inf)
    high = np.full(25, math.inf)
    low[8:17] = np.arange(9) * STEP
    high[8:17] = low[8:17] + 10 * PS
    high[16] = math.inf
    targets = sweep_module.probe_targets(low, high, STEP)
    assert len(targets) == 9
    assert targets[-1] == pytest.approx(low[16] + 0.75 * STEP)
    high[12] = -math.inf
    low[12] = -math.inf
    with pytest.raises(sweep_module.SweepError):
        sweep_module.probe_targets(low, high, STEP)


def test_delays_are_taken_at_the_same_place_in_a_run():
    print("delays: the mean delay at each place in a run, the last place's beyond, "
          "and the residual of the nearest conversions")
    realised = np.array([16, 17, 18, 16.5, 17.5]) * PS
    delay = sweep_module.aimed_delays([0, 0, 0, 0, 0], realised, [0, 1, 2, 0, 1], near=1)
    assert delay(0, 16 * PS) == pytest.approx(16 * PS)
    assert delay(0, 16.5 * PS) == pytest.approx(16.5 * PS)
    assert delay(1, 16.5 * PS) == pytest.approx(17.5 * PS)
    assert delay(5, 18 * PS) == pytest.approx(18 * PS)
    skewed = sweep_module.aimed_delays([0, 0, 0, 0], np.array([10, 11, 30, 31]) * PS, [0, 1, 0, 1])
    assert skewed(0, 10.5 * PS) < skewed(0, 30.5 * PS)
    with pytest.raises(sweep_module.SweepError):
        sweep_module.aimed_delays([], [], [])


def test_sweep_aims_through_a_stop_delay_that_follows_the_skew():
    print("sweep: a stop path 0.03 ps longer for every ps of skew, 0.1 ps of noise")

    class SkewedTdc(FakeTdc):
        def convert(self, programmed):
            programmed = np.asarray(programmed, dtype=float)
            shifted = programmed + 0.03 * (programmed + self.path)
            _, realised, bits = FakeTdc.convert(self, shifted)
            return programmed, realised, bits

    tdc = SkewedTdc(noise=0.1 * PS)
    result = sweep_module.sweep(tdc.run, start(tdc), STEP, jobs=2)
    for k in sweep_module.RESOLVED:
        assert result.thresholds[k] == pytest.approx(TRUTH[k], abs=0.125 * PS)


def test_an_arbiter_that_did_not_narrow_gets_two_conversions():
    print("probes: arbiter 16 missed its bracket, so it gets two conversions")
    low = np.full(25, -math.inf)
    high = np.full(25, math.inf)
    low[8:17] = np.arange(9) * 10 * PS
    high[8:17] = low[8:17] + 0.5 * PS
    targets = sweep_module.probe_targets(low, high, STEP, extra={16: 1})
    assert len(targets) == 10
    inside = [t for t in targets if low[16] < t < high[16]]
    assert inside == pytest.approx([low[16] + 0.5 * PS / 3, low[16] + 1.0 * PS / 3])


def test_brackets_take_a_narrow_overlap_as_the_bracket():
    print("brackets: 1 at 1.00 ps and 0 at 1.10 ps place arbiter 12 within that span")
    skews = np.array([-5.0, 1.0, 1.1, 6.0]) * PS
    bits = (skews[:, None] > TRUTH[None, :]).astype(int)
    bits[1, 12], bits[2, 12] = 1, 0
    low, high = sweep_module.brackets(skews, bits)
    assert low[12] == pytest.approx(1.0 * PS) and high[12] == pytest.approx(1.1 * PS)


def test_split_deals_the_targets_over_the_runs():
    print("split: nine targets over two runs, three over one")
    assert sweep_module.split(list(range(9)), 2) == [[0, 2, 4, 6, 8], [1, 3, 5, 7]]
    assert sweep_module.split([3, 1, 2], 2) == [[1, 2, 3]]


def test_outer_thresholds_run_on_by_the_step_inside_their_brackets():
    print("placed: outer arbiters by the step, clipped into the step run's bracket")
    low = np.array([(k - 12.5) * STEP for k in range(25)])
    high = low + STEP
    low[17] = 30 * PS
    high[17] = 31 * PS
    thresholds, clipped = sweep_module.placed_thresholds(low, high, STEP)
    assert thresholds[12] == pytest.approx(0.0)
    assert thresholds[8] == pytest.approx(thresholds[0] + 8 * STEP)
    assert 30 * PS < thresholds[17] < 31 * PS
    assert thresholds[20] == pytest.approx(thresholds[19] + STEP)
    assert clipped == [17, 18]
    with pytest.raises(sweep_module.SweepError):
        sweep_module.placed_thresholds(low, high, -STEP)
    low[10] = -math.inf
    with pytest.raises(sweep_module.SweepError, match="bracketed"):
        sweep_module.placed_thresholds(low, high, STEP)


def test_conversions_match_their_planned_pairs(monkeypatch):
    print("conversions: each planned skew has one conversion, and a missing one fails")
    t_ref = sweep_module.loop_bench.T_REF
    warm = sweep_module.loop_bench.TDC_WARM_UP
    plan = [-3 * PS, 0.0, 4 * PS]
    edges = np.array([(warm + 2 * i) * t_ref + 30 * PS for i in range(3)])

    def fake_bits(count):
        realised = np.asarray(plan[:count]) + 15 * PS
        words = (realised[:, None] > TRUTH[None, :]).astype(int)
        return lambda data, vdd, least: (edges[:count], realised, words)

    monkeypatch.setattr(sweep_module.loop_bench, "conversion_bits", fake_bits(3))
    programmed, realised, bits = sweep_module.programmed_conversions({}, 1.2, 30 * PS, plan)
    assert list(programmed) == plan
    assert list(bits.sum(axis=1)) == [15, 15, 16]
    monkeypatch.setattr(sweep_module.loop_bench, "conversion_bits", fake_bits(2))
    with pytest.raises(sweep_module.SweepError, match="pairs"):
        sweep_module.programmed_conversions({}, 1.2, 30 * PS, plan)


def test_probes_split_a_shared_bracket_evenly():
    print("probes: three arbiters in one 9 ps bracket get conversions at 2.25, 4.5 and 6.75 ps")
    low = np.full(25, -math.inf)
    high = np.full(25, math.inf)
    low[8:17] = -40 * PS
    high[8:17] = 40 * PS
    low[11:14] = 0.0
    high[11:14] = 9 * PS
    high[:11] = 0.0
    low[14:] = 9 * PS
    low[8:11] = np.array([-20, -10, -5]) * PS
    high[14:17] = np.array([15, 25, 35]) * PS
    targets = sweep_module.probe_targets(low, high, STEP)
    assert [round(t / PS, 3) for t in targets if 0 <= t <= 9 * PS] == [2.25, 4.5, 6.75]
    assert len(targets) == 9
