"""Model bench fits and parameter file on synthetic runs"""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402
import tdc_sweep  # noqa: E402

CODES = model_bench.BAND_CODES
TRIMS = model_bench.TRIM_CODES


def tank_bands(f0=4.6e9, slope=0.0107, curve=-4e-5, trims=(0.0, 0.0, 0.0), extra=None):
    """Bands of a tank whose capacitance is quadratic in the code, with trim steps.

    Each step adds a fixed capacitance from its code up, sized to move the
    band at that code by the given Hz. extra is one more (code, Hz) step.
    """
    code = np.arange(32)
    inverse_square = (1 - slope * code - curve * code**2) / f0**2
    steps = list(zip(TRIMS, trims)) + ([extra] if extra else [])
    for boundary, step in sorted(steps):
        before = 1 / math.sqrt(inverse_square[boundary])
        inverse_square = inverse_square + (1 / (before + step) ** 2 - 1 / before**2) * (code >= boundary)
    return 1 / np.sqrt(inverse_square)


def swept(step=9.0e-12, zero=1.5e-12, middle=(-0.8e-12, 0.6e-12)):
    """A threshold sweep whose steps next to arbiter 12 are uneven."""
    thresholds = np.array([zero + (k - 12) * step for k in range(25)])
    thresholds[11] += middle[0]
    thresholds[13] += middle[1]
    low = thresholds - 0.1e-12
    high = thresholds + 0.1e-12
    return tdc_sweep.Sweep(list(thresholds), low, high, [], 60, 6)


def run_data(frequency, t_end=2.5e-9, fctl=None):
    t = np.arange(0, t_end + 1e-15, 4e-12)
    data = {"time": t, "dcol": 0.7 * np.sin(2 * np.pi * frequency * t + 0.3)}
    for bit in range(9):
        data[f"v(xcore.fctl{bit})"] = np.full(t.size, 0.1 if fctl is None else fctl[bit])
    return data


# band table

def test_trim_follows_the_upper_coarse_bits():
    print("trim: coarse[4:3] 00 gives 3, 01 gives 2, 10 gives 1, 11 gives 0")
    assert [model_bench.trim_state(c) for c in [0, 7, 8, 15, 16, 23, 24, 31]] == [3, 3, 2, 2, 1, 1, 0, 0]
    assert TRIMS == (8, 16, 24)
    for boundary in TRIMS:
        assert boundary - 1 in CODES and boundary in CODES


def test_band_fit_recovers_a_quadratic_capacitance():
    print("band fit: a tank without trim steps, every code back within 20 kHz, steps zero")
    truth = tank_bands()
    fit = model_bench.band_fit({c: truth[c] for c in CODES})
    assert np.max(np.abs(np.array(fit.table) - truth)) < 20e3
    assert max(abs(v) for v in fit.residuals.values()) < 1e3
    assert max(abs(v) for v in fit.left_out.values()) < 50e3
    assert all(abs(fit.trim_steps[b]) < 20e3 for b in TRIMS)
    assert fit.band_step == pytest.approx((truth[-1] - truth[0]) / 31, rel=1e-6)
    assert fit.bank_step == pytest.approx(fit.band_step, rel=1e-6)
    assert model_bench.nearest_band(fit.table) == int(np.argmin(np.abs(truth - 5e9)))


@pytest.mark.parametrize("trims", [
    (14e6, 14e6, 14e6), (-14e6, -14e6, -14e6), (4e6, 30e6, 4e6), (0.0, -9e6, 20e6),
    (40e6, 40e6, 40e6), (-40e6, -40e6, -40e6)])
def test_band_fit_recovers_known_trim_steps(trims):
    print("band fit: trim steps of " + ", ".join(f"{t / 1e6:+.0f}" for t in trims)
          + " MHz back within 20 kHz, every code within 20 kHz on either side of a step")
    truth = tank_bands(trims=trims)
    fit = model_bench.band_fit({c: truth[c] for c in CODES})
    for boundary, step in zip(TRIMS, trims):
        print(f"  coarse {boundary}: {fit.trim_steps[boundary] / 1e6:+.4f} MHz")
        assert fit.trim_steps[boundary] == pytest.approx(step, abs=20e3)
    assert np.max(np.abs(np.array(fit.table) - truth)) < 20e3
    assert max(abs(v) for v in fit.left_out.values()) < 50e3
    plain = model_bench.band_fit({c: tank_bands()[c] for c in CODES})
    assert fit.bank_step == pytest.approx(plain.bank_step, rel=1e-4)
    assert fit.band_step == pytest.approx((truth[-1] - truth[0]) / 31, rel=1e-6)


