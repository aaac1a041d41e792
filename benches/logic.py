"""Logic bench: rx_ctrl in Icarus, closed around the bit-level lane model, case by case."""

import argparse
import functools
import json
import os
import sys
import time
from pathlib import Path

from benches import logic_inputs
from benches.logic_inputs import CORNERS, InputsError
from model import margin, pda
from model.link import H1_CODES, LATCHES, OFFSET_MAX, OFFSET_MIN, latch_trims_v, offset_steps
from sim.stimulus import prbs
from tb import rtl
from tb.lane_words import LaneWordsError, read_lane_words

ROOT = Path(__file__).resolve().parent.parent
CASE_FILES = ROOT / "tests" / "cases"
LANE_WORDS = CASE_FILES / "lane_words_tt.txt"

# driver swing of the corner pulses, V peak-to-peak differential
SWING_V = 0.8
# Gaussian noise at the latch inputs in every case, rms
NOISE_V = 0.001
MIDDLE_CODE = 15
OFFSET_TOLERANCE = 2
TRAINING = ("bias", "calibration", "host_wait", "h1_search", "mission")


def dac(corner):
    """The corner's sampling phase and clocked DAC figures, from the model bench of a sign-off run."""
    return logic_inputs.lane_table(logic_inputs.lanes_path(CASE_FILES))[corner]


@functools.cache
def front_end(corner):
    """Cursors of the corner's schematic pulse at the lane's sampling phase in mission."""
    pulse = logic_inputs.corner_pulse(corner, CASE_FILES)
    phase = dac(corner)["phase_s"]
    cursors, main = pulse.cursors(phase, pda.PRE, pda.POST)
    return {"cursors_v": [float(value) for value in cursors], "main": int(main),
            "ctle_offset_v": float(pulse.baseline), "phase_s": phase, "source": pulse.source}


def h1_thresholds(corner):
    top = 1e-3 * dac(corner)["h1_top_mv"]
    return [top * code / (H1_CODES - 1) for code in range(H1_CODES)]


def lane(corner, leak_v=0.0, swing_v=SWING_V, **changes):
    """Lane parameters at a corner; `leak_v` is the data through the short at the main cursor.

    `swing_v` scales the corner's pulse to another driver swing.
    """
    found = front_end(corner)
    params = {
        "cursors_v": [value * swing_v / SWING_V for value in found["cursors_v"]],
        "main": found["main"],
        "h1_thresholds_v": h1_thresholds(corner),
        "offset_step_v": 1e-3 * dac(corner)["offset_step_mv"],
        "latch_offsets_v": {name: 0.0 for name in LATCHES},
        "ctle_offset_v": found["ctle_offset_v"], "noise_v": NOISE_V, "short_leak": 0.0,
    }
    for key, value in changes.items():
        if key in LATCHES:
            params["latch_offsets_v"][key] = value
        else:
            params[key] = value
    if leak_v:
        params["short_leak"] = leak_v / params["cursors_v"][params["main"]]
    return params


def describe_lane(corner):
    found = front_end(corner)
    cursors, main = found["cursors_v"], found["main"]
    figures = dac(corner)
    eyes = [pda.spec_eye(cursors, main, threshold) for threshold in h1_thresholds(corner)]
    narrowest = min(range(H1_CODES), key=eyes.__getitem__)
    return (f"lane {corner}: {found['source']}, phase {1e12 * found['phase_s']:.1f} ps, "
            f"main {1e3 * cursors[main]:.1f} mV, h1 {1e3 * cursors[main + 1]:.1f} mV, "
            f"{main} pre- and {len(cursors) - main - 1} post-cursors, "
            f"h1 {figures['h1_top_mv'] / (H1_CODES - 1):.2f} mV a code, "
            f"offset {figures['offset_step_mv']:.2f} mV a DAC step, "
            f"worst-case eye {1e3 * min(eyes):.1f} mV at h1 code {narrowest}")


def raised(flags, *allowed):
    return sorted(name for name, value in flags.items() if value and name not in allowed)


def visited(result):
    return [state for _, state, _ in result["states"]]


