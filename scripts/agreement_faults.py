#!/usr/bin/env python3
# planted model faults against a loop run

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LIMITS = ROOT / "signoff" / "txclock.limits.toml"
ROW = "model_agreement"

# A planted 1 LSB centre offset must move the figure from the unpatched
# model's by 1 LSB within this. The unpatched model's own offset is what the
# run's centre frequency leaves, so it is printed beside it.
CENTRE_TOLERANCE_LSB = 0.25

# patch, figure it moves, and what the loop bench must then print
BASELINE = "unpatched"
CASES = [
    ("model_fine_gain_half", "agreement_pct", "fails"),
    ("model_fine_gain_double", "agreement_pct", "fails"),
    ("model_proportional_sign", "agreement_pct", "fails"),
    ("model_centre_offset", "centre_offset_lsb", "one_lsb"),
]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class FaultError(Exception):
    pass


def say(text):
    print(f"agreement_faults: {text}", flush=True)


def row_limit(path=LIMITS, row=ROW):
    """The largest agreement_pct that the row allows, from the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FaultError(f"cannot read {path}: {error}") from None
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            limit = spec.get("max")
            if isinstance(limit, bool) or not isinstance(limit, (int, float)):
                raise FaultError(f"row {row} in {path} has no numeric max")
            return float(limit)
    raise FaultError(f"{path} has no row {row}")


def figures(output):
    """The name = value lines of a bench's output."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FaultError(f"unreadable figure line: {line.strip()}") from None
    return found


def judge(expectation, value, limit, baseline=0.0):
    """Whether a planted case shows as it must: a failed row, or 1 LSB more than the baseline."""
    if value is None or not math.isfinite(value) or not math.isfinite(baseline):
        raise FaultError("the bench printed no finite figure for the case or its baseline")
    if expectation == "fails":
        return value > limit
    if expectation == "one_lsb":
        return abs(value - baseline - 1.0) <= CENTRE_TOLERANCE_LSB
    raise FaultError(f"unknown expectation {expectation}")


def copy_tree(destination):
    shutil.copytree(ROOT, destination, ignore=shutil.ignore_patterns(
        "build", ".git", "__pycache__", ".pytest_cache"))


def apply_patch(tree, patch):
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FaultError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")


def run_case(name, run_folder, work):
    """Analyse a copy of the run folder with the model of a patched copy of the tree."""
    case = work / name
    if case.exists():
        shutil.rmtree(case)
    tree, run = case / "tree", case / "run"
    copy_tree(tree)
    if name != BASELINE:
        apply_patch(tree, FAULTS / f"{name}.patch")
    shutil.copytree(run_folder, run, ignore=shutil.ignore_patterns("agreement"))
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(tree / "scripts" / "loop_bench.py"),
                             "--analyse", str(run)], capture_output=True, text=True,
                            env=environment)
    (case / "analyse.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise FaultError(f"{name}: the loop bench failed (exit {result.returncode}):\n{tail}")
    return figures(result.stdout)


def report(name, found):
    say(f"{name}: agreement_pct {found.get('agreement_pct', math.nan):.2f}, "
        f"centre_offset_lsb {found.get('centre_offset_lsb', math.nan):+.3f}, "
        f"dco_gain_fit_hz {found.get('dco_gain_fit_hz', math.nan):.0f}, "
        f"model_gain_hz {found.get('model_gain_hz', math.nan):.0f}, "
        f"dco_gain_ratio {found.get('dco_gain_ratio', math.nan):.3f}")


def parse(argv):
    parser = argparse.ArgumentParser(
        description="planted model faults analysed against a saved loop bench run")
    parser.add_argument("run", type=Path, help="loop bench run folder at one corner (read only)")
    parser.add_argument("--out", type=Path, required=True,
                        help="work folder for the patched trees and run copies")
    parser.add_argument("--case", action="append", choices=[case[0] for case in CASES],
                        help="run only these cases")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    limit = row_limit()
    if not (args.run / "loop_summary.json").is_file():
        raise FaultError(f"{args.run} holds no loop_summary.json")
    args.out.mkdir(parents=True, exist_ok=True)

    # run the unpatched model first, for the centre offset that the run leaves
    say(f"{BASELINE}: copy against {args.run}")
    baseline = run_case(BASELINE, args.run.resolve(), args.out.resolve())
    report(BASELINE, baseline)
    missed = []
    for name, figure, expectation in CASES:
        if args.case and name not in args.case:
            continue
        say(f"{name}: patched copy against {args.run}")
        found = run_case(name, args.run.resolve(), args.out.resolve())
        shown = judge(expectation, found.get(figure), limit, baseline.get(figure, math.nan))
        report(name, found)
        say(f"{name}: {'shown' if shown else 'missed'}")
        print(f"{name}_{figure} = {found[figure]:.3f}")
        if not shown:
            missed.append(name)
    if missed:
        say(f"missed: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FaultError, OSError) as error:
        print(f"agreement_faults: failed: {error}", file=sys.stderr)
        sys.exit(1)
