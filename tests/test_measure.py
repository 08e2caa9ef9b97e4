"""Measurement library tests"""

import math

import numpy as np
import pytest

import measure

F_CLOCK = 5.0e9
UPDATE = 12.8e-9
LSB_HZ = 250e3
GLITCH = 100e-12


# signal builders

def square_wave(t, period, high_share, edge, delay=0.0):
    """Trapezoid between -1 and +1 whose zero crossings are high_share of a period apart."""
    corners = np.array([0.0, edge, high_share * period, high_share * period + edge])
    values = np.array([-1.0, 1.0, 1.0, -1.0])
    phase = np.mod(t - delay + 0.5 * edge, period)
    return np.interp(phase, np.append(corners, period), np.append(values, -1.0))


def vernier_sweep(thresholds_ps, strict=True, points=75):
    """Number of ones of an ideal vernier TDC over a skew sweep from -150 to 150 ps."""
    skew_ps = np.linspace(-150.0, 150.0, points)
    if strict:
        ones = (skew_ps[:, None] > thresholds_ps[None, :]).sum(axis=1)
    else:
        ones = (skew_ps[:, None] >= thresholds_ps[None, :]).sum(axis=1)
    return skew_ps * 1e-12, ones


def glitch_train(step_ps, size_lsb, held_lsb=0, updates=100):
    """Frequency deviation of a held code with a rectangular glitch at every update."""
    # Work in whole picoseconds so that no sample slips across a pulse edge.
    index = np.arange(int(updates * UPDATE * 1e12) // step_ps + 2)
    time_ps = index * step_ps
    inside = np.mod(time_ps, round(UPDATE * 1e12)) < round(GLITCH * 1e12)
    deviation = LSB_HZ * (held_lsb + size_lsb * inside)
    return time_ps * 1e-12, deviation


def glitch_sideband_dbc(f_offset, size_lsb):
    amplitude = 2 * size_lsb * LSB_HZ * (GLITCH / UPDATE) * abs(np.sinc(f_offset * GLITCH))
    return 20 * math.log10(amplitude / (2 * f_offset))


def glitch_coefficient(f_offset, size_lsb):
    """Coefficient of a rectangular glitch at the start of a period, with its phase."""
    omega = 2 * np.pi * f_offset
    return 2 * size_lsb * LSB_HZ / UPDATE * (1 - np.exp(-1j * omega * GLITCH)) / (1j * omega)


# read_wrdata

def test_read_wrdata_ngspice_file(wrdata_file):
    data = measure.read_wrdata(wrdata_file)
    print(f"columns {list(data)}, {data['time'].size} rows")
    assert list(data) == ["time", "v(a)", "v(b)", "v1#branch"]
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1e-9, rel=1e-9)
    assert np.allclose(data["v(a)"], data["time"] * 1e9, atol=1e-7)
    assert np.allclose(data["v(b)"], data["v(a)"] / 2, atol=1e-7)
    assert np.allclose(data["v1#branch"], -data["v(a)"] / 2e3, atol=1e-10)


def test_read_wrdata_selects_names(wrdata_file):
    data = measure.read_wrdata(wrdata_file, ["V(B)", "v1#branch"])
    assert list(data) == ["time", "V(B)", "v1#branch"]
    assert np.allclose(data["V(B)"], data["time"] * 0.5e9, atol=1e-7)


def test_read_wrdata_missing_name(wrdata_file):
    with pytest.raises(ValueError, match="no column"):
        measure.read_wrdata(wrdata_file, ["v(c)"])


def garble(text, kind):
    lines = text.splitlines(keepends=True)
    if kind == "letter":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif kind == "short row":
        lines[7] = " ".join(lines[7].split()[:-1]) + "\n"
    elif kind == "missing column":
        lines = [lines[0]] + [" ".join(line.split()[:-1]) + "\n" for line in lines[1:]]
    elif kind == "scale falls":
        lines[4], lines[5] = lines[5], lines[4]
    elif kind == "repeated time":
        lines[5] = lines[4]
    elif kind == "no header":
        lines = lines[1:]
    elif kind == "repeated name":
        lines[0] = lines[0].replace("v(b)", "v(a)")
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "empty":
        lines = []
    elif kind == "nan":
        fields = lines[6].split()
        fields[1] = "nan"
        lines[6] = " ".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("kind", [
    "letter", "short row", "missing column", "scale falls", "repeated time",
    "no header", "repeated name", "header only", "empty", "nan"])
