"""Whole-lane transistor run: PRBS7 through the channel into rx_lane, bits compared with those sent."""

import argparse
import os
import subprocess
import sys

import numpy as np

from sim import measure, spice, stimulus
from sim.decks import (DRIVER_COMMON, channel_lines, code_bits, control, includes, lane_lines,
                       supplies)
from model.channel import cursors
from sim.corners import CORNERS, CornerError, header

ROOT = spice.ROOT
UI = stimulus.UI
PERIOD = 2 * UI
LEAVES = ["pad_esd", "term", "ctle", "cal_short", "cml_latch", "cml_mux", "latch_dac",
          "ck_buf", "cml2cmos", "deser", "clkdiv", "bias"]

LEAD = 1e-9
BIT_COUNT = 200
# Means at the termination and latch clock gates must sit this close to zero before bits count.
MEAN_LIMIT = 0.010
# Words are counted from this long after the data reach the latches: one word to fill the
# deserialiser, half a word to its output, and a margin.
LATENCY = 10e-9
SPEC_CM = 1.375
SPEC_CLOCK = (1.15, 0.85)
H1_CODES = 32


class LaneError(RuntimeError):
    pass


# decks

def pulse_deck(netlist, amplitude=stimulus.SWING / 2, start=1e-9, stop=14e-9):
    """One bit through driver, channel, pads, termination and CTLE, both DFE halves as load.

    The DFE clocks are held in the tracking state, so the latch inputs load the CTLE as they
    do while sampling, and nothing switches.
    """
    half = stimulus.EDGE / 2
    times = np.array([0.0, start - half, start + half, start + UI - half, start + UI + half])
    values = np.array([0.0, 0.0, 2 * amplitude, 2 * amplitude, 0.0])
    data = stimulus.Waveform(times, values, DRIVER_COMMON, [1], [start + UI / 2])
    high, low = SPEC_CLOCK
    deck = (
        "lane front-end pulse\n" + includes(netlist) + supplies() + channel_lines(data)
        + "xpad_p padp vdd 0 pad_esd\nxpad_n padn vdd 0 pad_esd\n"
        + "xterm padp padn vcm term\n"
        + "xctle padp padn cp cn vbn vdd 0 ctle\n"
        + "xcal cp cn 0 high vdd 0 cal_short\n"
        + "xbias iref vbn vcm vck vdd 0 bias\n"
        + f"vckh ckh_src 0 {high}\nvckl ckl_src 0 {low}\n"
        + "rckh ckh_src ckh 50\nrckl ckl_src ckl 50\n"
        + "xeven cp cn ckl ckh sel_p sel_n ed_p ed_n ep_p ep_n em_p em_n vbn vdd 0 dfe_core\n"
        + "xodd cp cn ckl ckh sel_p sel_n od_p od_n op_p op_n om_p om_n vbn vdd 0 dfe_core\n"
        + "rsel_p sel_p high 1k\nrsel_n sel_n 0 1k\n"
        + "cw_cp cp 0 30f\ncw_cn cn 0 30f\n"
        + control(["v(cp)", "v(cn)", "v(padp)", "v(padn)"], stop, step=2e-12)
    )
    return deck, start


