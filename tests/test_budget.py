"""Noise budget tests"""

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import budget  # noqa: E402
from loop_bench import BenchError  # noqa: E402

BAND = (10e3, 78e6)
F0 = 5e9


# integration

def test_flat_density_integrates_to_width():
    grid = np.geomspace(1e3, 1e8, 7)
    value = budget.integrate(grid, np.full(grid.size, 3e-30), *BAND)
    assert value == pytest.approx(3e-30 * (BAND[1] - BAND[0]), rel=1e-9)


def test_inverse_square_density_integrates_exactly():
    grid = np.geomspace(1e3, 1e8, 6)
    density = 2e-18 / grid**2
    value = budget.integrate(grid, density, *BAND)
    assert value == pytest.approx(2e-18 * (1 / BAND[0] - 1 / BAND[1]), rel=1e-9)


def test_inverse_density_integrates_to_log():
    grid = np.geomspace(1e3, 1e8, 5)
    value = budget.integrate(grid, 5e-25 / grid, 1e4, 1e6)
    assert value == pytest.approx(5e-25 * math.log(100), rel=1e-9)


def test_integration_fails_outside_its_grid_or_on_bad_values():
    grid = np.geomspace(1e5, 1e8, 5)
    with pytest.raises(ValueError, match="does not cover"):
        budget.integrate(grid, np.ones(5), *BAND)
    grid = np.geomspace(1e3, 1e8, 5)
    with pytest.raises(ValueError, match="not finite"):
        budget.integrate(grid, np.array([1, 1, np.nan, 1, 1.0]), *BAND)
    with pytest.raises(ValueError, match="negative"):
        budget.integrate(grid, np.array([1, 1, -1, 1, 1.0]), *BAND)
    with pytest.raises(ValueError, match="rising"):
        budget.integrate(grid[::-1], np.ones(5), *BAND)


# sampled sources

def test_sampled_density_holds_its_variance_over_nyquist():
    rate = 78.125e6
    grid = np.geomspace(1e3, rate / 2, 50)
    density = budget.sampled_density((7.2e-12) ** 2 / 12, rate, grid)
    assert budget.integrate(grid, density, 1e3, rate / 2) == pytest.approx(
        (7.2e-12) ** 2 / 12 * (1 - 1e3 / (rate / 2)), rel=1e-9)
    assert budget.sampled_density(1.0, rate, [rate])[0] == 0


def test_sigma_delta_is_white_below_the_rate():
    rate, lsb = 78.125e6, 240e3
    low = budget.sigma_delta_density([1e3], lsb, rate, F0)[0]
    expected = (2 * math.pi * lsb / rate) ** 2 / 12 / (rate / 2) / (2 * math.pi * F0) ** 2
    assert low == pytest.approx(expected, rel=1e-5)
    doubled = budget.sigma_delta_density([1e3], 2 * lsb, rate, F0)[0]
    assert doubled == pytest.approx(4 * low, rel=1e-9)
    assert budget.sigma_delta_density([rate], lsb, rate, F0)[0] == pytest.approx(0, abs=1e-40)


def test_node_jitter_follows_kt_over_c():
    # 2 kT/C of 1 fF at 300 K over 10 V/ns
    expected = math.sqrt(2 * budget.K_BOLTZMANN * 300 / 1e-15) / 10e9
    assert budget.node_jitter(1, 1e-15, 10e9, 300 - 273.15) == pytest.approx(expected, rel=1e-12)
    assert budget.node_jitter(4, 1e-15, 10e9, 26.85) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(ValueError):
        budget.node_jitter(0, 1e-15, 10e9, 27)


