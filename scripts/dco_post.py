# dco bench figures

import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = 32
FINE_TOP = 511
TARGET_HZ = 5.0e9

# band-end runs, as benches/dco.sp sets them
T_RUN = 2.5e-9
T_WINDOW = 1e-9

# start-up run, as benches/dco.sp sets it
DCO_EN_RISE = 6e-9
OFF_WINDOW = (5e-9, 6e-9)
SETTLED_CYCLES = 10
STEADY_WINDOW = 5e-9
# A settled swing below this means the core never started.
MIN_SWING = 0.1

# DCO tail, 60 units against the reference's 4
MIRROR_RATIO = 15

# The deck's own pick of the code nearest 5 GHz uses three periods, so it may
# differ from this script's pick by a little when two band ends sit either side.
PICK_TOLERANCE_HZ = 2e6

# band ends of the dco_cross bench, in the order of benches/dco_cross.sp
# The first three also place the start-up code.
CROSS_CODES = [(0, 0), (31, FINE_TOP), (7, FINE_TOP), (24, 0), (1, 0), (23, FINE_TOP),
               (15, FINE_TOP)]
MODEL_RUNS = 3

# blocks whose HBTs the bench checks, by instance name in benches/dco.sp
HBT_BLOCKS = {"xcore": "dco_core", "xdiv2": "div2", "xbuf": "outbuf"}


def say(text):
    print(f"dco_post: {text}", flush=True)


# band-end runs

def run_file(folder, band, fine):
    return os.path.join(folder, f"dco_c{band}_f{fine}.txt")


def window_frequencies(t, v, t_from, t_to):
    """Mean frequency over the window, and over the first and last half of its cycles."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 4:
        raise ValueError(f"{edges.size} rising crossings from {t_from:g} s to {t_to:g} s, "
                         "at least 4 are needed")
    periods = np.diff(edges)
    half = periods.size // 2
    mean = periods.size / (edges[-1] - edges[0])
    early = 1.0 / np.mean(periods[:half])
    late = 1.0 / np.mean(periods[-half:])
    return mean, early, late


# bands and overlap

def band_table(freqs):
    """Rows (band, f at fine 0, f at fine top) from a dict (band, fine) -> Hz."""
    rows = []
    for band in range(BANDS):
        try:
            rows.append((band, freqs[(band, 0)], freqs[(band, FINE_TOP)]))
        except KeyError as missing:
            raise ValueError(f"no run for band {band} at fine {missing.args[0][1]}") from None
    return rows


def overlap_pct(rows):
    """Least overlap of adjacent bands as a share of the lower band's fine span."""
    if len(rows) < 2:
        raise ValueError("overlap needs at least two bands")
    shares = []
    for (_, low0, low1), (_, high0, _) in zip(rows, rows[1:]):
        span = low1 - low0
        if span <= 0:
            raise ValueError(f"a band's fine span is not positive ({span:g} Hz)")
        shares.append((low1 - high0) / span * 100.0)
    return min(shares)


def nearest_run(freqs, target=TARGET_HZ):
    """The (band, fine) key whose frequency is nearest target."""
    if not freqs:
        raise ValueError("no runs to choose from")
    return min(freqs, key=lambda key: abs(freqs[key] - target))


def check_pick(freqs, picked, target=TARGET_HZ, tolerance=PICK_TOLERANCE_HZ):
    """Fail when the deck's code is not, within tolerance, the one nearest target."""
    if picked not in freqs:
        raise ValueError(f"the deck ran band {picked[0]} fine {picked[1]}, which the band-end runs lack")
    best = nearest_run(freqs, target)
    excess = abs(freqs[picked] - target) - abs(freqs[best] - target)
    if excess > tolerance:
        raise ValueError(f"the deck ran band {picked[0]} fine {picked[1]}, "
                         f"{excess / 1e6:.2f} MHz further from 5 GHz than band {best[0]} "
                         f"fine {best[1]}")


def fine_band(rows, target=TARGET_HZ):
    """The band whose fine range holds target nearest its middle."""
    def distance(row):
        _, low, high = row
        inside = 0 if low <= target <= high else 1
        return inside, abs(target - (low + high) / 2)
    return min(rows, key=distance)


def fine_lsb_hz(row):
    _, low, high = row
    return (high - low) / FINE_TOP


