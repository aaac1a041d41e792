"""Host channel model: coupled RLGC stripline and edge connector, in scikit-rf and ngspice."""

import argparse
import os

import numpy as np
import skrf
from scipy.optimize import nnls
from skrf.media import DefinedGammaZ0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUBCKT_PATH = os.path.join(ROOT, "benches", "channel.sp")
PLOT_PATH = os.path.join(ROOT, "doc", "channel_loss.png")

# edge-coupled stripline, per line and per metre
LENGTH = 0.9
L_SELF = 367e-9
L_MUTUAL = 33e-9
C_GROUND = 111e-12
C_MUTUAL = 11e-12
R_DC = 10.0
R_SKIN = 83.0
LOSS_TANGENT = 0.025

# Capacitances hold at 1 GHz, where the pair is 50 Ohm odd and 60 Ohm even. The conductor
# resistance is sqrt(R_DC^2 + R_SKIN^2 f / 1 GHz), and R_SKIN was set for 14 dB at 1.6 GHz.
REFERENCE_FREQUENCY = 1e9

# module edge connector, per pin, half of each capacitance at either end
CONNECTOR_L_SELF = 1.1e-9
CONNECTOR_L_MUTUAL = 0.2e-9
CONNECTOR_C_GROUND = 0.4e-12
CONNECTOR_C_MUTUAL = 0.05e-12

PAD_CAPACITANCE = 200e-15
PORT_RESISTANCE = 50.0
TARGET_LOSS_DB = 14.0
NYQUIST = 1.6e9
UI = 312.5e-12

# loss branches, one corner per branch
BRANCH_CORNERS = np.geomspace(10e6, 30e9, 5)
FIT_BAND = (10e6, 10e9)

# SPICE split: the lossy ladder keeps this share of L and C, the T lines the rest
LOSSY_SHARE = 0.08
SECTIONS = 24


def _significant(values, digits=4):
    values = np.asarray(values, dtype=float)
    return np.array([float(f"{value:.{digits}g}") for value in values])


def _fit_branches(target, floor=0.0):
    """Non-negative weights of first-order high-pass terms that follow target(f) across the band.

    The error is weighted relative to target + floor.
    """
    freq = np.geomspace(*FIT_BAND, 300)
    ratio = (freq[:, None] / BRANCH_CORNERS[None, :]) ** 2
    basis = ratio / (1 + ratio)
    goal = target(freq)
    scale = goal + floor
    weights, _ = nnls(basis / scale[:, None], goal / scale)
    return weights


def _skin_target(freq):
    return np.sqrt(R_DC**2 + R_SKIN**2 * freq / REFERENCE_FREQUENCY) - R_DC


def _dielectric_target(freq):
    return 2 * np.pi * freq * LOSS_TANGENT


# skin: R_DC in series with parallel R-L pairs, per metre
SKIN_R = _significant(_fit_branches(_skin_target, R_DC))
SKIN_L = _significant(SKIN_R / (2 * np.pi * BRANCH_CORNERS))

# dielectric: each capacitance C carries series R-C branches of 1/(a*C) and tau*a*C
DIELECTRIC_A = _significant(_fit_branches(_dielectric_target))
DIELECTRIC_TAU = _significant(1 / (2 * np.pi * BRANCH_CORNERS))


def conductor_impedance(freq):
    """Series impedance of one line per metre without its external inductance."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    total = np.full(omega.shape, R_DC, dtype=complex)
    for resistance, inductance in zip(SKIN_R, SKIN_L):
        total += resistance * omega * inductance / (resistance + omega * inductance)
    return total


def dielectric_admittance(freq):
    """Admittance per farad of high-frequency capacitance."""
    omega = 2j * np.pi * np.asarray(freq, dtype=float)
    total = omega.copy()
    for weight, tau in zip(DIELECTRIC_A, DIELECTRIC_TAU):
        total += weight * omega * tau / (1 + omega * tau)
    return total


def capacitance_ratio():
    """C(1 GHz) over the high-frequency capacitance of the same branch set."""
    return float((dielectric_admittance(REFERENCE_FREQUENCY) / (2j * np.pi * REFERENCE_FREQUENCY)).real)


def internal_inductance():
    """Inductance of the skin branches at the reference frequency, per metre."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    return float(conductor_impedance(REFERENCE_FREQUENCY).imag / omega)