def test_edge_jitter_is_output_noise_over_output_slew():
    grid = np.geomspace(1e4, 1e10, 20)
    density = np.full(grid.size, 1e-16)
    jitter = budget.edge_jitter(grid, density, 10.0, 0.1e9, 1e4, 1e10)
    assert jitter == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e4)) / 1e9, rel=1e-9)
    assert budget.edge_jitter(grid, 4 * density, 10.0, 0.1e9, 1e4, 1e10) == \
        pytest.approx(2 * jitter, rel=1e-9)
    with pytest.raises(ValueError):
        budget.edge_jitter(grid, density, 0.0, 0.1e9, 1e4, 1e10)


def test_least_slew_meets_the_limit():
    # 1 ps at 100 mV/ns alone, against 1.5 ps
    assert budget.least_slew(0.1e9, 1e-12, 0.0, 1.5e-12) == pytest.approx(0.1e9 / 1.5, rel=1e-12)
    # 0.9 ps of other terms leaves 1.2 ps
    assert budget.least_slew(0.1e9, 1e-12, 0.9e-12, 1.5e-12) == pytest.approx(0.1e9 / 1.2, rel=1e-9)
    assert budget.least_slew(0.1e9, 1e-12, 1.6e-12, 1.5e-12) == math.inf


# DCO phase noise

def test_phase_noise_closed_form():
    # 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 3.1663e-13
    value = budget.dco_phase_noise([1e6], 0.5, 1e-22, 1e-12)[0]
    assert value == pytest.approx(-124.994, abs=0.01)
    quarter = budget.dco_phase_noise([2e6], 0.5, 1e-22, 1e-12)[0]
    assert quarter == pytest.approx(value - 6.0206, abs=1e-3)


def test_twice_the_noise_current_is_six_db():
    single = budget.dco_phase_noise([1e6], 0.5, 1e-22, 1e-12)[0]
    doubled = budget.dco_phase_noise([1e6], 0.5, 4e-22, 1e-12)[0]
    assert doubled - single == pytest.approx(6.0206, abs=1e-3)


def test_phase_noise_fails_on_missing_inputs():
    for gamma, density, qmax in [(0, 1e-22, 1e-12), (0.5, 0, 1e-12), (0.5, 1e-22, 0),
                                 (0.5, math.nan, 1e-12)]:
        with pytest.raises(ValueError):
            budget.dco_phase_noise([1e6], gamma, density, qmax)


def test_phase_noise_and_time_density_round_trip():
    density = budget.phase_noise_to_time([-120.0], F0)
    assert density[0] == pytest.approx(2e-12 / (2 * math.pi * F0) ** 2, rel=1e-12)
    assert budget.time_to_phase_noise(density, F0)[0] == pytest.approx(-120.0, abs=1e-9)


def test_figures_of_merit():
    assert budget.dco_fom(-120.0, 5e9, 10e-3) == pytest.approx(-120 - 73.979 + 10, abs=1e-3)
    assert budget.loop_fom(1e-12, 10e-3) == pytest.approx(-230.0, abs=1e-9)


# loop shaping

def sources_on(grid):
    return {"dco": ("dco", 4e-9 / grid**2 * 1e-20), "ref": ("ref", np.full(grid.size, 2e-31))}


def test_unity_transfer_gives_the_open_loop_jitter():
    grid = np.geomspace(*BAND, 200)
    offsets = np.geomspace(*BAND, 12)
    sources = sources_on(grid)
    _, terms, _, jitter = budget.shape_and_integrate(grid, sources, offsets, np.ones(12),
                                                     np.ones(12), BAND)
    open_loop = {name: math.sqrt(budget.integrate(grid, density, *BAND))
                 for name, (_, density) in sources.items()}
    for name in sources:
        assert terms[name] == pytest.approx(open_loop[name], rel=1e-9)
    assert jitter == pytest.approx(math.hypot(*open_loop.values()), rel=1e-9)


