"""DCO bench figure tests"""

import numpy as np
import pytest

import dco_post

F_CARRIER = 5.0e9
STEP = 4e-12


# signal builders

def rows_from(pairs):
    return [(band, low * 1e9, high * 1e9) for band, (low, high) in enumerate(pairs)]


def growing_sine(t_on, tau, final, t_end=30e-9, t_sat=12e-9):
    """A sine whose amplitude grows as exp((t - t_sat) / tau) after t_on and holds from t_sat."""
    t = np.arange(0.0, t_end, STEP)
    envelope = np.where(t < t_sat, final * np.exp((t - t_sat) / tau), final)
    envelope[t < t_on] = 0.0
    return t, envelope * np.sin(2 * np.pi * F_CARRIER * t + 0.3)


def subckt_file(folder, body):
    path = folder / "block.sp"
    path.write_text("* block\n.subckt block a b vcc vss\n" + body + ".ends block\n")
    return str(path)


# bands and overlap

def test_overlap_known_value():
    rows = rows_from([(4.00, 4.10), (4.08, 4.18), (4.15, 4.25)])
    print("spans 100 MHz, overlaps 20 and 30 MHz")
    assert dco_post.overlap_pct(rows) == pytest.approx(20.0)


def test_overlap_takes_the_least_in_both_orders():
    first = rows_from([(4.00, 4.10), (4.09, 4.19), (4.12, 4.22)])
    second = rows_from([(4.00, 4.10), (4.03, 4.13), (4.12, 4.22)])
    print("least overlap 10 % in the first pair, then in the second")
    assert dco_post.overlap_pct(first) == pytest.approx(10.0)
    assert dco_post.overlap_pct(second) == pytest.approx(10.0)


def test_overlap_gap_is_negative():
    rows = rows_from([(4.00, 4.10), (4.15, 4.25)])
    assert dco_post.overlap_pct(rows) == pytest.approx(-50.0)


def test_overlap_share_of_the_lower_band():
    # A share of the upper band's span would read 25 % here, not 50 %.
    rows = rows_from([(4.00, 4.10), (4.05, 4.25)])
    assert dco_post.overlap_pct(rows) == pytest.approx(50.0)


def test_overlap_fails_on_bad_span():
    with pytest.raises(ValueError):
        dco_post.overlap_pct(rows_from([(4.10, 4.10), (4.05, 4.25)]))
    with pytest.raises(ValueError):
        dco_post.overlap_pct(rows_from([(4.10, 4.00), (4.05, 4.25)]))
    with pytest.raises(ValueError):
        dco_post.overlap_pct(rows_from([(4.00, 4.10)]))


def test_band_table_fails_on_missing_run():
    freqs = {(band, fine): 4e9 + band * 1e7 + fine * 1e5
             for band in range(dco_post.BANDS) for fine in (0, dco_post.FINE_TOP)}
    assert len(dco_post.band_table(freqs)) == dco_post.BANDS
    del freqs[(7, dco_post.FINE_TOP)]
    with pytest.raises(ValueError, match="band 7"):
        dco_post.band_table(freqs)


# code nearest 5 GHz and fine gain

def test_nearest_run_in_both_orders():
    low_first = {(3, 0): 4.98e9, (3, 511): 5.03e9}
    high_first = {(3, 0): 5.03e9, (3, 511): 4.98e9}
    assert dco_post.nearest_run(low_first) == (3, 0)
    assert dco_post.nearest_run(high_first) == (3, 511)
    with pytest.raises(ValueError):
        dco_post.nearest_run({})


def test_fine_band_prefers_a_band_that_holds_the_target():
    rows = rows_from([(4.80, 4.93), (4.92, 5.05), (5.04, 5.17)])
    assert dco_post.fine_band(rows)[0] == 1
    # of two bands that hold it, the one with 5 GHz nearer its middle
    rows = rows_from([(4.94, 5.07), (4.99, 5.12)])
    assert dco_post.fine_band(rows)[0] == 0
    rows = rows_from([(4.99, 5.12), (4.94, 5.07)])
    assert dco_post.fine_band(rows)[0] == 1


