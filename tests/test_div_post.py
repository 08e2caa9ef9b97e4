"""Tests of the divider bench figures"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import div_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "div_post.py")


def test_johnson_states():
    states = div_post.johnson_states()
    assert len(set(states)) == 16
    assert states[:3] == [0b00000000, 0b00000001, 0b00000011]
    assert states[8] == 0b11111111
    assert states[15] == 0b10000000


def test_worst_count_in_both_orders():
    assert div_post.worst_count([32, 30, 33]) == 30
    assert div_post.worst_count([33, 30, 32]) == 30
    assert div_post.worst_count([32, 34, 31]) == 34
    assert div_post.worst_count([31, 34, 32]) == 34
    with pytest.raises(ValueError):
        div_post.worst_count([])


def square(t, period, delay=0.0):
    return np.where(((t - delay) % period) < period / 2, 1.2, 0.0)


@pytest.mark.parametrize("ratio", [32, 16])
def test_cycle_counts_known_ratio(ratio):
    t = np.arange(0, 40e-9, 2e-12)
    dco = np.sin(2 * np.pi * 5e9 * t + 0.3)
    divout = square(t, ratio / 5e9, 0.1e-9)
    counts = div_post.cycle_counts(t, dco, divout, 0.6, 2e-9)
    assert counts and all(count == ratio for count in counts)


def test_cycle_counts_too_short():
    t = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        div_post.cycle_counts(t, np.sin(2 * np.pi * 5e9 * t), square(t, 6.4e-9), 0.6, 2e-9)


def test_retimed_words_and_illegal_count():
    t = np.arange(0, 40e-9, 10e-12)
    ref = square(t, 6.4e-9, 1e-9)
    word = 0b00000111
    bits = [np.full(t.size, 1.2 if (word >> k) & 1 else 0.0) for k in range(8)]
    words = div_post.retimed_words(t, bits, ref, 0.6, 0.0)
    assert len(words) >= 4 and all(w == word for w in words)
    assert div_post.count_illegal(words) == 0
    assert div_post.count_illegal([0b01010101, 0b11111111, 0b00100000]) == 2


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_missing_wave_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "div_wave").write_text("time v(vdd)\n0 1.2\n1e-9 garbage\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout
