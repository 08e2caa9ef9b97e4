"""ISF parameter file tests"""

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import budget  # noqa: E402
import isf_params  # noqa: E402
from loop_bench import BenchError  # noqa: E402

THETA = np.arange(64) * 360 / 64 + 1.3
GAMMA = -1.1 * np.sin(np.radians(THETA - 20))
RMS = 1.1 / math.sqrt(2)


def isf_run(folder, rows=64, corner="slow", rms=RMS, curve=None):
    """A run folder as signoff leaves it, with the bench's log and curve."""
    run = folder / "spec" / "isf" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"isf: corner {corner}, deck benches/isf.sp, run folder {run}\n"
        "isf: cpu total: 14.30 min\n"
        f"correlation = -0.1234\ngamma_rms = {rms:.4f}\nzeta = 0.2350\npsi_deg = 117.0\n"
        "qmax_fc = 1136.30\ncoarse = 26\nfine = 301\ncpu_min = 14.30\n")
    lines = ["theta_deg gamma gamma_settled closed_form"]
    for theta, gamma in list(zip(THETA, GAMMA))[:rows]:
        lines.append(f"{theta:.6g} {gamma:.6g} {gamma:.6g} 0")
    (run / "isf_curve.txt").write_text(curve or "\n".join(lines) + "\n")
    return run


def test_parameter_file_from_a_run(tmp_path):
    isf_run(tmp_path / "out")
    out = tmp_path / "isf_slow.json"
    assert isf_params.main([str(tmp_path / "out"), "--commit", "abc1234", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[1].startswith(' "generated": "by scripts/isf_params.py')
    data = json.loads(text)
    assert (data["corner"], data["coarse"], data["fine"]) == ("slow", 26, 301)
    assert data["correlation"] == pytest.approx(-0.1234)
    assert "commit abc1234" in data["run"]
    table = budget.read_isf_table(out)
    assert table["gamma_rms"] == pytest.approx(RMS, abs=1e-4)
    assert table["gamma"] == pytest.approx(GAMMA, abs=1e-5)
    assert table["qmax"] == pytest.approx(1136.3e-15)


def test_bad_runs_fail(tmp_path):
    cases = {
        "63 kicks": dict(rows=63),
        "printed": dict(rms=0.5),
        "not a row": dict(curve="theta_deg gamma\n1.0 x\n"),
        "begin with": dict(curve="0 1\n"),
        "not finite": dict(curve="theta_deg gamma\n" + "".join(
            f"{t} {'nan' if k == 5 else g}\n" for k, (t, g) in enumerate(zip(THETA, GAMMA)))),
    }
    for index, (message, change) in enumerate(cases.items()):
        folder = tmp_path / f"case{index}"
        isf_run(folder, **change)
        with pytest.raises(BenchError, match=message):
            isf_params.parameters(isf_params.run_folder(folder), "abc1234")
    with pytest.raises(BenchError, match="0 isf runs"):
        isf_params.run_folder(tmp_path / "missing")
    run = isf_run(tmp_path / "nolog")
    (run / "command.log").unlink()
    with pytest.raises(BenchError, match="corner"):
        isf_params.parameters(run, "abc1234")


def test_phase_printed_as_360_folds_to_0(tmp_path):
    theta = np.arange(1, 65) * 360 / 64
    lines = ["theta_deg gamma"] + [f"{t:.6g} {-math.sin(math.radians(t)):.6g}" for t in theta]
    run = isf_run(tmp_path / "out", rms=math.sqrt(0.5), curve="\n".join(lines) + "\n")
    data = isf_params.parameters(run, "abc1234")
    assert data["theta_deg"][-1] == 0.0
    assert sorted(data["theta_deg"])[1] == pytest.approx(5.625)
