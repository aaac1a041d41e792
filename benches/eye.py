"""Eye plot of a lane run at the latch inputs, folded on the even latch clock."""

import argparse
import os
import sys

import numpy as np

from sim import measure, spice
from benches.lane import BIT_COUNT, TAIL_BITS, UI
from sim.corners import CORNERS

ROOT = spice.ROOT


def fold(folder, periods_skipped=30):
    """Latch-input traces folded over two UI around each even sampling instant, in ps and mV."""
    wave = spice.read_raw(os.path.join(folder, "lane", "run.raw"))
    time = wave["time"]
    latch_input = wave["v(xlane.cp)"] - wave["v(xlane.cn)"]
    instants = measure.crossings(time, wave["v(xlane.cke_p)"] - wave["v(xlane.cke_n)"], 0.0, "rise")
    instants = instants[periods_skipped:-2]
    if instants.size < 10:
        raise measure.MeasureError(f"only {instants.size} sampling instants in {folder}")
    offsets = np.linspace(-UI, UI, 201)
    traces = np.array([np.interp(instant + offsets, time, latch_input) for instant in instants])
    return offsets * 1e12, traces * 1e3


def plot(folder, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, traces = fold(folder)
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=90)
    for trace in traces:
        axes.plot(offsets, trace, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axvline(0.0, color="tab:red", linewidth=0.8, label="even latch clock edge")
    axes.set_xlabel("time from sampling edge (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--output", help="PNG to write (default: the run's own folder)")
    args = parser.parse_args(argv)
    if args.output is None:
        args.output = os.path.join(ROOT, "build", "lane", args.corner, "lane_eye.png")
    folder = os.path.join(ROOT, "build", "lane", args.corner)
    title = (f"latch inputs, schematic, {args.corner}\n{BIT_COUNT} + {TAIL_BITS} bits of PRBS7 "
             f"around the model's worst 1 and 0")
    try:
        plot(folder, args.output, title)
    except (OSError, spice.SpiceError, measure.MeasureError) as error:
        print(f"eye: {error}; run 'make lane CORNER={args.corner}' first", file=sys.stderr)
        return 1
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