def judge_mission(result, h1=MIDDLE_CODE, window=(0, H1_CODES - 1)):
    problems = []
    if result["state"] != "mission":
        problems.append(f"ended in {result['state']}")
    if result["errors"] != 0:
        problems.append(f"{result['errors']} errors in mission")
    if not result["locked"]:
        problems.append("checker not locked")
    if raised(result["flags"]):
        problems.append(f"flags {raised(result['flags'])}")
    if h1 is not None and result["h1"] != h1:
        problems.append(f"h1 {result['h1']}, not {h1}")
    if window is not None and (result["h1_first"], result["h1_last"]) != window:
        problems.append(f"error-free {result['h1_first']} to {result['h1_last']}, not "
                        f"{window[0]} to {window[1]}")
    offsets = result["codes"]
    if any(abs(code) > OFFSET_TOLERANCE for code in offsets.values()):
        problems.append(f"offset codes {offsets}")
    if [state for state in visited(result) if state in TRAINING] != list(TRAINING):
        problems.append(f"states {visited(result)}")
    return problems


def describe(result):
    codes = " ".join(str(result["codes"][f"off_{name}"]) for name in LATCHES)
    if result["state"] == "mission" or "mission" in visited(result):
        search = f"h1 {result['h1']} (error-free {result['h1_first']} to {result['h1_last']})"
    elif result["flags"]["h1_none"]:
        search = "no error-free h1 code"
    else:
        search = "no h1 search"
    return (f"{result['state']}, {search}, offsets {codes}, errors {result['errors']}, "
            f"flags {raised(result['flags']) or 'none'}")


# Constructed cursors and DAC, not a corner's: h1 of 100 mV with a 50 mV pre-cursor and h2 is
# error-free for h1 thresholds of 50 to 150 mV. At 5.03 mV a code that is codes 11 to 29,
# centre 20. Code 10 lies only 0.3 mV inside the eye, so the noise makes it err.
WINDOW_CURSORS_V = [0.050, 0.150, 0.100, 0.050]
WINDOW_THRESHOLDS_V = [0.156 * code / 31 for code in range(32)]
WINDOW_CODES = (11, 29, 20)


def judge_h1_window(result):
    first, last, centre = WINDOW_CODES
    return judge_mission(result, h1=centre, window=(first, last))


# The outage saturates the error count. The retrain must find the same range and code as the
# fresh training, which a search that reads the saturated count would not.
def judge_run(judge, run):
    """A judge's findings on one run of several; the start-up cases check the order of states."""
    run.setdefault("states", [])
    return [problem for problem in judge(run) if not problem.startswith("states ")]


def judge_retrain(result):
    problems = [f"fresh training: {problem}"
                for problem in judge_run(judge_h1_window, result["fresh"])]
    if "retrained" not in result:
        return problems + ["no retrain"]
    if result["outage"]["errors"] != SATURATED:
        problems.append(f"outage left the count at {result['outage']['errors']}, not saturated")
    if result["count_before_search"] != SATURATED:
        problems.append(f"count {result['count_before_search']} before the retrain's search, "
                        f"not saturated")
    if result.get("count_in_search", SATURATED) >= SATURATED:
        problems.append("count not cleared when the retrain's search started")
    problems += [f"retrain: {problem}"
                 for problem in judge_run(judge_h1_window, result["retrained"])]
    return problems


def describe_retrain(result):
    if "retrained" not in result:
        return f"fresh training {describe(result['fresh'])}; no retrain"
    return (f"fresh training h1 {result['fresh']['h1']} (error-free {result['fresh']['h1_first']} "
            f"to {result['fresh']['h1_last']}); outage count {result['outage']['errors']}, "
            f"{result['count_before_search']} before the retrain's search, "
            f"{result.get('count_in_search', 'not read')} in it; retrain "
            f"{describe(result['retrained'])}")


# Latches at the edge of the offset reach, at tt. `on` needs a code near +31, 0.5 DAC step inside
# the reach of 31 steps or 0.5 step beyond it. en sits at -10 mV, so that while on is held at
# +31 for ep's trim and does not always decide 1, the mux's detour through the untrimmed en
# still gives 0.
REACH_STEPS = (30.5, 31.5)
REACH_EN_V = -0.010
SATURATED = (1 << 32) - 1


def reach_lane(steps):
    """Changes to the tt lane; called when the case runs, once the DAC table has been read."""
    return {"on": -steps * 1e-3 * dac("tt")["offset_step_mv"], "en": REACH_EN_V}


