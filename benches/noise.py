"""Noise at the latch inputs, the speculative latch's own input noise and the latch clock's jitter."""

import argparse
import glob
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import dac, frontend
from sim import measure, spice, stimulus
from sim.corners import CORNERS, CornerError, header
from sim.decks import (DRIVER_COMMON, FLOORS, channel_lines, code_bits, includes, local_netlist,
                       supplies)

ROOT = spice.ROOT

# Every density is integrated over this band. The latch samples whatever reaches its inputs,
# so the band runs far past the 1.6 GHz Nyquist frequency. Below 1 MHz the flicker noise adds
# about 1 % of the latch's noise power a decade.
BAND = (1e6, 100e9)
POINTS_PER_DECADE = 40
# The simulated bench clock has no jitter, so this stands in for a real source's.
BENCH_JITTER = 1e-12
# CTLE output impedance at the latch inputs in the latch deck, made noiseless so that the
# latch's own noise is what the deck measures
SOURCE_OHMS = 170
# The latch's gain is read at 100 MHz, in its flat band above the flicker corner.
GAIN_AT = 100e6
# crossings of the latch clock read for its slope, after the clocked run has settled
SLOPE_AFTER = 2e-9
SLOPE_SPAN = 12e-12


class NoiseError(RuntimeError):
    pass


# decks

def _sweep(analysis):
    return f"{analysis} dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}"