def band_end_model(freqs, codes):
    """Frequency of every band end from 1/f^2 taken as linear in the coarse and fine codes.

    The plane goes exactly through the runs at the three codes, as the
    dco_cross bench places it. Returns a dict (band, fine) -> Hz.
    """
    if len(codes) != MODEL_RUNS:
        raise ValueError(f"the model takes {MODEL_RUNS} runs, not {len(codes)}")
    missing = [code for code in codes if code not in freqs]
    if missing:
        raise ValueError(f"no run at band {missing[0][0]} fine {missing[0][1]} for the model")
    design = np.array([[1.0, band, fine] for band, fine in codes])
    inverse = np.array([1.0 / freqs[code] ** 2 for code in codes])
    if abs(np.linalg.det(design)) < 1e-9 * np.max(np.abs(design)) ** 2:
        raise ValueError("the model runs lie on one line of codes")
    base, per_band, per_fine = np.linalg.solve(design, inverse)
    model = {}
    for band in range(BANDS):
        for fine in (0, FINE_TOP):
            value = base + per_band * band + per_fine * fine
            if not value > 0:
                raise ValueError(f"the model gives no frequency at band {band} fine {fine}")
            model[(band, fine)] = 1.0 / math.sqrt(value)
    return model


# start-up

def cycle_amplitudes(t, v, t_from):
    """Half the peak-to-peak value of v over each whole cycle after t_from."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[edges >= t_from]
    if edges.size < 3:
        raise ValueError(f"fewer than three cycles after {t_from:g} s")
    starts, amplitudes = [], []
    for left, right in zip(edges, edges[1:]):
        inside = (t >= left) & (t < right)
        if not np.any(inside):
            raise ValueError(f"no sample between crossings at {left:g} s and {right:g} s")
        amplitudes.append((v[inside].max() - v[inside].min()) / 2)
        starts.append(left)
    return np.array(starts), np.array(amplitudes)


def start_time(t, v, t_on, settled=SETTLED_CYCLES, least=MIN_SWING):
    """Time from t_on to the first cycle at 90 % of the final swing."""
    starts, amplitudes = cycle_amplitudes(t, v, t_on)
    if amplitudes.size < 2 * settled:
        raise ValueError(f"only {amplitudes.size} cycles after the start, too few to settle")
    final = float(np.median(amplitudes[-settled:]))
    if final < least:
        raise ValueError(f"the swing settles at {final:.3g} V, so the core did not start")
    above = np.flatnonzero(amplitudes >= 0.9 * final)
    return float(starts[above[0]] - t_on), final


def swing_in(t, v, t_from, t_to):
    """Half the peak-to-peak value of v from t_from to t_to."""
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {t_from:g} s to {t_to:g} s")
    return float((v[inside].max() - v[inside].min()) / 2)


# harmonics

def harmonic_phase_deg(t, v, harmonic=3, t_from=None, t_to=None):
    """Phase of V_h against h times the phase of V_1, in degrees from 0 to 360.

    A square-topped wave (V_3 opposing the fundamental's peaks) reads 180.
    The Fourier integrals run over whole cycles between rising crossings, with v
    taken as linear between samples.
    """
    start = t[0] if t_from is None else t_from
    stop = t[-1] if t_to is None else t_to
    edges = measure.crossings(t, v - np.mean(v[(t >= start) & (t <= stop)]), 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"fewer than two whole cycles from {start:g} s to {stop:g} s")
    left, right = edges[0], edges[-1]
    omega = 2 * math.pi * (edges.size - 1) / (right - left)

    # integrate each linear piece exactly
    inside = (t > left) & (t < right)
    times = np.concatenate(([left], t[inside], [right]))
    values = np.concatenate(([np.interp(left, t, v)], v[inside], [np.interp(right, t, v)]))
    coefficients = []
    for order in (1, harmonic):
        w = order * omega
        phase = np.exp(-1j * w * (times - left))
        width = np.diff(times)
        slope = np.diff(values) / width
        # integral of (a + b s) exp(-j w s) over each piece, s from the piece start
        e0, e1 = phase[:-1], phase[1:]
        part = (values[:-1] * e0 - values[1:] * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
        coefficients.append(np.sum(part))
    first, third = coefficients
    if abs(first) == 0 or abs(third) < 1e-4 * abs(first):
        raise ValueError(f"harmonic {harmonic} is below 1e-4 of the fundamental, "
                         "so its phase is undefined")
    angle = math.degrees(np.angle(third) - harmonic * np.angle(first))
    return angle % 360.0


def resonance_ratio(freq, z_re, z_im, carrier):
    """Frequency of the largest impedance peak from 2 to 4.5 times the carrier, over the carrier."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.hypot(np.asarray(z_re, dtype=float), np.asarray(z_im, dtype=float))
    if freq.size < 5 or magnitude.size != freq.size:
        raise ValueError("the impedance sweep is too short or its columns differ in length")
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the impedance sweep holds a NaN or an infinity")
    if carrier <= 0:
        raise ValueError(f"the carrier must be positive, not {carrier:g}")
    if freq[0] > 2 * carrier or freq[-1] < 4.5 * carrier:
        raise ValueError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not span 2 to 4.5 "
                         "times the carrier")

    # local maxima inside the span
    inner = np.arange(1, freq.size - 1)
    peaks = inner[(magnitude[inner] > magnitude[inner - 1])
                  & (magnitude[inner] >= magnitude[inner + 1])]
    peaks = peaks[(freq[peaks] > 2 * carrier) & (freq[peaks] < 4.5 * carrier)]
    if peaks.size == 0:
        raise ValueError("no impedance peak from 2 to 4.5 times the carrier")
    top = peaks[np.argmax(magnitude[peaks])]

    # refine on a parabola through the log magnitude
    y0, y1, y2 = np.log(magnitude[top - 1:top + 2])
    bend = y0 - 2 * y1 + y2
    offset = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
    step = freq[top + 1] - freq[top]
    return float((freq[top] + offset * step) / carrier)