def expected_code(offset_v, step_v):
    """The code whose DAC steps cancel a latch offset, one's complement below zero."""
    steps = -offset_v / step_v
    return round(steps) if steps >= 0 else round(steps) - 1


def judge_reach_inside(result):
    problems = []
    if result["state"] != "host_wait":
        problems.append(f"calibration ended in {result['state']}")
    if raised(result["flags"]):
        problems.append(f"flags {raised(result['flags'])}")
    step_v = 1e-3 * dac("tt")["offset_step_mv"]
    offsets = {"ep": 0.0, "op": 0.0, **reach_lane(REACH_STEPS[0])}
    for name in LATCHES:
        code, wanted = result["codes"][f"off_{name}"], expected_code(offsets.get(name, 0.0), step_v)
        if abs(code - min(wanted, OFFSET_MAX)) > OFFSET_TOLERANCE:
            problems.append(f"{name} trimmed to {code}, not about {wanted}")
    return problems


def judge_reach_beyond(result):
    problems = []
    if result["state"] != "failed":
        problems.append(f"ended in {result['state']}")
    if raised(result["flags"]) != ["range_on"]:
        problems.append(f"flags {raised(result['flags'])}, not range_on alone")
    if result["codes"]["off_on"] != OFFSET_MAX:
        problems.append(f"on left at {result['codes']['off_on']}, not {OFFSET_MAX}")
    return problems


def judge_out_of_range(result):
    problems = []
    if result["state"] != "failed":
        problems.append(f"ended in {result['state']}")
    if not result["flags"]["range_ep"]:
        problems.append("ep not flagged out of range")
    if "mission" in visited(result):
        problems.append("reached mission")
    return problems


def judge_live_data(result):
    problems = []
    noisy = [name for name in LATCHES if result["flags"][f"noisy_{name}"]]
    if result["state"] != "failed":
        problems.append(f"ended in {result['state']}")
    if not noisy:
        problems.append("no latch flagged noisy")
    return problems


def judge_no_clock(result):
    problems = []
    if not result["clock_missing"]:
        problems.append("watchdog did not flag the missing clock")
    if not result["irq"]:
        problems.append("no interrupt")
    if result["state"] != "idle":
        problems.append(f"status shows {result['state']}")
    return problems


def judge_divider(result):
    problems = judge_mission(result)
    if result.get("clk200_edges_in_logic_reset") != 100:
        problems.append("clk200 stopped during the logic reset")
    if result.get("reset_state") != "idle":
        problems.append(f"logic reset left the sequencer in {result.get('reset_state')}")
    return problems


def judge_late_host(result):
    problems = judge_mission(result)
    times = {state: time_us for time_us, state, _ in result["states"]}
    if "host_wait" in times and "h1_search" in times:
        waited = times["h1_search"] - times["host_wait"]
        if waited < 20:
            problems.append(f"host bit came after {waited:.1f} us, not 20 us")
    return problems


def cleared_in_bias(run):
    """A new run must show none of the last run's flags or h1 fields in its bias."""
    bias = run["in_bias"]
    fields = {name: bias[name] for name in ("h1", "h1_first", "h1_last") if bias[name]}
    return ([f"flags {raised(bias['flags'])} in bias"] if raised(bias["flags"]) else []) + \
           ([f"h1 fields {fields} in bias"] if fields else [])


# a mission run, a run with the host stuck at zero, a run in which the host never sends
RESTART_RUNS = ({}, {"host_mode": "zero"}, {"host_delay_us": None, "deadline_us": 200})


def judge_restarts(result):
    runs = result["runs"]
    if len(runs) != len(RESTART_RUNS):
        return [f"{len(runs)} runs, not {len(RESTART_RUNS)}"]
    problems = []
    for index, (run, judge) in enumerate(zip(runs, (judge_mission, judge_stuck, judge_host_never))):
        found = judge_run(judge, run)
        if index:
            found += cleared_in_bias(run)
        problems += [f"run {index + 1}: {problem}" for problem in found]
    return problems


def describe_restarts(result):
    return "; ".join(f"run {index + 1}: {describe(run)}"
                     for index, run in enumerate(result["runs"]))


def judge_host_never(result):
    problems = []
    if result["state"] != "failed":
        problems.append(f"ended in {result['state']}")
    if not result["flags"]["host_timeout"]:
        problems.append("no host time-out flag")
    if raised(result["flags"], "host_timeout"):
        problems.append(f"other flags {raised(result['flags'], 'host_timeout')}")
    return problems


