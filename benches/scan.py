"""Transistor margin scan: the whole lane at a set of offset deltas from the codes trained on the model."""

import argparse
import contextlib
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from benches import dac, lane
from model import margin, pda
from model.link import latch_trims_v
from sim import stimulus
from sim.corners import CORNERS, CornerError, header
from sim.decks import local_netlist

ROOT = lane.ROOT

# At the specified swing the half eye is far beyond the DAC's reach, so a few steps out to
# its ends give the bound. The stressed driver at 120 mVppd leaves edges near +-25 mV (about
# 21 codes) for the bits the lane sends on the tt model, so its steps close in on both.
SPECIFIED_DELTAS = (-30, -15, 0, 15, 30)
STRESSED_SWING = 0.12
STRESSED_DELTAS = (-28, -24, -21, -18, -12, 0, 12, 18, 21, 24, 28)


class ScanError(RuntimeError):
    pass


def stressed_model(found, header_text, netlist, folder, vdd, swing):
    """Training again with the pulse scaled to a lower swing, and what the lane needs of it.

    The offset trim does not see the data, so only the h1 search can change. The pulse shape
    is taken from the specified swing, so the eye of the scaled pulse at threshold T is the
    scale times the eye of the specified pulse at T over the scale.
    """
    from tb import train

    scale = swing / stimulus.SWING
    pulse = found["pulse"]
    lane.stage(f"stressed {1e3 * swing:.0f} mVppd: clocked DAC ends again for the training table")
    ends = [dac.Config("reference", dac="off"), dac.Config("h1_0", h1=0),
            dac.Config(f"h1_{lane.H1_CODES - 1}", h1=lane.H1_CODES - 1)]
    clocked = lane.clocked(netlist, header_text, vdd, os.path.join(folder, "dac_ends"), ends)
    reference = clocked["reference"]
    zero = max(0.0, clocked["h1_0"] - reference)
    table = lane.h1_table(zero, clocked[f"h1_{lane.H1_CODES - 1}"] - reference)

    lane.stage("stressed: training on the scaled model")
    cursors, main = pulse.cursors(pda.best_phase(pulse), pda.PRE, pda.POST)
    params = {
        "cursors_v": [float(value) * scale for value in cursors], "main": int(main),
        "h1_thresholds_v": table, "offset_step_v": 1e-3 * found["figures"]["offset_step_mv"],
        "latch_offsets_v": dict.fromkeys(("ep", "en", "op", "on"), 0.0),
        "ctle_offset_v": 0.0, "noise_v": lane.TRAINING_NOISE, "short_leak": 0.0,
    }
    with contextlib.redirect_stdout(sys.stderr):
        codes = train.find_codes(params, os.path.join(folder, "training"))
    flagged = sorted(name for name, value in codes["flags"].items() if value)
    if flagged or codes["state"] != "mission":
        raise ScanError(f"stressed training ended in {codes['state']}, flags {flagged or 'none'}")

    lane.stage(f"stressed: clocked threshold of h1 code {codes['h1']}")
    in_use = lane.clocked(netlist, header_text, vdd, os.path.join(folder, "dac_code"),
                          [dac.Config("in_use", h1=codes["h1"])])
    threshold = in_use["in_use"] - reference

    phase = pda.best_phase(pulse, threshold / scale)
    cursors, main = pulse.cursors(phase, pda.PRE, pda.POST)
    figures = dict(found["figures"])
    figures.update(spec_eye_mv=1e3 * scale * pda.spec_eye(cursors, main, threshold / scale),
                   h1_code=codes["h1"], h1_threshold_mv=1e3 * threshold,
                   sample_phase_ps=1e12 * phase, swing_mv=1e3 * swing)
    for name in ("off_ep", "off_en", "off_op", "off_on"):
        figures[f"{name}_code"] = codes[name]
    patterns = lane.worst_patterns(cursors, main, threshold / scale)
    lane.stage()
    return {"pulse": pulse, "phase": phase, "codes": codes, "threshold": threshold,
            "patterns": patterns, "figures": figures, "scale": scale}


def predicted_edges(found, bit_count, scale=1.0):
    """Noise-free edges (upper, lower) in mV of the bits the lane sends, from the model."""
    cursors, main = found["pulse"].cursors(found["phase"], pda.PRE, pda.POST)
    bits = lane.lane_bits(found["patterns"], bit_count)
    trims = latch_trims_v(found["codes"], 1e-3 * found["figures"]["offset_step_mv"])
    upper, lower = margin.sequence_edges([value * scale for value in cursors], main, bits,
                                         found["threshold"], trims)
    return 1e3 * upper, 1e3 * lower


