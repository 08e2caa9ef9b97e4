"""Test set-up"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "scripts"))


@pytest.fixture(scope="session")
def wrdata_file(tmp_path_factory):
    # A missing ngspice fails the tests that need it rather than skipping them.
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # run the deck in its own folder
    folder = tmp_path_factory.mktemp("wrdata")
    shutil.copy(os.path.join(CASES, "wrdata.sp"), folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(
        [ngspice, "-b", "wrdata.sp"], cwd=folder, capture_output=True, text=True)
    output = folder / "wrdata.txt"
    if run.returncode != 0 or not output.exists():
        pytest.fail(f"ngspice failed ({run.returncode}):\n{run.stdout}\n{run.stderr}")
    return output


@pytest.fixture(scope="session")
def binary():
    # A missing Verilator fails the model tests rather than skipping them.
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    import model_run
    print("building the model")
    return model_run.build()