# junction headroom

def hbt_instances(path):
    """Names of the npn13G2 instances placed directly in a subcircuit file."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(w.lower() == "npn13g2" for w in words[1:]):
            names.append(words[0])
    if not names:
        raise ValueError(f"{path} places no npn13G2")
    return names


def expected_vbc_columns(blocks=HBT_BLOCKS, root=ROOT):
    columns = []
    for instance, block in blocks.items():
        for name in hbt_instances(os.path.join(root, "circuits", block + ".sp")):
            columns.append(f"vbc_{instance}_{name}")
    return columns


def worst_vbc(data, columns, t_from=None):
    """Largest forward V_BC over the given columns from t_from on, and its column."""
    missing = [name for name in columns if name not in data]
    if missing:
        raise ValueError("no V_BC written for " + ", ".join(missing)
                         + "; add them to benches/dco.sp")
    keep = np.ones(data["time"].size, dtype=bool)
    if t_from is not None:
        keep = data["time"] >= t_from
    if not np.any(keep):
        raise ValueError(f"no samples after {t_from:g} s")
    name = max(columns, key=lambda column: float(np.max(data[column][keep])))
    return float(np.max(data[name][keep])), name


def tail_ratio(itail, idiode, ratio=MIRROR_RATIO):
    """Mean tail current over the mirror ratio times the mean reference current."""
    itail, idiode = np.asarray(itail, dtype=float), np.asarray(idiode, dtype=float)
    if itail.size < 2 or np.ptp(itail) == 0:
        raise ValueError("the tail current holds one value, so it was not saved as a waveform")
    reference = float(np.mean(idiode))
    if reference <= 0:
        raise ValueError(f"the reference current is not positive ({reference:g} A)")
    return float(np.mean(itail)) / (ratio * reference)


def farthest_from_one(ratios):
    """The (key, ratio) pair whose ratio lies farthest from 1, from a dict."""
    if not ratios:
        raise ValueError("no tail ratios to choose from")
    key = max(ratios, key=lambda name: abs(ratios[name] - 1.0))
    return key, ratios[key]


def saturation_margin(vds, vdss):
    """Least drain voltage above the saturation voltage, over a run."""
    vds, vdss = np.asarray(vds, dtype=float), np.asarray(vdss, dtype=float)
    if vds.size < 2 or vds.size != vdss.size:
        raise ValueError("drain and saturation voltages differ in length or are too short")
    if np.ptp(vdss) == 0:
        raise ValueError("the saturation voltage holds one value, so it was not saved as a "
                         "waveform")
    return float(np.min(vds - vdss))


# run files

SIGNALS = ["vd", "idco", "vtail", "itail", "idiode", "vbuf_tail1", "vbuf_tail2",
           "vdss_buf_tail1", "vdss_buf_tail2"]


def start_file(folder):
    """The start-up run's file and the (band, fine) code in its name."""
    found = glob.glob(os.path.join(folder, "dco_start_c*_f*.txt"))
    if len(found) != 1:
        raise ValueError(f"expected one start-up run in {folder}, found {len(found)}")
    match = re.search(r"dco_start_c(\d+)_f(\d+)\.txt$", found[0])
    if not match:
        raise ValueError(f"cannot read the code in {found[0]}")
    return found[0], (int(match.group(1)), int(match.group(2)))


