#!/usr/bin/env python3
# noise budget

import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import isf  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
from loop_bench import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "txclock.limits.toml"
PLOT = ROOT / "doc" / "phase_noise.png"

K_BOLTZMANN = 1.380649e-23
F_REF = 156.25e6
F_UPDATE = F_REF / 2
F_TARGET = 5.0e9
BAND = (10e3, 78e6)
FINE_MID = 256

# oscillator runs, 100 points a cycle, read after the start kick has settled
OSC_RUN = 3.5e-9
OSC_FROM = 2.0e-9
OSC_TMAX = 2e-12
PROBE_C = 20e-15
BIAS_POINTS = 8

# .noise sweeps
NOISE_SPAN = (1e5, 2e10)
NOISE_POINTS = 5
REF_SPAN = (1e4, 2e10)
REF_POINTS = 10

# The coils' Q at the carrier, the specification's value for the transformer.
COIL_Q = 10.0

# reference input of the budget: a 0.1 V-peak sine through 50 ohm
REF_PEAK_V = 0.1

# loop transfer grid of the model, up to just below the update rate's Nyquist frequency
TRANSFER_GRID = np.geomspace(20e3, 36e6, 22)

# Stated switching-noise model of the TDC and divider edges. Each switching node adds
# an edge jitter of sqrt(NODE_EXCESS * kT / C) over its slew at the threshold.
# The counts, loads and slews are estimates of the drawn cells near zero error
# (gate, hold latch, dither stage and arbiter on each of the start and stop paths;
# div2 output, cml2cmos and the last TSPC stage), not simulated.
NODE_EXCESS = 2.0
TDC_NODES = (12, 8e-15, 24e9)
DIVIDER_NODES = (6, 10e-15, 10e9)

# total power when no loop run gives it: the architecture's power budget
TOTAL_POWER_MW = 36.1


def say(text):
    print(f"budget: {text}", flush=True)


# spectra and integration