def test_read_wrdata_garbled(wrdata_file, tmp_path, kind):
    copy = tmp_path / "garbled.txt"
    garbled = garble(wrdata_file.read_text(), kind)
    assert garbled != wrdata_file.read_text()
    copy.write_text(garbled)
    with pytest.raises(ValueError):
        measure.read_wrdata(copy)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 3.0, 3.0, -3.0, -3.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), [0.25])
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), [2.5])
    assert np.allclose(measure.crossings(t, v, 0.0, "both"), [0.25, 2.5])
    assert np.allclose(measure.crossings(t, v, 1.0, "rise"), [0.5])
    assert np.allclose(measure.crossings(t, v, 1.0, "fall"), [2 + 1 / 3])
    assert measure.crossings(t, v, 5.0, "both").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 1, 2], ["0", "a", "1"], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(np.array(t, dtype=object), np.array(v, dtype=object), 0.0, edge)


# frequency

def test_frequency_sine():
    t = np.arange(0, 10e-9, 4e-12)
    v = np.sin(2 * np.pi * F_CLOCK * t + 0.7)
    measured = measure.frequency(t, v)
    print(f"sine {measured / 1e9:.6f} GHz")
    assert measured == pytest.approx(F_CLOCK, rel=1e-4)
    shifted = measure.frequency(t, 0.5 + 0.3 * v, level=0.5, t_from=2e-9, t_to=8e-9)
    assert shifted == pytest.approx(F_CLOCK, rel=1e-4)


@pytest.mark.parametrize("f_true", [F_CLOCK, 4.8e9])
def test_frequency_square(f_true):
    t = np.arange(0, 10e-9, 1e-12)
    v = square_wave(t, 1 / f_true, 0.5, 20e-12, delay=13e-12)
    measured = measure.frequency(t, v)
    print(f"square {measured / 1e9:.6f} GHz")
    assert measured == pytest.approx(f_true, rel=1e-4)


def test_frequency_needs_three_crossings():
    t = np.arange(0, 10e-9, 4e-12)
    v = np.sin(2 * np.pi * F_CLOCK * t)
    window = dict(t_from=0.15e-9, t_to=0.15e-9 + 1.5 / F_CLOCK)
    assert measure.count_rising(t, v, window["t_from"], window["t_to"], 0.0) == 2
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, **window)


def test_frequency_window_outside_data():
    t = np.arange(0, 10e-9, 4e-12)
    v = np.sin(2 * np.pi * F_CLOCK * t)
    with pytest.raises(ValueError, match="outside"):
        measure.frequency(t, v, t_from=1e-9, t_to=20e-9)
    with pytest.raises(ValueError, match="empty window"):
        measure.frequency(t, v, t_from=5e-9, t_to=2e-9)


# count_rising

def test_count_rising_half_open():
    t = np.arange(0.0, 20.0)
    v = np.tile([-1.0, 0.0, 1.0, 0.0], 5)
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), [1, 5, 9, 13, 17])
    assert measure.count_rising(t, v, 1.0, 9.0, 0.0) == 2
    assert measure.count_rising(t, v, 1.0, 9.5, 0.0) == 3
    assert measure.count_rising(t, v, 1.5, 9.5, 0.0) == 2
    assert measure.count_rising(t, v, 0.0, 19.0, 0.5) == 5
    assert measure.count_rising(t, -v, 0.0, 19.0, 0.5) == 4
    assert np.allclose(measure.crossings(t, -v, 0.5, "rise"), [3.5, 7.5, 11.5, 15.5])


# duty_cycle