def test_each_side_takes_its_own_transfer():
    grid = np.geomspace(*BAND, 200)
    offsets = np.geomspace(*BAND, 12)
    sources = sources_on(grid)
    unity = budget.shape_and_integrate(grid, sources, offsets, np.ones(12), np.ones(12), BAND)[1]
    shaped = budget.shape_and_integrate(grid, sources, offsets, np.full(12, 0.5),
                                        np.full(12, 0.25), BAND)[1]
    assert shaped["ref"] == pytest.approx(0.5 * unity["ref"], rel=1e-9)
    assert shaped["dco"] == pytest.approx(0.25 * unity["dco"], rel=1e-9)
    with pytest.raises(ValueError, match="side"):
        budget.shape_and_integrate(grid, {"x": ("out", sources["ref"][1])}, offsets,
                                   np.ones(12), np.ones(12), BAND)


def test_transfer_outside_the_grid():
    offsets = np.geomspace(1e5, 30e6, 8)
    ref, dco = budget.transfer_at(offsets, np.full(8, 0.9), np.full(8, 0.1), [1e4, 1e6, 50e6])
    assert ref[0] == pytest.approx(0.81) and ref[1] == pytest.approx(0.81) and ref[2] == 0
    assert dco[0] == pytest.approx(0.01 * 1e-4, rel=1e-9)
    assert dco[2] == pytest.approx(0.01)
    with pytest.raises(ValueError):
        budget.transfer_at(offsets[:3], np.ones(3), np.ones(3), [1e6])
    with pytest.raises(ValueError):
        budget.transfer_at(offsets, np.zeros(8), np.ones(8), [1e6])


# inputs

def test_isf_result_is_read(tmp_path):
    path = tmp_path / "isf.out"
    path.write_text("isf: carrier 5.0 GHz\ncorrelation = 0.74\ngamma_rms = 0.7840\n"
                    "qmax_fc = 1140.2\n")
    assert budget.read_figure(path, "gamma_rms") == pytest.approx(0.784)
    assert budget.read_figure(path, "qmax_fc") == pytest.approx(1140.2)


def test_missing_or_garbled_isf_result_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        budget.read_figure(tmp_path / "none.out", "gamma_rms")
    path = tmp_path / "garbled.out"
    path.write_text("gamma_rms = 0.7x4\nqmax_fc = -3\n")
    with pytest.raises(BenchError, match="not a number"):
        budget.read_figure(path, "gamma_rms")
    with pytest.raises(BenchError, match="positive"):
        budget.read_figure(path, "qmax_fc")
    with pytest.raises(BenchError, match="no line"):
        budget.read_figure(path, "zeta")


def test_bad_arguments_fail():
    with pytest.raises(BenchError):
        budget.parse(["--total-power-mw", "-0.5"])
    with pytest.raises(BenchError):
        budget.parse(["--total-power-mw", "nan"])


def test_garbled_parameters_fail(tmp_path, monkeypatch):
    path = tmp_path / "params.json"
    path.write_text("{\"band_hz\": [1, 2,")
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "1.5")
    monkeypatch.setattr(budget, "header_temperature", lambda path: 27.0)
    with pytest.raises(BenchError, match="not JSON"):
        budget.main(["--params", str(path)])
    path.write_text(json.dumps({"band_hz": [5e9]}))
    with pytest.raises(BenchError, match="parameters"):
        budget.main(["--params", str(path)])


