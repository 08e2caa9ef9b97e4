#!/usr/bin/env python3
# datasheet plots

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_post  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 32


def say(text):
    print(f"plots: {text}", flush=True)


def tuning_curves(dco_folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read each band end over the dco bench's own window
    rows = []
    for band in range(BANDS):
        for fine in (0, dco_post.FINE_TOP):
            data = measure.read_wrdata(dco_post.run_file(dco_folder, band, fine), ["vd"])
            mean, _, _ = dco_post.window_frequencies(
                data["time"], data["vd"], dco_post.T_RUN - dco_post.T_WINDOW, dco_post.T_RUN)
            rows.append((band, fine, mean))
    table = np.array(rows)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for band in range(BANDS):
        low, high = table[(table[:, 0] == band)][:, 2] / 1e9
        axes.plot([0, dco_post.FINE_TOP], [low, high], color="tab:blue", linewidth=0.9)
    axes.axhspan(4.90, 5.10, color="tab:green", alpha=0.12, label="4.90 to 5.10 GHz")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO bands, dco bench at tt (schematic)")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    say(f"wrote {output}")


def lock_transient(summary, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = json.loads(Path(summary).read_text())
    errors = np.array(data["errors"])
    codes = np.array(data["codes"])
    if errors.size < 2:
        raise ValueError(f"{summary} holds fewer than two updates")
    updates = np.arange(errors.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=110, sharex=True)
    top.step(updates, errors, where="post", color="tab:red")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("TDC error (steps)")
    top.set_title(f"Closed loop on transistors at {data['corner']}: {data['cycles']} reference "
                  f"cycles\nfrom a first TDC error of {errors[0]:+g} steps", fontsize=9)
    from matplotlib.ticker import MaxNLocator
    bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.step(updates, codes, where="post", color="tab:blue")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("update (12.8 ns)")
    figure.tight_layout()
    figure.savefig(output)
    say(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves and lock transient plots")
    parser.add_argument("--dco", default=str(ROOT / "build/signoff/txclock.sim.dco/spec/dco/tt"),
                        help="run folder of the dco bench")
    parser.add_argument("--loop", default=str(ROOT / "build/signoff/txclock.sim.loop_long/spec/loop_long/tt"
                                              "/loop_summary.json"),
                        help="loop_summary.json of a loop run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("plots", nargs="*", choices=["tuning", "lock"], default=["tuning", "lock"],
                        help="which plots to make (both by default)")
    args = parser.parse_args(argv)
    if "tuning" in args.plots:
        tuning_curves(args.dco, Path(args.out) / "dco_tuning.png")
    if "lock" in args.plots:
        lock_transient(args.loop, Path(args.out) / "lock_transient.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        sys.exit(1)