@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_cycle(share):
    t = np.arange(0, 10e-9, 1e-12)
    v = square_wave(t, 1 / F_CLOCK, share, 20e-12, delay=37e-12)
    measured = measure.duty_cycle(t, v, t_from=0.5e-9, t_to=9.5e-9)
    inverted = measure.duty_cycle(t, -v, t_from=0.5e-9, t_to=9.5e-9)
    print(f"duty {measured:.5f}, inverted {inverted:.5f}")
    assert measured == pytest.approx(share, abs=1e-3)
    assert inverted == pytest.approx(1 - share, abs=1e-3)


def test_duty_cycle_needs_a_cycle():
    t = np.arange(0, 10e-9, 1e-12)
    v = square_wave(t, 1 / F_CLOCK, 0.45, 20e-12)
    with pytest.raises(ValueError, match="whole cycle"):
        measure.duty_cycle(t, v, t_from=1.05e-9, t_to=1.2e-9)


# harmonic_ratio

@pytest.mark.parametrize("phase", [0.0, 2.2])
def test_harmonic_ratio_third(phase):
    omega = 2 * np.pi * F_CLOCK
    t = np.arange(0, 10e-9, 4e-12)
    v = np.cos(omega * t) + 0.2 * np.cos(3 * omega * t + phase)
    ratio = measure.harmonic_ratio(t, v, 3, t_from=1e-9)
    print(f"phase {phase}: ratio {ratio:.6f}")
    assert ratio == pytest.approx(0.2, abs=1e-3)
    assert measure.harmonic_ratio(t, 0.4 + v / 2) == pytest.approx(0.2, abs=1e-3)


def test_harmonic_ratio_other_orders():
    omega = 2 * np.pi * F_CLOCK
    t = np.arange(0, 10e-9, 2e-12)
    v = np.sin(omega * t) + 0.05 * np.sin(5 * omega * t + 1.0) + 0.1 * np.cos(2 * omega * t)
    assert measure.harmonic_ratio(t, v, 5) == pytest.approx(0.05, abs=1e-3)
    assert measure.harmonic_ratio(t, v, 2) == pytest.approx(0.1, abs=1e-3)
    assert measure.harmonic_ratio(t, v, 3) < 1e-3


def test_harmonic_ratio_pure_sine():
    t = np.arange(0, 10e-9, 4e-12)
    ratio = measure.harmonic_ratio(t, 0.3 + 0.8 * np.sin(2 * np.pi * F_CLOCK * t))
    print(f"pure sine ratio {ratio:.2e}")
    assert ratio < 1e-3


def test_harmonic_ratio_bad_input():
    t = np.arange(0, 10e-9, 4e-12)
    v = np.sin(2 * np.pi * F_CLOCK * t)
    for harmonic in (1, 2.5, "3", None):
        with pytest.raises(ValueError, match="harmonic"):
            measure.harmonic_ratio(t, v, harmonic)
    with pytest.raises(ValueError, match="no whole cycle"):
        measure.harmonic_ratio(t, v, 3, t_from=1e-9, t_to=1.15e-9)
    with pytest.raises(ValueError):
        measure.harmonic_ratio(t, v[:-1])


# tdc_transfer

def test_tdc_ideal_vernier():
    skew, ones = vernier_sweep(np.arange(-12, 13) * 8.0)
    assert skew[37] == 0.0
    result = measure.tdc_transfer(skew, ones)
    print(result)
    assert result["step_ps"] == pytest.approx(8.0, abs=0.3)
    assert result["range_neg_ps"] == pytest.approx(-96.0, abs=4.0)
    assert result["range_pos_ps"] == pytest.approx(96.0, abs=4.0)
    assert result["range_ps"] == pytest.approx(96.0, abs=4.0)

    # A bit that reads 1 at s > threshold gives 12 ones at zero skew.
    assert result["zero_code"] == -0.5


def test_tdc_zero_code_inclusive_rule():
    skew, ones = vernier_sweep(np.arange(-12, 13) * 8.0, strict=False)
    assert measure.tdc_transfer(skew, ones)["zero_code"] == 0.5