def judge_stuck(result):
    problems = []
    if result["state"] != "failed":
        problems.append(f"ended in {result['state']}")
    if not result["flags"]["h1_none"]:
        problems.append("search did not flag")
    if "h1_search" in result["locked_in"]:
        problems.append("checker locked on the stuck lane")
    return problems


def judge_replay(result):
    problems = []
    if not result["locked"]:
        problems.append("checker not locked at the end")
    if result["errors"]:
        problems.append(f"{result['errors']} errors")
    if result["words_checked_in_lock"] < 1:
        problems.append("no word checked in lock")
    return problems


def describe_replay(result):
    return (f"{result['pairs']} clk200 cycles replayed, {result['words_checked_in_lock']} words "
            f"checked in lock, errors {result['errors']}")


def describe_no_clock(result):
    return f"clock_missing {result['clock_missing']}, irq {result['irq']}, status {result['state']}"


def judge_loopback(result):
    expected = {"locked_lane": 0, "locked_generator": 1, "locked_generator_prbs15": 1}
    return [f"{name} {result[name]}" for name, value in expected.items() if result[name] != value]


def describe_loopback(result):
    return ", ".join(f"{name} {value}" for name, value in result.items())


def describe_reset(result):
    return f"{len(result['unknown'])} of {len(result['outputs'])} outputs unknown {result['unknown']}"


# Margin scans in mission. At the specified swing the eye is far wider than the offset DAC
# reaches, so every step is error-free and the result is a bound; -40 to +40 also drives every
# code into its ends. The stressed lane has the tt pulse scaled to a 100 mVppd driver and 6 mV
# of CTLE offset, which the short does not trim, so both edges fall inside the reach and differ.
SCAN_FULL = (-40, 40, 4)
SCAN_STRESSED = (-30, 30, 2)
SCAN_ABORT_AFTER = 3
STRESSED_SWING = 0.10
STRESSED_CTLE_OFFSET_V = 0.006
# The last error-free step lies at most one stride and the noise's pull-in (about 3.5 sigma
# over 2048 bits) inside the noise-free edge of the sequence, and never beyond it.
EDGE_INSIDE_MV = 7.0
EDGE_BEYOND_MV = 1.0


def predicted_band(params, codes, h1_code, order=7):
    """Noise-free edges (upper, lower) of the lane's PRBS in mV, at the codes the logic chose."""
    trims = latch_trims_v(codes, params["offset_step_v"], params["latch_offsets_v"])
    bits = prbs(order, 3 * ((1 << order) - 1))
    upper, lower = margin.sequence_edges(params["cursors_v"], params["main"], bits,
                                         params["h1_thresholds_v"][h1_code], trims,
                                         params["ctle_offset_v"])
    return 1e3 * upper, 1e3 * lower


def scan_log(name, result, folder, corner):
    """The host's margin-scan log of the case and its reduction."""
    trimmed = {latch: result["before"]["codes"][f"off_{latch}"] for latch in LATCHES}
    steps = [margin.Step(step["delta"], step["errors"], 32 * step["words"],
                         tuple(step["saturated"])) for step in result["steps"]]
    path = Path(folder) / name / "margin.log"
    generator = f"python3 -m benches.logic {name} (commit {margin.revision()}, model)"
    margin.write_log(path, corner, dac(corner)["offset_step_mv"], trimmed, steps, generator)
    return path, margin.read_log(path)