def band_runs(folder, codes, columns):
    """Frequency and data of the band-end run at each code, and the largest drift in a window."""
    freqs, runs, drift = {}, {}, 0.0
    for band, fine in codes:
        data = measure.read_wrdata(run_file(folder, band, fine), SIGNALS + columns)
        t = data["time"]
        if t[-1] < T_RUN * (1 - 1e-6):
            raise ValueError(f"band {band} fine {fine} ends at {t[-1]:g} s, before {T_RUN:g} s")
        mean, early, late = window_frequencies(t, data["vd"], T_RUN - T_WINDOW, T_RUN)
        freqs[(band, fine)] = mean
        runs[(band, fine)] = data
        drift = max(drift, abs(late - early))
    return freqs, runs, drift


def start_run(path, columns):
    """The start-up run's data, start time, settled swing and steady window."""
    start = measure.read_wrdata(path, SIGNALS + columns)
    ts, vd = start["time"], start["vd"]
    off = swing_in(ts, vd, *OFF_WINDOW)
    start_s, swing = start_time(ts, vd, DCO_EN_RISE)
    steady_from = ts[-1] - STEADY_WINDOW
    if steady_from < DCO_EN_RISE + start_s:
        raise ValueError("the start-up run ends before a steady window after its start")
    return {"data": start, "off_v": off, "start_s": start_s, "swing": swing,
            "steady_from": steady_from, "steady": ts >= steady_from}


def tail_ratios(runs, start):
    """Tail ratio over each band-end run's window and over the start-up run's steady window."""
    steady = start["steady"]
    ratios = {"steady": tail_ratio(start["data"]["itail"][steady],
                                   start["data"]["idiode"][steady])}
    for key, data in runs.items():
        window = data["time"] >= T_RUN - T_WINDOW
        ratios[key] = tail_ratio(data["itail"][window], data["idiode"][window])
    return ratios


def band_vbc(runs, columns):
    """Largest forward V_BC over the band-end runs: value, column, band and fine."""
    return max((worst_vbc(data, columns) + key for key, data in runs.items()),
               key=lambda item: item[0])


def buf_margins(runs, start):
    """Least outbuf tail margin of each stage over the band-end runs and the steady window."""
    steady = start["steady"]
    margins = []
    for stage in ("1", "2"):
        vds, vdss = "vbuf_tail" + stage, "vdss_buf_tail" + stage
        each = [saturation_margin(data[vds], data[vdss]) for data in runs.values()]
        each.append(saturation_margin(start["data"][vds][steady], start["data"][vdss][steady]))
        margins.append(min(each))
    return margins