@pytest.mark.parametrize("offset, zero_code, low, high", [
    (3, -3.5, -72.0, 120.0),
    (-3, 2.5, -120.0, 72.0),
])
def test_tdc_offset(offset, zero_code, low, high):
    skew, ones = vernier_sweep((np.arange(-12, 13) + offset) * 8.0)
    result = measure.tdc_transfer(skew, ones)
    print(result)
    assert result["zero_code"] == zero_code
    assert result["range_neg_ps"] == pytest.approx(low, abs=4.0)
    assert result["range_pos_ps"] == pytest.approx(high, abs=4.0)
    assert result["range_ps"] == pytest.approx(72.0, abs=4.0)
    assert result["step_ps"] == pytest.approx(8.0, abs=0.3)


@pytest.mark.parametrize("low, high", [(-100.0, 60.0), (-60.0, 100.0)])
def test_tdc_asymmetric_ends(low, high):
    skew, ones = vernier_sweep(np.linspace(low, high, 25))
    result = measure.tdc_transfer(skew, ones)
    print(result)
    assert result["range_neg_ps"] == pytest.approx(low, abs=4.0)
    assert result["range_pos_ps"] == pytest.approx(high, abs=4.0)
    assert result["range_ps"] == pytest.approx(60.0, abs=4.0)
    assert result["step_ps"] == pytest.approx(160.0 / 24, abs=0.3)


def test_tdc_coarse_sweep():
    skew, ones = vernier_sweep(np.arange(-12, 13) * 8.0, points=31)
    assert np.max(np.diff(ones)) >= 2
    result = measure.tdc_transfer(skew, ones)
    print(result)
    assert result["step_ps"] == pytest.approx(8.0, abs=0.5)
    assert result["range_ps"] == pytest.approx(96.0, abs=6.0)
    assert result["zero_code"] == -0.5


def broken_sweep(kind):
    skew, ones = vernier_sweep(np.arange(-12, 13) * 8.0)
    skew, ones = skew.astype(float), ones.astype(float)
    if kind == "skew order":
        skew[[10, 11]] = skew[[11, 10]]
    elif kind == "bubble":
        ones[40] = ones[39] - 1
    elif kind == "too many":
        ones[-1] = 26
    elif kind == "negative":
        ones[0] = -1
    elif kind == "fraction":
        ones[30] += 0.5
    elif kind == "nan":
        ones[30] = np.nan
    elif kind == "length":
        ones = ones[:-1]
    elif kind == "two transitions":
        ones = np.where(skew < 0, 0, 25)
        ones[37] = 12
    elif kind == "no saturation":
        skew, ones = skew[20:], ones[20:]
    elif kind == "no zero skew":
        skew = skew + 200e-12
    return skew, ones


@pytest.mark.parametrize("kind", [
    "skew order", "bubble", "too many", "negative", "fraction", "nan", "length",
    "two transitions", "no saturation", "no zero skew"])
def test_tdc_broken_sweep(kind):
    skew, ones = broken_sweep(kind)
    with pytest.raises(ValueError):
        measure.tdc_transfer(skew, ones)


# period coefficients

def test_period_coefficients_held_code():
    t, deviation = glitch_train(10, 0, held_lsb=40)
    values = measure.period_coefficients(t, deviation, 1 / UPDATE, 0.0, UPDATE, 100)
    print(f"held code, largest coefficient {np.max(np.abs(values)):.3g} Hz")
    assert values.size == 100
    assert np.max(np.abs(values)) < 1e-6 * LSB_HZ