def test_missing_environment_fails(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(BenchError, match="not set"):
        budget.main([])


def test_code_near_target():
    bands = [4.90e9 + 20e6 * k for k in range(32)]
    parameters = {"band_hz": bands, "fine_bit_hz": [250e3 * 2**k for k in range(9)]}
    # band 5 sits at 5.000 GHz, band 6 at 5.020 GHz
    assert budget.code_near_target(parameters) == (5, 256)
    parameters["band_hz"] = [b + 5e6 for b in bands]
    assert budget.code_near_target(parameters) == (5, 236)


def test_bias_points_follow_the_cycle():
    t = np.arange(0, 3.5e-9, 1e-12)
    phase = 2 * np.pi * 5e9 * t + 0.3
    data = {"time": t, "dcol": 0.6 * np.cos(phase), "v(col_p)": 1.5 + 0.3 * np.cos(phase),
            "v(col_n)": 1.5 - 0.3 * np.cos(phase), "v(base_p)": 1.0 - 0.1 * np.cos(phase),
            "v(base_n)": 1.0 + 0.1 * np.cos(phase), "v(vb)": np.full(t.size, 1.05)}
    points = budget.bias_points(data, 4)
    # the cycle starts at the peak of dcol's fundamental, carrier phase 0
    assert [p["v(col_p)"] for p in points] == pytest.approx([1.8, 1.5, 1.2, 1.5], abs=2e-3)
    assert [p["v(base_n)"] for p in points] == pytest.approx([1.1, 1.0, 0.9, 1.0], abs=2e-3)
    theta = np.unwrap([p["theta"] for p in points])
    assert theta - theta[0] == pytest.approx([0, np.pi / 2, np.pi, 3 * np.pi / 2], abs=2e-3)
    assert min(theta[0], 2 * np.pi - theta[0]) < 2e-3
    with pytest.raises(BenchError):
        budget.bias_points({**data, "dcol": np.full(t.size, 0.1)}, 4)


def test_window_mean_weights_by_time():
    data = {"time": np.array([2.0e-9, 2.1e-9, 3.0e-9]), "icore": np.array([1.0, 1.0, 3.0])}
    # 0.1 ns at 1, then 0.9 ns rising from 1 to 3
    assert budget.window_mean(data, "icore") == pytest.approx((0.1 + 0.9 * 2) / 1.0)
    with pytest.raises(BenchError):
        budget.window_mean(data, "ibias")


def test_jitter_limit_is_the_specification_row(tmp_path):
    assert budget.jitter_limit() == pytest.approx(1.5e-12)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = \"x\"\nfigure = \"model.other\"\nmax = 1\n")
    with pytest.raises(BenchError):
        budget.jitter_limit(path)


# tail current through frequency pushing

PUSHING = 6.3e9
TAIL_GRID = np.geomspace(1e4, 2e8, 44)


def test_white_tail_noise_closed_form():
    # 6.3e9^2 * 1e-22 / (1e6)^2 / 2 = 1.9845e-15
    density = np.full(TAIL_GRID.size, 1e-22)
    value = budget.tail_phase_noise([1e6], TAIL_GRID, density, PUSHING)[0]
    assert value == pytest.approx(-147.0235, abs=1e-3)
    assert budget.tail_phase_noise([1e5], TAIL_GRID, density, PUSHING)[0] == pytest.approx(
        value + 20, abs=1e-6)


def test_flicker_tail_noise_falls_30_db_a_decade():
    density = 1e-16 / TAIL_GRID
    values = budget.tail_phase_noise([1e4, 1e5, 1e6], TAIL_GRID, density, PUSHING)
    assert values == pytest.approx([-87.0235, -117.0235, -147.0235], abs=1e-3)


def test_twice_the_pushing_is_six_db():
    density = 1e-16 / TAIL_GRID + 1e-22
    single = budget.tail_phase_noise([1e6], TAIL_GRID, density, PUSHING)[0]
    doubled = budget.tail_phase_noise([1e6], TAIL_GRID, density, 2 * PUSHING)[0]
    assert doubled - single == pytest.approx(6.0206, abs=1e-3)


def test_tail_term_fails_without_a_positive_pushing_or_a_covering_sweep():
    density = np.full(TAIL_GRID.size, 1e-22)
    for gain in [-PUSHING, 0.0, None, math.nan]:
        with pytest.raises(ValueError, match="pushing"):
            budget.tail_phase_noise([1e6], TAIL_GRID, density, gain)
    with pytest.raises(ValueError, match="cover"):
        budget.tail_phase_noise([1e6], TAIL_GRID[TAIL_GRID > 2e6], density[TAIL_GRID > 2e6],
                                PUSHING)
    with pytest.raises(ValueError, match="positive"):
        budget.tail_phase_noise([1e6], TAIL_GRID, np.where(TAIL_GRID > 1e7, np.nan, 1e-22),
                                PUSHING)