def threshold_deck(include_lines, cases):
    """Tracking latches with their DACs, one per case, swept together by a DC input.

    Each case is (name, offset code, h1 code, crossed), where crossed wires the h1 pins to the
    opposite outputs as on a -h1 latch.
    """
    high, low = SPEC_CLOCK
    lines = ["latch thresholds from a DC sweep", include_lines.rstrip(),
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "iiref vdd iref dc 100u",
             "xbias iref vbn vcm vck vdd 0 bias",
             f"vckh ckh_src 0 {high}", f"vckl ckl_src 0 {low}",
             "rckh ckh_src ckh 50", "rckl ckl_src ckl 50",
             f"vcm_in mid 0 {SPEC_CM}", "vdiff dpos mid 0", "edn dneg mid dpos mid -1"]
    for name, offset, h1, crossed in cases:
        qp, qn = f"{name}_qp", f"{name}_qn"
        hp, hn = (qn, qp) if crossed else (qp, qn)
        offsets = " ".join(f"{name}_off_{i}" for i in range(6))
        codes = " ".join(f"{name}_h1_{i}" for i in range(5))
        lines += [f"x{name} dpos dneg ckh ckl {qp} {qn} vbn vdd 0 cml_latch",
                  f"xdac_{name} {qp} {qn} {hp} {hn} ckh ckl {offsets} {codes} vbn vdd 0 latch_dac"]
        lines += code_bits(f"{name}_off", offset, 6) + code_bits(f"{name}_h1", h1, 5)
    outputs = " ".join(f"v({name}_qp)-v({name}_qn)" for name, *_ in cases)
    lines += [".control", "set num_threads=1", "dc vdiff -0.3 0.3 0.5m",
              f"wrdata thresholds.txt {outputs}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(netlist, stop=3.5e-9):
    """The lane with idle data, to find the delay from bench clock to latch clock gates."""
    data = stimulus.nrz([1], lead=stop, common=DRIVER_COMMON)
    clock = stimulus.clock(int(stop / PERIOD) + 1, delay=0.0, common=DRIVER_COMMON)
    offsets = dict.fromkeys(("off_ep", "off_en", "off_op", "off_on"), 0)
    deck = ("lane clock delay\n" + includes(netlist) + supplies() + channel_lines(data)
            + lane_lines(clock, offsets, 0)
            + control(["v(ck_src_p)", "v(ck_src_n)", "v(xlane.cke_p)", "v(xlane.cke_n)",
                       "v(xlane.cko_p)", "v(xlane.cko_n)"], stop))
    return deck, clock


def lane_deck(netlist, bits, clock_delay, h1_code, offsets, start_on_one=False):
    data = stimulus.nrz(bits, lead=LEAD, common=DRIVER_COMMON)
    if start_on_one:
        data.differential[:2] = data.differential[2]
    stop = LEAD + len(bits) * UI + 8.5e-9
    cycles = int(np.ceil((stop - clock_delay) / PERIOD)) + 1
    clock = stimulus.clock(cycles, delay=clock_delay, common=DRIVER_COMMON)
    saves = ["v(padp)", "v(padn)", "v(xlane.cp)", "v(xlane.cn)", "v(xlane.cke_p)",
             "v(xlane.cke_n)", "v(xlane.cko_p)", "v(xlane.cko_n)", "v(clk200)",
             "v(xlane.even_cmos)", "v(xlane.odd_cmos)", "v(xlane.ck1600)", "i(vdd)"]
    saves += [f"v(d_even_{i})" for i in range(8)] + [f"v(d_odd_{i})" for i in range(8)]
    deck = ("lane prbs7\n" + includes(netlist) + supplies() + channel_lines(data)
            + lane_lines(clock, offsets, h1_code) + control(saves, stop))
    return deck, data, stop


# steps

def simulate(deck, folder, header_text):
    path = spice.prepare(deck, folder, header_text=header_text)
    spice.run(path, folder)
    return folder


def front_end_pulse(netlist, folder, header_text):
    deck, start = pulse_deck(netlist)
    simulate(deck, folder, header_text)
    wave = spice.read_raw(os.path.join(folder, "run.raw"))
    time = wave["time"]
    response = wave["v(cp)"] - wave["v(cn)"]
    # the pulse rides on the CTLE's own offset, taken just before the bit arrives
    baseline = float(np.interp(start, time, response))
    found = cursors(time, response - baseline)
    if not found["peak"] > 0:
        raise LaneError("front-end pulse has no positive peak at the latch inputs")
    found["peak_delay"] = found["peak_time"] - (start - stimulus.EDGE / 2)
    found["offset"] = baseline
    return found


def threshold(sweep, output):
    index = np.nonzero(np.diff(np.sign(output)) != 0)[0]
    if index.size != 1:
        raise LaneError(f"latch output crosses zero {index.size} times in the DC sweep")
    i = index[0]
    return float(sweep[i] - output[i] * (sweep[i + 1] - sweep[i]) / (output[i + 1] - output[i]))


def thresholds(include_lines, cases, folder, header_text):
    """Input thresholds in volts of the tracking latches of threshold_deck, by case name."""
    path = spice.prepare(threshold_deck(include_lines, cases), folder, header_text=header_text)
    spice.run(path, folder)
    table = np.loadtxt(os.path.join(folder, "thresholds.txt"))
    if table.ndim != 2 or table.shape[1] != 2 * len(cases):
        raise LaneError("threshold sweep output is garbled")
    return {name: threshold(table[:, 0], table[:, 2 * index + 1])
            for index, (name, *_) in enumerate(cases)}


def dac_step(netlist, folder, header_text):
    cases = [("zero", 0, 0, False), ("top", 0, H1_CODES - 1, False)]
    found = thresholds(includes(netlist), cases, folder, header_text)
    step = (found["top"] - found["zero"]) / (H1_CODES - 1)
    if not step > 0:
        raise LaneError(f"h1 DAC step {step:g} V is not positive")
    return found["zero"], step


def clock_delay(netlist, folder, header_text):
    deck, clock = clock_deck(netlist)
    simulate(deck, folder, header_text)
    wave = spice.read_raw(os.path.join(folder, "run.raw"))
    time = wave["time"]
    source = measure.crossings(time, wave["v(ck_src_p)"] - wave["v(ck_src_n)"], 0.0, "rise")
    gate = measure.crossings(time, wave["v(xlane.cke_p)"] - wave["v(xlane.cke_n)"], 0.0, "rise")
    late = gate[gate > 2e-9]
    if late.size == 0 or source.size == 0:
        raise LaneError("no latch clock edge after start-up")
    edge = late[-1]
    delay = edge - source[source <= edge].max()
    return float(delay)


def h1_code_for(post1, step):
    return int(np.clip(np.round(post1 / step), 0, H1_CODES - 1))


def check_means(means_mv):
    """Refuse to count bits when a coupled source did not start at its mean (review finding R8)."""
    failed = [name for name, value in means_mv.items() if not abs(value) <= 1e3 * MEAN_LIMIT]
    if failed:
        raise LaneError("mean check failed before counting: "
                        + ", ".join(f"{name} = {means_mv[name]:.1f} mV" for name in failed))


def evaluate(wave, data, pulse, h1_threshold, vdd):
    """Figures of one lane run: errors, compared bits, means, eye, energy and sampling distance."""
    time = wave["time"]
    bits = np.array(data.bits)
    arrival = LEAD + pulse["peak_delay"]
    window_start = arrival + 4 * UI
    window_stop = LEAD + len(bits) * UI + pulse["peak_delay"]
    counted = arrival + LATENCY

    # means before counting
    term = wave["v(padp)"] - wave["v(padn)"]
    # one whole PRBS7 period inside the sequence, so its mean is that of the pattern alone
    term_start = arrival + 64 * UI
    mean_term = measure.mean_over_periods(time, term, 127 * UI, term_start, term_start + 127 * UI)
    clocks = {}
    for half in ("cke", "cko"):
        gate = wave[f"v(xlane.{half}_p)"] - wave[f"v(xlane.{half}_n)"]
        clocks[half] = measure.mean_over_periods(time, gate, PERIOD, window_start, window_stop)
    figures = {
        "mean_term_mv": 1e3 * mean_term,
        "mean_clock_even_mv": 1e3 * clocks["cke"],
        "mean_clock_odd_mv": 1e3 * clocks["cko"],
    }
    check_means(figures)

    # words on rising clk200
    threshold_level = vdd / 2
    even_names = [wave[f"v(d_even_{i})"] for i in range(8)]
    odd_names = [wave[f"v(d_odd_{i})"] for i in range(8)]
    word_edges, even = measure.words(time, wave["v(clk200)"], even_names, threshold_level,
                                     after=counted)
    _, odd = measure.words(time, wave["v(clk200)"], odd_names, threshold_level, after=counted)
    received = measure.interleave(odd, even)
    offset, _ = measure.align(received, bits)
    # words that run past the sent sequence are not compared
    whole = min(len(word_edges), (bits.size - offset) // 16)
    if whole < 1:
        raise LaneError("no whole word of received bits lies inside the sent sequence")
    errors, compared = measure.count_errors(received[:16 * whole], bits, offset)
    edges = word_edges[:whole]
    figures.update(errors=errors, compared_bits=compared)
    figures["words"] = (odd, even)

    # speculative eye at the sampling instants
    latch_input = wave["v(xlane.cp)"] - wave["v(xlane.cn)"]
    even_gate = wave["v(xlane.cke_p)"] - wave["v(xlane.cke_n)"]
    odd_gate = wave["v(xlane.cko_p)"] - wave["v(xlane.cko_n)"]
    instants = np.concatenate([measure.crossings(time, even_gate, 0.0, "rise"),
                               measure.crossings(time, odd_gate, 0.0, "fall")])
    instants = np.sort(instants[(instants > window_start) & (instants < window_stop)])
    index = np.round((instants - LEAD - pulse["peak_delay"]) / UI).astype(int)
    keep = (index >= 1) & (index < bits.size)
    samples = measure.sample(time, latch_input, instants[keep]) - pulse["offset"]
    eye = measure.spec_eye(samples, bits[index[keep]], bits[index[keep] - 1], h1_threshold)
    figures["spec_eye_mv"] = 1e3 * eye
    figures["eye_samples"] = int(keep.sum())

    # first-stage sampling distance for each half
    ck_edges = measure.crossings(time, wave["v(xlane.ck1600)"], threshold_level, "rise")
    ck_edges = ck_edges[(ck_edges > counted) & (ck_edges < time[-1] - PERIOD)]
    for half in ("even", "odd"):
        transitions = measure.crossings(time, wave[f"v(xlane.{half}_cmos)"], threshold_level, "both")
        distance = measure.sampling_distance(ck_edges, transitions[transitions > counted - PERIOD])
        figures[f"sample_margin_{half}_ps"] = 1e12 * distance

    # output timing against rising clk200, for the logic's input constraints
    changes = np.concatenate([measure.crossings(time, bit, threshold_level, "both")
                              for bit in even_names + odd_names])
    setup, hold = measure.setup_hold(changes[changes > counted], word_edges)
    figures["output_setup_ns"] = 1e9 * setup
    figures["output_hold_ns"] = 1e9 * hold

    # energy over whole words
    energy_stop = edges[-1]
    energy_start = energy_stop - 5e-9 * max(1, int((energy_stop - window_start) / 5e-9))
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(
        time, -wave["i(vdd)"], vdd, energy_start, energy_stop)
    return figures


def write_words(path, odd, even, command):
    """Lane words as two hex bytes a rising clk200 edge, odd first, bit 0 earliest."""
    weights = 1 << np.arange(8)
    with open(path, "w") as handle:
        handle.write(f"# written by: {command}\n")
        handle.write("# one line per rising clk200 edge: d_odd d_even, bit 0 the earliest bit\n")
        for odd_word, even_word in zip(odd @ weights, even @ weights):
            handle.write(f"{int(odd_word):02x} {int(even_word):02x}\n")


def run_lane(header_text, netlist, folder, vdd, start_on_one=False, bit_count=BIT_COUNT):
    pulse = front_end_pulse(netlist, os.path.join(folder, "pulse"), header_text)
    zero, step = dac_step(netlist, os.path.join(folder, "dac_step"), header_text)
    delay = clock_delay(netlist, os.path.join(folder, "clock"), header_text)
    code = h1_code_for(pulse["post1"], step)

    # place the even latch clock edge on the pulse peak of an even bit
    phase = (LEAD + pulse["peak_delay"] - delay) % PERIOD
    bits = stimulus.prbs7(bit_count)
    offsets = dict.fromkeys(("off_ep", "off_en", "off_op", "off_on"), 0)
    deck, data, _ = lane_deck(netlist, bits, phase, code, offsets, start_on_one)
    lane_folder = os.path.join(folder, "lane")
    simulate(deck, lane_folder, header_text)
    wave = spice.read_raw(os.path.join(lane_folder, "run.raw"))
    figures = evaluate(wave, data, pulse, code * step, vdd)
    figures.update(
        main_mv=1e3 * pulse["peak"], h1_mv=1e3 * pulse["post1"], h1_code=code,
        h1_step_mv=1e3 * step, dac_zero_mv=1e3 * zero, clock_delay_ps=1e12 * delay,
        clock_phase_ps=1e12 * phase,
    )
    return figures


def local_netlist(folder):
    """The listed leaf cells in one file, as the sign-off writes them, for runs outside it."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for name in LEAVES:
            with open(os.path.join(ROOT, "cells", f"{name}.sp")) as cell:
                handle.write(cell.read() + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(CORNERS), help="run outside the sign-off at this corner")
    parser.add_argument("--bits", type=int, default=BIT_COUNT, help="PRBS7 bits sent")
    parser.add_argument("--record", help="write the received words to this file")
    parser.add_argument("--start-on-one", action="store_true",
                        help="start the driver on a 1 (known-answer case for the mean check)")
    args = parser.parse_args(argv)
    if args.corner:
        folder = os.path.join(ROOT, "build", "lane", args.corner)
        try:
            header_text = header(args.corner)
        except CornerError as error:
            print(f"lane: {error}", file=sys.stderr)
            return 2
        netlist = local_netlist(folder)
        vdd = CORNERS[args.corner]["vdd"]
    else:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            print(f"lane: {', '.join(missing)} not set; give --corner to run outside the sign-off",
                  file=sys.stderr)
            return 2
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header_text = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = run_lane(header_text, netlist, folder, vdd, args.start_on_one, args.bits)
    except (spice.SpiceError, measure.MeasureError, LaneError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    odd, even = figures.pop("words")
    if args.record:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
        command = "python3 -m benches.lane " + " ".join(argv if argv is not None else sys.argv[1:])
        write_words(args.record, odd, even, f"{command} (commit {commit}, schematic)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