@pytest.mark.parametrize("step_ps", [10, 37])
@pytest.mark.parametrize("harmonic", [1, 2])
def test_period_coefficients_glitch(step_ps, harmonic):
    f_offset = harmonic / UPDATE
    t, deviation = glitch_train(step_ps, 1, held_lsb=40, updates=10)
    values = measure.period_coefficients(t, deviation, f_offset, 0.0, UPDATE, 10)
    expected = glitch_coefficient(f_offset, 1)
    print(f"{step_ps} ps grid, {f_offset / 1e6:.3f} MHz: {abs(values[0]):.1f} Hz, "
          f"expected {abs(expected):.1f} Hz")
    # A 37 ps grid moves each glitch's sampled edges, so every period is held to 1 dB.
    errors_db = 20 * np.log10(np.abs(values) / abs(expected))
    assert np.max(np.abs(errors_db)) < 1.0

    # doubling the glitch adds 6 dB
    _, double = glitch_train(step_ps, 2, held_lsb=40, updates=10)
    louder = measure.period_coefficients(t, double, f_offset, 0.0, UPDATE, 10)
    assert np.allclose(np.abs(louder), 2 * np.abs(values), rtol=1e-9)


def test_period_coefficients_tone():
    f_offset = 1 / UPDATE
    t = np.arange(0, 30e-9, 37e-12)
    tone = 1e6 * np.cos(2 * np.pi * f_offset * (t - 1e-9) + 0.4)
    values = measure.period_coefficients(t, tone, f_offset, 1e-9, UPDATE, 2)
    assert np.allclose(values, 1e6 * np.exp(0.4j), rtol=1e-3)
    other = measure.period_coefficients(t, 1e6 * np.cos(4 * np.pi * f_offset * t), f_offset,
                                        1e-9, UPDATE, 2)
    assert np.max(np.abs(other)) < 1e-3 * 1e6


def test_period_coefficients_triangle_from_corners():
    # A triangle given by its corners alone has an exact piecewise-linear form.
    f_offset = 1 / UPDATE
    t = np.arange(0, 41) * UPDATE / 2
    triangle = 1e6 * (-1.0) ** (np.arange(41) + 1)
    values = measure.period_coefficients(t, triangle, f_offset, 0.0, UPDATE, 20)
    assert np.allclose(np.abs(values), 8e6 / np.pi**2, rtol=1e-6)


@pytest.mark.parametrize("points", [5, 8])
def test_period_coefficients_coarse_tone(points):
    # A sampled tone joined by straight lines keeps sinc squared of its amplitude.
    f_offset = 1 / UPDATE
    t = np.arange(0, 10 * points + 1) * UPDATE / points
    tone = 1e6 * np.sin(2 * np.pi * f_offset * t + 0.3)
    values = measure.period_coefficients(t, tone, f_offset, 0.0, UPDATE, 10)
    assert np.allclose(np.abs(values), 1e6 * np.sinc(1 / points) ** 2, rtol=1e-6)


def test_period_coefficients_drift():
    # A steady drift of a Hz/s has a coefficient of a / (pi f) in every whole period.
    f_offset = 1 / UPDATE
    drift = 1e12
    t = np.arange(0, 10 * UPDATE + 37e-12, 37e-12)
    values = measure.period_coefficients(t, drift * t, f_offset, 0.0, UPDATE, 10)
    assert np.allclose(values, 1j * drift / (np.pi * f_offset), rtol=1e-6)


def test_period_coefficients_bad_input():
    t, deviation = glitch_train(10, 1, updates=3)
    with pytest.raises(ValueError, match="outside"):
        measure.period_coefficients(t, deviation, 1 / UPDATE, 0.0, UPDATE, 5)
    with pytest.raises(ValueError, match="whole number"):
        measure.period_coefficients(t, deviation, 1 / UPDATE, 0.0, 1.5 * UPDATE, 2)
    with pytest.raises(ValueError):
        measure.period_coefficients(t, deviation[:-1], 1 / UPDATE, 0.0, UPDATE, 2)
    with pytest.raises(ValueError):
        measure.period_coefficients(t, deviation, 1 / UPDATE, None, UPDATE, 2)
    with pytest.raises(ValueError):
        measure.period_coefficients(t, deviation, 1 / UPDATE, 0.0, UPDATE, 0)
    broken = deviation.copy()
    broken[40] = np.inf
    with pytest.raises(ValueError, match="NaN or an infinity"):
        measure.period_coefficients(t, broken, 1 / UPDATE, 0.0, UPDATE, 2)


# spur fit

# the code steps of a run in lock that ends one code up: 262 263 262 262 261 262 262 262 263
LOCK_STEPS = [1, -1, 0, -1, 1, 0, 0, 1]
STEP_AT = 3.2e-9
STEP_EDGE = 20e-12


def stepped_deviation(steps, sign=1, glitch_lsb=0.0, tones=(), updates=8, step_ps=5):
    """Deviation of a code with a clean step of each size STEP_AT into its period.

    sign is the frequency's direction against the code. A rectangular glitch of
    glitch_lsb sits at the start of every period, and tones holds (f, amplitude, phase).
    """
    time_ps = np.arange(0, round(updates * UPDATE * 1e12) + step_ps, step_ps)
    t = time_ps * 1e-12
    deviation = np.full_like(t, 40 * LSB_HZ)
    for index, size in enumerate(steps):
        at = index * UPDATE + STEP_AT
        deviation += sign * size * LSB_HZ * np.clip((t - at) / STEP_EDGE, 0, 1)
    inside = np.mod(time_ps, round(UPDATE * 1e12)) < round(GLITCH * 1e12)
    deviation += glitch_lsb * LSB_HZ * inside
    for frequency, amplitude, phase in tones:
        deviation += amplitude * np.cos(2 * np.pi * frequency * t + phase)
    return t, deviation


def step_coefficient(f_offset, size_hz):
    """Coefficient of a step of size_hz STEP_AT into a period, with its linear edge."""
    omega = 2 * np.pi * f_offset
    edge = np.exp(-1j * omega * (STEP_AT + STEP_EDGE / 2)) * np.sinc(f_offset * STEP_EDGE)
    return 2 * size_hz / UPDATE / (1j * omega) * (edge - 1)


def fit_both(t, deviation, steps):
    return [measure.spur_fit(t, deviation, steps, harmonic / UPDATE, 0.0, UPDATE)
            for harmonic in (1, 2)]


@pytest.mark.parametrize("steps", [[0, 0, 0, 1, 0, 0, 0, 0], [0, 0, 0, -1, 0, 0, 0, 0], LOCK_STEPS])
def test_spur_net_step_reads_the_floor(steps):
    t, deviation = stepped_deviation(steps)
    for harmonic, fit in zip((1, 2), fit_both(t, deviation, steps)):
        whole = 20 * math.log10(abs(np.mean(fit["coefficients"])) * UPDATE / (2 * harmonic))
        print(f"steps {steps}, {harmonic * 78.125:.3f} MHz: {fit['dbc']:.1f} dBc, "
              f"whole window {whole:.1f} dBc")
        assert fit["dbc"] == measure.SPUR_FLOOR_DBC

        # the window's mean coefficient is the figure the net step used to set
        if sum(steps):
            assert whole > -95


@pytest.mark.parametrize("steps", [[0, 0, 0, 1, 0, 0, 0, 0], LOCK_STEPS])
@pytest.mark.parametrize("harmonic", [1, 2])
def test_spur_step_and_glitch(steps, harmonic):
    f_offset = harmonic / UPDATE
    t, deviation = stepped_deviation(steps, glitch_lsb=1)
    level = measure.spur_fit(t, deviation, steps, f_offset, 0.0, UPDATE)["dbc"]
    expected = glitch_sideband_dbc(f_offset, 1)
    print(f"steps {steps}, {f_offset / 1e6:.3f} MHz: {level:.2f} dBc, expected {expected:.2f}")
    assert level == pytest.approx(expected, abs=1.0)

    # a glitch twice the size reads 6 dB more and misses the first answer
    t, double = stepped_deviation(steps, glitch_lsb=2)
    louder = measure.spur_fit(t, double, steps, f_offset, 0.0, UPDATE)["dbc"]
    assert louder - level == pytest.approx(20 * math.log10(2), abs=0.05)
    assert not abs(louder - expected) <= 1.0


