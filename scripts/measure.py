"""Waveform measurements"""

import math
import os
import warnings

import numpy as np

__all__ = [
    "read_wrdata",
    "crossings",
    "frequency",
    "harmonic_ratio",
    "tdc_transfer",
    "count_rising",
    "duty_cycle",
    "period_coefficients",
    "step_fit",
    "sideband_dbc",
    "spur_fit",
    "fine_deviation",
]

TDC_BITS = 25


# input checks

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or an infinity")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _time(t):
    t = _vector(t, "time")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    return t


def _waveform(t, v, name="signal"):
    t = _time(t)
    v = _vector(v, name)
    if v.size != t.size:
        raise ValueError(f"{name} has {v.size} points, time has {t.size}")
    return t, v


def _bounds(t, t_from, t_to):
    start = t[0] if t_from is None else _number(t_from, "t_from")
    stop = t[-1] if t_to is None else _number(t_to, "t_to")
    if not start < stop:
        raise ValueError(f"empty window {start:g} s to {stop:g} s")

    # Allow rounding slack at the ends so that t_to = tstop still works
    # after wrdata has printed the last time stamp with nine digits.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window {start:g} s to {stop:g} s lies outside the waveform "
            f"({t[0]:g} s to {t[-1]:g} s)")
    return max(start, t[0]), min(stop, t[-1])


def _clip(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _resample(t, v, grid):
    if t.size < 4:
        return np.interp(grid, t, v)

    # Use a cubic through the four nearest samples. A linear interpolation
    # at 50 points a cycle loses about 1% of a third harmonic.
    result = np.empty_like(grid)
    for begin in range(0, grid.size, 1 << 18):
        points = grid[begin:begin + (1 << 18)]
        first = np.clip(np.searchsorted(t, points, side="right") - 2, 0, t.size - 4)
        nodes = first[:, None] + np.arange(4)
        x, y = t[nodes], v[nodes]
        total = np.zeros_like(points)
        for j in range(4):
            weight = y[:, j].copy()
            for k in range(4):
                if k != j:
                    weight *= (points - x[:, k]) / (x[:, j] - x[:, k])
            total += weight
        result[begin:begin + points.size] = total
    return result


# waveform files

def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    The scale column is always returned under its own name. Names are
    matched exactly first, then without regard to case.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not header:
        raise ValueError(f"{path} is empty or has no header line")

    # check the header
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path} has no header line of names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column name (set wr_singlescale)")

    # read the numbers
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, comments=None, ndmin=2, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} has a garbled row: {error}") from None
    if table.shape[0] == 0:
        raise ValueError(f"{path} holds no data rows")
    if table.shape[1] != len(header):
        raise ValueError(
            f"{path} has {table.shape[1]} columns of numbers and {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a NaN or an infinity")

    # check the scale
    # Equal time stamps usually mean that wrdata printed too few digits for a
    # long run. Set numdgt=12 in the deck's control block.
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise ValueError(f"{path}: scale '{header[0]}' does not rise at line {row}")

    # pick the columns
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    if isinstance(names, str):
        names = [names]
    result = {header[0]: scale}
    folded = {}
    for name in header:
        folded.setdefault(name.lower(), []).append(name)
    for name in names:
        if name in columns:
            result[name] = columns[name]
            continue
        matches = folded.get(str(name).lower(), [])
        if len(matches) != 1:
            raise ValueError(f"{path} has no column '{name}' (columns: {' '.join(header)})")
        result[name] = columns[matches[0]]
    return result


# edges and periods