@pytest.mark.parametrize("shape", ["white", "flicker"])
def test_tail_jitter_open_loop(shape):
    # white: K^2 S / (2 pi f0)^2 (1/f1 - 1/f2); flicker: K^2 A / (2 pi f0)^2 (1/f1^2 - 1/f2^2) / 2
    grid = np.geomspace(*BAND, 400)
    if shape == "white":
        density = np.full(TAIL_GRID.size, 1e-22)
        expected = PUSHING**2 * 1e-22 / (2 * math.pi * F0) ** 2 * (1 / BAND[0] - 1 / BAND[1])
        assert math.sqrt(expected) == pytest.approx(20.052e-15, rel=1e-4)
    else:
        density = 1e-16 / TAIL_GRID
        expected = (PUSHING**2 * 1e-16 / (2 * math.pi * F0) ** 2
                    * (1 / BAND[0] ** 2 - 1 / BAND[1] ** 2) / 2)
    time = budget.phase_noise_to_time(
        budget.tail_phase_noise(grid, TAIL_GRID, density, PUSHING), F0)
    offsets = np.geomspace(*BAND, 12)
    _, terms, _, _ = budget.shape_and_integrate(grid, {"tail": ("dco", time)}, offsets,
                                                np.ones(12), np.ones(12), BAND)
    assert terms["tail"] == pytest.approx(math.sqrt(expected), rel=1e-6)


def test_pushing_from_two_runs():
    gain, moved = budget.pushing(5.0e9, 5.0019e9, 5.0e-3, 5.3e-3, 0.3e-3)
    assert moved == pytest.approx(0.3e-3)
    assert gain == pytest.approx(1.9e6 / 0.3e-3, rel=1e-9)
    falling, _ = budget.pushing(5.0e9, 4.9981e9, 5.0e-3, 5.3e-3, 0.3e-3)
    assert falling == pytest.approx(-gain, rel=1e-9)


def test_pushing_fails_on_a_wrong_move_or_missing_value():
    with pytest.raises(BenchError, match="planned"):
        budget.pushing(5.0e9, 5.0019e9, 5.0e-3, 5.15e-3, 0.3e-3)
    # the runs swapped read a move of the wrong sign
    with pytest.raises(BenchError, match="planned"):
        budget.pushing(5.0019e9, 5.0e9, 5.3e-3, 5.0e-3, 0.3e-3)
    for values in [(5.0e9, math.nan, 5.0e-3, 5.3e-3), (5.0e9, 5.0019e9, None, 5.3e-3)]:
        with pytest.raises(BenchError, match="missing"):
            budget.pushing(*values, 0.3e-3)


def test_phase_noise_sum():
    assert budget.power_sum_db(-113.0, -120.0) == pytest.approx(-112.2099, abs=1e-4)
    assert budget.power_sum_db(-120.0, -120.0) == pytest.approx(-116.9897, abs=1e-4)


# cycle weighting

ISF_THETA = 2 * np.pi * np.arange(64) / 64
LC_GAMMA = -np.sin(ISF_THETA)


def mean_density_figure(gamma_table, densities):
    return budget.isf.gamma_rms(ISF_THETA, gamma_table) ** 2 * np.mean(densities)


@pytest.mark.parametrize("gate, factor", [("zero crossings", 9 / 5), ("peaks", 1 / 5)])
def test_gated_source_against_the_mean_density(gate, factor):
    # On v = cos(theta) the LC tank's Gamma = -sin(theta) peaks at the zero crossings.
    # A density sin^8 there gives mean(sin^10) / (mean(sin^8) / 2) = (63/256) / (35/256) = 9/5,
    # and cos^8 at the peaks gives (mean(cos^8) - mean(cos^10)) / (mean(cos^8) / 2) = 1/5.
    theta = 2 * np.pi * np.arange(32) / 32
    shape = np.sin(theta) if gate == "zero crossings" else np.cos(theta)
    densities = 3e-22 * shape**8
    weights = budget.gamma_at(ISF_THETA, LC_GAMMA, theta)
    weighted = budget.cycle_weighted(weights, densities)
    assert weighted / mean_density_figure(LC_GAMMA, densities) == pytest.approx(factor, rel=1e-9)