@pytest.mark.parametrize("glitch_sign", [1, -1])
@pytest.mark.parametrize("step_sign", [1, -1])
def test_spur_fit_recovers_the_signs(glitch_sign, step_sign):
    steps = LOCK_STEPS
    t, deviation = stepped_deviation(steps, sign=step_sign, glitch_lsb=glitch_sign)
    for harmonic, fit in zip((1, 2), fit_both(t, deviation, steps)):
        f_offset = harmonic / UPDATE
        periodic = glitch_sign * glitch_coefficient(f_offset, 1)
        per_step = step_sign * step_coefficient(f_offset, LSB_HZ)
        print(f"glitch {glitch_sign:+d}, step {step_sign:+d}, {f_offset / 1e6:.3f} MHz: "
              f"P {fit['periodic']:.1f}, expected {periodic:.1f}; "
              f"G {fit['per_step']:.1f}, expected {per_step:.1f}")
        assert abs(fit["periodic"] - periodic) < 0.01 * abs(periodic)
        assert abs(fit["per_step"] - per_step) < 0.01 * abs(per_step)
        assert fit["dbc"] == pytest.approx(glitch_sideband_dbc(f_offset, 1), abs=0.1)


@pytest.mark.parametrize("first, second", [(10e3, 40e3), (40e3, 10e3)])
def test_spur_unequal_ripples_at_their_frequencies(first, second):
    f_offset = 1 / UPDATE
    tones = ((f_offset, first, 0.7), (2 * f_offset, second, -1.1))
    t, deviation = stepped_deviation(LOCK_STEPS, tones=tones)
    fit_78, fit_156 = fit_both(t, deviation, LOCK_STEPS)
    print(f"{first:g} and {second:g} Hz: {fit_78['dbc']:.2f} and {fit_156['dbc']:.2f} dBc")
    assert fit_78["dbc"] == pytest.approx(20 * math.log10(first / (2 * f_offset)), abs=0.05)
    assert fit_156["dbc"] == pytest.approx(20 * math.log10(second / (4 * f_offset)), abs=0.05)


def test_spur_held_code():
    steps = [0] * 8
    t, deviation = stepped_deviation(steps)
    assert fit_both(t, deviation, steps)[0]["dbc"] == measure.SPUR_FLOOR_DBC
    t, deviation = stepped_deviation(steps, glitch_lsb=1)
    fit = fit_both(t, deviation, steps)[0]
    assert fit["per_step"] == 0
    assert fit["dbc"] == pytest.approx(glitch_sideband_dbc(1 / UPDATE, 1), abs=1.0)


@pytest.mark.parametrize("steps", [[1] * 8, [-2] * 8, [5, 4, 5, 4, 5, 4, 5, 4]])
def test_spur_fit_refuses_ill_conditioned_steps(steps):
    t, deviation = stepped_deviation(steps, glitch_lsb=1)
    with pytest.raises(ValueError, match="ill-conditioned"):
        measure.spur_fit(t, deviation, steps, 1 / UPDATE, 0.0, UPDATE)


def test_spur_fit_bad_input():
    t, deviation = stepped_deviation(LOCK_STEPS, glitch_lsb=1)
    fit = measure.step_fit
    with pytest.raises(ValueError, match="at least 3"):
        measure.spur_fit(t, deviation, [0, 1], 1 / UPDATE, 0.0, UPDATE)
    with pytest.raises(ValueError, match="at least 3"):
        fit([1j, 2j], [0, 1])
    with pytest.raises(ValueError):
        fit([1j, 2j, np.nan], [0, 1, 0])
    with pytest.raises(ValueError):
        fit([1j, 2j, 3j], [0, np.inf, 0])
    with pytest.raises(ValueError, match="whole number"):
        fit([1j, 2j, 3j, 4j], [0, 0.5, 0, -0.5])
    with pytest.raises(ValueError):
        fit([1j, 2j, 3j, 4j], [0, 1, 0])
    with pytest.raises(ValueError):
        fit([], [])
    with pytest.raises(ValueError):
        fit(["a", "b", "c"], [0, 1, 0])
    with pytest.raises(ValueError):
        measure.spur_fit(t, deviation, ["0", "x", "1"], 1 / UPDATE, 0.0, UPDATE)
    broken = deviation.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.spur_fit(t, broken, LOCK_STEPS, 1 / UPDATE, 0.0, UPDATE)
    with pytest.raises(ValueError, match="outside"):
        measure.spur_fit(t, deviation, LOCK_STEPS + [0], 1 / UPDATE, 0.0, UPDATE)


