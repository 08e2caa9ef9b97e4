#!/usr/bin/env python3
# closed-loop bench

import argparse
import json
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

# settling of the DCO and the divider after the start, before the loop is closed
T_START = 16e-9
SETTLED_UPDATES = 8

# short oscillator runs for the gains
OSC_SHORT = 5e-9
OSC_SETTLE = 2.5e-9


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


def run_deck(folder, name, make_text):
    """Run a deck with KLU; if its operating point fails, once more with the sparse solver.

    The operating point of these decks fails at some codes and settings and
    not at others (see the note above START), so a second solver is tried
    before the run counts as failed. Both logs are kept.
    """
    try:
        return run_ngspice(folder, name + ".sp", make_text(True), name + ".log")
    except BenchError:
        log = (folder / (name + ".log")).read_text(errors="replace")
        if "could not be simulated" not in log:
            raise
    (folder / (name + ".log")).rename(folder / (name + "_klu.log"))
    say(f"{name}: no operating point with KLU, so again with the sparse solver")
    return run_ngspice(folder, name + ".sp", make_text(False), name + ".log")


def tdc_error(ones):
    """TDC error in steps from the count of ones: 12 ones read -0.5, 13 read +0.5."""
    return ones - TDC_BITS / 2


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


# operating point and run, shared by the oscillator and the loop decks
#
# The operating point of these decks fails at some codes and not at others:
# the HBTs' self-heating receives a NaN during the Newton steps and the matrix
# goes singular. So each bench run first finds one operating point with no
# kick (an .op run), and every later deck starts from all of its node voltages
# as nodesets.

START = """{kick}
{nodeset}
* 1 Gohm from every node gives the dynamic TSPC nodes a DC path for the operating point
.options method=trap {solver}rshunt=1e9
{analysis}
.control
set wr_singlescale
set wr_vecnames
run
{after_run}
let dcol = v({top}col_p) - v({top}col_n)"""

KICK = """* start: a 10 mV split on the collectors through the operating point kicks the tank
.ic v({top}col_p)={{vcc+0.005}} v({top}col_n)={{vcc-0.005}}"""

FIRST_NODESET = """* the bias cell near its working point (pgate 0.67 V below vcc, core_a one Vbe),
* or its operating point can fail to converge
.nodeset v({top}vb)=1.05 v({top}xbias.pgate)={{vcc-0.67}} v({top}xbias.core_a)=0.77"""


def start_text(top, tstop=None, nodesets=None, op_file=None, klu=True):
    """The deck's start: a transient from the kick, or (op_file) an operating point run."""
    solver = "klu " if klu else ""
    if nodesets is None:
        nodeset = FIRST_NODESET.format(top=top)
    else:
        nodeset = f"* every node starts from a saved operating point\n.include {nodesets}"
    if op_file:
        return START.format(
            top=top, nodeset=nodeset, analysis=".op", solver=solver,
            kick="* no kick: this run finds the operating point that the others start from",
            after_run=f"set width=400\nprint all > {op_file}")
    return START.format(top=top, nodeset=nodeset, kick=KICK.format(top=top), solver=solver,
                        analysis=f".tran 4p {tstop:.6e} 0 {TMAX}", after_run="")


def read_operating_point(path):
    """Node voltages from ngspice's 'print all', leaving out device-internal nodes."""
    voltages = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if "#" in name:
            continue
        voltages[name] = float(value)
    if not voltages:
        raise BenchError(f"{path} holds no node voltage")
    bad = [name for name, value in voltages.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"{path}: no finite voltage at {', '.join(bad[:5])}")
    return voltages