def judge_scan_common(result, scan, aborted=None):
    problems = []
    deltas = margin.scan_deltas(*scan)
    if aborted is not None:
        deltas = deltas[:aborted + 1]
    if result["state"] != "mission":
        return [f"ended in {result['state']} before the scan"]
    if result["scan_state"] != ("done" if aborted is None else "aborted"):
        problems.append(f"scan {result['scan_state']}")
    seen = [step["delta"] for step in result["steps"]]
    if seen != deltas:
        problems.append(f"deltas {seen}, not {deltas}")
    unlocked_clean = [step["delta"] for step in result["steps"]
                      if not step["locked"] and step["errors"] == 0]
    if unlocked_clean:
        problems.append(f"steps {unlocked_clean} out of lock with no errors")
    if any(step["words"] * 32 != 2048 for step in result["steps"]):
        problems.append("a step did not count 2048 bits")
    before = result["before"]["codes"]
    if result["after_scan"]["codes"] != before:
        problems.append(f"codes {result['after_scan']['codes']} after the scan, not {before}")
    expected = {tuple(before[f"off_{latch}"] for latch in LATCHES)}
    for delta in deltas:
        shifted, _ = margin.shift_codes(before, delta)
        expected.add(tuple(shifted[f"off_{latch}"] for latch in LATCHES))
    seen_codes = {tuple(codes) for codes in result["mission_codes"]}
    if seen_codes != expected:
        problems.append(f"lane codes in mission {sorted(seen_codes)}, expected {sorted(expected)}")
    after = result["after"]
    if after["state"] != "mission" or after["errors"] != 0 or not after["locked"]:
        problems.append(f"after the scan: {after['state']}, {after['errors']} errors, "
                        f"locked {after['locked']}")
    if raised(after["flags"]):
        problems.append(f"flags {raised(after['flags'])}")
    idle = result["idle_step"]
    if idle["busy"] or idle["done"]:
        problems.append("scan still busy or done after its enable was cleared")
    return problems


def judge_scan_full(result, found):
    problems = judge_scan_common(result, SCAN_FULL)
    if problems:
        return problems
    errored = [step["delta"] for step in result["steps"] if step["errors"]]
    if errored:
        problems.append(f"errors at deltas {errored}")
    band = found["margin"]
    if band.upper_edge or band.lower_edge:
        problems.append(f"an edge reported: {band.describe()}")
    trimmed = result["before"]["codes"]
    low, high = offset_steps(OFFSET_MIN), offset_steps(OFFSET_MAX)
    reach = min(min(high - offset_steps(code), offset_steps(code) - low) for code in trimmed.values())
    if not band.bound_mv >= reach * found["offset_step_mv"] - 1e-9:
        problems.append(f"bound {band.bound_mv:.1f} mV short of the reach of {reach} DAC steps")
    return problems


def judge_scan_stressed(result, found):
    problems = judge_scan_common(result, SCAN_STRESSED)
    if problems:
        return problems
    band = found["margin"]
    if not (band.upper_edge and band.lower_edge):
        return [f"no edge on both sides: {band.describe()}"]
    upper, lower = found["predicted_mv"]
    for name, measured, noise_free in (("upper", band.upper_mv, upper),
                                       ("lower", -band.lower_mv, -lower)):
        if not noise_free - EDGE_INSIDE_MV <= measured <= noise_free + EDGE_BEYOND_MV:
            problems.append(f"{name} edge {measured:.1f} mV against {noise_free:.1f} mV "
                            f"noise-free")
    return problems


def judge_scan_aborted(result, found):
    return judge_scan_common(result, SCAN_FULL, aborted=SCAN_ABORT_AFTER)


def describe_scan(result, found=None):
    if "margin" not in (found or {}):
        text = f"{result['state']}, scan {result['scan_state']}, {len(result['steps'])} steps"
        if "after" in result:
            after = result["after"]
            text += (f", codes after {' '.join(str(code) for code in after['codes'].values())}, "
                     f"{after['errors']} mission errors after the scan")
        return text
    errored = sum(1 for step in result["steps"] if step["errors"])
    text = (f"{len(result['steps'])} steps of 2048 bits, {errored} errored, "
            f"{found['margin'].describe()}")
    if "predicted_mv" in found:
        upper, lower = found["predicted_mv"]
        text += f"; noise-free PRBS7 edges {upper:+.1f} and {lower:+.1f} mV"
    after = result["after"]
    return (f"{text}; codes restored, {after['errors']} mission errors after the scan "
            f"(log {found['log']})")