def integrate(frequencies, density, low, high):
    """Integral of a one-sided density from low to high.

    The density is taken as a power law between grid points, so a flat or a
    1/f^2 density integrates exactly. The grid must cover the band.
    """
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("frequencies and density must be equal runs of at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("a frequency or a density is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(s < 0):
        raise ValueError("a density is negative")
    if not (f[0] <= low < high <= f[-1] * (1 + 1e-12)):
        raise ValueError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    high = min(high, f[-1])

    # cut the grid at the band edges
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = power_law_at(f, s, grid)

    # integrate each power-law piece exactly
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def power_law_at(frequencies, density, at):
    """Density at the points at, interpolated in log-log between grid points."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    positive = s > 0
    logs = np.log(np.where(positive, s, 1e-300))
    result = np.exp(np.interp(np.log(at), np.log(f), logs))
    linear = np.interp(at, f, s)
    return np.where(np.interp(at, f, positive.astype(float)) < 1, linear, result)


def dco_phase_noise(offsets, gamma_rms, current_psd, qmax):
    """L(f) in dBc/Hz of white current noise in the 1/f^2 region.

    L = 10 log10(Gamma_rms^2 * i_n^2/df / (2 qmax^2 (2 pi f)^2)), the LTV model
    of Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators", IEEE JSSC 1998. current_psd is one-sided in A^2/Hz.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not gamma_rms > 0 or not qmax > 0:
        raise ValueError(f"Gamma_rms {gamma_rms!r} and qmax {qmax!r} must be positive")
    if not current_psd > 0 or not math.isfinite(current_psd):
        raise ValueError(f"the noise current density {current_psd!r} must be positive")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    return 10 * np.log10(gamma_rms**2 * current_psd / (2 * qmax**2 * (2 * np.pi * offsets) ** 2))


def phase_noise_to_time(dbc, f0):
    """One-sided time-jitter density (s^2/Hz) of a phase noise L (dBc/Hz)."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * math.pi * f0) ** 2


def time_to_phase_noise(density, f0):
    """L in dBc/Hz of a one-sided time-jitter density."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-60)
    return 10 * np.log10(density * (2 * math.pi * f0) ** 2 / 2)


def sampled_density(variance, rate, frequencies):
    """A white sampled error of this variance a sample, spread over the Nyquist band."""
    if not variance >= 0 or not rate > 0:
        raise ValueError(f"variance {variance!r} and rate {rate!r} must be positive")
    f = np.asarray(frequencies, dtype=float)
    return np.where(f <= rate / 2, variance / (rate / 2), 0.0)


def sigma_delta_density(frequencies, lsb_hz, rate, f0):
    """Time-jitter density of a first-order sigma-delta on the DCO frequency.

    Its frequency error is (1 - z^-1) q with q white of variance lsb^2/12, held for
    one update. The phase that it leaves is white at low offsets,
    (2 pi T lsb)^2 / 12 a sample, with the hold's sinc above.
    """
    if not lsb_hz > 0 or not rate > 0:
        raise ValueError(f"fine LSB {lsb_hz!r} Hz and rate {rate!r} Hz must be positive")
    f = np.asarray(frequencies, dtype=float)
    period = 1 / rate
    variance = lsb_hz**2 / 12
    x = np.pi * f * period
    phase = 8 * period * variance * np.sin(x) ** 4 / (np.pi**2 * f**4 * period**2)
    return phase / (2 * math.pi * f0) ** 2


def node_jitter(count, capacitance, slew, temperature_c, excess=NODE_EXCESS):
    """RMS edge jitter of count switching nodes, each sqrt(excess kT/C) over its slew."""
    if count < 1 or not capacitance > 0 or not slew > 0:
        raise ValueError("a node count, capacitance and slew must be positive")
    kt = K_BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(count * excess * kt / capacitance) / slew


def edge_jitter(frequencies, output_density, gain, slew_in, low, high):
    """RMS edge jitter of a stage: its integrated output noise over its output slew."""
    if not gain > 0 or not slew_in > 0:
        raise ValueError(f"gain {gain!r} and input slew {slew_in!r} must be positive")
    return math.sqrt(integrate(frequencies, output_density, low, high)) / (gain * slew_in)


def least_slew(slew, jitter_at_slew, others_rms, limit):
    """Input slew at which the total integrated jitter reaches the limit."""
    room = limit**2 - others_rms**2
    if room <= 0:
        return math.inf
    return slew * jitter_at_slew / math.sqrt(room)


# loop transfer

def transfer_at(offsets, reference, dco, frequencies):
    """|H|^2 of both transfers on the budget's grid.

    Between offsets the gains are interpolated in log-log. Below the lowest offset
    the reference transfer holds its value and the DCO transfer falls as f^2, as in a
    type-2 loop. Above the highest the reference transfer is zero and the DCO's is
    held, because the sampled reference-side noise ends at the update rate's Nyquist
    frequency.
    """
    offsets = np.asarray(offsets, dtype=float)
    reference = np.abs(np.asarray(reference))
    dco = np.abs(np.asarray(dco))
    if offsets.size < 4 or offsets.shape != reference.shape or offsets.shape != dco.shape:
        raise ValueError("the transfer needs at least 4 offsets with one value each")
    if np.any(np.diff(offsets) <= 0) or not (np.all(reference > 0) and np.all(dco > 0)):
        raise ValueError("the transfer's offsets must rise and its gains be positive")
    f = np.asarray(frequencies, dtype=float)
    inside = np.clip(f, offsets[0], offsets[-1])
    ref = power_law_at(offsets, reference**2, inside)
    out = power_law_at(offsets, dco**2, inside)
    low = f < offsets[0]
    out = np.where(low, dco[0] ** 2 * (f / offsets[0]) ** 4, out)
    ref = np.where(f > offsets[-1], 0.0, ref)
    return ref, out


def shape_and_integrate(grid, sources, offsets, h_ref, h_dco, band):
    """Each source shaped by its side's transfer, its rms over the band, and the total.

    sources maps a name to (side, density), side "ref" for the reference-side
    sources (low-pass) and "dco" for those at the DCO (high-pass).
    """
    gain_ref, gain_dco = transfer_at(offsets, h_ref, h_dco, grid)
    shaped = {}
    for name, (side, density) in sources.items():
        if side not in ("ref", "dco"):
            raise ValueError(f"source {name} has no side ref or dco, but {side!r}")
        shaped[name] = np.asarray(density, dtype=float) * (gain_ref if side == "ref" else gain_dco)
    terms = {name: math.sqrt(integrate(grid, density, *band)) for name, density in shaped.items()}
    total = sum(shaped.values())
    return shaped, terms, total, math.sqrt(integrate(grid, total, *band))


# figures of merit

def dco_fom(phase_noise_1mhz, f0, power_w):
    return phase_noise_1mhz - 20 * math.log10(f0 / 1e6) + 10 * math.log10(power_w / 1e-3)


def loop_fom(jitter_s, power_w):
    return 10 * math.log10(jitter_s**2 * power_w / 1e-3)


# inputs

def read_figure(path, name):
    """A 'name = number' line of a bench's output."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{path} has no line '{name} = ...'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{path}: {name} is not a number ({match.group(1)})") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}: {name} must be a positive number, not {value}")
    return value


def jitter_limit(path=LIMITS):
    rows = tomllib.loads(Path(path).read_text())["spec"]
    for row in rows:
        if row.get("figure") == "model.jitter_ps":
            return float(row["max"]) * 1e-12
    raise BenchError(f"{path} has no row on model.jitter_ps")


def header_temperature(path):
    match = re.search(r"^\.temp\s+(\S+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{path} sets no .temp")
    return float(match.group(1))


def code_near_target(parameters):
    """Coarse band nearest 5 GHz at mid-scale and the fine code that reaches it."""
    bands = np.array(parameters["band_hz"])
    coarse = int(np.argmin(np.abs(bands - F_TARGET)))
    lsb = parameters["fine_bit_hz"][0]
    fine = int(np.clip(FINE_MID + round((F_TARGET - bands[coarse]) / lsb), 0, loop_bench.FINE_TOP))
    return coarse, fine


def prepare(base, name):
    run = base / name
    run.mkdir(parents=True, exist_ok=True)
    for shared in [".spiceinit", "corner.inc"]:
        shutil.copy(base / shared, run / shared)
    return run


def in_pairs(jobs):
    """Run the jobs two at a time, so that at most two ngspice processes run at once."""
    return loop_bench.in_parallel(jobs, 2)


def code_lines(code):
    coarse, fine = code
    return (["* codes of this run"]
            + loop_bench.code_sources("coarse", loop_bench.COARSE_BITS, coarse)
            + loop_bench.code_sources("fine", loop_bench.FINE_BITS, fine))


def oscillator_run(base, name, code, probe):
    folder = prepare(base, name)
    (folder / "noise_codes.inc").write_text("\n".join(code_lines(code)) + "\n")
    (folder / "noise_run.inc").write_text(
        "* length, step and probe of this run\n"
        f".param tstop={OSC_RUN:.6e} tmax={OSC_TMAX:.3e} cprobe={probe:.4e}\n")
    loop_bench.run_ngspice(folder, "noise_osc.sp", name, "oscillator", ["noise_osc.txt"])
    data = measure.read_wrdata(folder / f"{name}_noise_osc.txt")
    if data["time"][-1] < OSC_RUN * 0.999:
        raise BenchError(f"{name} ended at {data['time'][-1]:g} s, before {OSC_RUN:g} s")
    return data


def bias_points(data, count=BIAS_POINTS):
    """Node voltages at count equally spaced instants of the last whole cycle."""
    t, dcol = data["time"], data["dcol"]
    edges = measure.crossings(t, dcol, 0.0, "rise")
    edges = edges[edges >= OSC_FROM]
    if edges.size < 2:
        raise BenchError("the oscillator run holds no whole cycle after its start")
    start, stop = edges[-2], edges[-1]
    points = []
    for k in range(count):
        at = start + (stop - start) * k / count
        points.append({name: float(np.interp(at, t, data[name]))
                       for name in ["v(col_p)", "v(col_n)", "v(base_p)", "v(base_n)", "v(vb)"]})
    return points


def noise_point(base, index, code, point, f0):
    name = f"noise_{index:02d}"
    folder = prepare(base, name)
    (folder / "noise_codes.inc").write_text("\n".join(code_lines(code)) + "\n")
    (folder / "noise_point.inc").write_text(
        "* node voltages of this point and the sweep\n"
        f".param v_col_p={point['v(col_p)']:.6f} v_col_n={point['v(col_n)']:.6f} "
        f"v_base_p={point['v(base_p)']:.6f} v_base_n={point['v(base_n)']:.6f} "
        f"v_vb={point['v(vb)']:.6f}\n"
        f".param f_low={NOISE_SPAN[0]:.4e} f_high={NOISE_SPAN[1]:.4e} points={NOISE_POINTS}\n")
    loop_bench.run_ngspice(folder, "noise_dco.sp", name, "dco noise", ["noise_dco.txt"])
    data = measure.read_wrdata(folder / f"{name}_noise_dco.txt")
    f = data["frequency"]
    total = power_law_at(f, data["onoise_spectrum"] ** 2, [f0])[0]
    pair = sum(power_law_at(f, data[column] ** 2, [f0])[0] for column in data
               if re.search(r"xq_[pn]\.|xre_[pn]\.", column))
    low = float(data["onoise_spectrum"][0] ** 2)
    if not (total > 0 and math.isfinite(total)):
        raise BenchError(f"{name} gave no noise density at {f0:g} Hz")
    return {"total": total, "pair": pair, "low": low}


def reference_run(base):
    folder = prepare(base, "noise_ref")
    (folder / "noise_run.inc").write_text(
        f".param f_low={REF_SPAN[0]:.4e} f_high={REF_SPAN[1]:.4e} points={REF_POINTS}\n")
    loop_bench.run_ngspice(folder, "noise_ref.sp", "noise_ref", "reference noise",
                           ["noise_ref.txt", "noise_ref_gain.txt"])
    noise = measure.read_wrdata(folder / "noise_ref_noise_ref.txt")
    gain = measure.read_wrdata(folder / "noise_ref_noise_ref_gain.txt")
    return noise["frequency"], noise["onoise_spectrum"] ** 2, \
        float(power_law_at(gain["frequency"], gain["gain"], [F_REF])[0])


def loop_transfer(parameters, folder, binary):
    model_run.BINARY = Path(binary)
    offsets, reference, dco = model_run.closed_loop_transfer(parameters, TRANSFER_GRID,
                                                             folder / "transfer", jobs=2)
    return offsets, reference, dco


# plot

def draw(path, frequencies, curves, total, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, density in curves.items():
        axes.semilogx(frequencies, time_to_phase_noise(density, F_TARGET), lw=1, label=name)
    axes.semilogx(frequencies, time_to_phase_noise(total, F_TARGET), "k", lw=2, label="total")
    axes.set_xlim(BAND)
    axes.set_ylim(-180, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz) at 5 GHz")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, "generated by scripts/budget.py (estimate)", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# bench

def parse(argv):
    parser = argparse.ArgumentParser(
        description="Noise budget: integrated jitter by source (estimate)")
    parser.add_argument("--params", type=Path,
                        help="model parameters (JSON), model/params/CORNER.json by default")
    parser.add_argument("--gamma-rms", type=float, help="Gamma_rms of the DCO's ISF")
    parser.add_argument("--qmax-fc", type=float, help="qmax of the tank in fC")
    parser.add_argument("--isf-result", type=Path,
                        help="output of the isf bench, whose gamma_rms and qmax_fc are used")
    parser.add_argument("--total-power-mw", type=float, help="total power of the loop in mW")
    parser.add_argument("--model-binary", type=Path, help="built loop model, built here otherwise")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    for name in ["gamma_rms", "qmax_fc", "total_power_mw"]:
        value = getattr(args, name)
        if value is not None and not (math.isfinite(value) and value > 0):
            raise BenchError(f"--{name.replace('_', '-')} must be a positive number")
    return args


def main(argv=None):
    args = parse(argv)
    started = os.times()
    env = loop_bench.environment()
    corner = env["SIGNOFF_CORNER"]
    base = loop_bench.run_folder(env, isf.write_corner)
    temperature = header_temperature(env["SIGNOFF_HEADER"])
    vcc = float(env["SIGNOFF_VCC"])
    say(f"corner {corner} ({temperature:g} C, vcc {vcc:g} V), run folder {base}")
    say("every figure here is an estimate from device noise and simulated sensitivities, "
        "because ngspice has no periodic noise analysis")

    # read the corner's parameters
    params_path = args.params or ROOT / "model" / "params" / f"{corner}.json"
    try:
        parameters = model_run.load_parameters(params_path)
    except (model_run.ModelError, OSError) as error:
        raise BenchError(f"parameters: {error}") from None
    step = parameters["tdc_step_ps"][0] * 1e-12
    lsb = parameters["fine_bit_hz"][0]
    code = code_near_target(parameters)
    say(f"parameters {params_path}: TDC step {step * 1e12:.2f} ps, fine LSB {lsb / 1e3:.1f} kHz, "
        f"code {code[0]}/{code[1]}")

    # take the ISF figures given
    gamma, qmax = args.gamma_rms, args.qmax_fc * 1e-15 if args.qmax_fc else None
    if args.isf_result:
        gamma = gamma or read_figure(args.isf_result, "gamma_rms")
        qmax = qmax or read_figure(args.isf_result, "qmax_fc") * 1e-15

    # run the oscillator, probe and reference decks
    jobs = [lambda: oscillator_run(base, "osc", code, 1e-18), lambda: reference_run(base)]
    if qmax is None:
        jobs.append(lambda: oscillator_run(base, "osc_probe", code, PROBE_C))
    results = in_pairs(jobs)
    osc, (ref_f, ref_density, ref_gain) = results[0], results[1]
    t = osc["time"]
    f0 = measure.frequency(t, osc["dcol"], t_from=OSC_FROM, t_to=t[-1])
    zeta = measure.harmonic_ratio(t, osc["dcol"], 3, t_from=OSC_FROM, t_to=t[-1])
    amplitude = isf.fundamental(t, osc["dcol"], OSC_FROM, t[-1])[0]
    window = t >= OSC_FROM
    power_dco = vcc * float(np.mean(osc["icore"][window]))
    say(f"DCO {f0 / 1e9:.4f} GHz, collector fundamental {amplitude:.3f} V differential, "
        f"zeta {zeta:.3f}, core {power_dco * 1e3:.2f} mW")
    if len(results) > 2:
        probed = results[2]
        f_probed = measure.frequency(probed["time"], probed["dcol"], t_from=OSC_FROM,
                                     t_to=probed["time"][-1])
        capacitance = isf.equivalent_capacitance(f0, f_probed, PROBE_C)
        qmax = capacitance * amplitude
        say(f"qmax {qmax * 1e15:.1f} fC computed from the tank: {capacitance * 1e15:.0f} fF from "
            f"the probe's pull ({f0 / 1e9:.4f} to {f_probed / 1e9:.4f} GHz) times the fundamental")
    else:
        capacitance = qmax / amplitude
        say(f"qmax {qmax * 1e15:.1f} fC from the isf bench")
    if gamma is None:
        gamma = isf.closed_form_rms(zeta)
        say(f"Gamma_rms {gamma:.3f} from the closed form at the simulated zeta {zeta:.3f}, "
            "since no isf result was given")
    else:
        say(f"Gamma_rms {gamma:.3f} as given")

    # read the device noise over the cycle
    points = bias_points(osc)
    densities = in_pairs([lambda k=k, p=p: noise_point(base, k, code, p, f0)
                          for k, p in enumerate(points)])
    for k, (point, density) in enumerate(zip(points, densities)):
        say(f"point {k}: col {point['v(col_p)']:.3f}/{point['v(col_n)']:.3f} V, "
            f"base {point['v(base_p)']:.3f}/{point['v(base_n)']:.3f} V: "
            f"{density['total']:.3g} A^2/Hz at f0, pair {density['pair']:.3g}")
    pair = float(np.mean([d["pair"] for d in densities]))
    tail = float(np.mean([d["total"] - d["pair"] for d in densities]))
    kt = K_BOLTZMANN * (temperature + 273.15)
    tank_resistance = COIL_Q / (2 * math.pi * f0 * capacitance)
    tank = 4 * kt / tank_resistance
    say(f"differential noise current at f0 over the cycle: pair {pair:.3g}, tail and its "
        f"mirror {tail:.3g}, tank loss {tank:.3g} A^2/Hz (Q {COIL_Q:g}, "
        f"{tank_resistance:.0f} ohm); flicker upconversion is left out")

    # get the loop transfer from the model
    binary = args.model_binary or model_run.build(obj=base / "model_obj")
    offsets, h_ref, h_dco = loop_transfer(parameters, base, binary)
    for f, a, b in zip(offsets, h_ref, h_dco):
        say(f"transfer at {f / 1e6:8.3f} MHz: reference {20 * np.log10(abs(a)):+7.2f} dB, "
            f"DCO {20 * np.log10(abs(b)):+7.2f} dB")

    # express every source as time jitter at its own point (s^2/Hz)
    grid = np.geomspace(BAND[0], BAND[1], 400)
    reference_jitter = edge_jitter(ref_f, ref_density, ref_gain, 2 * math.pi * F_REF * REF_PEAK_V,
                                   BAND[0], ref_f[-1])
    tdc_thermal = node_jitter(*TDC_NODES, temperature)
    divider = node_jitter(*DIVIDER_NODES, temperature)
    say(f"reference buffer: {reference_jitter * 1e15:.1f} fs an edge at "
        f"{2 * math.pi * F_REF * REF_PEAK_V / 1e6:.0f} mV/ns of input slew "
        f"(gain {ref_gain:.2f} at {F_REF / 1e6:.2f} MHz), first inverter alone")
    say(f"TDC thermal {tdc_thermal * 1e15:.1f} fs and divider {divider * 1e15:.1f} fs an edge "
        "(stated switching-noise model)")
    sources = {
        "DCO pair": ("dco", phase_noise_to_time(dco_phase_noise(grid, gamma, pair, qmax), f0)),
        "DCO tail": ("dco", phase_noise_to_time(dco_phase_noise(grid, gamma, tail, qmax), f0)),
        "DCO tank": ("dco", phase_noise_to_time(dco_phase_noise(grid, gamma, tank, qmax), f0)),
        "sigma-delta": ("dco", sigma_delta_density(grid, lsb, F_UPDATE, f0)),
        "TDC quantization": ("ref", sampled_density(step**2 / 12, F_UPDATE, grid)),
        "TDC thermal": ("ref", sampled_density(tdc_thermal**2, F_UPDATE, grid)),
        "divider": ("ref", sampled_density(divider**2, F_UPDATE, grid)),
        "reference buffer": ("ref", sampled_density(reference_jitter**2, F_UPDATE, grid)),
    }

    # shape by the loop and integrate
    shaped, terms, total, jitter = shape_and_integrate(grid, sources, offsets, h_ref, h_dco, BAND)

    # work out the DCO figures
    noise_dco = pair + tail + tank
    phase_noise_1mhz = float(dco_phase_noise([1e6], gamma, noise_dco, qmax)[0])
    power_total = (args.total_power_mw or TOTAL_POWER_MW) * 1e-3
    if not args.total_power_mw:
        say(f"total power {TOTAL_POWER_MW} mW from the architecture's power budget, "
            "since no loop run was given")

    # find the least reference slew for the jitter row
    limit = jitter_limit()
    others = math.sqrt(max(jitter**2 - terms["reference buffer"] ** 2, 0.0))
    slew = least_slew(2 * math.pi * F_REF * REF_PEAK_V, terms["reference buffer"], others, limit)

    draw(args.plot, grid, shaped, total,
         f"Phase noise by source at the output, {corner} (estimate)")
    say(f"plot {args.plot} (generated)")
    finished = os.times()
    cpu = (finished.children_user + finished.children_system + finished.user + finished.system
           - started.children_user - started.children_system - started.user - started.system)

    say(f"estimate: jitter from {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz by source")
    for name, value in terms.items():
        say(f"  {name:18s} {value * 1e12:.4f} ps")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    for name, value in terms.items():
        print(f"jitter_{name.lower().replace(' ', '_').replace('-', '_')}_ps = {value * 1e12:.4f}")
    print(f"dco_phase_noise_1mhz_dbc = {phase_noise_1mhz:.2f}")
    print(f"dco_fom_db = {dco_fom(phase_noise_1mhz, f0, power_dco):.2f}")
    print(f"loop_fom_db = {loop_fom(jitter, power_total):.2f}")
    print(f"dco_power_mw = {power_dco * 1e3:.3f}")
    print(f"gamma_rms = {gamma:.4f}")
    print(f"qmax_fc = {qmax * 1e15:.2f}")
    print(f"zeta = {zeta:.4f}")
    print(f"least_ref_slew_mv_per_ns = {slew / 1e6:.2f}")
    print(f"budget_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, model_run.ModelError) as error:
        print(f"budget: failed: {error}", file=sys.stderr)
        sys.exit(1)
