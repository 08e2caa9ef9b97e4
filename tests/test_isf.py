"""ISF bench tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import isf  # noqa: E402

F_CARRIER = 5.0e9
PERIOD = 1 / F_CARRIER
STEP = 1e-12
THETA = 2 * np.pi * np.arange(64) / 64


# signal builders

def carrier(t, phase0=0.4, zeta=0.0, psi=math.pi, amplitude=0.7):
    """cos(theta) + zeta cos(3 theta + psi) with theta = omega t + phase0."""
    theta = 2 * np.pi * F_CARRIER * t + phase0
    return amplitude * (np.cos(theta) + zeta * np.cos(3 * theta + psi))


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")


def drifting_leads(times, kicks, steps, drifts, tau_cycles):
    """Phase lead of a run after kicks with the given steps and decaying drifts."""
    leads = np.zeros_like(times)
    for kick, step, drift in zip(kicks, steps, drifts):
        age = (times - kick) / PERIOD
        after = age >= 0
        leads[after] += step + drift * np.exp(-age[after] / tau_cycles)
        # fast ringing, which the fit must leave out
        ringing = after & (age < isf.SETTLE)
        leads[ringing] += 0.05 * np.cos(7 * age[ringing])
    return leads


# carrier phase

def test_carrier_phase_is_zero_at_the_fundamental_peak():
    t = np.arange(0, 4e-9, STEP)
    v = carrier(t, phase0=0.4, zeta=0.25, psi=2.0)
    for at in [1.03e-9, 1.5e-9, 2.71e-9]:
        theta, omega = isf.carrier_phase(t, v, at)
        expected = (2 * np.pi * F_CARRIER * at + 0.4) % (2 * np.pi)
        error = (theta - expected + np.pi) % (2 * np.pi) - np.pi
        print(f"at {at * 1e9:.2f} ns theta {theta:.5f}, expected {expected:.5f}")
        assert abs(error) < 2e-3
        assert omega == pytest.approx(2 * np.pi * F_CARRIER, rel=1e-4)


def test_fundamental_amplitude():
    t = np.arange(0, 3e-9, STEP)
    amplitude, _, _, _ = isf.fundamental(t, carrier(t, zeta=0.3), 0.5e-9, 2.5e-9)
    assert amplitude == pytest.approx(0.7, rel=1e-4)


def test_kick_time_hits_its_phase_after_the_given_time():
    t = np.arange(0, 4e-9, STEP)
    v = carrier(t)
    for target in [0.0, 1.0, 3.5, 6.0]:
        when = isf.kick_time(t, v, target, 1.2e-9)
        assert 1.2e-9 <= when < 1.2e-9 + PERIOD
        theta = (2 * np.pi * F_CARRIER * when + 0.4) % (2 * np.pi)
        assert abs((theta - target + np.pi) % (2 * np.pi) - np.pi) < 2e-3


# phase shifts

def test_crossing_phases_sign_and_size():
    t = np.arange(0, 3e-9, STEP)
    reference = carrier(t)

    # the kicked run crosses 2 ps earlier after 1.5 ns
    shift = np.where(t > 1.5e-9, 2e-12, 0.0)
    kicked = carrier(t + shift)
    times, leads = isf.crossing_phases(t, reference, t, kicked, PERIOD)
    late = times > 1.6e-9
    assert np.allclose(leads[late], 2 * np.pi * 2e-12 / PERIOD, rtol=1e-3)
    assert np.allclose(leads[times < 1.4e-9], 0, atol=1e-9)


def test_crossing_phases_refuse_a_lost_cycle():
    t = np.arange(0, 3e-9, STEP)
    reference = carrier(t)
    kicked = carrier(t - np.where(t > 1.5e-9, 0.6 * PERIOD, 0.0))
    with pytest.raises(ValueError, match="gained or lost"):
        isf.crossing_phases(t, reference, t, kicked, PERIOD)


def test_fit_shifts_recovers_steps_and_drifts():
    kicks = 1.5e-9 + np.arange(16) * (isf.SPACING + 0.6) * PERIOD
    times = np.arange(0.2e-9, kicks[-1] + isf.TAIL * PERIOD, PERIOD / 2) + 17e-12
    rng = np.random.default_rng(3)
    steps = rng.uniform(-3e-3, 3e-3, kicks.size)
    drifts = rng.uniform(-1e-3, 1e-3, kicks.size)
    leads = drifting_leads(times, kicks, steps, drifts, 3.6)
    read, settled, tau, before = isf.fit_shifts(times, leads, kicks, PERIOD)
    print(f"tau {tau:.2f} cycles")
    assert tau == pytest.approx(3.6, rel=0.05)
    assert np.allclose(read, steps + drifts * np.exp(-isf.READ / 3.6), atol=2e-5)
    assert np.allclose(settled, steps, atol=1e-4)
    gap = (kicks[:, None] - kicks[None, :]) / PERIOD
    expected = np.sum(np.where(gap > 0, steps + drifts * np.exp(-np.abs(gap) / 3.6), 0), axis=1)
    assert before[0] == 0
    assert np.allclose(before, expected, atol=1e-4)


def test_fit_shifts_without_drift():
    kicks = 1.5e-9 + np.arange(8) * (isf.SPACING + 0.6) * PERIOD
    times = np.arange(0.2e-9, kicks[-1] + isf.TAIL * PERIOD, PERIOD / 2) + 17e-12
    steps = -np.sin(THETA[::8]) * 1e-2
    leads = drifting_leads(times, kicks, steps, np.zeros(8), 3.6)
    read, _, _, before = isf.fit_shifts(times, leads, kicks, PERIOD)
    assert np.allclose(read, steps, atol=1e-6)
    assert np.allclose(before, np.concatenate(([0], np.cumsum(steps)[:-1])), atol=1e-6)


def test_fit_shifts_refuse_runs_that_differ_before_the_kick():
    kicks = 1.5e-9 + np.arange(4) * 4.25 * PERIOD
    times = np.arange(0.2e-9, kicks[-1] + isf.TAIL * PERIOD, PERIOD / 2)
    leads = drifting_leads(times, kicks, np.full(4, 1e-3), np.zeros(4), 3.0) + 1e-4
    with pytest.raises(ValueError, match="before its first kick"):
        isf.fit_shifts(times, leads, kicks, PERIOD)


def test_fit_shifts_refuse_a_kick_with_no_clean_crossing():
    kicks = 1.5e-9 + np.arange(4) * 2.0 * PERIOD
    times = np.arange(0.2e-9, kicks[-1] + isf.TAIL * PERIOD, PERIOD / 2)
    leads = drifting_leads(times, kicks, np.full(4, 1e-3), np.zeros(4), 3.0)
    with pytest.raises(ValueError, match="clean crossings"):
        isf.fit_shifts(times, leads, kicks, PERIOD)


# ISF figures

def test_isf_of_an_ideal_tank():
    qmax = 0.7e-12
    charge = 0.01 * qmax
    gamma = isf.isf_from_shifts(-np.sin(THETA) * charge / qmax, charge, qmax)
    assert isf.correlation(gamma, isf.closed_form(THETA, 0.0)) == pytest.approx(1.0, abs=1e-12)
    assert isf.gamma_rms(THETA, gamma) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_a_swapped_sign_reads_negative():
    gamma = -np.sin(THETA)
    assert isf.correlation(-gamma, isf.closed_form(THETA, 0.0)) == pytest.approx(-1.0)


def test_a_quarter_cycle_off_reads_near_zero():
    assert abs(isf.correlation(np.cos(THETA), isf.closed_form(THETA, 0.0))) < 1e-9


def test_a_doubled_charge_halves_gamma():
    qmax = 0.7e-12
    shifts = -np.sin(THETA) * 0.01
    right = isf.gamma_rms(THETA, isf.isf_from_shifts(shifts, 0.01 * qmax, qmax))
    wrong = isf.gamma_rms(THETA, isf.isf_from_shifts(shifts, 0.02 * qmax, qmax))
    assert right == pytest.approx(0.7071, rel=1e-3)
    assert wrong == pytest.approx(right / 2, rel=1e-9)


def test_closed_form_rms_matches_the_curve():
    for zeta in [0.0, 0.15, 0.256, 0.4]:
        for psi in [math.pi, 2.0, 0.0]:
            curve = isf.closed_form(THETA, zeta, psi)
            assert isf.gamma_rms(THETA, curve) == pytest.approx(isf.closed_form_rms(zeta),
                                                                rel=1e-9)
    # (1 + 9 zeta^2) / (2 (1 + 3 zeta)^2) at zeta = 1/3
    assert isf.closed_form_rms(1 / 3) ** 2 == pytest.approx(2 / 8)


def test_closed_form_is_one_at_the_crossings_of_a_squared_wave():
    for zeta in [0.1, 0.3]:
        falling, rising = isf.closed_form(np.array([np.pi / 2, 3 * np.pi / 2]), zeta)
        assert falling == pytest.approx(-1.0)
        assert rising == pytest.approx(1.0)
    peaked = isf.closed_form(np.array([np.pi / 2]), 0.1, 0.0)[0]
    assert peaked == pytest.approx(-(1 - 0.3) / 1.3)


def test_closed_form_differs_from_a_sine_at_large_zeta():
    sine = -np.sin(THETA)
    assert isf.correlation(isf.closed_form(THETA, 0.256), sine) == pytest.approx(
        1 / math.sqrt(1 + 9 * 0.256**2), rel=1e-9)


def test_gamma_rms_refuses_a_gap():
    with pytest.raises(ValueError, match="gap"):
        isf.gamma_rms(THETA[:40], np.sin(THETA[:40]))


def test_correlation_refuses_bad_input():
    with pytest.raises(ValueError):
        isf.correlation(np.zeros(64), np.sin(THETA))
    with pytest.raises(ValueError):
        isf.correlation(np.sin(THETA[:32]), np.sin(THETA))
    with pytest.raises(ValueError):
        isf.correlation(np.full(64, np.nan), np.sin(THETA))


def test_equivalent_capacitance_of_an_lc_tank():
    inductance, capacitance, probe = 1e-9, 1.0e-12, 20e-15
    bare = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    probed = 1 / (2 * np.pi * math.sqrt(inductance * (capacitance + probe)))
    assert isf.equivalent_capacitance(bare, probed, probe) == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(ValueError):
        isf.equivalent_capacitance(probed, bare, probe)


def test_peak_positions():
    high, low = isf.peak_positions(THETA, -np.sin(THETA))
    assert high == pytest.approx(270.0)
    assert low == pytest.approx(90.0)


# run files

def run_file(folder, tstop=2e-9):
    t = np.arange(0, tstop + STEP / 2, STEP)
    path = folder / "isf.txt"
    write_wrdata(path, {"time": t, "dcol": carrier(t)})
    return path


def test_read_run_reads_a_whole_run(tmp_path):
    data = isf.read_run(run_file(tmp_path), 2e-9)
    assert data["dcol"].size == data["time"].size


def test_read_run_refuses_a_truncated_file(tmp_path):
    path = run_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(ValueError, match="before"):
        isf.read_run(path, 2e-9)

    # cut inside a row
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        isf.read_run(path, 2e-9)


def test_read_run_refuses_a_non_numeric_row(tmp_path):
    path = run_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        isf.read_run(path, 2e-9)


def test_read_run_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        isf.read_run(tmp_path / "isf.txt", 2e-9)


# known answer: ideal LC tank

def run_lc(folder, deck, *options):
    """The bench on an LC deck; its printed figures and its ISF curve."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    empty = folder / "empty.spice"
    empty.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(empty), SIGNOFF_NETLIST=str(empty),
               SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_VCC="1.5")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "isf.py"),
                          "--deck", str(deck), "--code", "0", "0", *options],
                         env=env, capture_output=True, text=True)
    print(run.stdout[-3000:], run.stderr[-3000:])
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line and not line.startswith("isf:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    curve = np.loadtxt(folder / "run" / "isf_curve.txt", skiprows=1)
    return figures, np.radians(curve[:, 0]), curve[:, 1]


@pytest.fixture(scope="module")
def lc_run(tmp_path_factory):
    return run_lc(tmp_path_factory.mktemp("lc") / "kicks", os.path.join(CASES, "isf_lc.sp"))


def test_lc_tank_reads_minus_sine(lc_run):
    figures, theta, gamma = lc_run
    assert isf.correlation(gamma, -np.sin(theta)) > 0.99
    assert figures["correlation"] > 0.99
    assert figures["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert figures["tank_ff"] == pytest.approx(1000, rel=0.01)
    assert figures["gamma_min_deg"] == pytest.approx(90, abs=6)
    assert figures["gamma_max_deg"] == pytest.approx(270, abs=6)
    assert figures["linearity_pct"] < 5


def test_lc_tank_with_swapped_kicks_reads_negative(tmp_path):
    # a copy of the deck whose kicks run the other way
    text = open(os.path.join(CASES, "isf_lc.sp"), encoding="ascii").read()
    good = "bpulse n p i="
    assert good in text
    deck = tmp_path / "isf_lc_swapped.sp"
    deck.write_text("deliberate test bug: kicks of the other polarity\n"
                    + text.split("\n", 1)[1].replace(good, "bpulse p n i="))
    figures, theta, gamma = run_lc(tmp_path / "swapped", deck, "--no-linearity")
    assert figures["correlation"] < 0
    assert isf.correlation(gamma, -np.sin(theta)) < -0.99


def test_lc_tank_one_kick_a_run_gives_the_same_isf(lc_run, tmp_path):
    _, theta, gamma = lc_run
    figures, theta_single, gamma_single = run_lc(tmp_path / "single", os.path.join(CASES, "isf_lc.sp"),
                                                 "--runs", "64", "--no-linearity")
    # The earlier kicks of a run move the carrier phase that a later kick meets.
    moved = np.interp(theta, theta_single, gamma_single, period=2 * np.pi)
    difference = np.max(np.abs(moved - gamma))
    print(f"largest difference between the two forms: {difference:.4f}")
    assert difference < 0.02
    assert figures["correlation"] > 0.99


def test_instant_stride_visits_every_instant():
    for count in [1, 2, 4, 8, 16, 32, 64]:
        stride = isf.instant_stride(count)
        assert sorted((index * stride) % count for index in range(count)) == list(range(count))
    assert isf.instant_stride(16) == 5
