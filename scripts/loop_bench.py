#!/usr/bin/env python3
# closed-loop bench

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cosim  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 156.25e6
T_REF = 1.0 / F_REF
T_UPDATE = 2.0 * T_REF
F_TARGET = 5.0e9
FINE_BITS = 9
COARSE_BITS = 5
TDC_BITS = 25

# settling of the DCO and the divider after .ic, before the loop is closed
T_START = 12e-9
REF_CYCLES = 40
PHASE_STEPS = 3

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VCC"]
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise BenchError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, text, log_name):
    """Run one deck in folder; raise on any failure."""
    (folder / deck_name).write_text(text)
    started = time.time()
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    elapsed = time.time() - started
    log_text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_name} (exit {result.returncode}), see {log_name}")
    for marker in ["Error:", "error:", "Simulation interrupted", "doAnalyses: TRAN"]:
        if marker in log_text:
            raise BenchError(f"ngspice reported '{marker}' on {deck_name}, see {log_name}")
    say(f"{deck_name} ran in {elapsed:.0f} s")
    return log_text


def bus(prefix, bits):
    return [f"{prefix}{k}" for k in range(bits - 1, -1, -1)]


def code_sources(prefix, bits, value, vdd_param="vdd"):
    """Static logic levels for a code, each through a 1 kohm source resistance."""
    lines = []
    for position, node in enumerate(bus(prefix, bits)):
        bit = (value >> (bits - 1 - position)) & 1
        level = f"{{{vdd_param}}}" if bit else "0"
        lines.append(f"v{node}_src {node}_src 0 {level}")
        lines.append(f"r{node} {node}_src {node} 1k")
    return lines


