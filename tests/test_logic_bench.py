"""Logic testbenches, reset check and synthesis."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

# Checks each bench makes, so a bench that skips some fails
CHECKS = {
    "reset": 1,
    "registers": 38,
    "sequencer": 20,
    "lock": 28,
    "duty": 50,
    "band": 48,
    "pullin": 72,
}

GOOD_LOG = "PASS a = 1\nPASS b = 2\nDONE 2 checks\n"


def test_every_bench_has_a_count():
    assert set(CHECKS) == set(logic_bench.BENCHES)


@pytest.mark.parametrize("name", list(CHECKS))
def test_bench(tmp_path, name):
    print(f"running the {name} bench")
    result = logic_bench.run_bench(name, tmp_path)
    print(result["log"])
    assert not result["failures"], "\n".join(result["failures"])
    assert result["checks"] == CHECKS[name]
    if name == "reset":
        assert result["unknown_outputs"] == 0


def planted_copy(tmp_path, patch_name):
    """Copy the RTL and apply a deliberate test bug to the copy."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = CASES / patch_name
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "rtl"


def test_reset_bench_finds_an_unreset_flop(tmp_path):
    rtl = planted_copy(tmp_path, "reset_fault.patch")
    result = logic_bench.run_bench("reset", tmp_path / "run", rtl)
    print(result["log"])
    assert result["unknown_outputs"] > 0
    assert "unknown dither[0]" in result["log"] and "unknown dither[1]" in result["log"]
    assert result["failures"]


