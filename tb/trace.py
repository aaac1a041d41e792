"""Training trace on the model: sequencer state, offset codes and h1 code against time."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from model.link import LATCHES
from tb import bus as regs
from tb import rtl

ROOT = Path(__file__).resolve().parent.parent
STATES = tuple(regs.STATES[key] for key in sorted(regs.STATES))


class TraceError(RuntimeError):
    pass


def record(params, folder, seed=1):
    """One training run of rx_ctrl in Icarus on the model, with every change of state and codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = {"lane": params, "seed": seed}
    try:
        runner = rtl.build(folder, "tb_top")
        _, path = rtl.run(runner, folder, "tb_top", "trace", "trace",
                          {"LOGIC_CONFIG": json.dumps(config)}, seed=seed,
                          module="tb.trace_cases")
    except rtl.SimulationError as error:
        raise TraceError(f"training simulation failed: {error}") from None
    if not path.is_file():
        raise TraceError(f"training simulation wrote no result; see {path.parent / 'sim.log'}")
    return json.loads(path.read_text())


def series(changes, key):
    """Step series of one field of the records: `state` (as its index in STATES) or a code.

    Each record is [time_us, state, cal, codes]. Only the records where the field changes are
    kept, so the result starts at the first record and holds each value until the next time.
    """
    if not changes:
        raise TraceError("the trace holds no records")
    times, values = [], []
    last_time = None
    for entry in changes:
        try:
            time_us, state, _, codes = entry
            time_us = float(time_us)
            value = STATES.index(state) if key == "state" else int(codes[key])
        except (TypeError, ValueError, KeyError) as error:
            raise TraceError(f"garbled trace record {entry!r} for {key}: {error}") from None
        if last_time is not None and time_us < last_time:
            raise TraceError(f"trace goes back in time at {time_us} us")
        last_time = time_us
        if not values or values[-1] != value:
            times.append(time_us)
            values.append(value)
    return times, values


def stamp():
    """Short commit of the tree, and whether it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TraceError(f"cannot read the commit: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")


def plot(result, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    changes = result["changes"]
    end_us = max(float(result.get("end_us", 0.0)), float(changes[-1][0]))
    figure, (state_axes, offset_axes, h1_axes) = plt.subplots(
        3, 1, figsize=(7.0, 6.0), dpi=90, sharex=True, gridspec_kw={"height_ratios": [1, 2, 1.3]})

    times, values = series(changes, "state")
    state_axes.step(times + [end_us], values + [values[-1]], where="post", color="black",
                    linewidth=1.0)
    shown = sorted(set(values))
    state_axes.set_yticks(shown, [STATES[index] for index in shown], fontsize=7)
    state_axes.set_ylabel("state", fontsize=8)

    for name in LATCHES:
        times, values = series(changes, f"off_{name}")
        offset_axes.step(times + [end_us], values + [values[-1]], where="post", linewidth=0.9,
                         label=name)
    offset_axes.set_ylabel("offset code", fontsize=8)
    offset_axes.set_ylim(-34, 33)
    offset_axes.legend(fontsize=7, ncol=4, loc="upper right")

    times, values = series(changes, "h1")
    h1_axes.step(times + [end_us], values + [values[-1]], where="post", color="tab:purple",
                 linewidth=0.9)
    h1_axes.set_ylabel("h1 code", fontsize=8)
    h1_axes.set_ylim(-1, 32)
    h1_axes.set_xlabel("time (us)", fontsize=8)

    for axes in (state_axes, offset_axes, h1_axes):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    state_axes.set_title(caption, fontsize=7.5)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def main(argv=None):
    from benches import logic, logic_inputs

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=logic.CORNERS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", default=str(ROOT / "build" / "trace" / "training_trace.png"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "trace"))
    args = parser.parse_args(argv)

    try:
        commit = stamp()
        params = logic.lane(args.corner)
        print(f"trace: training on the model at {args.corner}, seed {args.seed}", flush=True)
        result = record(params, args.dir, seed=args.seed)
        print(f"trace: ended in {result['state']} with {len(result['changes'])} records, "
              f"h1 {result['h1']}, errors {result['errors']}", flush=True)
        caption = (f"rx_ctrl in Icarus on the bit-level lane model (model, not transistors)\n"
                   f"{args.corner}: {logic_inputs.pulse_path(args.corner).name} and the DAC figures "
                   f"of the logic bench, seed {args.seed}\n"
                   f"commit {commit}, made by python3 -m tb.trace")
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        plot(result, args.output, caption)
    except (TraceError, OSError, ValueError, KeyError) as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