def write_nodesets(path, voltages, prefix=""):
    names = sorted(voltages)
    lines = [f"* node voltages of a saved operating point (written by scripts/loop_bench.py)"]
    for index in range(0, len(names), 6):
        lines.append(".nodeset " + " ".join(f"v({prefix}{name})={voltages[name]:.6g}"
                                           for name in names[index:index + 6]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path).resolve()


# oscillator and divider alone, loaded as in the IP

OSC_DECK = """* oscillator run for the loop gains
{header}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{enables}
{codes}
{dac_codes}
vref ref_src 0 pulse(0 {{vdd}} 0 40p 40p {ref_high:.6e} {ref_period:.6e})
rref ref_src ref_in 50
xrefbuf ref_in ref clk78 vdd 0 refbuf
xbias bias_en vb vin_div vin_buf ib_div ib_c2c ib_buf ib_dac ib_cmp vcc vdd 0 bias
xcore col_p col_n base_p base_n vb dco_en {coarse_bus} {fine_bus} vcc vdd 0 dco_core
xcoil col_p col_n vcc base_p base_n vb xfmr
xdiv2 col_p col_n d2_p d2_n ib_div vin_div div_en vcc vdd 0 div2
xc2c d2_p d2_n clk25 ib_c2c div_en vcc vdd 0 cml2cmos
xdiv16 clk25 div_en divout {state_bus} vdd 0 div16
xbuf col_p col_n out_p out_n ib_buf vin_buf buf_en trim_p trim_n vcc vdd 0 outbuf
xdac {dac_bus} ib_dac trim_p trim_n vcc vdd 0 dcc_dac
{serializer_load}
* TDC inputs and retime clock, in place of those blocks
xload_ref ref_l ref vdd 0 sg13g2_inv_2
xload_div divout_l divout vdd 0 sg13g2_inv_2
xload_clk clk78_l clk78 vdd 0 sg13g2_inv_1
* receivers of ib_cmp
xm_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
{wires}
{start}
wrdata {data} dcol v(ref) v(divout) {fctl}
.endc
.end
"""

SERIALIZER_LOAD = """* serializer clock input: two npn13G2 bases and a cap_cmim wire load
xql_p vcc {p} el_p 0 npn13G2 Nx=4
xql_n vcc {n} el_n 0 npn13G2 Nx=4
xrel el_p el_n 0 rppd w=1u l=3.8u b=0
xrel_n el_n 0 0 rppd w=1u l=3.8u b=0
xcl_p {p} 0 cap_cmim w=3.6u l=3.6u
xcl_n {n} 0 cap_cmim w=3.6u l=3.6u"""

WIRES = """* collector routing, wire load estimate
cw_col_p col_p 0 8f
cw_col_n col_n 0 8f
* divider output and 2.5 GHz clock, wire load estimate
cw_divout divout 0 4f
cw_clk25 clk25 0 3f"""

# trap at 50 points a 5 GHz cycle; the loop run keeps the same step
TMAX = "4p"


def static_levels(names, values):
    lines = []
    for name, value in zip(names, values):
        level = "{vdd}" if value else "0"
        lines.append(f"v{name}_src {name}_src 0 {level}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def osc_deck(env, coarse, fine, data, tstop=None, nodesets=None, op_file=None, klu=True):
    enables = static_levels(["bias_en", "dco_en", "div_en", "buf_en"], [1, 1, 1, 1])
    codes = "\n".join(code_sources("coarse", COARSE_BITS, coarse)
                      + code_sources("fine", FINE_BITS, fine))
    dac_codes = "\n".join(code_sources("dcc_code", 6, 32))
    fctl = " ".join(f"v(xcore.fctl{k})" for k in range(FINE_BITS))
    return OSC_DECK.format(
        header="\n".join(header_lines(env)), enables=enables, codes=codes, dac_codes=dac_codes,
        ref_high=T_REF / 2 - 40e-12, ref_period=T_REF,
        coarse_bus=" ".join(bus("coarse", COARSE_BITS)), fine_bus=" ".join(bus("fine", FINE_BITS)),
        state_bus=" ".join(bus("state", 8)), dac_bus=" ".join(bus("dcc_code", 6)),
        serializer_load=SERIALIZER_LOAD.format(p="out_p", n="out_n"), wires=WIRES,
        data=data, fctl=fctl,
        start=start_text("", tstop=tstop, nodesets=nodesets, op_file=op_file, klu=klu))


class Oscillator:
    """Frequency of the loaded oscillator at given codes, from short runs."""

    # codes tried in turn for the operating point, mid-scale first
    OP_CODES = [(15, 256), (16, 256), (14, 256), (17, 256), (15, 128), (15, 384)]

    def __init__(self, env, folder):
        self.env = env
        self.folder = folder
        self.cache = {}
        self.fctl = {}
        self.voltages = None
        self.nodesets = None

    def operating_point(self):
        """Find one operating point of the oscillator deck and keep its node voltages."""
        failures = []
        for coarse, fine in self.OP_CODES:
            name = f"osc_op_c{coarse:02d}_f{fine:03d}"
            try:
                run_deck(self.folder, name, lambda klu: osc_deck(
                    self.env, coarse, fine, name + ".txt", op_file=name + "_all.txt", klu=klu))
                self.voltages = read_operating_point(self.folder / (name + "_all.txt"))
            except BenchError as error:
                failures.append(str(error))
                say(f"no operating point at coarse {coarse} fine {fine}")
                continue
            self.nodesets = write_nodesets(self.folder / "osc_nodesets.inc", self.voltages)
            say(f"operating point at coarse {coarse} fine {fine}: {len(self.voltages)} nodes")
            return
        raise BenchError("no operating point of the oscillator deck: " + "; ".join(failures))

    def run(self, coarse, fine, tstop):
        if self.nodesets is None:
            self.operating_point()
        name = f"osc_c{coarse:02d}_f{fine:03d}_{tstop * 1e9:.0f}ns"
        run_deck(self.folder, name, lambda klu: osc_deck(
            self.env, coarse, fine, name + ".txt", tstop, nodesets=self.nodesets, klu=klu))
        return measure.read_wrdata(self.folder / (name + ".txt"))

    def frequency(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.cache:
            data = self.run(coarse, fine, OSC_SHORT)
            t = data["time"]
            self.cache[key] = measure.frequency(t, data["dcol"], t_from=OSC_SETTLE, t_to=t[-1])
            window = t > OSC_SETTLE
            self.fctl[key] = [float(np.mean(data[f"v(xcore.fctl{k})"][window]))
                              for k in range(FINE_BITS)]
            say(f"coarse {coarse:2d} fine {fine:3d}: {self.cache[key] / 1e9:.5f} GHz")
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
    coarse = min((low, high), key=lambda code: abs(osc.frequency(code, middle) - F_TARGET))

    # measure each fine bit against the code with that bit clear
    top = (1 << FINE_BITS) - 1
    gains_hz = []
    gains_hz_per_v = []
    for bit in range(FINE_BITS):
        low_code = top ^ (1 << bit)
        frequency = osc.frequency(coarse, top) - osc.frequency(coarse, low_code)
        swing = osc.fctl[(coarse, top)][bit] - osc.fctl[(coarse, low_code)][bit]
        if abs(swing) < 0.3:
            raise BenchError(f"fine bit {bit} moves its control node by only {swing:.3f} V")
        gains_hz.append(frequency)
        gains_hz_per_v.append(frequency / swing)

    # pick the fine code from the per-bit gains
    codes = np.arange(1 << FINE_BITS)
    predicted = osc.frequency(coarse, top) - sum(
        (1 - ((codes >> bit) & 1)) * gains_hz[bit] for bit in range(FINE_BITS))
    fine = int(codes[np.argmin(np.abs(predicted - F_TARGET))])
    return coarse, fine, gains_hz, gains_hz_per_v


# TDC step at the corner

TDC_DECK = """* TDC step run for the loop
{header}
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 0 40p 40p {ref_high:.6e} {ref_period:.6e})
rref ref_src ref_in 50
xrefbuf ref_in ref clk78 vdd 0 refbuf
vstop stop_src 0 pwl({stop_pwl})
rstop stop_src stop_in 50
xstop1 stop_b stop_in vdd 0 sg13g2_inv_2
xstop2 stop stop_b vdd 0 sg13g2_inv_2
xtdc ref stop clk78 0 0 {tdc_bus} vdd 0 tdc
{word_load}
{refbuf_ic}
* 1 Gohm from every node gives the dynamic nodes a DC path for the operating point
.options method=trap klu rshunt=1e9
.tran 20p {tstop:.6e} 0 200p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tdc_step.txt v(ref) v(stop) v(clk78) {tdc_nodes}
.endc
.end
"""

# skews about the expected zero, each at two reference edges after the warm-up,
# of which one converts. The two stop inverters delay the stop by about 30 ps
# (tdc_step at typical), so the sweep is set early; the fit takes only the
# skews within the specification's least range (40 ps each side, with 10 ps
# to spare), where the TDC must read linearly.
TDC_SKEWS = [-75e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12]
TDC_FIT_WINDOW = 50e-12
TDC_WARM_UP = 4


def tdc_step(env, folder, refbuf_delay, refbuf_bias):
    """TDC step from a short sweep inside its range, read at the converting edges."""
    vdd = float(env["SIGNOFF_VDD"])
    skews = []
    for skew in TDC_SKEWS:
        skews += [skew, skew]
    points = ["0 0"]
    for index, skew in enumerate(skews):
        edge = (TDC_WARM_UP + index) * T_REF + refbuf_delay + skew
        points.append(f"{edge - 20e-12:.6e} 0 {edge + 20e-12:.6e} {vdd:g}")
        points.append(f"{edge + T_REF / 2 - 20e-12:.6e} {vdd:g} {edge + T_REF / 2 + 20e-12:.6e} 0")
    t_stop = (TDC_WARM_UP + len(skews) + 0.5) * T_REF
    loads = "\n".join(f"xload_{node} {node}_l {node} vdd 0 sg13g2_inv_1"
                      for node in bus("q", TDC_BITS))
    text = TDC_DECK.format(
        header="\n".join(header_lines(env)), ref_high=T_REF / 2 - 40e-12, ref_period=T_REF,
        stop_pwl=" ".join(points), tdc_bus=" ".join(bus("q", TDC_BITS)), word_load=loads,
        tstop=t_stop, tdc_nodes=" ".join(f"v({node})" for node in bus("q", TDC_BITS)),
        refbuf_ic=refbuf_ic("", refbuf_bias))
    run_ngspice(folder, "tdc_step.sp", text, "tdc_step.log")

    data = measure.read_wrdata(folder / "tdc_step.txt")
    t = data["time"]
    ref_edges = rising(t, data["v(ref)"], vdd / 2)
    stop_edges = rising(t, data["v(stop)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > (TDC_WARM_UP - 0.5) * T_REF]
    converting = ref_edges[np.interp(ref_edges, t, data["v(clk78)"]) < vdd / 2]
    converting = converting[converting < t[-1] - T_REF / 2]
    measured_skews = []
    ones = []
    for edge in converting:
        measured_skews.append(stop_edges[np.argmin(np.abs(stop_edges - edge))] - edge)
        read_at = edge + 4e-9
        ones.append(sum(int(np.interp(read_at, t, data[f"v({node})"]) > vdd / 2)
                        for node in bus("q", TDC_BITS)))
    order = np.argsort(measured_skews)
    skew_sorted = np.array(measured_skews)[order]
    ones_sorted = np.array(ones)[order]
    for skew, count in zip(skew_sorted, ones_sorted):
        say(f"TDC skew {skew * 1e12:7.1f} ps: {count} ones")
    inside = np.abs(skew_sorted) <= TDC_FIT_WINDOW
    return measure.tdc_step_fit(skew_sorted[inside], ones_sorted[inside])


# whole loop

LOOP_DECK = """* closed loop on transistors
{header}
.include {root}/circuits/txclock.sp
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {ref_high:.6e} {ref_period:.6e})
rref ref_src ref_in 50
xtop ref_in clk_out_p clk_out_n clk78 {tdc_bus} {state_bus} dcc_out {coarse_bus} {fine_bus}
+ {dac_bus} dcc_swap bias_en dco_en div_en buf_en dither1 dither0 vcc vdd 0 txclock_analog
* the logic does not drive the TDC dither yet, so it is held at zero
vdither1 dither1 0 0
vdither0 dither0 0 0
{serializer_load}
{logic}
{refbuf_ic}
{start}
let ptot = -i(vcc) * {vcc} - i(vdd) * {vdd}
wrdata {data} dcol v(xtop.ref) v(xtop.divout) v(clk78) ptot {fctl} {tdc_nodes} {fine_nodes}
.endc
.end
"""


def logic_lines(folder, name, coarse, fine, release, integ=None):
    model = cosim.build(folder / name, coarse, fine, integ=integ, rst_ns=release * 1e9)
    nodes = {signal: signal for signal in cosim.INPUTS + cosim.OUTPUTS if signal != "rst_n"}
    return cosim.netlist(model, nodes, vdd="vdd", relative_to=folder)


# The reference buffer's input is AC coupled (0.49 pF into 100 kohm, 49 ns). From an
# operating point with the source low, its edges drift by about 1 ps a cycle for
# well over 100 ns, which the loop reads as a frequency error. The coupling
# capacitor starts charged to its steady state instead: the input node at its
# self-bias less the source's mean, vdd / 2.
def refbuf_ic(top, bias):
    """The .ic that starts the reference buffer's coupling capacitor at its steady state."""
    if bias is None:
        return "* reference buffer input from the operating point"
    return (f"* reference buffer input coupling at its steady state (self-bias {bias:.4f} V "
            f"less vdd/2)\n.ic v({top}xrefbuf.in)={{{bias:.6f}-vdd/2}}")


def loop_deck(env, logic, ref_delay, tstop, data, nodesets=None, op_file=None, klu=True,
              refbuf_bias=None):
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
        logic=logic, vcc=vcc, vdd=vdd, fctl=fctl, data=data,
        start=start_text("xtop.", tstop=tstop, nodesets=nodesets, op_file=op_file, klu=klu),
        refbuf_ic=refbuf_ic("xtop.", refbuf_bias),
        tdc_nodes=" ".join(f"v({node})" for node in bus("q", TDC_BITS)),
        fine_nodes=" ".join(f"v({node})" for node in bus("fine", FINE_BITS)))


def loop_operating_point(env, folder, coarse, fine, osc_voltages):
    """Operating point of the whole deck, from the oscillator deck's as nodesets."""
    logic = logic_lines(folder, "logic_op", coarse, fine, 1e-6)
    seeds = write_nodesets(folder / "loop_seed_nodesets.inc", osc_voltages, prefix="xtop.")
    failures = []
    for name, start in [("loop_op", seeds), ("loop_op_first", None)]:
        try:
            run_deck(folder, name, lambda klu: loop_deck(
                env, logic, 0.0, None, name + ".txt", nodesets=start,
                op_file=name + "_all.txt", klu=klu))
            voltages = read_operating_point(folder / (name + "_all.txt"))
            break
        except BenchError as error:
            failures.append(str(error))
            say(f"{name}: no operating point of the whole deck")
    else:
        raise BenchError("no operating point of the whole deck: " + "; ".join(failures))
    say(f"operating point of the whole deck: {len(voltages)} nodes")
    if "xtop.xrefbuf.in" not in voltages:
        raise BenchError("the whole deck's operating point has no node xtop.xrefbuf.in")
    bias = voltages["xtop.xrefbuf.in"]
    say(f"reference buffer input self-bias {bias:.4f} V")
    return write_nodesets(folder / "loop_nodesets.inc", voltages), bias


def fine_slope(gains_hz):
    """Mean frequency step of one fine code, from the per-bit gains (bit k weighs 2^k)."""
    slope = float(np.sum(gains_hz)) / ((1 << FINE_BITS) - 1)
    if slope <= 0:
        raise BenchError(f"the mean fine step is {slope:g} Hz, not positive")
    return slope


def align(env, folder, coarse, fine, gains_hz, vdd, nodesets, refbuf_bias):
    """Refine the fine code on the whole deck with the loop open, and estimate the skew.

    The DCO runs a few MHz faster here than alone, because the TDC's edges hold
    the time step below its 4 ps limit and trapezoidal integration then shifts
    the frequency less. Returns the refined code, the divider skew that the
    closed loop will have at T_START with that code and no reference delay,
    and the reference buffer's delay.
    """
    logic = logic_lines(folder, "logic_open", coarse, fine, 1e-6)
    t_stop = T_START + 2 * T_REF
    log = run_deck(folder, "align", lambda klu: loop_deck(
        env, logic, 0.0, t_stop, "align.txt", nodesets=nodesets, klu=klu,
        refbuf_bias=refbuf_bias))

    # the loop stays open here, so the only line missing may be the hand-over
    check_open_log(log)
    data = measure.read_wrdata(folder / "align.txt")
    t = data["time"]
    frequency = measure.frequency(t, data["dcol"], t_from=t[-1] - 2 * T_REF, t_to=t[-1])
    lsb = fine_slope(gains_hz)
    refined = int(np.clip(fine + round((F_TARGET - frequency) / lsb), 0, (1 << FINE_BITS) - 1))
    say(f"fine {fine}: {frequency / 1e9:.6f} GHz on the whole deck, so fine {refined}")
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    div_edges = rising(t, data["v(xtop.divout)"], vdd / 2)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise BenchError("the alignment run shows no reference or divider edge")

    # take the skew at the last reference edge, once the DCO has settled
    reference = ref_edges[ref_edges < div_edges[-1]][-1]
    skew = div_edges[np.argmin(np.abs(div_edges - reference))] - reference

    # back to T_START at this run's frequency: a fast DCO's divider gains on the
    # reference, so its skew was larger earlier
    skew += (frequency - F_TARGET) / F_TARGET * (reference - T_START)
    # the refined code runs at f_r from the start, and a slower DCO reaches
    # T_START later by (f - f_r) / F * T_START
    refined_frequency = frequency + (refined - fine) * lsb
    skew += (frequency - refined_frequency) / F_TARGET * T_START
    source_edge = round(reference / T_REF) * T_REF + 20e-12
    return refined, skew, reference - source_edge


def check_open_log(log):
    """An open-loop run's log may lack only the hand-over line."""
    try:
        cosim.check_log(log)
    except ValueError as error:
        if "never started" not in str(error):
            raise


def first_reading(folder, name, vdd):
    """TDC error at the first update after T_START, and the skew of its converting edge."""
    data = measure.read_wrdata(folder / name)
    t = data["time"]
    samples = rising(t, data["v(clk78)"], vdd / 2)
    samples = samples[samples > T_START]
    if len(samples) == 0:
        raise BenchError(f"{name} has no update after the start")
    before = samples[0] - 100e-12
    ones = sum(int(np.interp(before, t, data[f"v({node})"]) > vdd / 2)
               for node in bus("q", TDC_BITS))
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    div_edges = rising(t, data["v(xtop.divout)"], vdd / 2)
    converting = ref_edges[ref_edges < samples[0]]
    if len(converting) == 0 or len(div_edges) == 0:
        raise BenchError(f"{name} shows no converting edge before the first update")
    edge = converting[-1]
    skew = div_edges[np.argmin(np.abs(div_edges - edge))] - edge
    return ones, skew


PLACE_RUNS = 3


def place_run(env, folder, logic, delay, vdd, nodesets, refbuf_bias, run):
    """One open-loop run of the closed loop's deck: first TDC reading, skew and data."""
    name = f"place{run}"
    t_stop = T_START + 2 * T_REF + 0.5e-9
    log = run_deck(folder, name, lambda klu: loop_deck(
        env, logic, delay, t_stop, name + ".txt", nodesets=nodesets, klu=klu,
        refbuf_bias=refbuf_bias))
    check_open_log(log)
    ones, skew = first_reading(folder, name + ".txt", vdd)
    say(f"reference delay {delay * 1e12:.1f} ps: divider skew {skew * 1e12:.1f} ps, "
        f"first TDC error {tdc_error(ones):g} steps")
    return ones, skew, measure.read_wrdata(folder / (name + ".txt"))


def next_delay(delay, ones, skew, step, target):
    """Reference delay for the target reading, from one reading and its skew."""
    if 0 < ones < TDC_BITS:
        # a later reference makes the divider earlier and the error smaller
        return (delay + (tdc_error(ones) - target) * step) % T_REF
    return (delay + skew - target * step) % T_REF


def place_error(env, folder, coarse, fine, delay, step, target, vdd, nodesets, refbuf_bias,
                slope):
    """Move the reference so that the TDC reads the target error at the first update.

    Each open-loop run is the closed loop's own deck up to its first update,
    so the TDC reading there is the first error the logic will see. The
    reference moves by whole steps from that reading (a saturated reading
    falls back on the measured skew), and the next run checks the reading, up
    to PLACE_RUNS runs; the step near zero differs from the mean step, so one
    move may land a bin off. The first run's frequency at the held code gives
    the integrator preset: the whole code nearest 5.000 GHz, the code the loop
    would hold with no phase error. Returns the reference delay and the
    integrator preset.
    """
    logic = logic_lines(folder, "logic_place", coarse, fine, 1e-6)
    ones, skew, data = place_run(env, folder, logic, delay, vdd, nodesets, refbuf_bias, 1)
    frequency = measure.frequency(data["time"], data["dcol"], t_from=T_START,
                                  t_to=T_START + 2 * T_REF)
    integ = int(np.clip(round(fine + (F_TARGET - frequency) / slope), 0, (1 << FINE_BITS) - 1))
    say(f"fine {fine}: {frequency / 1e9:.6f} GHz in the closed loop's deck, "
        f"so the integrator starts at {integ}")
    for run in range(2, PLACE_RUNS + 1):
        if tdc_error(ones) == target:
            return delay, integ
        delay = next_delay(delay, ones, skew, step, target)
        ones, skew, _ = place_run(env, folder, logic, delay, vdd, nodesets, refbuf_bias, run)
    if tdc_error(ones) != target:
        say(f"the first error stays {tdc_error(ones):g} steps after {PLACE_RUNS} runs")
    return delay, integ


def rising(t, v, level):
    return measure.crossings(t, v, level=level, edge="rise")


def decode_updates(folder, vdd):
    """TDC error, fine code and sample time at each logic update."""
    data = measure.read_wrdata(folder / "loop.txt")
    t = data["time"]
    samples = rising(t, data["v(clk78)"], vdd / 2)
    samples = samples[samples > T_START]
    before = samples - 100e-12
    ones = np.zeros(len(samples), dtype=int)
    for node in bus("q", TDC_BITS):
        ones += (np.interp(before, t, data[f"v({node})"]) > vdd / 2).astype(int)
    fine = np.zeros(len(samples), dtype=int)
    for node in bus("fine", FINE_BITS):
        bit = int(node[4:])
        fine += (np.interp(before, t, data[f"v({node})"]) > vdd / 2).astype(int) << bit
    return samples, tdc_error(ones), fine


def cycle_counts(folder, vdd):
    """DCO cycles in each reference cycle after the start."""
    data = measure.read_wrdata(folder / "loop.txt")
    t = data["time"]
    dco_edges = rising(t, data["dcol"], 0.0)
    ref_edges = rising(t, data["v(xtop.ref)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > T_START) & (ref_edges < dco_edges[-1])]
    if len(ref_edges) < 3:
        raise BenchError("fewer than three reference edges after the start")
    phase = np.interp(ref_edges, dco_edges, np.arange(len(dco_edges)))
    return np.diff(phase)


def spurs(folder, gains_hz_per_v, t_from, t_to):
    data = measure.read_wrdata(folder / "loop.txt")
    t = data["time"]
    voltages = [data[f"v(xtop.xcore.fctl{k})"] for k in range(FINE_BITS)]
    deviation = measure.fine_deviation(t, voltages, gains_hz_per_v)
    return (measure.spur_dbc(t, deviation, F_REF / 2, t_from, t_to),
            measure.spur_dbc(t, deviation, F_REF, t_from, t_to))


def supply_power(folder, t_from, t_to):
    data = measure.read_wrdata(folder / "loop.txt")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench on transistors")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles of the closed-loop run")
    parser.add_argument("--phase-steps", type=float, required=True,
                        help="TDC error at the first update, in steps (a whole number and a half)")
    args = parser.parse_args(argv)
    if args.cycles < 8:
        raise BenchError("the closed-loop run needs at least 8 reference cycles")
    if not 0 < args.phase_steps < TDC_BITS / 2 or (2 * args.phase_steps) % 2 != 1:
        raise BenchError(f"--phase-steps {args.phase_steps:g} is not a TDC reading "
                         "(a half-odd number inside the range)")
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    say(f"corner {env['SIGNOFF_CORNER']}, run folder {folder}")

    # block gains at the corner
    osc = Oscillator(env, folder)
    coarse, fine, gains_hz, gains_hz_per_v = choose_codes(osc)
    say(f"coarse {coarse}, fine {fine}; fine LSB {gains_hz[0] / 1e3:.0f} kHz")

    # refine the fine code on a long run, then find the TDC step
    nodesets, refbuf_bias = loop_operating_point(env, folder, coarse, fine, osc.voltages)
    fine, skew, refbuf_delay = align(env, folder, coarse, fine, gains_hz, vdd, nodesets,
                                     refbuf_bias)
    step = tdc_step(env, folder, refbuf_delay, refbuf_bias)
    say(f"TDC step {step * 1e12:.2f} ps, reference buffer delay {refbuf_delay * 1e12:.0f} ps")

    # start the divider phase_steps late: estimate from the skew, then place
    # it on the TDC's own reading in the closed loop's deck
    delay = (skew - args.phase_steps * step) % T_REF
    say(f"divider skew {skew * 1e12:.1f} ps estimated at the start; "
        f"reference delay {delay * 1e12:.1f} ps")
    delay, integ = place_error(env, folder, coarse, fine, delay, step, args.phase_steps, vdd,
                               nodesets, refbuf_bias, fine_slope(gains_hz))
    say(f"reference delay {delay * 1e12:.1f} ps, planned for a first error of "
        f"{args.phase_steps:g} steps")

    # closed loop
    logic = logic_lines(folder, "logic", coarse, fine, T_START, integ=integ)
    t_stop = T_START + args.cycles * T_REF + 1e-9
    log = run_deck(folder, "loop", lambda klu: loop_deck(
        env, logic, delay, t_stop, "loop.txt", nodesets=nodesets, klu=klu,
        refbuf_bias=refbuf_bias))
    cosim.check_log(log)
    samples, errors, codes = decode_updates(folder, vdd)
    if len(samples) < 4:
        raise BenchError(f"only {len(samples)} updates in the run")
    counts = cycle_counts(folder, vdd)
    worst = float(np.round(counts[np.argmax(np.abs(counts - 32))]))

    # the last updates, eight where the run has them
    window = min(SETTLED_UPDATES, len(samples) - 1)
    t_to = samples[-1]
    t_from = t_to - window * T_UPDATE
    spur_78, spur_156 = spurs(folder, gains_hz_per_v, t_from, t_to)
    power = supply_power(folder, t_from, t_to) * 1e3 + logic_power(folder)

    say("update  error  fine")
    for index, (error, code) in enumerate(zip(errors, codes)):
        say(f"{index:6d} {error:6.1f} {code:5d}")
    say("cycle counts " + " ".join(f"{count:.3f}" for count in counts))
    say(f"settled_lsb and ripple over the last {window} updates")

    print(f"count = {worst:g}")
    print(f"first_error_lsb = {errors[0]:g}")
    # the first error shows in the code read two updates later; the correction
    # is taken against the integrator preset, the code the loop holds with no error
    print(f"correction_lsb = {int(codes[2]) - integ:d}")
    print(f"settled_lsb = {float(np.max(np.abs(errors[-window:]))):g}")
    print(f"ripple = {int(codes[-window:].max() - codes[-window:].min()):d}")
    print(f"spur_78_dbc = {spur_78:.2f}")
    print(f"spur_156_dbc = {spur_156:.2f}")
    print(f"power_mw = {power:.2f}")
    print(f"fine_lsb_khz = {gains_hz[0] / 1e3:.1f}")
    print(f"tdc_step_ps = {step * 1e12:.2f}")
    (folder / "loop_summary.json").write_text(json.dumps({
        "corner": env["SIGNOFF_CORNER"], "cycles": args.cycles, "phase_steps": args.phase_steps,
        "coarse": coarse, "fine": fine, "integ": integ, "gains_hz": gains_hz,
        "errors": errors.tolist(),
        "codes": codes.tolist(), "counts": counts.tolist(), "samples": samples.tolist()}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