# The start-up runs at every corner. The other cases check sequencing, flags or the checker,
# which the pulse hardly moves, so each runs at one corner: tt unless noted.
# name: (top, cocotb test, corner of the lane, settings, judge, description)
CASES = {
    **{f"startup_prbs7_{corner}": ("tb_top", "startup", corner, {"lane": {}}, judge_mission,
                                   describe) for corner in CORNERS},
    # ss has the longest tail, which PRBS15's long runs reach
    "startup_prbs15": ("tb_top", "startup", "ss",
                       {"lane": {}, "prbs": 15, "host_mode": "prbs15"}, judge_mission, describe),
    # the fresh training is the h1 window of the constructed lane
    "retrain_outage": ("tb_top", "retrain", "tt",
                       {"lane": {"cursors_v": WINDOW_CURSORS_V, "main": 1, "ctle_offset_v": 0.0,
                                 "h1_thresholds_v": WINDOW_THRESHOLDS_V}},
                       judge_retrain, describe_retrain),
    # +80 mV is beyond the offset range at every corner, whose widest is about +-40 mV
    "cal_out_of_range": ("tb_top", "startup", "ff", {"lane": {"ep": 0.080}}, judge_out_of_range,
                         describe),
    # data through the short must make the vote check flag the latches
    "cal_live_data": ("tb_top", "startup", "ff", {"lane": {"leak_v": 0.030},
                                                  "host_initial": "prbs7"},
                      judge_live_data, describe),
    "cal_reach_inside": ("tb_top", "startup", "tt",
                         {"lane": functools.partial(reach_lane, REACH_STEPS[0]),
                          "calibration_only": True},
                         judge_reach_inside, describe),
    "cal_reach_beyond": ("tb_top", "startup", "tt",
                         {"lane": functools.partial(reach_lane, REACH_STEPS[1]),
                          "calibration_only": True},
                         judge_reach_beyond, describe),
    "no_clock": ("tb_top", "no_clock", None, {"wait_us": 50}, judge_no_clock, describe_no_clock),
    "divider_por": ("tb_top", "startup", "tt", {"lane": {}, "clock": "divider"}, judge_divider,
                    describe),
    "late_host": ("tb_top", "startup", "tt", {"lane": {}, "host_delay_us": 20}, judge_late_host,
                  describe),
    "restarts": ("tb_top", "restarts", "tt", {"lane": {}, "runs": RESTART_RUNS},
                 judge_restarts, describe_restarts),
    "loopback": ("tb_top", "loopback", "tt", {"lane": {}}, judge_loopback, describe_loopback),
    "margin_scan_tt": ("tb_top", "margin_scan", "tt",
                       {"lane": {}, "scan": SCAN_FULL,
                        "steps": len(margin.scan_deltas(*SCAN_FULL))},
                       judge_scan_full, describe_scan),
    "margin_scan_stressed": ("tb_top", "margin_scan", "tt",
                             {"lane": {"swing_v": STRESSED_SWING,
                                       "ctle_offset_v": STRESSED_CTLE_OFFSET_V},
                              "scan": SCAN_STRESSED,
                              "steps": len(margin.scan_deltas(*SCAN_STRESSED))},
                             judge_scan_stressed, describe_scan),
    # the host clears the enable bit after reading the fourth step
    "margin_scan_abort": ("tb_top", "margin_scan", "tt",
                          {"lane": {}, "scan": SCAN_FULL, "abort_after": SCAN_ABORT_AFTER,
                           "steps": len(margin.scan_deltas(*SCAN_FULL))},
                          judge_scan_aborted, describe_scan),
    "replay_lane_words": ("tb_replay", "replay", None, {}, judge_replay, describe_replay),
    "reset_unknowns": ("tb_top", "reset_outputs", None, {}, None, describe_reset),
}


class CaseCrash(RuntimeError):
    pass


def lane_changes(config):
    changes = config["lane"]
    return changes() if callable(changes) else changes


def setting(name):
    """What the case's lane is made of, for its result line."""
    _, _, corner, config, _, _ = CASES[name]
    if name == "replay_lane_words":
        return "recorded tt lane words, schematic"
    if "lane" not in config:
        return "no lane model"
    changes = lane_changes(config)
    cursors = "constructed cursors" if "cursors_v" in changes else f"{corner} pulse"
    if "latch_offsets_v" not in changes and set(changes) & set(LATCHES):
        cursors += ", latch offsets " + " ".join(f"{name} {1e3 * changes[name]:+.1f} mV"
                                                 for name in LATCHES if name in changes)
    if "swing_v" in changes:
        cursors = (f"stressed: {corner} pulse at {1e3 * config['lane']['swing_v']:.0f} mVppd, "
                   f"{1e3 * config['lane']['ctle_offset_v']:.0f} mV CTLE offset")
    figures = "constructed DAC" if "h1_thresholds_v" in changes else f"{corner} DAC"
    return f"{cursors}, {figures}, {1e3 * NOISE_V:.1f} mV rms noise"


