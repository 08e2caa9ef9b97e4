"""Tests of the model's agreement with the transistor loop"""

import json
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
}


def linear_start(step_hz=240e3, integrator=260.25, fine=260):
    """A start whose fine curve is a straight line, so every known answer is exact."""
    return agreement.Start(corner="tt", coarse=16, fine=fine, integrator=integrator,
                           band_hz=5e9 - step_hz * integrator,
                           gains_hz=[step_hz * (1 << bit) for bit in range(9)],
                           step_s=STEP, zero_s=ZERO)


# the figure

def test_identical_errors_give_zero():
    errors = [13.7e-12, 8.0e-12, 7.1e-12, 6.2e-12]
    assert agreement.rms_share(errors, errors, errors[0]) == 0.0


def test_an_offset_gives_its_share_in_both_orders():
    transistor = np.array([2.0, 1.2, 0.8, 0.5])
    for offset, share in [(0.3, 15.0), (0.6, 30.0)]:
        model = transistor + offset
        print(f"offset {offset}: {agreement.rms_share(model, transistor, 2.0):.3f} %")
        assert agreement.rms_share(model, transistor, 2.0) == pytest.approx(share, abs=1e-9)
        assert agreement.rms_share(transistor, model, 2.0) == pytest.approx(share, abs=1e-9)
    assert agreement.rms_share(transistor + 0.3, transistor, -2.0) == pytest.approx(15.0)


def test_a_swapped_sign_misses_the_limit():
    transistor = np.array([2.0, 1.2, 0.8, 0.5])
    share = agreement.rms_share(-transistor, transistor, 2.0)
    expected = 100 * 2 * math.sqrt(np.mean(transistor ** 2)) / 2.0
    print(f"swapped sign: {share:.2f} %")
    assert share == pytest.approx(expected)
    assert share > 20


@pytest.mark.parametrize("model, transistor, first", [
    ([2.0, 1.0, 0.5], [2.0, 1.0], 2.0),
    ([2.0, 1.0], [2.0, 1.0, 0.5], 2.0),
    ([], [], 2.0),
    ([2.0, math.nan], [2.0, 1.0], 2.0),
    ([2.0, 1.0], [2.0, math.inf], 2.0),
    ([2.0, 1.0], [2.0, 1.0], 0.0),
    ([2.0, 1.0], [2.0, 1.0], math.nan),
])
def test_a_missing_update_or_bad_value_fails(model, transistor, first):
    with pytest.raises(agreement.AgreementError):
        agreement.rms_share(model, transistor, first)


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

def test_loop_start_runs_the_preset_at_5_ghz():
    start = agreement.loop_start(LOOP_SUMMARY, (3, 8, 48))
    step = start.gains_hz[0]
    print(f"step {step / 1e3:.2f} kHz, band at code 0 {start.band_hz / 1e9:.6f} GHz")
    assert step == pytest.approx(241.0e3, abs=0.1e3)
    assert start.gains_hz == pytest.approx([step * 2 ** k for k in range(9)])
    assert start.band_hz + step * start.integrator == pytest.approx(5e9, abs=1e-3)

    # a straight fine curve gives its own slope
    straight = dict(LOOP_SUMMARY, fine_hz=[4.9e9, 4.9e9 + 256 * 250e3, 4.9e9 + 511 * 250e3])
    assert agreement.loop_start(straight).gains_hz[0] == pytest.approx(250e3)


@pytest.mark.parametrize("change", [
    {"fine_hz": [4.9e9, 5.0e9]}, {"integ": None}, {"tdc_step_s": -7e-12}, {"coarse": "16"},
    {"fine_hz": [5.1e9, 5.0e9, 4.9e9]}, {"integ": 600.0},
])
def test_loop_start_refuses_a_bad_summary(change):
    with pytest.raises(agreement.AgreementError):
        agreement.loop_start(dict(LOOP_SUMMARY, **change))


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
    assert parameters["dco_noise_ps"] == [0.0] and parameters["ref_noise_ps"] == [0.0]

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
    skews, tdc, fine = agreement.run_model(start, first, 6, tmp_path, binary)
    print("model skews " + " ".join(f"{s * 1e12:.4f}" for s in skews) + " ps; codes "
          + " ".join(str(c) for c in fine))
    assert skews[0] == pytest.approx(first, abs=1e-16)
    assert list(tdc[:2]) == [1.5, 1.5]
    assert list(fine[:3]) == [260, 260, 261]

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
    _, tdc, fine = agreement.run_model(start, ZERO + 0.7 * STEP, 3, tmp_path, binary)
    assert tdc[0] == 0.5
    assert list(fine) == [260, 260, 261]