def test_script_prints_unknown_outputs(tmp_path, capsys):
    # The bench ran, so it exits 0 and the rows judge what it printed
    rtl = planted_copy(tmp_path, "reset_fault.patch")
    status = logic_bench.main(["reset", "--rtl", str(rtl), "--workdir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    unknown = [line for line in printed.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(unknown) == 1 and int(unknown[0].split()[-1]) >= 2
    assert "failures = 1" in printed.splitlines()
    assert "cases = 1" in printed.splitlines()


def test_script_fails_when_a_bench_cannot_run(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    status = logic_bench.main(["lock", "--rtl", str(empty), "--workdir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "cannot run" in printed and "failures = 1" in printed


def test_parse_log_counts():
    result = logic_bench.parse_log(GOOD_LOG)
    assert result == {"checks": 2, "failures": []}
    result = logic_bench.parse_log("PASS a = 1\nFAIL b = 3, want 2\nDONE 2 checks\n")
    assert result["failures"] == ["FAIL b = 3, want 2"]
    result = logic_bench.parse_log("PASS x\nunknown_outputs = 3\nDONE 1 checks\n", reset=True)
    assert result["unknown_outputs"] == 3


@pytest.mark.parametrize("text", [
    "",
    "PASS a = 1\n",
    "PASS a = 1\nDONE 2 checks\n",
    "PASS a = 1\nPASS b = 2\nPASS c = 3\nDONE 2 checks\n",
    "DONE 0 checks\n",
    GOOD_LOG + GOOD_LOG,
    "PASS a = 1\nDONE 1 checks garbled\n",
])
def test_parse_log_rejects_broken_logs(text):
    with pytest.raises(ValueError):
        logic_bench.parse_log(text)


def test_parse_log_needs_unknown_outputs_from_the_reset_bench():
    with pytest.raises(ValueError):
        logic_bench.parse_log(GOOD_LOG, reset=True)


def test_synthesis_has_no_latches(tmp_path):
    sources = logic_bench.rtl_sources(ROOT / "rtl")
    figures = logic_bench.synthesise(sources, "txclock_logic", tmp_path)
    print(figures)
    assert figures["latches"] == 0
    assert figures["cells"] > 1000


def test_synthesis_counts_a_latch(tmp_path):
    figures = logic_bench.synthesise([CASES / "latch_example.sv"], "latch_example", tmp_path)
    print(figures)
    assert figures["latches"] == 4


def test_model_cases_fail_without_rtl(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    status = logic_bench.main(["midway", "--rtl", str(empty), "--workdir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "cannot run" in printed and "failures = 1" in printed


# trace helpers

def synthetic_trace(**columns):
    size = len(next(iter(columns.values())))
    trace = {"update": np.arange(100, 100 + size, dtype=float)}
    trace.update({name: np.array(values, dtype=float) for name, values in columns.items()})
    return trace


def test_rises_and_first_update():
    trace = synthetic_trace(lock=[0, 1, 1, 0, 0, 1], lol=[0, 0, 0, 1, 1, 0])
    assert logic_bench.rises(trace, "lock") == [101, 105]
    assert logic_bench.rises(trace, "lol") == [103]
    assert logic_bench.first_update(trace, trace["lol"] == 1) == 103
    assert logic_bench.first_update(trace, trace["lol"] == 2) is None


def test_last_change_stops_before_the_given_update():
    trace = synthetic_trace(coarse=[16, 16, 24, 20, 20, 16, 16, 31])
    assert logic_bench.last_change(trace, "coarse", 107) == 105
    assert logic_bench.last_change(trace, "coarse", 105) == 103
    assert logic_bench.last_change(trace, "coarse", 102) is None


def test_status_bits_by_name():
    # lock, band_fail and sequence_ready set
    trace = synthetic_trace(rdata=[0, 0b1_0000_1001])
    assert list(logic_bench.status_bit(trace, "lock")) == [0, 1]
    assert list(logic_bench.status_bit(trace, "band_fail")) == [0, 1]
    assert list(logic_bench.status_bit(trace, "sequence_ready")) == [0, 1]
    assert list(logic_bench.status_bit(trace, "cal_fail")) == [0, 0]
    assert list(logic_bench.status_bit(trace, "duty_fail")) == [0, 0]
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.status_bit(synthetic_trace(lock=[0]), "lock")


def test_bracket_finds_the_bands_either_side():
    bands = [4.95e9, 4.98e9, 5.01e9, 5.04e9]
    assert logic_bench.bracket(bands) == (1, 2)
    assert logic_bench.bracket(bands, 5.035e9) == (2, 3)
    for target in (4.9e9, 5.1e9):
        with pytest.raises(logic_bench.model_run.ModelError):
            logic_bench.bracket(bands, target)


def test_expected_fine_and_alpha_responses():
    assert logic_bench.fine_offset([250e3], 5e6) == pytest.approx(20.0)
    assert logic_bench.fine_offset([250e3], -2.5e6) == pytest.approx(-10.0)
    # 8 steps at 3/4 LSB a step, falling for a later reference
    assert logic_bench.alpha_response(64.0, 8.0, 3) == pytest.approx(-6.0)
    assert logic_bench.alpha_response(-64.0, 8.0, 12) == pytest.approx(24.0)


def test_wraps_finds_a_jump_between_the_ends():
    # Clamped at the top, then thrown to the bottom, in both directions
    assert list(logic_bench.wraps([490, 505, 511, 511, 511])) == []
    assert list(logic_bench.wraps([490, 505, 511, 3, 20])) == [3]
    assert list(logic_bench.wraps([20, 3, 0, 511, 500])) == [3]
    # A load to mid-scale and steps inside one end are no wrap
    assert list(logic_bench.wraps([511, 256, 0, 40, 63])) == []
    assert list(logic_bench.wraps([447, 64])) == []
    assert list(logic_bench.wraps([448, 63])) == [1]


def test_edge_boundaries_sit_16_codes_inside_the_ends():
    assert logic_bench.edge_boundary(511) == 496
    assert logic_bench.edge_boundary(0) == 16


def test_integrator_level_takes_out_the_proportional_term():
    # 3/4 LSB a step: a steady 4-step lag puts the code 3 LSB ahead
    level = logic_bench.integrator_level([499, 500, 499, 500], [28.8] * 4, 7.2)
    assert level == pytest.approx(496.5)
    level = logic_bench.integrator_level([13, 12, 13, 12], [-28.8] * 4, 7.2)
    assert level == pytest.approx(15.5)
    assert logic_bench.integrator_level([300], [-7.2], 7.2, alpha_quarters=12) == pytest.approx(303.0)
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.integrator_level([], [], 7.2)
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.integrator_level([300, 301], [0.0, np.nan], 7.2)


def test_signed_words_read_register_7():
    assert list(logic_bench.signed_words([0, 6, 0x7FFF, 0x8000, 0xFFFA])) == [0, 6, 32767, -32768, -6]
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.signed_words([0x10000])


def test_conversions_pair_each_word_with_its_swap_and_skew():
    # Register 7 shows conversion u at update u + 2, in quarter steps
    decoded = [1.5, -1.5, 1.25, -1.75, 0.5, 0.0]
    words = [0, 0] + [int(round(4 * e)) & 0xFFFF for e in decoded[:-2]]
    trace = synthetic_trace(rdata=words, tdc_swap=[1, 0, 1, 0, 1, 0], skew_ps=[1, 2, 3, 4, 5, 6])
    errors, swaps, skews = logic_bench.conversions(trace)
    assert list(errors) == decoded[:-2]
    assert list(swaps) == [1, 0, 1, 0]
    assert list(skews) == [1, 2, 3, 4]
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.conversions(synthetic_trace(rdata=words, skew_ps=[0] * 6))
    gap = synthetic_trace(rdata=words, tdc_swap=[0] * 6, skew_ps=[0] * 6)
    gap["update"][3] += 1
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.conversions(gap)


def test_batch_error_of_known_batches():
    # Batch means of -1 and +1 in turn: standard deviation 1.033, over 4 batches
    values = np.repeat([-1.0, 1.0, -1.0, 1.0], 8)
    assert logic_bench.batch_error(values, batches=4) == pytest.approx(np.sqrt(4 / 3) / 2)
    assert logic_bench.batch_error(2 * values, batches=4) == pytest.approx(np.sqrt(4 / 3))
    assert logic_bench.batch_error(np.full(64, 3.0), batches=16) == 0.0
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.batch_error(np.ones(20), batches=16)
    with pytest.raises(logic_bench.model_run.ModelError):
        logic_bench.batch_error(np.r_[np.ones(40), np.nan], batches=16)


def test_dither_bias_grows_with_a_dither_step_off_a_quarter():
    assert logic_bench.dither_bias({"dither_step_ps": [2.0], "tdc_step_ps": [8.0]}) == pytest.approx(0.125)
    assert logic_bench.dither_bias({"dither_step_ps": [2.2], "tdc_step_ps": [8.0]}) == pytest.approx(0.2)
    assert logic_bench.dither_bias({"dither_step_ps": [1.8], "tdc_step_ps": [8.0]}) == pytest.approx(0.2)


# model hooks the cases use

@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("logic")


@pytest.fixture(scope="module")
def model_binary(bench_folder):
    # The bench builds into the same folder and finds the model up to date
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    print("building the model")
    return logic_bench.model_run.build(obj=bench_folder / "model" / "obj")


def held_case(parameters, **extra):
    """Manual codes held at band 16 and fine 300, the loop never released."""
    writes = [4, 0, logic_bench.CONTROL_MANUAL_HOLD, 5, 2, 16, 6, 3, 300]
    case = {"updates": 400, "release": 2, "write": writes, "ref_noise_ps": 0.0, "dco_noise_ps": 0.0}
    case.update(extra)
    return case


def test_model_hooks_give_known_answers(model_binary, tmp_path):
    model_run = logic_bench.model_run
    parameters = model_run.load_parameters(ROOT / "model" / "params" / "tt.json")

    def run(name, **extra):
        _, trace = model_run.run_case(parameters, held_case(parameters, **extra), tmp_path, name,
                                      trace=True, binary=model_binary)
        return trace

    plain = run("plain")
    held = plain["update"] >= 20
    assert np.all(plain["coarse"][held] == 16) and np.all(plain["fine"][held] == 300)

    # Band table step of 10 MHz at update 100, and a ramp over 99 updates
    moved = [band + 10e6 for band in parameters["band_hz"]]
    stepped = run("step", drift_band_hz=moved, drift_at=100)
    change = stepped["freq_hz"] - plain["freq_hz"]
    print(f"table step: {change[98]:.1f} Hz before, {change[100]:.1f} Hz after")
    assert np.all(np.abs(change[stepped["update"] < 100]) < 1)
    assert np.all(np.abs(change[stepped["update"] >= 100] - 10e6) < 1)
    ramped = run("ramp", drift_band_hz=moved, drift_at=100, drift_updates=99)
    halfway = np.flatnonzero(ramped["update"] == 149)[0]
    assert ramped["freq_hz"][halfway] - plain["freq_hz"][halfway] == pytest.approx(5e6, abs=1)

    # A 20 ps later reference reads as a 20 ps earlier divider
    late = run("late", ref_step_ps=20.0, ref_step_at=200)
    after = (late["update"] >= 200) & (np.abs(plain["skew_ps"]) < 500)
    difference = late["skew_ps"][after] - plain["skew_ps"][after]
    print(f"reference step: skew moved {difference.mean():+.3f} ps")
    assert after.sum() > 20 and np.all(np.abs(difference + 20.0) < 0.01)
    assert np.all(late["skew_ps"][late["update"] < 200] == plain["skew_ps"][plain["update"] < 200])

    # div2 free-running at 4.3 GHz for 120 ns steps 27.52 states an update
    free = run("free", div_free_ns=120.0, div_free_hz=4.3e9)
    running = np.flatnonzero(free["div_free"] == 1)
    print(f"free run on updates {free['update'][running]}")
    assert running.size == 10
    index = np.array([bin(int(s)).count("1") if not int(s) & 0x80 else (16 - bin(int(s)).count("1")) % 16
                      for s in free["div_state"][running]])
    advance = np.diff(index) % 16
    assert np.all((advance == 11) | (advance == 12))
    assert not np.any(plain["div_free"] == 1)


def figures(printed):
    values = {}
    for line in printed.splitlines():
        match = re.match(r"^(\w+) = (\d+)$", line)
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


def test_bench_passes_every_case(model_binary, bench_folder, capsys):
    status = logic_bench.main(["--workdir", str(bench_folder)])
    printed = capsys.readouterr().out
    print(printed)
    values = figures(printed)
    assert status == 0
    assert values["failures"] == 0 and values["unknown_outputs"] == 0
    assert values["cases"] == len(logic_bench.MODEL_CASES) + 1
    assert values["checks"] > 300
    assert printed.splitlines()[-3:] == [f"cases = {values['cases']}", "failures = 0", "unknown_outputs = 0"]


def test_bench_finds_a_wrapping_integrator(model_binary, tmp_path, capsys):
    rtl = planted_copy(tmp_path, "integrator_wrap.patch")
    status = logic_bench.main(["integrator_clamp", "--rtl", str(rtl), "--workdir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    print(printed)
    values = figures(printed)
    assert status == 0
    assert values["failures"] > 0 and values["cases"] == 1
    # a jump from within 16 LSB of one end to within 16 LSB of the other
    for label, top_first in [("hot", True), ("cold", False)]:
        line = next(line for line in printed.splitlines()
                    if line.startswith(f"logic: integrator_clamp: FAIL {label}: fine code jumped between the ends"))
        start, end = (int(value) for value in re.search(r"\((\d+) to (\d+)\)", line).groups())
        high, low = (start, end) if top_first else (end, start)
        assert high >= 496 and low <= 15


def test_bench_finds_the_planted_logic_bug(tmp_path, capsys):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_stale_verify.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    status = logic_bench.main(["wrong_band", "reset", "--rtl", str(copy / "rtl"),
                               "--workdir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    print(printed)
    values = figures(printed)
    assert status == 0
    assert values["failures"] > 0 and values["unknown_outputs"] == 0
    assert "wrong_band: FAIL table moved +60 MHz in the re-measure: cal_fail" in printed