def modes():
    """External inductance and 1 GHz capacitance per metre of the odd and even modes."""
    return {
        "odd": (L_SELF - L_MUTUAL, C_GROUND + 2 * C_MUTUAL),
        "even": (L_SELF + L_MUTUAL, C_GROUND),
    }


def connector_modes():
    return {
        "odd": (CONNECTOR_L_SELF - CONNECTOR_L_MUTUAL, CONNECTOR_C_GROUND + 2 * CONNECTOR_C_MUTUAL),
        "even": (CONNECTOR_L_SELF + CONNECTOR_L_MUTUAL, CONNECTOR_C_GROUND),
    }


def mode_network(frequency, mode, pads=PAD_CAPACITANCE):
    """Two-port of one mode (trace, connector, pads at both ends) between 50 Ohm ports."""
    freq = frequency.f
    omega = 2j * np.pi * freq
    inductance, capacitance = modes()[mode]
    series = conductor_impedance(freq) + omega * inductance
    shunt = capacitance / capacitance_ratio() * dielectric_admittance(freq)
    media = DefinedGammaZ0(frequency, z0_port=PORT_RESISTANCE,
                           z0=np.sqrt(series / shunt), gamma=np.sqrt(series * shunt))
    trace = media.line(LENGTH, "m")

    pin_inductance, pin_capacitance = connector_modes()[mode]
    connector = (media.shunt_capacitor(pin_capacitance / 2) ** media.inductor(pin_inductance)
                 ** media.shunt_capacitor(pin_capacitance / 2))

    network = trace ** connector
    if pads:
        network = media.shunt_capacitor(pads) ** network ** media.shunt_capacitor(pads)
    return network


def single_ended(frequency, pads=PAD_CAPACITANCE):
    """Four-port of the pair: ports 0 and 1 are the p and n near ends, 2 and 3 the far ends."""
    odd = mode_network(frequency, "odd", pads).s
    even = mode_network(frequency, "even", pads).s
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            end_row, end_column = row // 2, column // 2
            same_line = row % 2 == column % 2
            sign = 1 if same_line else -1
            s[:, row, column] = (even[:, end_row, end_column] + sign * odd[:, end_row, end_column]) / 2
    return skrf.Network(frequency=frequency, s=s, z0=PORT_RESISTANCE, name="channel")


def mixed_mode(frequency, pads=PAD_CAPACITANCE):
    """Mixed-mode four-port: 0 and 1 differential near and far, 2 and 3 common near and far."""
    network = single_ended(frequency, pads)
    network.se2gmm(p=2)
    return network


def sdd21(freq, pads=PAD_CAPACITANCE):
    frequency = skrf.Frequency.from_f(np.atleast_1d(freq), unit="Hz")
    return mixed_mode(frequency, pads).s[:, 1, 0]


def loss_db(freq=NYQUIST, pads=PAD_CAPACITANCE):
    return -20 * np.log10(np.abs(sdd21(freq, pads)))


def pulse_points(ui=UI, edge=30e-12, start=100e-12, amplitude=0.4):
    """Corners of one NRZ bit, edges centred on the bit boundaries, as differential source EMF.

    The EMF is twice the level that a matched 100 Ohm load would see.
    """
    half = edge / 2
    times = [0.0, start - half, start + half, start + ui - half, start + ui + half]
    values = [0.0, 0.0, 2 * amplitude, 2 * amplitude, 0.0]
    return np.array(times), np.array(values)


def pulse_response(ui=UI, edge=30e-12, start=100e-12, amplitude=0.4,
                   window=32e-9, step=1e-12, bandwidth=40e9):
    """Far-end differential voltage for one bit, from the scikit-rf SDD21 by FFT."""
    count = int(round(window / step))
    time = np.arange(count) * step
    corner_times, corner_values = pulse_points(ui, edge, start, amplitude)
    source = np.interp(time, corner_times, corner_values, right=0.0)

    freq = np.fft.rfftfreq(count, step)
    used = freq <= bandwidth
    # scikit-rf needs a non-zero frequency, and 1 kHz is DC for this line
    evaluated = np.where(freq[used] > 0, freq[used], 1e3)
    transfer = np.zeros(freq.shape, dtype=complex)
    transfer[used] = sdd21(evaluated)
    transfer[0] = transfer[0].real

    response = np.fft.irfft(np.fft.rfft(source) * transfer / 2, count)
    return time, response