def test_sideband_floor():
    assert measure.sideband_dbc(0.0, 1 / UPDATE) == measure.SPUR_FLOOR_DBC
    assert measure.sideband_dbc(1e-9, 1 / UPDATE) == measure.SPUR_FLOOR_DBC
    assert measure.sideband_dbc(1e6, 1 / UPDATE) == pytest.approx(
        20 * math.log10(1e6 * UPDATE / 2))
    with pytest.raises(ValueError):
        measure.sideband_dbc(-1.0, 1 / UPDATE)
    with pytest.raises(ValueError):
        measure.sideband_dbc(np.nan, 1 / UPDATE)


# fine_deviation

def test_fine_deviation():
    t = np.linspace(0, 1e-9, 11)
    first = np.linspace(0.2, 0.4, 11)
    second = np.full(11, 0.5)
    deviation = measure.fine_deviation(t, [first, second], [1e6, -2e6])
    assert np.allclose(deviation, 1e6 * first - 2e6 * second)
    assert deviation[0] == pytest.approx(-0.8e6)


@pytest.mark.parametrize("voltages, gains", [
    ([np.zeros(11)], [1e6, 1e6]),
    ([np.zeros(11), np.zeros(10)], [1e6, 1e6]),
    (np.zeros(11), [1e6]),
    ([], []),
    ([np.zeros(11)], [np.nan]),
])
def test_fine_deviation_mismatch(voltages, gains):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.fine_deviation(t, voltages, gains)


# TDC step from a short sweep

def _ideal_ones(skew, step, offset=0.0):
    thresholds = (np.arange(-12, 13) + offset) * step
    return np.array([int(np.sum(value > thresholds)) for value in skew])


def test_tdc_step_fit_ideal_vernier():
    skew = np.array([-60, -30, 0, 30, 60]) * 1e-12
    ones = _ideal_ones(skew, 8e-12)
    assert measure.tdc_step_fit(skew, ones) == pytest.approx(8e-12, rel=0.08)


def test_tdc_step_fit_coarse_and_fine_steps_differ():
    skew = np.linspace(-60e-12, 60e-12, 9)
    fine = measure.tdc_step_fit(skew, _ideal_ones(skew, 5.6e-12))
    coarse = measure.tdc_step_fit(skew, _ideal_ones(skew, 11.6e-12))
    assert fine == pytest.approx(5.6e-12, rel=0.08)
    assert coarse == pytest.approx(11.6e-12, rel=0.08)


def test_tdc_step_fit_ignores_saturated_samples():
    skew = np.array([-200, -60, -30, 0, 30, 60, 200]) * 1e-12
    ones = _ideal_ones(skew, 8e-12)
    assert ones[0] == 0 and ones[-1] == 25
    assert measure.tdc_step_fit(skew, ones) == pytest.approx(8e-12, rel=0.08)


def test_tdc_step_fit_refuses_falling_or_flat_words():
    skew = np.array([-60, -30, 0, 30, 60]) * 1e-12
    with pytest.raises(ValueError):
        measure.tdc_step_fit(skew, _ideal_ones(skew, 8e-12)[::-1])
    with pytest.raises(ValueError):
        measure.tdc_step_fit(skew, np.full(5, 12))
    with pytest.raises(ValueError):
        measure.tdc_step_fit(skew, np.array([0, 0, 25, 25, 25]))
    with pytest.raises(ValueError):
        measure.tdc_step_fit(skew, np.array([3, 7.5, 12, 16, 20]))
    with pytest.raises(ValueError):
        measure.tdc_step_fit(skew[:4], _ideal_ones(skew, 8e-12))