def test_model_against_its_own_run_and_a_known_offset(binary, tmp_path):
    start = linear_start()
    own, _, _ = agreement.run_model(start, ZERO + 1.9 * STEP, 8, tmp_path / "own", binary)
    result = agreement.compare(start, own, tmp_path / "same", binary)
    assert result.pct == pytest.approx(0.0, abs=1e-6)

    # an offset on every update after the first
    offset = 1e-12
    shifted = own + offset * (np.arange(8) > 0)
    result = agreement.compare(start, shifted, tmp_path / "offset", binary)
    expected = 100 * offset * math.sqrt(7 / 8) / (1.9 * STEP)
    print(f"offset of {offset * 1e12:g} ps: {result.pct:.3f} %, expected {expected:.3f} %")
    assert result.pct == pytest.approx(expected, rel=1e-6)

    # a transistor run that turns to the other side of the TDC zero after its start
    errors = own - ZERO
    turned = np.concatenate([own[:1], ZERO - errors[1:]])
    result = agreement.compare(start, turned, tmp_path / "turned", binary)
    expected = 100 * 2 * math.sqrt(np.sum(errors[1:] ** 2) / 8) / abs(errors[0])
    print(f"turned run: {result.pct:.2f} %, expected {expected:.2f} %")
    assert result.pct == pytest.approx(expected, rel=1e-9)
    assert result.pct > 100


def test_a_first_reading_of_the_other_sign_fails(binary, tmp_path):
    # ref less divider instead of divider less ref starts the model on the other side
    start = linear_start()
    skews = np.array([1.9, 1.1, 0.9]) * STEP + ZERO
    agreement.compare(start, skews, tmp_path / "right", binary, first_reading=1.5)
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, 2 * ZERO - skews, tmp_path / "swapped", binary,
                          first_reading=1.5)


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
    header = "update skew_ps ones fine\n"
    garbled = fake_binary(tmp_path / "garbled", header + "12 4.5 x 260\n13 4.1 14 260\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, [9e-12, 8e-12], tmp_path / "a", garbled)
    short = fake_binary(tmp_path / "short", header + "11 0 12 256\n12 9.0 14 260\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, [9e-12, 8e-12], tmp_path / "b", short)
    no_edge = fake_binary(tmp_path / "no_edge", header + "12 9.0 14 260\n13 1e9 14 260\n")
    with pytest.raises(agreement.AgreementError):
        agreement.compare(start, [9e-12, 8e-12], tmp_path / "c", no_edge)


# saved folders

def loop_folder(path, skews, summary=LOOP_SUMMARY, names=("v(xtop.ref)", "v(xtop.divout)"),
                first_reading=1.5):
    """A loop bench folder whose waveform has the skews at its conversions."""
    ref, divider, clk78, conversions = loop_edges(skews)
    path.mkdir(parents=True, exist_ok=True)
    columns = on_grid({names[0]: pwl_clock(ref), names[1]: pwl_clock(divider),
                       "v(clk78)": pwl_clock(clk78, high=T_REF)}, ref[-1] + T_REF)
    write_wrdata(path / "loop_loop.txt", columns)
    (path / "loop_summary.json").write_text(json.dumps(
        dict(summary, conversions=conversions.tolist(), errors=[first_reading])))
    (path / "header.spice").write_text(f"* tt\n.param vdd={VDD}\n")
    (path / "logic").mkdir(exist_ok=True)
    (path / "logic" / "txclock.json").write_text(json.dumps(
        {"handover_ps": round((clk78[0] - T_REF) * 1e12)}))
    (path / "logic" / "txclock_preset.svh").write_text(
        "localparam logic [15:0] PRESET_GAINS = 16'h3083;\n")
    return path


def test_loop_folder_against_the_model_itself(binary, tmp_path):
    start = agreement.loop_start(LOOP_SUMMARY)
    own, _, _ = agreement.run_model(start, 9.44e-12, 8, tmp_path / "own", binary)
    folder = loop_folder(tmp_path / "same", own)
    _, result = agreement.from_loop_folder(folder, binary=binary)
    print(f"own run read back from its edges: {result.pct:.6f} %")
    assert result.pct == pytest.approx(0.0, abs=1e-4)

    offset = 0.5e-12
    folder = loop_folder(tmp_path / "offset", own + offset * (np.arange(8) > 0))
    _, result = agreement.from_loop_folder(folder, binary=binary)
    expected = 100 * offset * math.sqrt(7 / 8) / (9.44e-12 - LOOP_SUMMARY["tdc_zero_s"])
    assert result.pct == pytest.approx(expected, rel=1e-4)


def test_settle_folder_reads_its_stop_edges(binary, tmp_path):
    summary = {"corner": "tt", "coarse": 16, "fine": 278, "integ": 277.6279296875,
               "band_hz": 4933075663.700625, "gains_hz": [241058.03 * 2 ** k for k in range(9)],
               "tdc_step_s": 7.209e-12, "tdc_zero_s": -4.316e-12}
    start = agreement.settle_start(summary)
    own, _, _ = agreement.run_model(start, 37.5e-12, 12, tmp_path / "own", binary)
    folder = loop_folder(tmp_path / "settle", own, summary, names=("v(ref)", "v(stop)"),
                         first_reading=5.5)
    (folder / "loop_loop.txt").rename(folder / "settle_settle.txt")
    (folder / "loop_summary.json").rename(folder / "settle_summary.json")
    (folder / "logic").rename(folder / "settle_logic")
    _, result = agreement.from_settle_folder(folder, binary=binary)
    assert result.pct == pytest.approx(0.0, abs=1e-4)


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