def test_band_fit_reads_another_tank():
    print("band fit: a tank with half the slope reads its own, smaller band step")
    truth = tank_bands(slope=0.00535, curve=-2e-5, trims=(7e6, 7e6, 7e6))
    fit = model_bench.band_fit({c: truth[c] for c in CODES})
    assert fit.bank_step < 0.55 * model_bench.band_fit({c: tank_bands()[c] for c in CODES}).bank_step
    assert np.max(np.abs(np.array(fit.table) - truth)) < 20e3


@pytest.mark.parametrize("code", [3, 4, 12, 20, 28])
def test_band_fit_refuses_a_step_at_another_code(code):
    print(f"band fit: a 14 MHz step at coarse {code}, where no trim steps, fails the others' fit")
    truth = tank_bands(trims=(14e6, 14e6, 14e6), extra=(code, 14e6))
    with pytest.raises(model_bench.BenchError, match="fit of the other runs misses coarse"):
        model_bench.band_fit({c: truth[c] for c in CODES}, residual_tolerance=math.inf)
    with pytest.raises(model_bench.BenchError, match="misses coarse"):
        model_bench.band_fit({c: truth[c] for c in CODES})


@pytest.mark.parametrize("code", CODES)
def test_band_fit_refuses_a_run_off_the_curve(code):
    print(f"band fit: coarse {code} 1 MHz off passes, 16 MHz off fails")
    truth = tank_bands(trims=(14e6, 14e6, 14e6))
    measured = {c: truth[c] for c in CODES}
    measured[code] += 1e6
    model_bench.band_fit(measured)
    measured[code] += 15e6
    with pytest.raises(model_bench.BenchError, match="misses coarse"):
        model_bench.band_fit(measured)


def test_band_fit_refuses_garbled_input():
    print("band fit: one run in a trim state, swapped, not finite, outside the code range, none")
    truth = tank_bands(trims=(14e6, 14e6, 14e6))
    for missing, state in [(7, 3), (15, 2), (23, 1), (31, 0)]:
        with pytest.raises(model_bench.BenchError, match=f"trim {state} has 1 measured"):
            model_bench.band_fit({c: truth[c] for c in CODES if c != missing})
    with pytest.raises(model_bench.BenchError, match="trim 3 has 1 measured"):
        model_bench.band_fit({c: truth[c] for c in [0, 8, 16, 24, 31]})
    with pytest.raises(model_bench.BenchError, match="trim 3 has 0"):
        model_bench.band_fit({})
    swapped = {c: truth[c] for c in CODES}
    swapped[8], swapped[16] = swapped[16], swapped[8]
    with pytest.raises(model_bench.BenchError, match="do not rise"):
        model_bench.band_fit(swapped)
    across = {c: truth[c] for c in CODES}
    across[7], across[8] = across[8], across[7]
    with pytest.raises(model_bench.BenchError, match="misses coarse"):
        model_bench.band_fit(across)
    for garbled in [math.nan, -truth[24], "5.2e9 Hz", None]:
        broken = {c: truth[c] for c in CODES}
        broken[24] = garbled
        with pytest.raises(model_bench.BenchError, match="positive"):
            model_bench.band_fit(broken)
    outside = {c: truth[c] for c in CODES}
    outside[32] = outside.pop(31)
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.band_fit(outside)
    word = {c: truth[c] for c in CODES}
    word["31"] = word.pop(31)
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.band_fit(word)


# band search reach

@pytest.mark.parametrize("first, second", [(30e6, 44e6), (44e6, 30e6)])
def test_widest_gap_in_both_orders(first, second):
    print(f"reach: gaps of {first / 1e6:.0f} and {second / 1e6:.0f} MHz among 25 MHz ones")
    gaps = np.full(31, 25e6)
    gaps[7], gaps[23] = first, second
    table = 4.6e9 + np.concatenate([[0.0], np.cumsum(gaps)])
    reach, code, gap = model_bench.search_reach(list(table))
    assert (code, gap) == ((8, first) if first > second else (24, second))
    assert reach == pytest.approx(max(first, second) / 2 + 156.25e6 / 32, abs=1)


