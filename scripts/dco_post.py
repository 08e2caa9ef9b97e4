# dco bench figures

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

# start-up run, as benches/dco.sp sets it
DCO_EN_RISE = 6e-9
OFF_WINDOW = (5e-9, 6e-9)
SETTLED_CYCLES = 10
# A settled swing below this means the core never started.
MIN_SWING = 0.1

# blocks whose HBTs the bench checks, by instance name in benches/dco.sp
HBT_BLOCKS = {"xcore": "dco_core", "xdiv2": "div2", "xbuf": "outbuf"}


def run_file(folder, coarse, fine):
    return os.path.join(folder, f"dco_c{coarse}_f{fine}.txt")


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


def worst_vbc(data, columns):
    """Largest forward V_BC over the given columns, and its column."""
    missing = [name for name in columns if name not in data]
    if missing:
        raise ValueError("no V_BC written for " + ", ".join(missing)
                         + "; add them to benches/dco.sp")
    name = max(columns, key=lambda column: float(np.max(data[column])))
    return float(np.max(data[name])), name


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    columns = expected_vbc_columns()

    # measure every run
    print("reading 64 band runs", flush=True)
    freqs, runs = {}, {}
    for band in range(BANDS):
        for fine in (0, FINE_TOP):
            data = measure.read_wrdata(run_file(folder, band, fine), ["vd", "idco", "vtail"] + columns)
            freqs[(band, fine)] = measure.frequency(data["time"], data["vd"])
            runs[(band, fine)] = data

    # list the bands
    rows = band_table(freqs)
    for band, low, high in rows:
        print(f"band {band:02d}: {low / 1e9:.4f} {high / 1e9:.4f} GHz")
    every = [f for row in rows for f in row[1:]]
    print(f"fmin_ghz = {min(every) / 1e9:.4f}")
    print(f"fmax_ghz = {max(every) / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(rows):.1f}")

    # find the fine gain near 5 GHz
    row = fine_band(rows)
    lsb = fine_lsb_hz(row)
    code = (TARGET_HZ - row[1]) / lsb
    print(f"fine range of band {row[0]:02d} holds 5 GHz near fine code {code:.0f}")
    print(f"kfine_khz = {lsb / 1e3:.1f}")

    # take the run nearest 5 GHz
    key = nearest_run(freqs)
    data = runs[key]
    print(f"run nearest 5 GHz: band {key[0]:02d} fine {key[1]} at {freqs[key] / 1e9:.4f} GHz")
    print(f"zeta = {measure.harmonic_ratio(data['time'], data['vd'], 3):.3f}")
    print(f"idco_ma = {float(np.mean(data['idco'])) * 1e3:.2f}")

    # check junction headroom
    worst = None
    for pick in (key, (0, 0), (BANDS - 1, FINE_TOP)):
        value, name = worst_vbc(runs[pick], columns)
        print(f"largest forward V_BC at band {pick[0]:02d} fine {pick[1]}: {value:.3f} V ({name})")
        worst = value if worst is None else max(worst, value)
    print(f"vbc_max_v = {worst:.3f}")

    # tail headroom: the lowest drain voltage of the tail device over every run
    lowest = min(runs, key=lambda pick: float(np.min(runs[pick]["vtail"])))
    print(f"lowest tail drain voltage at band {lowest[0]:02d} fine {lowest[1]}")
    print(f"tail_vds_min_v = {float(np.min(runs[lowest]['vtail'])):.3f}")

    # time the start-up
    print("reading the start-up run", flush=True)
    data = measure.read_wrdata(os.path.join(folder, "dco_start.txt"), ["vd"])
    off = swing_in(data["time"], data["vd"], *OFF_WINDOW)
    print(f"off_mv = {off * 1e3:.3f}")
    start, swing = start_time(data["time"], data["vd"], DCO_EN_RISE)
    print(f"settled differential swing after start-up: {swing:.3f} V")
    print(f"start_ns = {start * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
