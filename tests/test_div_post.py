"""Tests of the divider bench figures"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import div_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "div_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
STEP = 2e-12
VDD = 1.2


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
    return np.where(((t - delay) % period) < period / 2, VDD, 0.0)


@pytest.mark.parametrize("ratio", [32, 31, 33, 16])
def test_cycle_counts_known_ratio(ratio):
    t = np.arange(0, 40e-9, STEP)
    dco = np.sin(2 * np.pi * 5e9 * t + 0.3)
    divout = square(t, ratio / 5e9, 0.1e-9)
    counts = div_post.cycle_counts(t, dco, divout, 0.6, 2e-9)
    assert counts and all(count == ratio for count in counts)


def test_cycle_counts_too_short():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError):
        div_post.cycle_counts(t, np.sin(2 * np.pi * 5e9 * t), square(t, 6.4e-9), 0.6, 2e-9)


def test_retimed_words_and_illegal_count():
    t = np.arange(0, 40e-9, 10e-12)
    ref = square(t, 6.4e-9, 1e-9)
    word = 0b00000111
    bits = [np.full(t.size, VDD if (word >> k) & 1 else 0.0) for k in range(8)]
    words = div_post.retimed_words(t, bits, ref, 0.6, 0.0)
    assert len(words) >= 4 and all(w == word for w in words)
    assert div_post.count_illegal(words) == 0
    assert div_post.count_illegal([0b01010101, 0b11111111, 0b00100000]) == 2


def test_sample_delays_known_delay():
    t = np.arange(0, 40e-9, STEP)
    ref = square(t, 6.4e-9, 1.0013e-9)
    clock = square(t, 6.4e-9, 1.0013e-9 + 173e-12)
    delays = div_post.sample_delays(t, ref, clock, 0.6, 0.0)
    assert len(delays) >= 5
    assert np.allclose(delays, 173e-12, atol=STEP)


def evenly_spaced(period, count=40, first=1e-9):
    return first + period * np.arange(count)


@pytest.mark.parametrize("delay, before, after", [
    (150e-12, 150e-12, 250e-12),
    (260e-12, 260e-12, 140e-12),
])
def test_retime_margins_unequal_in_both_orders(delay, before, after):
    transitions = evenly_spaced(400e-12)
    edges = transitions[7::16]
    found = div_post.retime_margins(edges, [delay], transitions, 400e-12)
    assert found == pytest.approx((before, after), abs=1e-15)


def test_retime_margins_placed_at_lock_period():
    # A clock 25 ps slow leaves 25 ps more before the next transition than lock does.
    transitions = evenly_spaced(425e-12)
    edges = transitions[7::16] + 6e-12
    before, after = div_post.retime_margins(edges, [150e-12], transitions, 425e-12)
    assert before == pytest.approx(156e-12, abs=1e-15)
    assert after == pytest.approx(400e-12 - 156e-12, abs=1e-15)


def test_retime_margins_take_the_worst_sample():
    transitions = evenly_spaced(400e-12)
    edges = transitions[7::16]
    before, after = div_post.retime_margins(edges, [150e-12, 230e-12], transitions, 400e-12)
    assert before == pytest.approx(150e-12, abs=1e-15)
    assert after == pytest.approx(170e-12, abs=1e-15)


def test_retime_margins_need_a_transition_at_the_edge():
    transitions = evenly_spaced(400e-12)
    edges = transitions[7::16] + 150e-12
    with pytest.raises(ValueError):
        div_post.retime_margins(edges, [150e-12], transitions, 400e-12)


def test_state_transitions_count_every_bit():
    t = np.arange(0, 10e-9, STEP)
    bits = [square(t, 4e-9, 0.5e-9 + 0.4e-9 * k) for k in range(3)]
    found = div_post.state_transitions(t, bits, 0.6, 1e-9)
    expected = [1.3, 2.5, 2.9, 3.3, 4.5, 4.9, 5.3, 6.5, 6.9, 7.3, 8.5, 8.9, 9.3]
    assert found == pytest.approx(np.array(expected) * 1e-9, abs=STEP)


def johnson_wave(ratio=32, clock_period=400e-12, delay=150e-12, vbc=0.3, tails=(0.25, 0.2),
                 illegal=False):
    """Synthetic bench waveforms with a known answer for every figure."""
    t = np.arange(0, 36e-9, STEP)
    wave = {"time": t, "v(vdd)": np.full(t.size, VDD)}

    # oscillator at ratio cycles a divider cycle
    dco = np.sin(2 * np.pi * (ratio / (16 * clock_period)) * t + 0.2)
    wave["v(col_p)"] = 1.5 + 0.4 * dco
    wave["v(col_n)"] = 1.5 - 0.4 * dco

    # divider clock and Johnson state, 100 ps after each rising clock edge
    wave["v(clk25)"] = square(t, clock_period, 1.0e-9 + 1e-12)
    count = np.floor((t - 1.1e-9 - 1e-12) / clock_period)
    words = np.array(div_post.johnson_states())[np.maximum(count, 0).astype(int) % 16]
    for k in range(8):
        wave[f"v(state{k})"] = np.where((words >> k) & 1, VDD, 0.0)
    wave["v(divout)"] = np.interp(t - 6e-12, t, wave["v(state7)"])

    # reference and retime clock
    wave["v(ref)"] = square(t, 6.4e-9, 2.0013e-9)
    wave["v(xretime.ck)"] = square(t, 6.4e-9, 2.0013e-9 + delay)
    word = 0b01010101 if illegal else 0b00001111
    for k in range(8):
        wave[f"v(rstate{k})"] = np.full(t.size, VDD if (word >> k) & 1 else 0.0)

    # div2 outputs and latch nodes
    swing = np.where(square(t, 2 * clock_period) > 0, vbc / 2, -vbc / 2)
    wave["v(div_p)"] = 1.35 + swing
    wave["v(div_n)"] = 1.35 - swing
    wave["v(xdiv2.m_p)"] = 1.35 + swing
    wave["v(xdiv2.m_n)"] = 1.35 - swing
    wave["v(xdiv2.tail_m)"] = np.full(t.size, tails[0])
    wave["v(xdiv2.tail_s)"] = np.full(t.size, tails[1])

    # supplies, 3 mA and 1 mA
    wave["i(vcc_div)"] = np.full(t.size, -3e-3)
    wave["i(vdd_div)"] = np.full(t.size, -1e-3)
    return wave


def write_wave(folder, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    with open(os.path.join(folder, "div_wave"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_known_wave_gives_every_figure(tmp_path):
    write_wave(tmp_path, johnson_wave())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["count"] == 32
    assert found["vbc_max_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["tail_min_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["retime_bad"] == 0
    assert found["retime_margin_ps"] == pytest.approx(156, abs=2.5)
    assert found["idiv_ma"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("ratio", [31, 33])
def test_known_wave_with_a_wrong_count(tmp_path, ratio):
    write_wave(tmp_path, johnson_wave(ratio=ratio))
    found = figures(run_post(tmp_path).stdout)
    assert found["count"] == ratio


def test_known_wave_slow_clock_reads_the_lock_margin(tmp_path):
    write_wave(tmp_path, johnson_wave(clock_period=425e-12, delay=260e-12))
    found = figures(run_post(tmp_path).stdout)
    assert found["count"] == 32
    assert found["retime_margin_ps"] == pytest.approx(400 - 266, abs=2.5)


def test_known_wave_worst_tail_in_both_orders(tmp_path):
    write_wave(tmp_path, johnson_wave(tails=(0.17, 0.3)))
    assert figures(run_post(tmp_path).stdout)["tail_min_v"] == pytest.approx(0.17, abs=1e-3)


def test_known_wave_larger_swing_and_illegal_word(tmp_path):
    write_wave(tmp_path, johnson_wave(vbc=0.45, illegal=True))
    found = figures(run_post(tmp_path).stdout)
    assert found["vbc_max_v"] == pytest.approx(0.45, abs=1e-3)
    assert found["retime_bad"] >= 4


def test_stopped_divider_fails(tmp_path):
    wave = johnson_wave()
    for k in range(8):
        wave[f"v(state{k})"] = np.zeros(wave["time"].size)
    wave["v(divout)"] = np.zeros(wave["time"].size)
    write_wave(tmp_path, wave)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_missing_wave_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    with open(os.path.join(CASES, "div_garbled_wave")) as handle:
        (tmp_path / "div_wave").write_text(handle.read())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout


def test_wave_without_state_columns_fails(tmp_path):
    wave = johnson_wave()
    del wave["v(state3)"]
    write_wave(tmp_path, wave)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "count =" not in result.stdout