def test_widest_gap_of_a_fitted_trim_table():
    print("reach: 14 MHz trim steps widen the gap at 24, the widest of the tank, by 14 MHz")
    plain = tank_bands()
    truth = tank_bands(trims=(14e6, 14e6, 14e6))
    fit = model_bench.band_fit({c: truth[c] for c in CODES})
    reach, code, gap = model_bench.search_reach(fit.table)
    assert code == 24
    assert gap == pytest.approx(truth[24] - truth[23], abs=50e3)
    assert 14e6 < gap - (plain[24] - plain[23]) < 15e6
    assert reach == pytest.approx(gap / 2 + 4.8828e6, abs=1e3)
    negative = model_bench.band_fit({c: tank_bands(trims=(-14e6,) * 3)[c] for c in CODES})
    assert model_bench.search_reach(negative.table)[1] == 31


def test_reach_figures_fail_a_short_fine_span():
    print("reach: a fine half-span of 61 MHz holds 44 MHz gaps, 20 MHz does not")
    table = 4.6e9 + np.concatenate([[0.0], np.cumsum(np.full(31, 25e6))])
    table[24:] += 19e6
    lines, failure = model_bench.reach_figures(list(table), [240e3 * (1 << k) for k in range(9)])
    values = dict(line.split(" = ") for line in lines)
    assert float(values["band_gap_max_mhz"]) == pytest.approx(44.0)
    assert values["band_gap_max_code"] == "24"
    assert float(values["band_search_reach_mhz"]) == pytest.approx(22.0 + 4.883, abs=1e-3)
    assert float(values["fine_half_span_mhz"]) == pytest.approx(511 * 0.24 / 2, abs=1e-3)
    assert failure is None
    _, failure = model_bench.reach_figures(list(table), [78e3 * (1 << k) for k in range(9)])
    assert failure and "less than half the widest band gap" in failure
    with pytest.raises(model_bench.BenchError):
        model_bench.search_reach([5e9])
    with pytest.raises(model_bench.BenchError):
        model_bench.search_reach([5e9, math.nan, 5.1e9])


# fine bank

def test_fine_gains_from_three_runs():
    print("fine gains: quadratic 240 kHz a code at 256, bit k is 2^k times the step there")
    base, slope, bend = 4.96e9, 240e3, 50.0

    def f(code):
        return base + slope * (code - 256) + bend * (code - 256) ** 2

    target = f(272)
    low, high = [0.0] * 9, [1.2] * 9
    curve, code, gains = model_bench.fine_gains([f(0), f(256), f(511)], low, high, target)
    assert code == 272
    local = slope + 2 * bend * 16
    assert gains[0] == pytest.approx(local, rel=1e-6)
    assert gains[8] == pytest.approx(256 * local, rel=1e-6)
    assert gains[3] / gains[2] == pytest.approx(2)


def test_fine_gains_refuse_bad_runs():
    print("fine gains: swapped runs, a dead bit, a missing node")
    good = [4.93e9, 4.99e9, 5.05e9]
    low, high = [0.0] * 9, [1.2] * 9
    with pytest.raises(model_bench.BenchError, match="does not rise"):
        model_bench.fine_gains([good[2], good[1], good[0]], low, high)
    dead = list(high)
    dead[4] = 0.1
    with pytest.raises(model_bench.BenchError, match="fine bit 4"):
        model_bench.fine_gains(good, low, dead)
    with pytest.raises(model_bench.BenchError, match="8 control nodes"):
        model_bench.fine_gains(good, low[:8], high[:8])


# oscillator readings

def test_reading_of_a_short_run():
    print("reading: 5.0123 GHz over 1.5 to 2.5 ns, fine nodes averaged")
    fctl = [0.01 * k for k in range(9)]
    frequency, levels = model_bench.oscillator_reading(run_data(5.0123e9, fctl=fctl))
    assert frequency == pytest.approx(5.0123e9, abs=0.2e6)
    assert levels == pytest.approx(fctl)