def run_case(name, folder, runners, seed=1, lane_words=LANE_WORDS):
    top, test, corner, config, judge, text = CASES[name]
    config = dict(config)
    if "lane" in config:
        config["lane"] = lane(corner, **lane_changes(config))
    if name == "replay_lane_words":
        if not Path(lane_words).is_file():
            return None, [f"{lane_words} is missing"], "not run"
        try:
            read_lane_words(lane_words)
        except LaneWordsError as error:
            return None, [str(error)], "not run"
        config["words"] = str(lane_words)
    if top not in runners:
        runners[top] = rtl.build(folder, top)
    results, path = rtl.run(runners[top], folder, top, test, name,
                            {"LOGIC_CONFIG": json.dumps(config)}, seed=seed)
    if not path.is_file():
        raise CaseCrash(f"{name}: the cocotb test wrote no result (see {path.parent}/sim.log)")
    result = json.loads(path.read_text())
    if judge is None:
        problems = [f"unknown outputs {result['unknown']}"] if result["unknown"] else []
    elif test == "margin_scan":
        found = {"offset_step_mv": dac(corner)["offset_step_mv"]}
        if result["steps"] and result["scan_state"] == "done":
            try:
                found["log"], log = scan_log(name, result, folder, corner)
                # the reduction works in the log's step, which the log keeps to four digits
                found["offset_step_mv"] = log.offset_step_mv
                found["margin"] = margin.reduce(log)
            except margin.MarginError as error:
                return result, [f"scan log: {error}"], f"[{setting(name)}] {text(result)}"
            found["predicted_mv"] = predicted_band(config["lane"], result["before"]["codes"],
                                                   result["before"]["h1"])
        problems = judge(result, found)
        return result, problems, f"[{setting(name)}] {text(result, found)}"
    else:
        problems = judge(result)
    return result, problems, f"[{setting(name)}] {text(result)}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="cases to run (default: all)")
    parser.add_argument("--inputs-from", metavar="RUN",
                        help="write the DAC table and corner pulses from the model bench of the "
                             "sign-off run in RUN (e.g. build/signoff/rx/spec) and stop")
    arguments = parser.parse_args(argv)
    if arguments.inputs_from:
        try:
            written = logic_inputs.generate(arguments.inputs_from, CASE_FILES)
        except InputsError as error:
            print(f"logic: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(f"wrote {os.path.relpath(path, ROOT)}")
        return 0
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        parser.error(f"no case {unknown}; cases are {list(CASES)}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    runners = {}
    failures = 0
    cal_fail_flagged = 0
    reset_unknown = None
    lines = []
    start = time.process_time()

    names = arguments.cases or list(CASES)
    print(f"model: the model stage's pulse of each corner at the lane's sampling phase in mission "
          f"and its clocked DAC steps (the run named in each lane line), {NOISE_V * 1e3:.1f} mV rms "
          f"Gaussian noise at each latch input, seed {seed}")
    try:
        for corner in CORNERS:
            if any(CASES[name][2] == corner for name in names):
                print(describe_lane(corner))
    except ValueError as error:
        print(f"logic: inputs unusable: {error}", file=sys.stderr)
        return 2
    not_run = []
    for name in names:
        try:
            result, problems, text = run_case(name, folder, runners, seed)
        except (rtl.SimulationError, CaseCrash, KeyError, ValueError) as error:
            print(f"case {name}: crashed: {error}", file=sys.stderr)
            return 2
        verdict = "pass" if not problems else "FAIL (" + "; ".join(problems) + ")"
        failures += bool(problems)
        if result is None:
            not_run.append(name)
        lines.append(f"case {name}: {verdict}: {text}")
        print(lines[-1], flush=True)
        if name == "cal_out_of_range" and not problems:
            cal_fail_flagged = 1
        if name == "reset_unknowns":
            reset_unknown = len(result["unknown"])

    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cases run: {len(lines) - len(not_run)} of {len(lines)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failures}")
    if not arguments.cases or "cal_out_of_range" in arguments.cases:
        print(f"cal_fail_flagged = {cal_fail_flagged}")
    if reset_unknown is not None:
        print(f"reset_unknown_outputs = {reset_unknown}")
    if not_run:
        print(f"logic: cases that could not run: {', '.join(not_run)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