def run_step(job):
    """One whole-lane run at a delta; runs in its own process and folder."""
    header_text, netlist, folder, vdd, corner, found, delta, swing, bit_count = job
    os.makedirs(folder, exist_ok=True)
    start = time.time()
    # a forked worker inherits the parent's open stage, but its own CPU count starts at zero
    lane._open_stage = None
    with open(os.path.join(folder, "lane.log"), "w") as log, contextlib.redirect_stderr(log):
        figures = lane.run_lane(header_text, netlist, folder, vdd, corner, bit_count=bit_count,
                                offset_delta=delta, swing=swing, model=found)
    return delta, figures, time.time() - start


def scan(name, found, deltas, swing, context, jobs, bit_count):
    header_text, netlist, folder, vdd, corner = context
    jobs_list = [(header_text, netlist, os.path.join(folder, name, f"delta_{delta:+d}"), vdd,
                  corner, found, delta, swing, bit_count) for delta in deltas]
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for delta, figures, wall in pool.map(run_step, jobs_list):
            results[delta] = figures
            print(f"scan: {name} delta {delta:+d}: {figures['errors']:.0f} errors in "
                  f"{figures['compared_bits']:.0f} bits, eye {figures['spec_eye_mv']:.1f} mV "
                  f"({wall:.0f} s wall)", flush=True)
    trimmed = {latch: found["codes"][f"off_{latch}"] for latch in ("ep", "en", "op", "on")}
    steps = []
    for delta in deltas:
        _, saturated = margin.shift_codes(trimmed, delta)
        figures = results[delta]
        steps.append(margin.Step(delta, int(figures["errors"]), int(figures["compared_bits"]),
                                 saturated))
    return trimmed, steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--jobs", type=int, default=3, help="lane runs side by side")
    parser.add_argument("--bits", type=int, default=200,
                        help="PRBS7 bits a step before the worst-case patterns")
    parser.add_argument("--cases", nargs="+", choices=("specified", "stressed"),
                        default=["specified", "stressed"])
    parser.add_argument("--folder", help="run folder (default build/scan/CORNER)")
    args = parser.parse_args(argv)

    folder = os.path.abspath(args.folder or os.path.join(ROOT, "build", "scan", args.corner))
    os.makedirs(folder, exist_ok=True)
    try:
        header_text = header(args.corner)
    except CornerError as error:
        print(f"scan: {error}", file=sys.stderr)
        return 2
    netlist = local_netlist(folder)
    vdd = CORNERS[args.corner]["vdd"]
    context = (header_text, netlist, folder, vdd, args.corner)
    command = "python3 -m benches.scan " + " ".join(argv if argv is not None else sys.argv[1:])
    revision = margin.revision()

    failed = False
    try:
        found = lane.run_model(header_text, netlist, os.path.join(folder, "model"), vdd,
                               args.corner)
        for name in args.cases:
            if name == "specified":
                model, deltas, swing = found, SPECIFIED_DELTAS, stimulus.SWING
                predicted = predicted_edges(found, args.bits)
            else:
                model = stressed_model(found, header_text, netlist,
                                       os.path.join(folder, "stressed_model"), vdd,
                                       STRESSED_SWING)
                deltas, swing = STRESSED_DELTAS, STRESSED_SWING
                predicted = predicted_edges(model, args.bits, model["scale"])
            label = f"{name}, {1e3 * swing:.0f} mVppd" + (" (stressed)" if name == "stressed" else "")
            print(f"scan: {label}: h1 code {model['codes']['h1']}, offset step "
                  f"{model['figures']['offset_step_mv']:.3f} mV, model's noise-free edges of the "
                  f"sent bits {predicted[0]:+.1f} and {predicted[1]:+.1f} mV", flush=True)
            trimmed, steps = scan(name, model, deltas, swing, context, args.jobs, args.bits)

            generator = f"{command} (commit {revision}, schematic, case {label})"
            log_path = os.path.join(folder, f"margin_{name}.log")
            margin.write_log(log_path, args.corner, model["figures"]["offset_step_mv"], trimmed,
                             steps, generator)
            log = margin.read_log(log_path)
            band = margin.reduce(log)
            csv_path = os.path.join(folder, f"margin_{name}.csv")
            margin.write_csv(csv_path, log, generator)
            print(f"scan: {label}: {band.describe()}")
            print(f"scan: {label}: log {log_path}, points {csv_path}")
            prefix = f"{name}_"
            print(f"{prefix}upper_mv = {band.upper_mv:.6g}")
            print(f"{prefix}lower_mv = {band.lower_mv:.6g}")
            print(f"{prefix}upper_edge = {int(band.upper_edge)}")
            print(f"{prefix}lower_edge = {int(band.lower_edge)}")
            print(f"{prefix}errored_steps = {sum(1 for step in steps if step.errors)}")
    except Exception as error:  # a failed stage or step voids the scan
        print(f"scan: {type(error).__name__}: {error}", file=sys.stderr)
        failed = True
    print(f"cpu_s = {lane.cpu_seconds():.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