def _control(output, source="vnoise_ref", extra=()):
    """One-thread .noise over BAND, without KLU, which breaks .noise in ngspice 45.

    Only the output density is read, so the input source may be the unconnected reference.
    """
    lines = [
        "vnoise_ref noise_ref 0 dc 0 ac 1",
        "rnoise_ref noise_ref 0 1k noisy=0",
        f".option {FLOORS}",
        ".control",
        "set num_threads=1",
        "op",
        *extra,
        _sweep(f"noise {output} {source}"),
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_end_deck(netlist):
    """Driver at its mean, channel, pads, termination and CTLE, loaded by both DFE halves.

    The devices are those of the front-end symbol-response bench, and the DFE clocks are held
    in the tracking state as there.
    """
    data = stimulus.nrz([1], lead=1e-9, common=DRIVER_COMMON)
    return (
        "front-end noise at the latch inputs\n" + includes(netlist) + supplies() + channel_lines(data)
        + frontend.circuit_lines() + _control("v(cp,cn)", extra=["print v(cp) v(cn) > op.txt"])
    )


def _code_lines(h1_code):
    """h1 code on every DAC and offset code 0, tied through resistors as in the lane."""
    return code_bits("h1", h1_code, dac.H1_BITS) + code_bits("off1", 0, dac.OFFSET_BITS) \
        + code_bits("off2", 0, dac.OFFSET_BITS)


def latch_deck(netlist, input_cm, h1_code):
    """The even half's +h1 latch tracking at the CTLE's output level, with its DAC at the code.

    Its inputs come from noiseless resistors of the CTLE's output impedance, and its response
    is taken from its own input pins to its outputs.
    """
    high, low = frontend.SPEC_CLOCK
    lines = [
        "speculative latch input noise", f".include {netlist}",
        "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}",
        "iiref vdd iref dc 100u", "xbias iref vbn vcm vck vdd 0 bias",
        f"vin_p in_p 0 dc {input_cm:.6f} ac 1", f"vin_n in_n 0 dc {input_cm:.6f}",
        f"rin_p in_p dp {SOURCE_OHMS} noisy=0", f"rin_n in_n dn {SOURCE_OHMS} noisy=0",
        f"vckh ckh_src 0 {high}", f"vckl ckl_src 0 {low}",
        "rckh ckh_src ckh 50", "rckl ckl_src ckl 50",
        "xeven dp dn ckl ckh sel_p sel_n ed_p ed_n l1p l1n l2p l2n vbn vdd 0 dfe_core",
        f"xdac_l1 l1p l1n l1p l1n ckh ckl {dac._pins('off1', dac.OFFSET_BITS)} "
        f"{dac._pins('h1', dac.H1_BITS)} vbn vdd 0 latch_dac",
        f"xdac_l2 l2p l2n l2n l2p ckh ckl {dac._pins('off2', dac.OFFSET_BITS)} "
        f"{dac._pins('h1', dac.H1_BITS)} vbn vdd 0 latch_dac",
        "rsel_p sel_p high 1k", "rsel_n sel_n 0 1k",
    ] + _code_lines(h1_code)
    response = [_sweep("ac"), "let response = mag((v(l1p)-v(l1n))/(v(dp)-v(dn)))",
                "wrdata response.txt response"]
    return "\n".join(lines) + "\n" + _control("v(l1p,l1n)", "vin_p", response)


def clock_deck(netlist, h1_code):
    """Bench clock at its crossing through ck_buf, with every load the lane hangs on it."""
    lines = ["latch clock noise at the crossing", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "iiref vdd iref dc 100u",
             "xbias iref vbn vcm vck vdd 0 bias"]
    lines += dac.lane_clock_lines(1e-9)
    lines += [
        f"vdata_p dp_src 0 {dac.INPUT_CM}", f"vdata_n dn_src 0 {dac.INPUT_CM}",
        f"rdata_p dp_src dp {dac.SOURCE_OHMS}", f"rdata_n dn_src dn {dac.SOURCE_OHMS}",
        f"xdac_l1 l1p l1n l1p l1n cke_n cke_p {dac._pins('off1', dac.OFFSET_BITS)} "
        f"{dac._pins('h1', dac.H1_BITS)} vbn vdd 0 latch_dac",
        "rsel_p sel_p high 1k", "rsel_n sel_n 0 1k",
    ] + _code_lines(h1_code)
    return "\n".join(lines) + "\n" + _control("v(cke_p,cke_n)")


# reading

def _sweep_table(path, what):
    """Frequency and the last column of a wrdata file over the band."""
    try:
        with open(path) as handle:
            text = handle.read()
        table = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.zeros((0, 2))
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {what} {path}: {error}") from error
    if table.shape[1] < 2 or table.shape[0] < 10:
        raise NoiseError(f"{path}: {table.shape[0]} points of {what}, expected a whole band")
    frequency = table[:, 0]
    if not (np.all(np.isfinite(frequency)) and np.all(np.diff(frequency) > 0)):
        raise NoiseError(f"{path}: frequency does not increase")
    return frequency, table[:, -1]


def read_density(path):
    """Frequency and output noise density (V/sqrt(Hz)) from a wrdata file of onoise_spectrum."""
    frequency, density = _sweep_table(path, "noise density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError(f"{path}: noise density holds nan, inf or a negative value")
    return frequency, density


def integrated_rms(frequency, density, band=BAND):
    """RMS of a noise density over the band, trapezoids on the power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise NoiseError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    power = density[inside] ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency[inside])) / 2))


def read_response(path):
    """Frequency and gain magnitude from a wrdata file of a real vector over an AC sweep."""
    frequency, gain = _sweep_table(path, "latch response")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise NoiseError(f"{path}: latch response holds nan, inf or a value that is not positive")
    return frequency, gain


def bandwidth(frequency, gain):
    """Frequency where the gain first falls 3 dB under its value at the lowest frequency."""
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise NoiseError("latch response does not fall 3 dB inside the band")
    k = below[0]
    return float(np.interp(gain[0] / np.sqrt(2), [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]]))


def read_values(path, count):
    """The last `count` numbers of an ngspice print redirected to a file."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    values = []
    for word in words:
        try:
            values.append(float(word.rstrip(",")))
        except ValueError:
            continue
    if len(values) < count or not np.all(np.isfinite(values[-count:])):
        raise NoiseError(f"{path}: expected {count} finite values")
    return values[-count:]


def crossing_slope(time, clock, after=SLOPE_AFTER, span=SLOPE_SPAN):
    """Smaller of the mean slopes (V/s) of a differential clock at its rising and falling crossings.

    Each slope is the change over `span` centred on the crossing, and crossings before `after`
    are left out while the clock settles.
    """
    slopes = []
    for edge in ("rise", "fall"):
        instants = measure.crossings(time, clock, 0.0, edge)
        instants = instants[(instants > after) & (instants < time[-1] - span)]
        if instants.size < 2:
            raise NoiseError(f"fewer than two {edge} crossings of the latch clock after {after:g} s")
        after_edge = measure.sample(time, clock, instants + span / 2)
        change = after_edge - measure.sample(time, clock, instants - span / 2)
        slopes.append(float(np.mean(np.abs(change)) / span))
    return min(slopes)


def clock_slope(folder):
    """Latch clock slope at its crossings, from the clocked DAC runs that the model bench made.

    Those runs carry the bench clock through ck_buf with the lane's loads.
    """
    paths = sorted(glob.glob(os.path.join(folder, "run*", "clocked.raw")))
    if not paths:
        raise NoiseError(f"no clocked run under {folder} to read the latch clock slope from")
    wave = spice.read_raw(paths[0])
    missing = [name for name in ("time", "v(cke_p)", "v(cke_n)") if name not in wave]
    if missing:
        raise NoiseError(f"{paths[0]} lacks {', '.join(missing)}")
    return crossing_slope(wave["time"], wave["v(cke_p)"] - wave["v(cke_n)"])


# runs

def run(netlist, header_text, folder, h1_code, clock_folder, jobs=1):
    """Noise and jitter figures at the corner in volts, seconds and V/s.

    The CTLE's noise at the latch inputs is weighted by the latch's tracking response over its
    gain at GAIN_AT, which is the band the latch sees, and the latch's own output noise is
    referred to its input by that same gain.
    """
    def simulate(name, text):
        path = spice.prepare(text, os.path.join(folder, name), header_text=header_text)
        spice.run(path, os.path.join(folder, name))
        return os.path.join(folder, name)

    front = simulate("front_end", front_end_deck(netlist))
    cp, cn = read_values(os.path.join(front, "op.txt"), 2)
    decks = [("latch", latch_deck(netlist, (cp + cn) / 2, h1_code)),
             ("clock", clock_deck(netlist, h1_code))]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        latch, clock = pool.map(lambda job: simulate(*job), decks)

    frequency, ctle_density = read_density(os.path.join(front, "noise.txt"))
    response_frequency, response = read_response(os.path.join(latch, "response.txt"))
    if response_frequency.shape != frequency.shape or not np.allclose(response_frequency, frequency):
        raise NoiseError("latch response and front-end noise are not on the same frequencies")
    gain = float(np.interp(GAIN_AT, frequency, response))
    seen = ctle_density * response / gain
    latch_frequency, latch_density = read_density(os.path.join(latch, "noise.txt"))
    clock_frequency, clock_density = read_density(os.path.join(clock, "noise.txt"))
    slope = clock_slope(clock_folder)

    figures = {
        "ctle_noise": integrated_rms(frequency, seen),
        "ctle_noise_unweighted": integrated_rms(frequency, ctle_density),
        "latch_noise": integrated_rms(latch_frequency, latch_density) / gain,
        "latch_gain": gain,
        "latch_bandwidth": bandwidth(frequency, response),
        "latch_input_cm": (cp + cn) / 2,
        "clock_noise": integrated_rms(clock_frequency, clock_density),
        "clock_slope": slope,
        "bench_jitter": BENCH_JITTER,
    }
    figures["ck_buf_jitter"] = figures["clock_noise"] / slope
    figures["noise_rms"] = float(np.hypot(figures["ctle_noise"], figures["latch_noise"]))
    figures["jitter_rms"] = float(np.hypot(figures["ck_buf_jitter"], BENCH_JITTER))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--h1-code", type=int, required=True, help="h1 code in use")
    parser.add_argument("--clock-run", required=True,
                        help="folder of the model bench's clocked runs at the code in use (dac_code)")
    parser.add_argument("--folder", help="run folder (default build/noise/CORNER)")
    args = parser.parse_args(argv)
    folder = args.folder or os.path.join(ROOT, "build", "noise", args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header_text = header(args.corner)
        figures = run(local_netlist(folder), header_text, folder, args.h1_code, args.clock_run)
    except (CornerError, NoiseError, spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
