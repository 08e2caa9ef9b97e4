#!/usr/bin/env python3
"""Build the txclock logic for ngspice d_cosim and write its hookup."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INPUTS = (["clk78", "rst_n"]
          + [f"q{k}" for k in range(24, -1, -1)]
          + [f"rstate{k}" for k in range(7, -1, -1)]
          + ["dcc_out"])

OUTPUTS = ([f"coarse{k}" for k in range(4, -1, -1)]
           + [f"fine{k}" for k in range(8, -1, -1)]
           + [f"dcc_code{k}" for k in range(5, -1, -1)]
           + ["dcc_swap", "bias_en", "dco_en", "div_en", "buf_en",
              "lock", "lol", "cal_fail", "tdc_swap", "dither1", "dither0"])

# The preset writes take 1.0 ns of the private clock
PRESET_NS = 1.0

DCC_ZERO = 32

# control register: manual mode and enable, then run with the dither and swap
CONTROL_MANUAL = 0b110
CONTROL_RUN = 1
CONTROL_DITHER = 1 << 5
CONTROL_SWAP = 1 << 6

PRBS_RESET = 0x7FFF

# From its reset state the PRBS shifts in zeros for some 15 clocks, which a
# short run would take as a dither held at 0 and 2. The preset loads the state
# that it holds 1000 clocks after reset, about when the loop locks (13 us).
PRBS_LOCK_STEPS = 1000


def _preset_codes(coarse, fine, dither=0, swap=0):
    """Return the output word that the logic shows with the preset."""
    enables = 0b1111
    codes = (coarse << 23) | (fine << 14) | (DCC_ZERO << 8) | (enables << 3)
    return (codes << 3) | (swap << 2) | dither


def prbs_step(state):
    """One step of the dither PRBS15 (x^15 + x^14 + 1)."""
    return ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)


def dither_value(state):
    """The dither that the logic registers from a PRBS state (bits 8 and 0)."""
    return (((state >> 8) & 1) << 1) | (state & 1)


def prbs_after(steps, state=PRBS_RESET):
    """PRBS state after a number of clocks."""
    for _ in range(steps):
        state = prbs_step(state)
    return state


def preset_start():
    """Dither, swap and PRBS state that the logic holds at the handover.

    Both control bits reset to 1, and the first control write clears them
    for the last preset clock, so the first conversion has dither 0 and no
    swap. The PRBS state is then loaded.
    """
    return 0, 0, prbs_after(PRBS_LOCK_STEPS)


def _check_int(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")


def build(outdir, coarse, fine, integ=None, rst_ns=1.5, alpha_quarters=3,
          beta_shift=8, count_gain=48, trace=False, dither=False, swap=False):
    """Compile the logic with its preset into outdir and return the model path.

    integ is the integrator preset in fine LSB (10 fractional bits kept),
    by default the fine code. rst_ns is the time at which the logic leaves
    its private preset clock for clk78; it waits there for clk78 to be low.
    dither and swap set those control bits from the second conversion on,
    and the outputs show the dither and swap of the first from time zero.
    """
    _check_int("coarse", coarse, 0, 31)
    _check_int("fine", fine, 0, 511)
    _check_int("alpha_quarters", alpha_quarters, 0, 15)
    _check_int("beta_shift", beta_shift, 0, 15)
    _check_int("count_gain", count_gain, 0, 255)
    if rst_ns < PRESET_NS + 0.01:
        raise ValueError(f"rst_ns = {rst_ns} leaves no time for the preset "
                         f"writes ({PRESET_NS} ns)")
    integrator = fine * 1024
    if integ is not None:
        integrator = round(float(integ) * 1024)
        if not 0 <= integrator < 512 * 1024:
            raise ValueError(f"integ = {integ} is outside 0..511.999")
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on the PATH")

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    first_dither, first_swap, first_prbs = preset_start()
    codes = _preset_codes(coarse, fine, first_dither, first_swap)
    control = (CONTROL_MANUAL | CONTROL_RUN | (CONTROL_DITHER if dither else 0)
               | (CONTROL_SWAP if swap else 0))
    gains = (count_gain << 8) | (beta_shift << 4) | alpha_quarters
    handover_ps = round(rst_ns * 1000)

    # Write the preset include
    lines = [
        "// txclock cosim preset",
        f"localparam logic [30:0] PRESET_CODES = 31'h{codes:08x};",
        f"localparam logic [14:0] PRESET_PRBS = 15'd{first_prbs};",
        f"localparam logic [15:0] PRESET_CONTROL_FIRST = 16'h{CONTROL_MANUAL:04x};",
        f"localparam logic [15:0] PRESET_CONTROL = 16'h{control:04x};",
        f"localparam logic [1:0] PRESET_DITHER = 2'd{first_dither};",
        f"localparam logic PRESET_SWAP = 1'b{first_swap};",
        f"localparam int PRESET_COARSE = {coarse};",
        f"localparam int PRESET_FINE = {fine};",
        f"localparam logic [15:0] PRESET_GAINS = 16'h{gains:04x};",
        f"localparam bit PRESET_SET_INTEGRATOR = 1'b{int(integrator != fine * 1024)};",
        f"localparam logic [18:0] PRESET_INTEGRATOR = 19'd{integrator};",
        f"localparam int PRESET_HANDOVER_PS = {handover_ps};",
        f"localparam bit PRESET_TRACE = 1'b{int(bool(trace))};",
    ]
    (outdir / "txclock_preset.svh").write_text("\n".join(lines) + "\n")

    # Compile the wrapper and the logic
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl" / "cosim").glob("*.sv"))
    model = outdir / "txclock.vvp"
    command = ["iverilog", "-g2012", "-I", str(outdir), "-s", "txclock_cosim",
               "-o", str(model)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not model.is_file():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)

    preset = {"coarse": coarse, "fine": fine, "integrator": integrator / 1024,
              "codes": codes, "handover_ps": handover_ps, "dither_on": bool(dither),
              "swap_on": bool(swap), "dither": first_dither, "swap": first_swap,
              "prbs": first_prbs}
    model.with_suffix(".json").write_text(json.dumps(preset, indent=1) + "\n")
    return str(model.resolve())


def _node_map(nodes):
    """Return signal -> node for a prefix or a dict; rst_n may be absent."""
    if isinstance(nodes, str):
        return {signal: nodes + signal for signal in INPUTS + OUTPUTS if signal != "rst_n"}
    if not isinstance(nodes, dict):
        raise ValueError("nodes must be a prefix string or a dict")
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise ValueError("unknown signals: " + " ".join(sorted(unknown)))
    missing = [signal for signal in INPUTS + OUTPUTS
               if signal != "rst_n" and signal not in nodes]
    if missing:
        raise ValueError("no node for: " + " ".join(missing))
    return dict(nodes)


def _level(vdd, scale=1.0):
    if isinstance(vdd, (int, float)) and not isinstance(vdd, bool):
        return f"{vdd * scale:g}"
    if isinstance(vdd, str) and vdd:
        return f"{{{vdd}*{scale:g}}}" if scale != 1.0 else f"{{{vdd}}}"
    raise ValueError(f"vdd must be a number or a parameter name, got {vdd!r}")


def netlist(model_path, nodes, vdd="vdd", name="logic", clock_to_output=100e-12,
            edge=30e-12, relative_to=None):
    """Return the ngspice lines that connect analog nodes to the logic.

    The model is named by its absolute path, or relative to relative_to
    (the folder that ngspice runs in) when that is given.
    """
    model = Path(model_path)
    preset_file = model.with_suffix(".json")
    if not model.is_file() or not preset_file.is_file():
        raise ValueError(f"no built model at {model} (run build first)")

    # ngspice lowercases the d_cosim arguments, quotes and all
    model_name = str(model.resolve())
    if relative_to is not None:
        model_name = os.path.relpath(model.resolve(), Path(relative_to).resolve())
    if model_name != model_name.lower():
        raise ValueError(f"ngspice would lowercase the model path {model_name}; "
                         "build it under a lowercase path")
    codes = json.loads(preset_file.read_text())["codes"]
    node = _node_map(nodes)

    def digital(signal):
        return f"{name}_d_{signal}"

    inputs = [signal for signal in INPUTS if signal in node]
    cosim_outputs = []
    for position, signal in enumerate(OUTPUTS):
        inverted = (codes >> (len(OUTPUTS) - 1 - position)) & 1
        cosim_outputs.append(("~" if inverted else "") + digital(signal))

    lines = [f"* {name}: txclock logic in d_cosim"]
    lines.append(f"a{name}_in [{' '.join(node[s] for s in inputs)}] "
                 f"[{' '.join(digital(s) for s in inputs)}] {name}_adc")
    if "rst_n" not in node:
        lines.append(f"a{name}_reset {digital('rst_n')} {name}_high")
        lines.append(f".model {name}_high d_pullup")
    lines.append(f"a{name} [{' '.join(digital(s) for s in INPUTS)}] "
                 f"[{' '.join(cosim_outputs)}] {name}_cosim")
    lines.append(f"a{name}_out [{' '.join(digital(s) for s in OUTPUTS)}] "
                 f"[{' '.join(node[s] for s in OUTPUTS)}] {name}_dac")
    lines.append(f".model {name}_adc adc_bridge in_low={_level(vdd, 0.5)} "
                 f"in_high={_level(vdd, 0.5)} rise_delay=1e-12 fall_delay=1e-12")
    lines.append(f".model {name}_cosim d_cosim simulation=\"ivlng\" "
                 f"sim_args=[\"{model_name}\"] delay={clock_to_output:g}")
    lines.append(f".model {name}_dac dac_bridge out_low=0 out_high={_level(vdd)} "
                 f"out_undef={_level(vdd, 0.5)} input_load=1e-15 "
                 f"t_rise={edge:g} t_fall={edge:g}")
    return "\n".join(lines) + "\n"


def check_log(text):
    """Raise ValueError unless an ngspice log shows the logic running.

    ngspice goes on with its outputs frozen, and exits 0, when d_cosim
    cannot load the model, so every run must be checked this way.
    """
    problems = [line for line in text.splitlines()
                if "txclock_cosim: error" in line
                or "Unable to open input file" in line
                or "mismatched XSPICE/co-simulator" in line]
    if problems:
        raise ValueError("logic in d_cosim failed: " + "; ".join(problems))
    if "txclock_cosim: handover at" not in text:
        raise ValueError("logic in d_cosim never started (no handover in the log)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="compile the model with a preset")
    build_parser.add_argument("outdir")
    build_parser.add_argument("--coarse", type=int, required=True)
    build_parser.add_argument("--fine", type=int, required=True)
    build_parser.add_argument("--integ", type=float)
    build_parser.add_argument("--rst-ns", type=float, default=1.5)
    build_parser.add_argument("--trace", action="store_true")
    build_parser.add_argument("--dither", action="store_true")
    build_parser.add_argument("--swap", action="store_true")

    netlist_parser = commands.add_parser("netlist", help="write the hookup lines")
    netlist_parser.add_argument("model")
    where = netlist_parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--prefix", help="node name prefix, rst_n tied high")
    where.add_argument("--nodes", help="JSON file of signal -> node")
    netlist_parser.add_argument("--vdd", default="vdd", help="supply number or parameter")
    netlist_parser.add_argument("--name", default="logic")
    netlist_parser.add_argument("--relative-to", help="folder that ngspice runs in")
    netlist_parser.add_argument("-o", "--output", help="file to write, default stdout")

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            print(f"building the cosim model in {args.outdir}", file=sys.stderr)
            print(build(args.outdir, args.coarse, args.fine, args.integ, args.rst_ns,
                        trace=args.trace, dither=args.dither, swap=args.swap))
        else:
            nodes = args.prefix if args.prefix is not None else json.loads(Path(args.nodes).read_text())
            try:
                vdd = float(args.vdd)
            except ValueError:
                vdd = args.vdd
            text = netlist(args.model, nodes, vdd=vdd, name=args.name,
                           relative_to=args.relative_to)
            if args.output:
                Path(args.output).write_text(text)
                print(f"wrote {args.output}", file=sys.stderr)
            else:
                sys.stdout.write(text)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