def test_reading_refuses_a_short_or_garbled_run():
    print("reading: a run that ends early, a missing fine node, no dcol")
    with pytest.raises(model_bench.BenchError, match="ends at"):
        model_bench.oscillator_reading(run_data(5e9, t_end=2.0e-9))
    data = run_data(5e9)
    del data["v(xcore.fctl7)"]
    with pytest.raises(model_bench.BenchError, match="fctl7"):
        model_bench.oscillator_reading(data)
    data = run_data(5e9)
    del data["dcol"]
    with pytest.raises(model_bench.BenchError, match="dcol"):
        model_bench.oscillator_reading(data)


def test_short_kicked_run_starts_on_the_sparse_solver(tmp_path, monkeypatch):
    print("oscillator: a 2.5 ns kicked run on sparse, then KLU after a singular matrix")
    (tmp_path / ".spiceinit").write_text("")
    (tmp_path / "corner.inc").write_text("")
    calls = []

    def fake_ngspice(folder, deck, name, stage, outputs):
        calls.append((folder / "osc_run.inc").read_text())
        if len(calls) == 1:
            (folder / f"{name}.log").write_text("Warning: singular matrix\n")
            raise loop_bench.BenchError("ngspice failed")
        data = run_data(5.0e9)
        names = ["time", "dcol"] + [f"v(xcore.fctl{k})" for k in range(9)]
        rows = np.column_stack([data[n] for n in names])
        np.savetxt(folder / f"{name}_osc.txt", rows, header=" ".join(names), comments="")
        return ""

    monkeypatch.setattr(loop_bench, "run_ngspice", fake_ngspice)
    oscillator = loop_bench.Oscillator(tmp_path, length=model_bench.SHORT_RUN,
                                       stimulus=model_bench.KICK, solvers=model_bench.SOLVERS)
    data, _ = oscillator.run("band_c08", 8, 256, "* saved nodesets\n")
    assert ".param tstop=2.500000e-09" in calls[0] and ".options sparse" in calls[0]
    assert ".options klu" in calls[1]
    assert "ikick col_p col_n" in (tmp_path / "band_c08" / "osc_nodesets.inc").read_text()
    assert (tmp_path / "band_c08" / "band_c08_sparse.log").is_file()
    assert model_bench.oscillator_reading(data)[0] == pytest.approx(5.0e9, abs=0.2e6)


def test_oscillator_defaults_are_the_loop_bench_runs(tmp_path, monkeypatch):
    print("oscillator: with no options a run is 7 ns on KLU with no kick")
    (tmp_path / ".spiceinit").write_text("")
    (tmp_path / "corner.inc").write_text("")
    seen = []

    def fake_ngspice(folder, deck, name, stage, outputs):
        seen.append((folder / "osc_run.inc").read_text())
        raise loop_bench.BenchError("stop here")

    monkeypatch.setattr(loop_bench, "run_ngspice", fake_ngspice)
    (tmp_path / "osc_c16").mkdir()
    (tmp_path / "osc_c16" / "osc_c16.log").write_text("no convergence\n")
    with pytest.raises(loop_bench.BenchError, match="stop here"):
        loop_bench.Oscillator(tmp_path).run("osc_c16", 16, 256, "* nodesets\n")
    assert ".param tstop=7.000000e-09" in seen[0] and ".options klu" in seen[0]
    assert "ikick" not in (tmp_path / "osc_c16" / "osc_nodesets.inc").read_text()


# band runs of a corner

class FakeOscillator:
    """Oscillator runs that read a known table, a 240 kHz fine LSB and no deck."""

    table = None
    runs = []

    def __init__(self, folder, length=None, stimulus="", solvers=()):
        self.nodesets = None
        self.voltages = None
        self.coarse = {}

    def reading(self, coarse, fine, t_end):
        level = {0: 0.0, 256: 0.6, 511: 1.2}[fine]
        frequency = self.table[coarse] + 240e3 * (fine - 256)
        return run_data(frequency, t_end=t_end, fctl=[level] * 9)

    def coarse_run(self, coarse):
        FakeOscillator.runs.append((coarse, 256))
        self.nodesets = "* nodesets\n"
        self.voltages = {"xrefbuf.in": 0.6}
        self.coarse[coarse] = float(self.table[coarse])
        return self.reading(coarse, 256, 7e-9), None

    def run(self, name, coarse, fine, nodesets):
        FakeOscillator.runs.append((coarse, fine))
        return self.reading(coarse, fine, 2.5e-9), None