def test_fine_lsb_known_value():
    row = (5, 4.9e9, 4.9e9 + 511 * 250e3)
    assert dco_post.fine_lsb_hz(row) == pytest.approx(250e3)


# start-up and enable

def test_start_time_known_answer():
    t_on, tau, final = 6e-9, 0.5e-9, 0.8
    t, v = growing_sine(t_on, tau, final)
    expected = 12e-9 + tau * np.log(0.9) - t_on
    start, swing = dco_post.start_time(t, v, t_on)
    print(f"start {start * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns, swing {swing:.3f} V")
    assert swing == pytest.approx(final, rel=1e-3)
    # The figure is the start of the first cycle whose peak reaches 90 %, which
    # lies within a period of the envelope's own crossing.
    assert start == pytest.approx(expected, abs=1 / F_CARRIER)


def test_start_time_scales_with_growth():
    t, v = growing_sine(6e-9, 0.25e-9, 0.8, t_sat=9e-9)
    fast, _ = dco_post.start_time(t, v, 6e-9)
    t, v = growing_sine(6e-9, 0.25e-9, 0.8, t_sat=12e-9)
    slow, _ = dco_post.start_time(t, v, 6e-9)
    assert slow - fast == pytest.approx(3e-9, abs=0.25e-9)


def test_start_time_fails_when_the_core_stays_off():
    t = np.arange(0.0, 30e-9, STEP)
    v = 4e-4 * np.sin(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError, match="did not start"):
        dco_post.start_time(t, v, 6e-9)


def test_start_time_fails_on_short_record():
    t, v = growing_sine(6e-9, 0.5e-9, 0.8, t_end=10e-9, t_sat=8e-9)
    with pytest.raises(ValueError):
        dco_post.start_time(t, v, 6e-9)


def test_swing_ignores_offset():
    t = np.arange(0.0, 2e-9, STEP)
    v = 0.4e-3 + 2e-5 * np.sin(2 * np.pi * F_CARRIER * t)
    assert dco_post.swing_in(t, v, 0.5e-9, 1.5e-9) == pytest.approx(2e-5, rel=0.02)
    with pytest.raises(ValueError):
        dco_post.swing_in(t, v, 3e-9, 4e-9)


# junction headroom

def test_hbt_instances_read_from_subckt(tmp_path):
    path = subckt_file(tmp_path, "xq1 a b e vss npn13G2 Nx=4\n"
                                 "xq2 b a\n+ e vss npn13G2 Nx=2\n"
                                 "xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n")
    assert dco_post.hbt_instances(path) == ["xq1", "xq2"]


def test_hbt_instances_fail_on_missing_or_empty(tmp_path):
    with pytest.raises(ValueError):
        dco_post.hbt_instances(str(tmp_path / "none.sp"))
    path = subckt_file(tmp_path, "xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        dco_post.hbt_instances(path)


def test_expected_columns_cover_the_blocks():
    columns = dco_post.expected_vbc_columns()
    print(f"{len(columns)} HBTs checked")
    assert "vbc_xcore_xq_p" in columns and "vbc_xcore_xq_n" in columns
    assert any(name.startswith("vbc_xdiv2_") for name in columns)
    assert any(name.startswith("vbc_xbuf_") for name in columns)


def test_worst_vbc_in_both_orders():
    first = {"vbc_a": np.array([0.1, 0.32, 0.2]), "vbc_b": np.array([-0.5, 0.25])}
    second = {"vbc_a": np.array([0.1, 0.25, 0.2]), "vbc_b": np.array([-0.5, 0.32])}
    assert dco_post.worst_vbc(first, ["vbc_a", "vbc_b"]) == (pytest.approx(0.32), "vbc_a")
    assert dco_post.worst_vbc(second, ["vbc_a", "vbc_b"]) == (pytest.approx(0.32), "vbc_b")


def test_worst_vbc_fails_on_missing_column():
    with pytest.raises(ValueError, match="vbc_b"):
        dco_post.worst_vbc({"vbc_a": np.array([0.1])}, ["vbc_a", "vbc_b"])