def header_lines(env):
    return [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


# oscillator alone, loaded as in the IP

OSC_DECK = """* oscillator run for the loop gains
{header}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{enables}
{codes}
xbias bias_en vb vin_div vin_buf ib_div ib_c2c ib_buf ib_dac ib_cmp vcc vdd 0 bias
xcore col_p col_n base_p base_n vb dco_en {coarse_bus} {fine_bus} vcc vdd 0 dco_core
xcoil col_p col_n vcc base_p base_n vb xfmr
xdiv2 col_p col_n d2_p d2_n ib_div vin_div dco_en vcc vdd 0 div2
xc2c d2_p d2_n clk25 ib_c2c dco_en vcc vdd 0 cml2cmos
xbuf col_p col_n out_p out_n ib_buf vin_buf dco_en trim_p trim_n vcc vdd 0 outbuf
{dac_codes}
xdac {dac_bus} ib_dac trim_p trim_n vcc vdd 0 dcc_dac
{serializer_load}
cw_col_p col_p 0 8f
cw_col_n col_n 0 8f
.ic v(col_p)={{vcc}}+0.3 v(col_n)={{vcc}}-0.3
.options method=trap reltol=1e-4
.tran 2p {tstop} 0 4p uic
.control
set wr_singlescale
set wr_vecnames
run
let dcol = v(col_p) - v(col_n)
wrdata {data} dcol {fctl}
.endc
.end
"""

SERIALIZER_LOAD = """* serializer clock input: two npn13G2 bases and a cap_cmim wire load
xql_p vcc {p} el_p 0 npn13G2 Nx=1
xql_n vcc {n} el_n 0 npn13G2 Nx=1
xrel_p el_p 0 0 rppd w=0.5u l=10u b=0
xrel_n el_n 0 0 rppd w=0.5u l=10u b=0
xcl_p {p} 0 cap_cmim w=4u l=4u
xcl_n {n} 0 cap_cmim w=4u l=4u"""


def osc_deck(env, coarse, fine, data, tstop):
    enables = "\n".join([
        "vbias_en_src bias_en_src 0 {vdd}", "rbias_en bias_en_src bias_en 1k",
        "vdco_en_src dco_en_src 0 {vdd}", "rdco_en dco_en_src dco_en 1k"])
    codes = "\n".join(code_sources("coarse", COARSE_BITS, coarse)
                      + code_sources("fine", FINE_BITS, fine))
    dac_codes = "\n".join(code_sources("dcc_code", 6, 32))
    fctl = " ".join(f"v(xcore.fctl{k})" for k in range(FINE_BITS))
    return OSC_DECK.format(
        header="\n".join(header_lines(env)), enables=enables, codes=codes,
        coarse_bus=" ".join(bus("coarse", COARSE_BITS)), fine_bus=" ".join(bus("fine", FINE_BITS)),
        dac_codes=dac_codes, dac_bus=" ".join(bus("dcc_code", 6)),
        serializer_load=SERIALIZER_LOAD.format(p="out_p", n="out_n"),
        data=data, tstop=f"{tstop:g}", fctl=fctl)


class Oscillator:
    """Frequency of the loaded oscillator at given codes, from short runs."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = folder
        self.cache = {}
        self.fctl = {}

    def frequency(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.cache:
            name = f"osc_c{coarse:02d}_f{fine:03d}"
            run_ngspice(self.folder, name + ".sp",
                        osc_deck(self.env, coarse, fine, name + ".txt", 14e-9), name + ".log")
            data = measure.read_wrdata(self.folder / (name + ".txt"))
            t = data["time"]
            frequency = measure.frequency(t, data["dcol"], t_from=4e-9, t_to=t[-1])
            window = t > 4e-9
            self.fctl[key] = [float(np.mean(data[f"v(xcore.fctl{k})"][window]))
                              for k in range(FINE_BITS)]
            self.cache[key] = frequency
            say(f"coarse {coarse:2d} fine {fine:3d}: {frequency / 1e9:.5f} GHz")
        return self.cache[key]


def choose_codes(osc):
    """Coarse band and fine code nearest the target, with per-bit fine gains."""
    middle = 1 << (FINE_BITS - 1)

    # bisect the coarse code at mid-scale fine
    low, high = 0, (1 << COARSE_BITS) - 1
    while high - low > 1:
        probe = (low + high) // 2
        if osc.frequency(probe, middle) < F_TARGET:
            low = probe
        else:
            high = probe
    candidates = [code for code in (low, high)]
    coarse = min(candidates, key=lambda code: abs(osc.frequency(code, middle) - F_TARGET))

    # measure each fine bit from code zero
    base = osc.frequency(coarse, 0)
    gains_hz = []
    gains_hz_per_v = []
    for bit in range(FINE_BITS):
        frequency = osc.frequency(coarse, 1 << bit)
        gains_hz.append(frequency - base)
        swing = osc.fctl[(coarse, 1 << bit)][bit] - osc.fctl[(coarse, 0)][bit]
        if abs(swing) < 0.3:
            raise BenchError(f"fine bit {bit} moves its control node by only {swing:.3f} V")
        gains_hz_per_v.append((frequency - base) / swing)

    # pick the fine code from the per-bit gains
    codes = np.arange(1 << FINE_BITS)
    predicted = base + sum(((codes >> bit) & 1) * gains_hz[bit] for bit in range(FINE_BITS))
    fine = int(codes[np.argmin(np.abs(predicted - F_TARGET))])
    return coarse, fine, base, gains_hz, gains_hz_per_v


# TDC step at the corner

def tdc_step(env, folder):
    deck = (ROOT / "benches" / "tdc.sp").read_text()
    lines = deck.splitlines()
    text = "\n".join([lines[0]] + header_lines(env) + lines[1:]) + "\n"
    run_ngspice(folder, "tdc_step.sp", text, "tdc_step.log")
    sys.path.insert(0, str(ROOT / "scripts"))
    import tdc_post  # noqa: E402
    skews, ones = tdc_post.transfer(folder)
    result = measure.tdc_transfer(skews, ones)
    return result["step_ps"] * 1e-12


# whole loop

LOOP_DECK = """* closed loop on transistors
{header}
.include {root}/circuits/txclock.sp
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {ref_high:.6e} {ref_period:.6e})
rref ref_src ref_in 50
xtop ref_in clk_out_p clk_out_n clk78 {tdc_bus} {state_bus} dcc_out {coarse_bus} {fine_bus}
+ {dac_bus} dcc_swap bias_en dco_en div_en buf_en vcc vdd 0 txclock_analog
{serializer_load}
{logic}
.ic v(xtop.col_p)={{vcc}}+0.3 v(xtop.col_n)={{vcc}}-0.3
.options method=trap reltol=1e-4
.tran 2p {tstop:.6e} 0 4p uic
.control
set wr_singlescale
set wr_vecnames
run
let dcol = v(xtop.col_p) - v(xtop.col_n)
let ptot = -i(vcc) * {vcc} - i(vdd) * {vdd}
wrdata fast.txt dcol v(xtop.ref) v(xtop.divout) v(clk78) ptot {fctl}
linearize 20p
wrdata slow.txt v(clk78) {tdc_nodes} {fine_nodes}
.endc
.end
"""


def logic_lines(env, folder, coarse, fine):
    model = cosim.build(folder / "logic", coarse, fine, rst_ns=T_START * 1e9)
    nodes = {signal: signal for signal in cosim.INPUTS + cosim.OUTPUTS if signal != "rst_n"}
    return cosim.netlist(model, nodes, vdd="vdd", relative_to=folder)


def loop_deck(env, coarse, fine, logic, ref_delay, tstop):
    vdd = float(env["SIGNOFF_VDD"])
    vcc = float(env["SIGNOFF_VCC"])
    fctl = " ".join(f"v(xtop.xcore.fctl{k})" for k in range(FINE_BITS))
    return LOOP_DECK.format(
        header="\n".join(header_lines(env)), root=ROOT,
        ref_delay=ref_delay, ref_high=T_REF / 2 - 40e-12, ref_period=T_REF,
        tdc_bus=" ".join(bus("q", TDC_BITS)), state_bus=" ".join(bus("rstate", 8)),
        coarse_bus=" ".join(bus("coarse", COARSE_BITS)), fine_bus=" ".join(bus("fine", FINE_BITS)),
        dac_bus=" ".join(bus("dcc_code", 6)),
        serializer_load=SERIALIZER_LOAD.format(p="clk_out_p", n="clk_out_n"),
        logic=logic, tstop=tstop, vcc=vcc, vdd=vdd, fctl=fctl,
        tdc_nodes=" ".join(f"v({node})" for node in bus("q", TDC_BITS)),
        fine_nodes=" ".join(f"v({node})" for node in bus("fine", FINE_BITS)))


def rising(t, v, level):
    return measure.crossings(t, v, level=level, edge="rise")


def skew_at_start(folder, vdd):
    """Divider edge against the reference edge, from the alignment run."""
    data = measure.read_wrdata(folder / "fast.txt")
    t = data["time"]
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    div_edges = rising(t, data["v(xtop.divout)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > T_START - T_REF]
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise BenchError("the alignment run shows no reference or divider edge")
    reference = ref_edges[0]
    nearest = div_edges[np.argmin(np.abs(div_edges - reference))]
    return nearest - reference


def decode_updates(folder, vdd):
    """TDC error, fine code and sample time at each logic update."""
    data = measure.read_wrdata(folder / "slow.txt")
    t = data["time"]
    samples = rising(t, data["v(clk78)"], vdd / 2)
    samples = samples[samples > T_START + 1e-9]
    before = samples - 100e-12
    ones = np.zeros(len(samples), dtype=int)
    for node in bus("q", TDC_BITS):
        ones += (np.interp(before, t, data[f"v({node})"]) > vdd / 2).astype(int)
    fine = np.zeros(len(samples), dtype=int)
    for node in bus("fine", FINE_BITS):
        bit = int(node[4:])
        fine += (np.interp(before, t, data[f"v({node})"]) > vdd / 2).astype(int) << bit
    return samples, ones - 12.5, fine


def cycle_counts(folder, vdd):
    """DCO cycles in each reference cycle after the start."""
    data = measure.read_wrdata(folder / "fast.txt")
    t = data["time"]
    dco_edges = rising(t, data["dcol"], 0.0)
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > T_START) & (ref_edges < dco_edges[-1])]
    if len(ref_edges) < 3:
        raise BenchError("fewer than three reference edges after the start")
    phase = np.interp(ref_edges, dco_edges, np.arange(len(dco_edges)))
    return np.diff(phase)


def spurs(folder, gains_hz_per_v, t_from, t_to):
    data = measure.read_wrdata(folder / "fast.txt")
    t = data["time"]
    voltages = [data[f"v(xtop.xcore.fctl{k})"] for k in range(FINE_BITS)]
    deviation = measure.fine_deviation(t, voltages, gains_hz_per_v)
    return (measure.spur_dbc(t, deviation, F_REF / 2, t_from, t_to),
            measure.spur_dbc(t, deviation, F_REF, t_from, t_to))


def supply_power(folder, t_from, t_to):
    data = measure.read_wrdata(folder / "fast.txt")
    t = data["time"]
    window = (t >= t_from) & (t <= t_to)
    if window.sum() < 10:
        raise BenchError("too few points to average the supply power")
    return float(np.trapezoid(data["ptot"][window], t[window]) / (t[window][-1] - t[window][0]))


def logic_power(folder):
    result = subprocess.run(["bash", str(ROOT / "scripts" / "logic_power.sh"),
                             str(folder / "power")], capture_output=True, text=True)
    (folder / "logic_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("logic power run failed, see logic_power.log")
    for line in result.stdout.splitlines():
        if line.startswith("logic_power_mw"):
            return float(line.split("=")[1])
    raise BenchError("logic power run printed no logic_power_mw")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {env['SIGNOFF_CORNER']}, run folder {folder}")

    # block gains at the corner
    osc = Oscillator(env, folder)
    coarse, fine, base, gains_hz, gains_hz_per_v = choose_codes(osc)
    step = tdc_step(env, folder)
    say(f"codes coarse {coarse} fine {fine}; fine LSB {gains_hz[0] / 1e3:.0f} kHz; "
        f"TDC step {step * 1e12:.2f} ps")

    # align the reference so the divider starts PHASE_STEPS late
    logic = logic_lines(env, folder, coarse, fine)
    delay = T_REF / 4
    log = run_ngspice(folder, "align.sp", loop_deck(env, coarse, fine, logic, delay,
                                                    T_START + 2 * T_REF), "align.log")
    cosim.check_log(log)
    skew = skew_at_start(folder, vdd)
    delay = (delay + skew - PHASE_STEPS * step) % T_REF
    say(f"divider skew {skew * 1e12:.1f} ps at the start; reference delay {delay * 1e12:.1f} ps")

    # closed loop
    t_stop = T_START + REF_CYCLES * T_REF + 1e-9
    log = run_ngspice(folder, "loop.sp", loop_deck(env, coarse, fine, logic, delay, t_stop),
                      "loop.log")
    cosim.check_log(log)
    samples, errors, codes = decode_updates(folder, vdd)
    if len(samples) < 12:
        raise BenchError(f"only {len(samples)} updates in the run")
    counts = cycle_counts(folder, vdd)
    worst = float(np.round(counts[np.argmax(np.abs(counts - 32))]))

    t_to = samples[-1]
    t_from = t_to - 8 * T_UPDATE
    spur_78, spur_156 = spurs(folder, gains_hz_per_v, t_from, t_to)
    power = supply_power(folder, t_from, t_to) * 1e3 + logic_power(folder)

    say("update  error  fine")
    for index, (error, code) in enumerate(zip(errors, codes)):
        say(f"{index:6d} {error:6.1f} {code:5d}")
    say("cycle counts " + " ".join(f"{count:.3f}" for count in counts))
    last = errors[-8:]
    print(f"count = {worst:g}")
    print(f"first_error_lsb = {errors[0]:g}")
    print(f"correction_lsb = {int(codes[1]) - fine:d}")
    print(f"settled_lsb = {float(np.max(np.abs(last))):g}")
    print(f"ripple = {int(codes[-8:].max() - codes[-8:].min()):d}")
    print(f"spur_78_dbc = {spur_78:.2f}")
    print(f"spur_156_dbc = {spur_156:.2f}")
    print(f"power_mw = {power:.2f}")
    print(f"fine_lsb_khz = {gains_hz[0] / 1e3:.1f}")
    print(f"tdc_step_ps = {step * 1e12:.2f}")
    (folder / "loop_summary.json").write_text(json.dumps({
        "coarse": coarse, "fine": fine, "gains_hz": gains_hz, "errors": errors.tolist(),
        "codes": codes.tolist(), "counts": counts.tolist(), "samples": samples.tolist()}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