@pytest.mark.parametrize("trims", [(14e6, 14e6, 14e6), (-14e6, 0.0, 25e6)])
def test_measure_corner_runs_both_sides_of_each_trim_step(tmp_path, monkeypatch, trims):
    print("corner: runs at 0, 7, 8, 15, 16, 23, 24 and 31, the band nearest 5 GHz at fine 0, "
          "256 and 511, and a table back within 0.3 MHz")
    truth = tank_bands(f0=4.62e9, trims=trims)
    FakeOscillator.table = truth
    FakeOscillator.runs = []
    monkeypatch.setattr(loop_bench, "Oscillator", FakeOscillator)
    monkeypatch.setattr(loop_bench, "refbuf_delay", lambda data, vdd: 30e-12)
    monkeypatch.setattr(loop_bench, "tdc_step_runs", lambda *args: (7.5e-12, 1.0e-12, None))
    sweep = swept(7.5e-12, 1.0e-12)
    monkeypatch.setattr(model_bench, "threshold_sweep", lambda folder, vdd, delay, bias, step: sweep)
    result = model_bench.measure_corner(tmp_path, 1.2)
    assert result["sweep"] is sweep
    fit = result["fit"]
    nearest = int(np.argmin(np.abs(truth - 5e9)))
    band_runs = sorted(code for code, fine in FakeOscillator.runs if fine == 256)
    assert band_runs == sorted(set(CODES) | {nearest})
    assert sorted(fine for code, fine in FakeOscillator.runs if code == nearest) == [0, 256, 511]
    assert result["coarse"] == nearest
    assert np.max(np.abs(np.array(result["bands"]) - truth)) < 0.3e6
    for boundary, step in zip(TRIMS, trims):
        assert fit.trim_steps[boundary] == pytest.approx(step, abs=0.3e6)
    assert result["gains"][0] == pytest.approx(240e3, rel=0.01)
    assert "step at each collector trim code (8, 16, 24)" in result["band_source"]


# TDC and the parameter file

def test_thresholds_are_the_swept_ones_less_the_delay_ahead_of_the_swap():
    print("TDC: swept thresholds kept as measured, less a delay of 0.5 ps")
    sweep = swept()
    thresholds = model_bench.tdc_thresholds(sweep.thresholds, 0.5e-12)
    assert len(thresholds) == 25
    assert thresholds[12] == pytest.approx(1.0e-12)
    assert thresholds[13] - thresholds[12] == pytest.approx(9.6e-12)
    assert thresholds[12] - thresholds[11] == pytest.approx(9.8e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.tdc_thresholds(sweep.thresholds[::-1])
    with pytest.raises(model_bench.BenchError):
        model_bench.tdc_thresholds(sweep.thresholds[:24])
    with pytest.raises(model_bench.BenchError):
        model_bench.tdc_thresholds([math.nan] + sweep.thresholds[1:])


def test_threshold_sweep_needs_the_step_run(tmp_path):
    print("TDC: a sweep with no step run's waveforms fails")
    for shared in [".spiceinit", "corner.inc"]:
        (tmp_path / shared).write_text("* empty\n")
    with pytest.raises((model_bench.BenchError, OSError, ValueError)):
        model_bench.threshold_sweep(tmp_path, 1.2, 30e-12, 0.6, 7e-12)
    (tmp_path / "tdc_step_tdc_step.txt").write_text("time v(ref)\n0 garbled\n")
    with pytest.raises((model_bench.BenchError, OSError, ValueError, KeyError)):
        model_bench.threshold_sweep(tmp_path, 1.2, 30e-12, 0.6, 7e-12)


def test_parameter_file_loads_and_keeps_the_dither_ratio(tmp_path):
    print("parameter file: measured values in place, sources named, the model reads it")
    typed = model_bench.typed_parameters("tt")
    bands = list(tank_bands())
    gains = [240e3 * (1 << k) for k in range(9)]
    sweep = swept()
    data = model_bench.corner_parameters(typed, "tt", bands, "band runs", gains, "fine runs",
                                         9.0e-12, 1.5e-12, "tdc run", -2.5e-12, sweep)
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(data))
    parameters = model_run.load_parameters(path)
    assert parameters["tdc_step_ps"] == [9.0]
    # zeros of +1.5 and -2.5 ps: core offset +2.0 ps, delay ahead of the swap -0.5 ps
    assert parameters["tdc_threshold_ps"][12] == pytest.approx(2.0)
    assert parameters["tdc_threshold_ps"][13] == pytest.approx(2.0 + 9.6)
    assert parameters["tdc_threshold_ps"][11] == pytest.approx(2.0 - 9.8)
    assert parameters["tdc_common_delay_ps"] == [pytest.approx(-0.5)]
    assert parameters["tdc_offset_ps"] == [0.0]
    held = model_bench.corner_parameters(typed, "tt", bands, "band runs", gains, "fine runs",
                                         9.0e-12, 1.5e-12, "tdc run", None, sweep)
    assert held["tdc_threshold_ps"][12] == pytest.approx(1.5)
    assert held["tdc_threshold_ps"][13] == pytest.approx(1.5 + 9.6)
    assert "Arbiters 8 to 16 at the middle of their brackets" in held["sources"]["tdc_threshold_ps"]
    assert held["tdc_common_delay_ps"] == 0.0
    assert parameters["band_hz"][16] == pytest.approx(bands[16], abs=1)
    assert parameters["fine_bit_hz"][8] == pytest.approx(256 * 240e3)
    ratio = typed["dither_step_ps"] / (typed["tdc_step_ps"] / 4)
    assert parameters["dither_step_ps"][0] == pytest.approx(9.0 / 4 * ratio, rel=1e-3)
    assert parameters["dco_start_ns"] == [typed["dco_start_ns"]]
    assert data["sources"]["band_hz"] == "band runs"
    assert data["sources"]["tdc_step_ps"] == "tdc run"


