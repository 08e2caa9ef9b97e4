"""Tests of the planted model faults' runner"""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import agreement_faults  # noqa: E402


def test_the_limit_comes_from_the_locked_row(tmp_path):
    assert agreement_faults.row_limit() == 20.0
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "model_agreement"\nmax = 35\n')
    assert agreement_faults.row_limit(limits) == 35.0
    limits.write_text('[[spec]]\nname = "other"\nmax = 35\n')
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.row_limit(limits)
    limits.write_text('[[spec]]\nname = "model_agreement"\nmax = "35"\n')
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.row_limit(limits)
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.row_limit(tmp_path / "missing.toml")


def test_figures_from_the_bench_output():
    output = "loop: update 1\nagreement_pct = 57.31\ncentre_offset_lsb = +0.982\ncount = 32\n"
    assert agreement_faults.figures(output) == {
        "agreement_pct": 57.31, "centre_offset_lsb": 0.982, "count": 32.0}
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.figures("agreement_pct = high\n")


@pytest.mark.parametrize("expectation, value, baseline, shown", [
    ("fails", 20.01, 0.0, True), ("fails", 20.0, 0.0, False), ("fails", 7.9, 0.0, False),
    ("one_lsb", 1.0, 0.0, True), ("one_lsb", 0.76, 0.0, True), ("one_lsb", 1.24, 0.0, True),
    ("one_lsb", 0.74, 0.0, False), ("one_lsb", 1.26, 0.0, False), ("one_lsb", -1.0, 0.0, False),
    ("one_lsb", 0.7, -0.3, True), ("one_lsb", 1.0, -0.3, False), ("one_lsb", -1.3, -0.3, False),
])
def test_judge_known_answers(expectation, value, baseline, shown):
    assert agreement_faults.judge(expectation, value, 20.0, baseline) is shown


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_missing_figure_is_never_shown(value):
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.judge("fails", value, 20.0)
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.judge("one_lsb", 1.0, 20.0, value if value is not None else math.nan)
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.judge("sideways", 30.0, 20.0)


@pytest.mark.parametrize("name", [case[0] for case in agreement_faults.CASES])
def test_every_planted_patch_applies_and_says_so(name, tmp_path):
    patch = agreement_faults.FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    tree = tmp_path / "tree"
    agreement_faults.copy_tree(tree)
    agreement_faults.apply_patch(tree, patch)
    with pytest.raises(agreement_faults.FaultError):
        agreement_faults.apply_patch(tree, patch)


def test_the_command_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "agreement_faults.py"),
                             str(tmp_path / "none"), "--out", str(tmp_path / "work")],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1 and "failed" in result.stderr