def cursors(time, response, ui=UI):
    """Peak value and time (parabolic refinement), the cursor at +1 UI and at -1 UI."""
    index = int(np.argmax(response))
    left, middle, right = response[index - 1:index + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature else 0.0
    step = time[1] - time[0]
    peak_time = time[index] + shift * step
    peak = middle - 0.25 * (left - right) * shift
    return {
        "peak": float(peak),
        "peak_time": float(peak_time),
        "post1": float(np.interp(peak_time + ui, time, response)),
        "pre1": float(np.interp(peak_time - ui, time, response)),
    }


def _value(number):
    return f"{number:.6g}"


def subckt_text(sections=SECTIONS, lossy_share=LOSSY_SHARE):
    """The pair as an ngspice subcircuit `channel inp inn outp outn`, pads excluded."""
    ratio = capacitance_ratio()
    internal = internal_inductance()
    rest = 1 - lossy_share
    piece = LENGTH / sections

    # The T lines take their share of L and C at 1 GHz, and the ladder what is left, so the
    # branches must not hold more than the ladder's share of C.
    ladder_l_self = lossy_share * L_SELF - rest * internal
    ladder_l_mutual = lossy_share * L_MUTUAL
    ladder_c_ground = C_GROUND / ratio - rest * C_GROUND
    ladder_c_mutual = C_MUTUAL / ratio - rest * C_MUTUAL
    if ladder_c_ground <= 0 or ladder_l_self <= 0:
        raise ValueError(f"lossy share {lossy_share} leaves the ladder a negative L or C")

    odd_l, odd_c = modes()["odd"]
    even_l, even_c = modes()["even"]
    odd_z = np.sqrt((odd_l + internal) / odd_c)
    even_z = np.sqrt((even_l + internal) / even_c)
    delay = rest * LENGTH * np.sqrt((odd_l + internal) * odd_c)
    ground_z = even_z
    pair_z = 2 / (1 / odd_z - 1 / even_z)

    lines = [
        "* Generated by model/channel.py (python3 -m model.channel), edit the generator instead.",
        f"* Stripline pair {LENGTH} m, per line and metre: L {L_SELF * 1e9:g} nH, M {L_MUTUAL * 1e9:g} nH,",
        f"* Cg {C_GROUND * 1e12:g} pF, Cm {C_MUTUAL * 1e12:g} pF at 1 GHz, Rdc {R_DC:g} Ohm, "
        f"skin {R_SKIN:g} Ohm at 1 GHz, tan d {LOSS_TANGENT:g}.",
        f"* Connector per pin: L {CONNECTOR_L_SELF * 1e9:g} nH, M {CONNECTOR_L_MUTUAL * 1e9:g} nH, "
        f"Cg {CONNECTOR_C_GROUND * 1e12:g} pF, Cm {CONNECTOR_C_MUTUAL * 1e12:g} pF.",
        f"* Loss sits in a {sections}-section ladder holding {lossy_share * 100:g} % of L and C, and "
        "T lines carry the rest. Pads are not included.",
        "",
        ".subckt channel inp inn outp outn",
    ]

    def shunt(node_p, node_n, weight, tag):
        out = []
        for side, node in (("p", node_p), ("n", node_n)):
            out.append(f"cg{side}{tag} {node} 0 {_value(weight * ladder_c_ground * piece)}")
            for k, (a, tau) in enumerate(zip(DIELECTRIC_A, DIELECTRIC_TAU)):
                capacitance = weight * C_GROUND / ratio * piece
                out.append(f"rg{side}{tag}_{k} {node} dg{side}{tag}_{k} {_value(1 / (a * capacitance))}")
                out.append(f"cg{side}{tag}_{k} dg{side}{tag}_{k} 0 {_value(tau * a * capacitance)}")
        out.append(f"cm{tag} {node_p} {node_n} {_value(weight * ladder_c_mutual * piece)}")
        for k, (a, tau) in enumerate(zip(DIELECTRIC_A, DIELECTRIC_TAU)):
            capacitance = weight * C_MUTUAL / ratio * piece
            out.append(f"rm{tag}_{k} {node_p} dm{tag}_{k} {_value(1 / (a * capacitance))}")
            out.append(f"cm{tag}_{k} dm{tag}_{k} {node_n} {_value(tau * a * capacitance)}")
        return out

    def series(node_in, node_out, side, tag):
        out = [f"r{side}{tag} {node_in} s{side}{tag}_0 {_value(R_DC * piece)}"]
        for k, (resistance, inductance) in enumerate(zip(SKIN_R, SKIN_L)):
            here, there = f"s{side}{tag}_{k}", f"s{side}{tag}_{k + 1}"
            out.append(f"rs{side}{tag}_{k} {here} {there} {_value(resistance * piece)}")
            out.append(f"ls{side}{tag}_{k} {here} {there} {_value(inductance * piece)}")
        out.append(f"l{side}{tag} s{side}{tag}_{len(SKIN_R)} {node_out} {_value(ladder_l_self * piece)}")
        return out

    def node(side, index):
        if index == 0:
            return "inp" if side == "p" else "inn"
        return f"a{side}{index}"

    lines.append("* lossy ladder")
    for index in range(sections):
        weight = 0.5 if index == 0 else 1.0
        lines += shunt(node("p", index), node("n", index), weight, f"{index}")
        lines += series(node("p", index), node("p", index + 1), "p", f"{index}")
        lines += series(node("n", index), node("n", index + 1), "n", f"{index}")
        lines.append(f"k{index} lp{index} ln{index} {_value(ladder_l_mutual / ladder_l_self)}")
    lines += shunt(node("p", sections), node("n", sections), 0.5, f"{sections}")

    # Three T lines with one delay make the coupled lossless pair exactly, as long as both modes
    # travel alike. Here the even mode is 0.3 % faster, which only the common mode sees.
    lines.append("* lossless remainder")
    last_p, last_n = node("p", sections), node("n", sections)
    lines.append(f"tgp {last_p} 0 bp 0 z0={_value(ground_z)} td={_value(delay)} rel=10")
    lines.append(f"tgn {last_n} 0 bn 0 z0={_value(ground_z)} td={_value(delay)} rel=10")
    lines.append(f"tpair {last_p} {last_n} bp bn z0={_value(pair_z)} td={_value(delay)} rel=10")

    lines.append("* connector")
    for tag, (node_p, node_n) in (("b", ("bp", "bn")), ("o", ("outp", "outn"))):
        lines.append(f"ccp{tag} {node_p} 0 {_value(CONNECTOR_C_GROUND / 2)}")
        lines.append(f"ccn{tag} {node_n} 0 {_value(CONNECTOR_C_GROUND / 2)}")
        lines.append(f"ccm{tag} {node_p} {node_n} {_value(CONNECTOR_C_MUTUAL / 2)}")
    lines.append(f"lcp bp outp {_value(CONNECTOR_L_SELF)}")
    lines.append(f"lcn bn outn {_value(CONNECTOR_L_SELF)}")
    lines.append(f"kc lcp lcn {_value(CONNECTOR_L_MUTUAL / CONNECTOR_L_SELF)}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_subckt(path=SUBCKT_PATH, **options):
    with open(path, "w") as handle:
        handle.write(subckt_text(**options))
    return path


def _bench(title, sources, analysis):
    return "\n".join([
        title,
        ".include benches/channel.sp",
        *sources,
        "rsp sp inp 50",
        "rsn sn inn 50",
        "cpi inp 0 200f",
        "cni inn 0 200f",
        "xch inp inn outp outn channel",
        "cpo outp 0 200f",
        "cno outn 0 200f",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"


def sdd21_deck(freqs=(0.8e9, NYQUIST)):
    """AC deck printing loss and phase of 2*V(out)/V(source) at each frequency."""
    analysis = []
    for freq in freqs:
        tag = f"{freq / 1e6:.0f}"
        analysis += [
            f"ac lin 1 {freq:g} {freq:g}",
            "let gain = 2*(v(outp)-v(outn))",
            "let loss = -db(gain)",
            "let angle = ph(gain)",
            f'echo "loss_db_{tag} = $&loss"',
            f'echo "phase_{tag} = $&angle"',
        ]
    return _bench("channel sdd21", ["vp sp 0 dc 0 ac 0.5", "vn sn 0 dc 0 ac 0.5 180"], analysis)


def pulse_deck(ui=UI, edge=30e-12, start=100e-12, amplitude=0.4, stop=12e-9):
    """Transient deck for one bit, half the EMF on each side, writing pulse.raw."""
    times, values = pulse_points(ui, edge, start, amplitude)
    points_p = " ".join(f"{_value(t)} {_value(v / 2)}" for t, v in zip(times, values))
    points_n = " ".join(f"{_value(t)} {_value(-v / 2)}" for t, v in zip(times, values))
    return _bench(
        "channel pulse",
        [f"vp sp 0 pwl({points_p})", f"vn sn 0 pwl({points_n})"],
        [f"tran 1p {stop:g} 0 1p", "write pulse.raw v(outp) v(outn)"],
    )


def spice_sdd21(folder, corner="tt", freqs=(0.8e9, NYQUIST)):
    from sim import spice
    path = spice.prepare(sdd21_deck(freqs), folder, corner=corner)
    found = spice.figures(spice.run(path, folder))
    result = {}
    for freq in freqs:
        tag = f"{freq / 1e6:.0f}"
        if f"loss_db_{tag}" not in found or f"phase_{tag}" not in found:
            raise RuntimeError(f"no SDD21 figure at {tag} MHz in {folder}")
        result[freq] = (found[f"loss_db_{tag}"], found[f"phase_{tag}"])
    return result


def spice_pulse(folder, corner="tt", step=0.5e-12, **options):
    """Far-end differential pulse from ngspice, resampled on a uniform grid."""
    from sim import spice
    path = spice.prepare(pulse_deck(**options), folder, corner=corner)
    spice.run(path, folder)
    data = spice.read_raw(os.path.join(folder, "pulse.raw"))
    time = np.arange(0, data["time"][-1], step)
    return time, np.interp(time, data["time"], data["v(outp)"] - data["v(outn)"])


def plot(path=PLOT_PATH, spice_folder=None):
    """SDD21 from 10 MHz to 6.4 GHz and the far-end pulse, with the ngspice pulse when given a folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 6.4e9, 640)
    loss = 20 * np.log10(np.abs(sdd21(freq)))
    nyquist = 20 * np.log10(np.abs(sdd21(NYQUIST)[0]))
    time, response = pulse_response()
    marks = cursors(time, response)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    left.plot(freq / 1e9, loss, color="tab:blue")
    left.plot([NYQUIST / 1e9], [nyquist], "o", color="tab:red")
    left.annotate(f"{nyquist:.2f} dB at 1.6 GHz", (NYQUIST / 1e9, nyquist),
                  xytext=(2.2, nyquist + 4), arrowprops=dict(arrowstyle="->"))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("SDD21 (dB)")
    left.set_title("channel with 200 fF pads, 100 Ohm ports", fontsize=9)
    left.grid(alpha=0.3)

    shown = (time > marks["peak_time"] - 1.5e-9) & (time < marks["peak_time"] + 2.5e-9)
    right.plot(time[shown] * 1e9, response[shown] * 1e3, color="tab:blue", label="scikit-rf FFT")
    if spice_folder:
        spice_time, spice_response = spice_pulse(spice_folder)
        kept = (spice_time > marks["peak_time"] - 1.5e-9) & (spice_time < marks["peak_time"] + 2.5e-9)
        right.plot(spice_time[kept] * 1e9, spice_response[kept] * 1e3, "--", color="tab:orange",
                   label="ngspice, tt")
    cursor_times = marks["peak_time"] + UI * np.arange(-1, 5)
    right.plot(cursor_times * 1e9, np.interp(cursor_times, time, response) * 1e3, "o",
               color="tab:red", markersize=4, label="cursors")
    right.set_xlabel("time (ns)")
    right.set_ylabel("far-end differential (mV)")
    right.set_title("one 312.5 ps bit, 400 mV at a matched load", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write benches/channel.sp and doc/channel_loss.png.")
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "run", "channel", "plot_tt"),
                        help="folder for the ngspice pulse drawn on the plot")
    args = parser.parse_args(argv)
    write_subckt()
    print(f"loss_db = {loss_db()[0]:.3f}")
    if not args.no_plot:
        plot(spice_folder=args.run)


if __name__ == "__main__":
    main()