def test_parameter_file_needs_a_typed_corner(tmp_path):
    print("parameter file: a corner with no typed file fails")
    with pytest.raises(model_bench.BenchError, match="no typed parameters"):
        model_bench.typed_parameters("nokit")
    (tmp_path / "tt.json").write_text("{not json")
    with pytest.raises(model_bench.BenchError, match="not JSON"):
        model_bench.typed_parameters("tt", folder=tmp_path)


# model build

def test_model_builds_into_the_run_folder(tmp_path, monkeypatch):
    print("build: the binary lands in the run folder, and a failed build fails")
    source = tmp_path / "model"
    source.mkdir()
    (source / "Makefile").write_text("build:\n\tmkdir -p $(OBJ) && touch $(OBJ)/txclock_model\n")
    monkeypatch.setattr(model_run, "MODEL", source)
    monkeypatch.setattr(model_run, "BINARY", tmp_path / "shared" / "txclock_model")
    run = tmp_path / "run"
    run.mkdir()
    model_bench.build_model(run)
    assert model_run.BINARY == run / "obj" / "txclock_model"
    (source / "Makefile").write_text("build:\n\tfalse\n")
    failed = tmp_path / "failed"
    failed.mkdir()
    with pytest.raises(model_bench.BenchError, match="build failed"):
        model_bench.build_model(failed)


# figures