def crossings(t, v, level=0.0, edge="rise"):
    """Linearly interpolated times at which v crosses level."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")

    # A sample exactly at the level counts as above it, so rising and
    # falling crossings always alternate.
    above = v >= level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        index = np.flatnonzero(~before & after)
    elif edge == "fall":
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)

    # interpolate each crossing
    first = v[index] - level
    second = v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * first / (first - second)


def frequency(t, v, level=0.0, t_from=None, t_to=None):
    """Mean frequency in Hz over whole cycles between rising crossings."""
    t, v = _waveform(t, v)
    start, stop = _bounds(t, t_from, t_to)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(
            f"{edges.size} rising crossings of {level:g} in {start:g} s to {stop:g} s, "
            "at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_rising(t, v, t0, t1, level):
    """Number of rising crossings of level in [t0, t1)."""
    t, v = _waveform(t, v)
    start, stop = _bounds(t, t0, t1)
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def duty_cycle(t, v, t_from=None, t_to=None):
    """Share of whole cycles (0 to 1) for which v is above zero."""
    t, v = _waveform(t, v)
    start, stop = _bounds(t, t_from, t_to)
    rises = crossings(t, v, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(
            f"{rises.size} rising crossings in {start:g} s to {stop:g} s, "
            "a whole cycle needs 2")

    # pair every rise with the fall after it
    falls = crossings(t, v, 0.0, "fall")
    falls = falls[(falls >= rises[0]) & (falls <= rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError("rising and falling crossings do not alternate")
    high = np.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]))


# spectra

def harmonic_ratio(t, v, harmonic=3, t_from=None, t_to=None):
    """|V_h| / |V_1| of v over the whole cycles in the window."""
    try:
        order = int(harmonic)
    except (TypeError, ValueError):
        order = None
    if isinstance(harmonic, bool) or order is None or order != harmonic or order < 2:
        raise ValueError(f"harmonic must be a whole number from 2, not {harmonic!r}")
    harmonic = order
    t, v = _waveform(t, v)
    start, stop = _bounds(t, t_from, t_to)
    times, values = _clip(t, v, start, stop)

    # find whole cycles around the mean
    mean = np.sum(np.diff(times) * (values[:-1] + values[1:])) / (2 * (times[-1] - times[0]))
    edges = crossings(t, v - mean, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"no whole cycle in {start:g} s to {stop:g} s")
    cycles = edges.size - 1

    # resample uniformly over those cycles
    span = (edges[0] <= t) & (t <= edges[-1])
    density = 2 * math.ceil(np.count_nonzero(span) / cycles)
    per_cycle = int(np.clip(density, max(64, 8 * harmonic), max(64, 8 * harmonic, 2**23 // cycles)))
    count = cycles * per_cycle
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(count) / count
    spectrum = np.fft.rfft(_resample(t, v, grid))

    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise ValueError("the fundamental is zero")
    return float(abs(spectrum[harmonic * cycles]) / fundamental)


# Spurs below this level read as the floor, so a clean input gives a finite figure.
SPUR_FLOOR_DBC = -200.0

# A step fit whose design matrix [1, step] has a larger condition number is refused.
SPUR_MAX_CONDITION = 10.0
SPUR_LEAST_PERIODS = 3


def _fourier_integral(times, values, origin, omega):
    """Integral of v(t) exp(-j omega (t - origin)) for v linear between the samples."""
    # Integrate each linear segment in closed form, so that a glitch a few
    # samples wide keeps its exact area on any grid.
    width = np.diff(times)
    centre = 0.5 * (times[:-1] + times[1:]) - origin
    middle = 0.5 * (values[:-1] + values[1:])
    half_rise = 0.5 * (values[1:] - values[:-1])
    theta = 0.5 * omega * width

    # The odd part of a segment needs a series near theta = 0 because the
    # closed form cancels there.
    small = np.abs(theta) < 1e-2
    safe = np.where(small, 1.0, theta)
    odd = np.where(
        small,
        theta / 3 - theta**3 / 30 + theta**5 / 840,
        (np.sin(safe) - safe * np.cos(safe)) / safe**2)
    even = np.sinc(theta / math.pi)
    return np.sum(width * np.exp(-1j * omega * centre) * (middle * even - 1j * half_rise * odd))


def period_coefficients(t, fdev_hz, f_offset, t_from, period, count):
    """Complex amplitude of fdev_hz at f_offset over each of count periods from t_from.

    Every period must hold a whole number of cycles of f_offset, so that all of
    them share the phase origin t_from. A tone A cos(2 pi f_offset (t - t_from) + phi)
    reads A exp(j phi) in every period.
    """
    t, deviation = _waveform(t, fdev_hz, "fdev_hz")
    f_offset = _number(f_offset, "f_offset")
    period = _number(period, "period")
    if f_offset <= 0 or period <= 0:
        raise ValueError(f"f_offset and period must be positive, not {f_offset:g} and {period:g}")
    cycles = period * f_offset
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"a period of {period:g} s holds {cycles:g} cycles of {f_offset:g} Hz, "
                         "not a whole number")
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count must be a whole number from 1, not {count!r}")
    start = _number(t_from, "t_from")
    _bounds(t, start, start + count * period)

    # integrate each period from its own samples
    omega = 2 * math.pi * f_offset
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    result = np.empty(int(count), dtype=complex)
    for index in range(int(count)):
        times, values = _clip(t, deviation, max(edges[index], t[0]), edges[index + 1])
        result[index] = 2 * _fourier_integral(times, values, start, omega) / period
    return result


def step_fit(coefficients, steps, max_condition=SPUR_MAX_CONDITION):
    """Least-squares fit of coefficients[k] = P + G * steps[k] over the periods.

    Returns P (the part that repeats in every period), G (the term of one code
    step), the condition number of the fit and the RMS residual. When no
    period steps, P is the mean coefficient and G is zero.
    """
    values = np.asarray(coefficients)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the coefficients must be a non-empty list")
    try:
        values = values.astype(complex)
    except (TypeError, ValueError):
        raise ValueError("the coefficients are not numeric") from None
    if not np.all(np.isfinite(values)):
        raise ValueError("a coefficient is not finite")
    codes = _vector(steps, "steps")
    if codes.size != values.size:
        raise ValueError(f"{values.size} coefficients and {codes.size} code steps")
    if values.size < SPUR_LEAST_PERIODS:
        raise ValueError(f"{values.size} periods, at least {SPUR_LEAST_PERIODS} are needed")
    if np.any(codes != np.round(codes)):
        raise ValueError("a code step is not a whole number")

    # a held code leaves only the periodic part
    if not np.any(codes):
        periodic = complex(np.mean(values))
        residual = float(np.sqrt(np.mean(np.abs(values - periodic) ** 2)))
        return {"periodic": periodic, "per_step": 0j, "condition": 1.0, "residual": residual}

    # refuse steps that leave P and G tangled
    design = np.column_stack([np.ones(codes.size), codes])
    singular = np.linalg.svd(design, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf
    if not condition <= max_condition:
        raise ValueError(f"the code steps {codes.astype(int).tolist()} leave the fit "
                         f"ill-conditioned (condition number {condition:.3g}, "
                         f"at most {max_condition:g})")
    solution = np.linalg.lstsq(design.astype(complex), values, rcond=None)[0]
    residual = values - design @ solution
    return {"periodic": complex(solution[0]), "per_step": complex(solution[1]),
            "condition": condition,
            "residual": float(np.sqrt(np.mean(np.abs(residual) ** 2)))}


def sideband_dbc(amplitude_hz, f_offset, floor=SPUR_FLOOR_DBC):
    """Narrowband FM sideband in dBc of a peak deviation at f_offset, never below floor."""
    amplitude = _number(amplitude_hz, "amplitude_hz")
    f_offset = _number(f_offset, "f_offset")
    if amplitude < 0 or f_offset <= 0:
        raise ValueError(f"amplitude {amplitude:g} Hz or offset {f_offset:g} Hz is out of range")
    if amplitude == 0:
        return float(floor)
    return max(float(floor), 20 * math.log10(amplitude / (2 * f_offset)))


def spur_fit(t, fdev_hz, steps, f_offset, t_from, period):
    """Steady-state spur at f_offset from a frequency deviation and the code step of each period.

    Each period's coefficient is fitted as P + G * step. In lock the mean code
    step per period is zero, so the steady-state tone is P alone, and the net
    code change across the window does not enter the figure. Returns the fit
    with the per-period coefficients and the level in dBc.
    """
    codes = _vector(steps, "steps")
    coefficients = period_coefficients(t, fdev_hz, f_offset, t_from, period, codes.size)
    fit = step_fit(coefficients, codes)
    fit["coefficients"] = coefficients
    fit["dbc"] = sideband_dbc(abs(fit["periodic"]), f_offset)
    return fit


# TDC sweeps

def tdc_transfer(skew_s, ones):
    """Step, range and zero code of a TDC from a skew sweep and its count of ones."""
    skew = _vector(skew_s, "skew")
    count = _vector(ones, "ones")
    if skew.size != count.size:
        raise ValueError(f"{skew.size} skews and {count.size} counts")
    if skew.size < 3:
        raise ValueError("a sweep needs at least three points")
    if np.any(np.diff(skew) <= 0):
        raise ValueError("skews do not rise strictly")
    if np.any(count != np.round(count)):
        raise ValueError("a count of ones is not a whole number")
    if count.min() < 0 or count.max() > TDC_BITS:
        raise ValueError(f"a count of ones lies outside 0 to {TDC_BITS}")
    jumps = np.diff(count)
    if np.any(jumps < 0):
        at = skew[int(np.flatnonzero(jumps < 0)[0])]
        raise ValueError(f"the count of ones falls after {at * 1e12:.3f} ps")

    # The ends are only known where the word saturates on both sides.
    if count[0] != 0 or count[-1] != TDC_BITS:
        raise ValueError(
            f"the sweep runs from {count[0]:.0f} to {count[-1]:.0f} ones and does not "
            f"reach 0 and {TDC_BITS}, so widen it")
    changes = np.flatnonzero(jumps > 0)
    if changes.size < 3:
        raise ValueError(f"only {changes.size} transitions, at least 3 are needed")

    # Place the thresholds of a jump evenly across its interval, so a jump
    # of one lands at the midpoint.
    thresholds = []
    for index in changes:
        steps = int(jumps[index])
        low, high = skew[index], skew[index + 1]
        thresholds.extend(low + (high - low) * (np.arange(steps) + 0.5) / steps)
    thresholds = np.array(thresholds)

    # read the code nearest zero skew
    if not skew[0] <= 0 <= skew[-1]:
        raise ValueError("the sweep does not contain zero skew")
    distance = np.abs(skew)
    nearest = np.flatnonzero(distance == distance.min())
    zero_ones = float(np.mean(count[nearest]))

    # A negative range means that the word does not cover zero skew.
    low_end = thresholds[0] * 1e12
    high_end = thresholds[-1] * 1e12
    return {
        "step_ps": float((high_end - low_end) / (thresholds.size - 1)),
        "range_neg_ps": float(low_end),
        "range_pos_ps": float(high_end),
        "range_ps": float(min(-low_end, high_end)),
        "zero_code": zero_ones - TDC_BITS / 2,
    }


def tdc_step_fit(skew_s, ones):
    """TDC step in seconds from a short sweep inside the range, by least squares.

    Saturated samples (no ones or all ones) are left out, because they carry no
    slope. At least three samples inside the range, spanning two counts, are needed.
    """
    skew = _vector(skew_s, "skew")
    count = _vector(ones, "ones")
    if skew.size != count.size:
        raise ValueError(f"{skew.size} skews and {count.size} counts")
    if np.any(count != np.round(count)):
        raise ValueError("a count of ones is not a whole number")
    if count.min() < 0 or count.max() > TDC_BITS:
        raise ValueError(f"a count of ones lies outside 0 to {TDC_BITS}")
    inside = (count > 0) & (count < TDC_BITS)
    if np.count_nonzero(inside) < 3 or np.ptp(count[inside]) < 2:
        raise ValueError("fewer than three samples inside the range, or too little spread")
    slope = np.polyfit(skew[inside], count[inside], 1)[0]
    if slope <= 0:
        raise ValueError("the count of ones does not rise with skew")
    return float(1.0 / slope)


# DCO fine bank

def fine_deviation(t, voltages, gains_hz_per_v):
    """Frequency deviation in Hz, the sum of gains[k] * voltages[k](t)."""
    t = _time(t)
    gains = _vector(gains_hz_per_v, "gains_hz_per_v")
    if isinstance(voltages, np.ndarray) and voltages.ndim == 1:
        raise ValueError("voltages must be a list of waveforms, one for each gain")
    try:
        count = len(voltages)
    except TypeError:
        raise ValueError("voltages must be a list of waveforms") from None
    if count != gains.size:
        raise ValueError(f"{count} voltage waveforms and {gains.size} gains")

    total = np.zeros_like(t)
    for index, (waveform, gain) in enumerate(zip(voltages, gains)):
        _, values = _waveform(t, waveform, f"voltages[{index}]")
        total += gain * values
    return total
