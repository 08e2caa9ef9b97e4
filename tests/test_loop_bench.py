"""Tests of the loop bench's operating-point helpers and first reading"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_bench  # noqa: E402

PRINT_ALL = """base_n = 1.043010972372e+00
xbias.pgate = 8.327243536637e-01
n.xcore.xv_n2.nsg13_lv_nmos#si = 1.2e+00
vcc#branch = -8.4e-03
col_p = 1.500000000000e+00
"""


def test_operating_point_keeps_plain_nodes(tmp_path):
    path = tmp_path / "op_all.txt"
    path.write_text(PRINT_ALL)
    voltages = loop_bench.read_operating_point(path)
    assert voltages == {"base_n": 1.043010972372, "xbias.pgate": 0.8327243536637, "col_p": 1.5}


def test_operating_point_fails_on_nan_or_nothing(tmp_path):
    path = tmp_path / "op_all.txt"
    path.write_text(PRINT_ALL.replace("8.327243536637e-01", "nan"))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_operating_point(path)
    path.write_text("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_operating_point(path)
    path.write_text("col_p = garbled\n")
    with pytest.raises(ValueError):
        loop_bench.read_operating_point(path)
    with pytest.raises(OSError):
        loop_bench.read_operating_point(tmp_path / "missing.txt")


def test_nodesets_carry_every_node_with_the_prefix(tmp_path):
    voltages = {f"n{k}": 0.1 * k for k in range(13)}
    path = loop_bench.write_nodesets(tmp_path / "ns.inc", voltages, prefix="xtop.")
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 3
    assert "v(xtop.n7)=0.7" in text
    assert text.count("v(xtop.") == 13


def first_reading_file(path, ones, skew):
    """ref rising at 16.2 ns (converting) and 22.6 ns, clk78 rising on the falling edge
    after the first; the divider follows the first by skew and the second by skew + 50 ps."""
    t = np.arange(0, 34e-9, 2e-12)
    vdd = 1.2

    def edge(at):
        return vdd * np.clip((t - at) / 40e-12 + 0.5, 0, 1)

    columns = {
        "v(clk78)": edge(19.3e-9) - edge(25.7e-9) + edge(32.1e-9),
        "v(xtop.ref)": edge(16.2e-9) - edge(19.2e-9) + edge(22.6e-9) - edge(25.6e-9),
        "v(xtop.divout)": (edge(16.2e-9 + skew) - edge(19.2e-9) + edge(22.6e-9 + skew + 50e-12)
                           - edge(25.6e-9)),
    }
    for k in range(25):
        columns[f"v(q{k})"] = np.full_like(t, vdd if k < ones else 0.0)
    names = list(columns)
    rows = np.column_stack([t] + [columns[name] for name in names])
    header = "time " + " ".join(names)
    np.savetxt(path, rows, header=header, comments="")


@pytest.mark.parametrize("ones,skew", [(14, 12e-12), (9, -30e-12)])
def test_first_reading_after_the_start(tmp_path, ones, skew):
    first_reading_file(tmp_path / "place.txt", ones, skew)
    got_ones, got_skew = loop_bench.first_reading(tmp_path, "place.txt", 1.2)
    assert got_ones == ones
    assert got_skew == pytest.approx(skew, abs=1e-12)


def test_first_reading_fails_without_an_update(tmp_path):
    first_reading_file(tmp_path / "place.txt", 12, 0.0)
    text = (tmp_path / "place.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(text[:8000]) + "\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.first_reading(tmp_path, "short.txt", 1.2)


def test_next_delay_moves_the_reference_the_right_way():
    step = 8e-12
    # reading 3.5 for a target of 1.5: the reference moves two steps later
    assert loop_bench.next_delay(700e-12, 16, 20e-12, step, 1.5) == pytest.approx(716e-12)
    # reading -0.5 for a target of 1.5: two steps earlier
    assert loop_bench.next_delay(700e-12, 12, 0.0, step, 1.5) == pytest.approx(684e-12)
    # saturated reading: the measured skew sets the move
    assert loop_bench.next_delay(700e-12, 25, 150e-12, step, 1.5) == pytest.approx(838e-12)
    assert loop_bench.next_delay(10e-12, 0, -150e-12, step, 1.5) == pytest.approx(
        (10e-12 - 150e-12 - 12e-12) % loop_bench.T_REF)


def test_place_error_checks_the_reading_until_it_lands(monkeypatch, tmp_path):
    """A TDC whose bins near zero are 9 ps wide, placed with a mean step of 7.35 ps."""
    t = np.arange(0, 30e-9, 10e-12)
    data = {"time": t, "dcol": np.sin(2 * np.pi * 5e9 * t)}
    runs = []

    def fake_run(env, folder, logic, delay, vdd, nodesets, refbuf_bias, run):
        skew = 716e-12 - delay
        ones = int(np.clip(np.floor(skew / 9e-12 + 14), 0, 25))
        runs.append((run, delay, ones))
        return ones, skew, data

    monkeypatch.setattr(loop_bench, "place_run", fake_run)
    monkeypatch.setattr(loop_bench, "logic_lines", lambda *args, **kwargs: "")
    delay, integ = loop_bench.place_error({}, tmp_path, 17, 264, 699.7e-12, 7.35e-12, 1.5, 1.2,
                                          None, 0.63, 240e3)
    assert runs[-1][2] - 12.5 == 1.5
    assert len(runs) <= loop_bench.PLACE_RUNS
    assert integ == 264


def test_tdc_error_is_centred_on_twelve_and_a_half_ones():
    assert loop_bench.tdc_error(12) == -0.5
    assert loop_bench.tdc_error(13) == 0.5
    assert loop_bench.tdc_error(25) == 12.5
    assert loop_bench.tdc_error(0) == -12.5


def test_refbuf_ic_names_the_node_under_the_prefix():
    text = loop_bench.refbuf_ic("xtop.", 0.6308)
    assert ".ic v(xtop.xrefbuf.in)={0.630800-vdd/2}" in text
    assert ".ic" not in loop_bench.refbuf_ic("", None)
