#!/usr/bin/env python3
# ISF parameter file from an isf run

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import isf  # noqa: E402
from loop_bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params"
FIGURES = ["gamma_rms", "qmax_fc", "correlation", "zeta", "psi_deg"]


def say(text):
    print(f"isf_params: {text}", flush=True)


def run_folder(path):
    """The folder of one isf run: the folder given, or the one signoff made under it."""
    path = Path(path)
    if (path / "isf_curve.txt").is_file():
        return path
    found = sorted(path.glob("spec/isf/*/isf_curve.txt"))
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} isf runs with an isf_curve.txt, not one")
    return found[0].parent


def read_curve(path):
    """Carrier phase in degrees and Gamma of every kick, from isf_curve.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split()[:2] != ["theta_deg", "gamma"]:
        raise BenchError(f"{path} does not begin with the columns theta_deg and gamma")
    theta, gamma = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            theta.append(float(fields[0]))
            gamma.append(float(fields[1]))
        except (IndexError, ValueError):
            raise BenchError(f"{path} line {number} is not a row of numbers: {line!r}") from None
    return np.array(theta), np.array(gamma)


def read_integer(path, name):
    value = budget.read_figure(path, name)
    if value != int(value):
        raise BenchError(f"{path}: {name} is not a whole number ({value})")
    return int(value)


def parameters(folder, commit):
    """The parameter file's content from one isf run folder."""
    log = folder / "command.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    match = re.search(r"^isf: corner (\S+), deck", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{log} does not name the corner of the run")
    corner = match.group(1)
    figures = {}
    for name in FIGURES:
        if name == "correlation":
            # a correlation can be negative, which read_figure refuses
            found = re.search(r"^correlation = (\S+)$", text, re.MULTILINE)
            if not found:
                raise BenchError(f"{log} has no line 'correlation = ...'")
            figures[name] = float(found.group(1))
        else:
            figures[name] = budget.read_figure(log, name)
    theta, gamma = read_curve(folder / "isf_curve.txt")

    # fold phases printed as 360 back to 0
    theta = np.mod(theta, 360.0)
    if theta.size != budget.ISF_POINTS:
        raise BenchError(f"{folder / 'isf_curve.txt'} holds {theta.size} kicks, "
                         f"not {budget.ISF_POINTS}")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma))):
        raise BenchError(f"{folder / 'isf_curve.txt'} holds a value that is not finite")
    rms = isf.gamma_rms(np.radians(theta), gamma)
    if abs(rms - figures["gamma_rms"]) > 2e-4:
        raise BenchError(f"the curve gives Gamma_rms {rms:.4f}, the run printed "
                         f"{figures['gamma_rms']:.4f}")
    return {
        "generated": "by scripts/isf_params.py from an isf bench run; do not edit by hand",
        "run": f"isf bench, corner {corner}, commit {commit}, run folder {folder}",
        "corner": corner,
        "coarse": read_integer(log, "coarse"),
        "fine": read_integer(log, "fine"),
        "gamma_rms": round(rms, 6),
        "qmax_fc": figures["qmax_fc"],
        "correlation": figures["correlation"],
        "zeta": figures["zeta"],
        "psi_deg": figures["psi_deg"],
        "theta_deg": [float(value) for value in theta],
        "gamma": [float(value) for value in gamma],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the measured ISF of an isf run "
                                     "into model/params/isf_CORNER.json")
    parser.add_argument("run", type=Path, help="the isf run's folder, or signoff's --out folder")
    parser.add_argument("--commit", required=True, help="commit of the tree that made the run")
    parser.add_argument("--out", type=Path, help="file to write, model/params/isf_CORNER.json "
                        "by default")
    args = parser.parse_args(argv)

    # read the run
    folder = run_folder(args.run)
    say(f"reading {folder}")
    data = parameters(folder.resolve(), args.commit)
    out = args.out or PARAMS / f"isf_{data['corner']}.json"

    # write and read back
    out.write_text(json.dumps(data, indent=1) + "\n")
    table = budget.read_isf_table(out)
    say(f"wrote {out}: corner {data['corner']}, code {data['coarse']}/{data['fine']}, "
        f"Gamma_rms {table['gamma_rms']:.4f}, correlation {data['correlation']:+.4f}, "
        f"largest |Gamma| {np.max(np.abs(table['gamma'])):.3f} at "
        f"{math.degrees(table['theta'][int(np.argmax(np.abs(table['gamma'])))]):.1f} deg")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"isf_params: failed: {error}", file=sys.stderr)
        sys.exit(1)