def print_tail_ratio(runs, start):
    """Print the spread of the tail ratio over every run and the one farthest from 1."""
    ratios = tail_ratios(runs, start)
    key, worst_ratio = farthest_from_one(ratios)
    where = "the steady window" if key == "steady" else f"band {key[0]:02d} fine {key[1]}"
    print(f"tail current against its mirror ratio: {min(ratios.values()):.3f} to "
          f"{max(ratios.values()):.3f}, farthest from 1 at {where}")
    print(f"tail_ratio_worst = {worst_ratio:.3f}")
    return ratios


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    columns = expected_vbc_columns()

    # measure every band end
    say("reading 64 band-end runs")
    codes = [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]
    freqs, runs, drift = band_runs(folder, codes, columns)

    # list the bands
    rows = band_table(freqs)
    for band, low, high in rows:
        print(f"band {band:02d}: {low / 1e9:.4f} {high / 1e9:.4f} GHz")
    every = [f for row in rows for f in row[1:]]
    print(f"fmin_ghz = {min(every) / 1e9:.4f}")
    print(f"fmax_ghz = {max(every) / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(rows):.1f}")
    print(f"largest frequency change within a run's window: {drift / 1e6:.2f} MHz")
    print(f"settle_mhz = {drift / 1e6:.2f}")

    # find the fine gain near 5 GHz
    row = fine_band(rows)
    lsb = fine_lsb_hz(row)
    code = (TARGET_HZ - row[1]) / lsb
    print(f"fine range of band {row[0]:02d} holds 5 GHz near fine code {code:.0f}")
    print(f"kfine_khz = {lsb / 1e3:.1f}")

    # check the code the deck held
    path, picked = start_file(folder)
    check_pick(freqs, picked)
    print(f"band end nearest 5 GHz: band {picked[0]:02d} fine {picked[1]} "
          f"at {freqs[picked] / 1e9:.4f} GHz in its own run")

    # time the start-up
    say("reading the start-up run")
    start = start_run(path, columns)
    print(f"off_mv = {start['off_v'] * 1e3:.3f}")
    print(f"settled differential swing after start-up: {start['swing']:.3f} V")
    print(f"start_ns = {start['start_s'] * 1e9:.2f}")

    # read the steady state at that code
    ts, vd, steady = start["data"]["time"], start["data"]["vd"], start["steady"]
    steady_from = start["steady_from"]
    carrier = measure.frequency(ts, vd, t_from=steady_from, t_to=ts[-1])
    print(f"steady frequency: {carrier / 1e9:.4f} GHz")
    print(f"zeta = {measure.harmonic_ratio(ts, vd, 3, t_from=steady_from, t_to=ts[-1]):.3f}")
    print(f"psi_deg = {harmonic_phase_deg(ts, vd, 3, steady_from, ts[-1]):.1f}")
    print(f"idco_ma = {float(np.mean(start['data']['idco'][steady])) * 1e3:.2f}")
    print(f"tail_ratio = {tail_ratios({}, start)['steady']:.3f}")

    # compare the tail with its mirror ratio at every band end
    print_tail_ratio(runs, start)

    # find the second resonance
    say("reading the AC run")
    ac_path = os.path.join(folder, f"dco_ac_c{picked[0]}_f{picked[1]}.txt")
    ac = measure.read_wrdata(ac_path, ["z_re", "z_im"])
    scale = next(iter(ac))
    print(f"res_ratio = {resonance_ratio(ac[scale], ac['z_re'], ac['z_im'], carrier):.3f}")

    # check junction headroom over every transient
    worst = band_vbc(runs, columns)
    worst_start = worst_vbc(start["data"], columns)
    print(f"largest forward V_BC in the band-end runs: {worst[0]:.3f} V ({worst[1]}) "
          f"at band {worst[2]:02d} fine {worst[3]}")
    print(f"largest forward V_BC in the start-up run: {worst_start[0]:.3f} V ({worst_start[1]})")
    print(f"vbc_max_v = {max(worst[0], worst_start[0]):.3f}")

    # check tail headroom
    lowest = min(float(np.min(data["vtail"])) for data in runs.values())
    lowest = min(lowest, float(np.min(start["data"]["vtail"][steady])))
    print(f"tail_vds_min_v = {lowest:.3f}")
    margins = buf_margins(runs, start)
    print(f"outbuf tails' least drain voltage above saturation: stage 1 "
          f"{margins[0]:.3f} V, stage 2 {margins[1]:.3f} V")
    print(f"buf_tail_margin_v = {min(margins):.3f}")


def cross():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    columns = expected_vbc_columns()

    # measure the listed band ends
    say(f"reading {len(CROSS_CODES)} band-end runs")
    freqs, runs, _ = band_runs(folder, CROSS_CODES, columns)
    for band, fine in CROSS_CODES:
        print(f"band {band:02d} fine {fine}: {freqs[(band, fine)] / 1e9:.4f} GHz")
    print(f"fmin_ghz = {min(freqs.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(freqs.values()) / 1e9:.4f}")

    # check the code the deck held against the band model
    model = band_end_model(freqs, CROSS_CODES[:MODEL_RUNS])
    path, picked = start_file(folder)
    check_pick(model, picked)
    print(f"modelled band end nearest 5 GHz: band {picked[0]:02d} fine {picked[1]} "
          f"at {model[picked] / 1e9:.4f} GHz")

    # time the start-up
    say("reading the start-up run")
    start = start_run(path, columns)
    ts, vd = start["data"]["time"], start["data"]["vd"]
    print(f"steady frequency: {measure.frequency(ts, vd, t_from=start['steady_from']) / 1e9:.4f} GHz")
    print(f"settled differential swing after start-up: {start['swing']:.3f} V")
    print(f"start_ns = {start['start_s'] * 1e9:.2f}")

    # check headroom over every run
    print_tail_ratio(runs, start)
    worst = band_vbc(runs, columns)
    worst_start = worst_vbc(start["data"], columns)
    print(f"largest forward V_BC in the band-end runs: {worst[0]:.3f} V ({worst[1]}) "
          f"at band {worst[2]:02d} fine {worst[3]}")
    print(f"largest forward V_BC in the start-up run: {worst_start[0]:.3f} V ({worst_start[1]})")
    print(f"vbc_max_v = {max(worst[0], worst_start[0]):.3f}")
    margins = buf_margins(runs, start)
    print(f"outbuf tails' least drain voltage above saturation: stage 1 "
          f"{margins[0]:.3f} V, stage 2 {margins[1]:.3f} V")
    print(f"buf_tail_margin_v = {min(margins):.3f}")


MODES = {"full": main, "cross": cross}

if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "full"
        if mode not in MODES or len(sys.argv) > 2:
            raise ValueError(f"usage: dco_post.py [{'|'.join(MODES)}]")
        MODES[mode]()
    except ValueError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