def test_bandwidth_figures_print_every_amplitude_and_name_the_worst():
    print("figures: each amplitude, both orders, every amplitude under bandwidth_mhz")
    for first, second, chosen in [((0.5e6, 0.8), (1.9e6, 1.2), "4step"),
                                  ((1.9e6, 1.2), (0.5e6, 0.8), "1ps"),
                                  ((0.45e6, 0.3), (1.0e6, 1.7), "1ps")]:
        lines, label = model_bench.bandwidth_figures({"1ps": first, "4step": second})
        pairs = [line.split(" = ") for line in lines]
        values = dict(pairs)
        assert label == chosen
        bandwidths = sorted(float(v) for k, v in pairs if k == "bandwidth_mhz")
        assert bandwidths == pytest.approx(sorted([first[0] / 1e6, second[0] / 1e6]))
        peakings = sorted(float(v) for k, v in pairs if k == "peaking_db")
        assert peakings == pytest.approx(sorted([first[1], second[1]]))
        lowest, highest = sorted([first[0], second[0]])
        assert float(values["bandwidth_lowest_mhz"]) == pytest.approx(lowest / 1e6)
        assert float(values["bandwidth_highest_mhz"]) == pytest.approx(highest / 1e6)
        assert float(values["bandwidth_1ps_mhz"]) == pytest.approx(first[0] / 1e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.bandwidth_figures({})
    with pytest.raises(model_bench.BenchError):
        model_bench.bandwidth_figures({"1ps": (math.nan, 0.5)})


def test_model_figures_print_the_seed_set_mean_and_each_set(tmp_path, monkeypatch):
    print("figures: the 1 ps figures are the mean of the seed sets, and each set is printed")
    sets = [(1.063e6, 0.74), (1.102e6, 0.35), (0.9e6, 0.5)]
    offsets = np.array([model_run.coherent(f) for f in model_run.OFFSETS_HZ])
    amplitudes = []

    def averaged(parameters, folder, offsets_hz, amplitude_ps, label, jobs):
        amplitudes.append(amplitude_ps)
        return model_run.averaged_figures(sets), sets

    def transfer(parameters, folder, offsets_hz, amplitude_ps, label, jobs):
        amplitudes.append(amplitude_ps)
        return 1 / (1 + 1j * np.asarray(offsets_hz) / 0.8e6)

    monkeypatch.setattr(model_bench, "build_model", lambda folder: None)
    monkeypatch.setattr(model_run, "lock_sweep", lambda parameters, folder, jobs: [("start", 12.0)])
    monkeypatch.setattr(model_run, "seed_averaged_sweep", averaged)
    monkeypatch.setattr(model_run, "sweep_transfer", transfer)
    lines, failures = model_bench.model_figures({"tdc_step_ps": [7.0]}, tmp_path)
    print("\n".join(lines))
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    assert not failures
    assert amplitudes == [1.0, 28.0]
    assert values["bandwidth_1ps_mhz"] == [pytest.approx(1.02167, abs=1e-3)]
    assert values["peaking_1ps_db"] == [pytest.approx(0.53, abs=0.005)]
    assert values["bandwidth_1ps_set2_mhz"] == [1.102] and values["peaking_1ps_set1_db"] == [0.74]
    assert values["bandwidth_4step_mhz"] == [pytest.approx(0.8, rel=0.03)]
    assert sorted(values["bandwidth_mhz"]) == [pytest.approx(0.8, rel=0.03), pytest.approx(1.02167, abs=1e-3)]
    assert "bandwidth_1ps_set4_mhz" not in values


def test_lock_figure_takes_the_slowest_and_refuses_a_start_that_never_locked():
    print("figures: slowest lock in both orders, a start that never locked fails")
    assert model_bench.lock_figure([("a", 3.0), ("b", 7.5)]) == ("b", 7.5)
    assert model_bench.lock_figure([("b", 7.5), ("a", 3.0)]) == ("b", 7.5)
    with pytest.raises(model_bench.BenchError, match="never locked"):
        model_bench.lock_figure([("a", 3.0), ("b", -1.0)])


def test_bench_fails_without_its_environment():
    print("bench: no SIGNOFF_* variables, so it exits non-zero")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_threshold_sweep_bisects_through_the_deck_runner(tmp_path, monkeypatch):
    print("TDC: the sweep's calls as the bench makes them, on a TDC of known thresholds")
    import test_tdc_sweep
    for shared in [".spiceinit", "corner.inc"]:
        (tmp_path / shared).write_text("* empty\n")
    tdc = test_tdc_sweep.FakeTdc(drift=-0.1e-12)
    monkeypatch.setattr(model_bench.measure, "read_wrdata", lambda path: {})
    monkeypatch.setattr(tdc_sweep, "start_table", lambda data, vdd, delay: test_tdc_sweep.start(tdc))
    monkeypatch.setattr(tdc_sweep, "deck_runner", lambda folder, vdd, delay, bias: tdc.run)
    result = model_bench.threshold_sweep(tmp_path, 1.2, 30e-12, 0.6, test_tdc_sweep.STEP)
    for k in tdc_sweep.RESOLVED:
        assert result.thresholds[k] == pytest.approx(test_tdc_sweep.TRUTH[k], abs=0.125e-12)
    assert any(len(plans) == model_bench.JOBS for plans in tdc.rounds)
