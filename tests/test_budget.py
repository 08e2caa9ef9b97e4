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
        budget.parse(["--gamma-rms", "-0.5"])
    with pytest.raises(BenchError):
        budget.parse(["--qmax-fc", "nan"])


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
    phase = 2 * np.pi * 5e9 * t
    data = {"time": t, "dcol": 0.6 * np.cos(phase), "v(col_p)": 1.5 + 0.3 * np.cos(phase),
            "v(col_n)": 1.5 - 0.3 * np.cos(phase), "v(base_p)": 1.0 - 0.1 * np.cos(phase),
            "v(base_n)": 1.0 + 0.1 * np.cos(phase), "v(vb)": np.full(t.size, 1.05)}
    points = budget.bias_points(data, 4)
    # the cycle starts at the rising crossing of dcol, a quarter cycle before its peak
    assert [p["v(col_p)"] for p in points] == pytest.approx([1.5, 1.8, 1.5, 1.2], abs=2e-3)
    assert [p["v(base_n)"] for p in points] == pytest.approx([1.0, 1.1, 1.0, 0.9], abs=2e-3)
    with pytest.raises(BenchError):
        budget.bias_points({**data, "dcol": np.full(t.size, 0.1)}, 4)


def test_jitter_limit_is_the_specification_row(tmp_path):
    assert budget.jitter_limit() == pytest.approx(1.5e-12)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = \"x\"\nfigure = \"model.other\"\nmax = 1\n")
    with pytest.raises(BenchError):
        budget.jitter_limit(path)