def test_flat_source_takes_gamma_rms_squared():
    theta = 2 * np.pi * (np.arange(40) + 0.5) / 40
    weights = budget.gamma_at(ISF_THETA, 0.8 * LC_GAMMA, theta)
    weighted = budget.cycle_weighted(weights, np.full(40, 2e-22))
    assert weighted == pytest.approx(0.32 * 2e-22, rel=2e-3)


def test_gamma_is_interpolated_around_the_cycle():
    table = np.radians([10.0, 100.0, 190.0, 280.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    # 325 deg lies halfway from 280 (4) to 370 (1), and 0 deg 80 of those 90 deg on
    assert budget.gamma_at(table[::-1], values[::-1], np.radians([325.0, 55.0, 0.0])) == \
        pytest.approx([2.5, 1.5, 4.0 - 3.0 * 80 / 90])


def test_cycle_weighting_fails_on_few_or_bad_points():
    with pytest.raises(ValueError, match="at least 32"):
        budget.cycle_weighted(np.ones(16), np.ones(16))
    with pytest.raises(ValueError, match="not finite"):
        budget.cycle_weighted(np.r_[np.ones(31), np.nan], np.ones(32))
    with pytest.raises(ValueError, match="against"):
        budget.cycle_weighted(np.ones(32), np.ones(33))
    with pytest.raises(ValueError, match="negative"):
        budget.cycle_weighted(np.ones(32), np.r_[np.ones(31), -1.0])


def isf_file(path, **changes):
    data = {"generated": "by a test", "run": "test", "corner": "tt", "coarse": 16, "fine": 279,
            "gamma_rms": math.sqrt(0.5), "qmax_fc": 1136.3,
            "theta_deg": list(np.degrees(ISF_THETA)), "gamma": list(LC_GAMMA)}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_isf_table_is_read(tmp_path):
    table = budget.read_isf_table(isf_file(tmp_path / "isf.json"))
    assert table["gamma_rms"] == pytest.approx(math.sqrt(0.5))
    assert table["qmax"] == pytest.approx(1136.3e-15)
    assert table["theta"] == pytest.approx(ISF_THETA)
    assert table["code"] == (16, 279)


def test_bad_isf_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        budget.read_isf_table(tmp_path / "missing.json")
    cases = {
        "63 phases": dict(theta_deg=list(np.degrees(ISF_THETA))[:63]),
        "65 values": dict(gamma=list(LC_GAMMA) + [0.0]),
        "not finite": dict(gamma=[math.nan] + list(LC_GAMMA)[1:]),
        "gives gamma_rms": dict(gamma_rms=0.784),
        "no qmax_fc": dict(qmax_fc=None),
        "distinct phases": dict(theta_deg=[0.0] * 64),
    }
    for message, change in cases.items():
        path = isf_file(tmp_path / "bad.json", **change)
        if change.get("qmax_fc", 1) is None:
            data = json.loads(path.read_text())
            del data["qmax_fc"]
            path.write_text(json.dumps(data))
        with pytest.raises(BenchError, match=message):
            budget.read_isf_table(path)
    (tmp_path / "garbled.json").write_text("{\"gamma\": [1, 2")
    with pytest.raises(BenchError, match="not JSON"):
        budget.read_isf_table(tmp_path / "garbled.json")


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_isf_tables_read(corner):
    table = budget.read_isf_table(budget.ISF_PARAMS / f"isf_{corner}.json")
    assert table["corner"] == corner
    print(f"{corner}: Gamma_rms {table['gamma_rms']:.4f} from {table['run']}")
