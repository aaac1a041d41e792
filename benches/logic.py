"""Logic bench: rx_ctrl in Icarus, closed around the bit-level lane model, case by case."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from model.link import LATCHES, SYNTHETIC_TT
from tb import rtl

ROOT = Path(__file__).resolve().parent.parent
LANE_WORDS = ROOT / "tests" / "cases" / "lane_words_tt.txt"

# Gaussian noise at the latch inputs in every case, rms
NOISE_V = 0.001
MIDDLE_CODE = 15
OFFSET_TOLERANCE = 2
TRAINING = ("bias", "calibration", "host_wait", "h1_search", "mission")


def lane(**changes):
    params = json.loads(json.dumps(SYNTHETIC_TT))
    params["noise_v"] = NOISE_V
    for key, value in changes.items():
        if key in LATCHES:
            params["latch_offsets_v"][key] = value
        else:
            params[key] = value
    return params


def raised(flags, *allowed):
    return sorted(name for name, value in flags.items() if value and name not in allowed)


def visited(result):
    return [state for _, state, _ in result["states"]]


def judge_mission(result, h1=MIDDLE_CODE):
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
    offsets = result["codes"]
    if any(abs(code) > OFFSET_TOLERANCE for code in offsets.values()):
        problems.append(f"offset codes {offsets}")
    if [state for state in visited(result) if state in TRAINING] != list(TRAINING):
        problems.append(f"states {visited(result)}")
    return problems


def describe(result):
    codes = " ".join(str(result["codes"][f"off_{name}"]) for name in LATCHES)
    if "mission" in visited(result):
        search = f"h1 {result['h1']} (error-free {result['h1_first']} to {result['h1_last']})"
    elif result["flags"]["h1_none"]:
        search = "no error-free h1 code"
    else:
        search = "no h1 search"
    return (f"{result['state']}, {search}, offsets {codes}, errors {result['errors']}, "
            f"flags {raised(result['flags']) or 'none'}")


# h1 of 100 mV with 50 mV pre-cursor and h2: error-free for h1 thresholds of 50 to 150 mV,
# so codes 11 to 29 at 5 mV a code, centre 20
WINDOW_CURSORS_V = [0.050, 0.150, 0.100, 0.050]
WINDOW_CODES = (11, 29, 20)


def judge_h1_window(result):
    first, last, centre = WINDOW_CODES
    problems = judge_mission(result, h1=centre)
    if (result["h1_first"], result["h1_last"]) != (first, last):
        problems.append(f"error-free {result['h1_first']} to {result['h1_last']}, "
                        f"not {first} to {last}")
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


# name: (top, cocotb test, settings, judge, description)
CASES = {
    "startup_prbs7": ("tb_top", "startup", {"lane": lane()}, judge_mission, describe),
    "startup_prbs15": ("tb_top", "startup", {"lane": lane(), "prbs": 15, "host_mode": "prbs15"},
                       judge_mission, describe),
    "h1_window": ("tb_top", "startup", {"lane": lane(cursors_v=WINDOW_CURSORS_V)},
                  judge_h1_window, describe),
    "cal_out_of_range": ("tb_top", "startup", {"lane": lane(ep=0.080)}, judge_out_of_range,
                         describe),
    "cal_live_data": ("tb_top", "startup",
                      {"lane": lane(short_leak=0.030 / SYNTHETIC_TT["cursors_v"][1]),
                       "host_initial": "prbs7"}, judge_live_data, describe),
    "no_clock": ("tb_top", "no_clock", {"wait_us": 50}, judge_no_clock, describe_no_clock),
    "divider_por": ("tb_top", "startup", {"lane": lane(), "clock": "divider"}, judge_divider,
                    describe),
    "late_host": ("tb_top", "startup", {"lane": lane(), "host_delay_us": 20}, judge_late_host,
                  describe),
    "host_never": ("tb_top", "startup", {"lane": lane(), "host_delay_us": None,
                                         "deadline_us": 200}, judge_host_never, describe),
    "stuck_zero": ("tb_top", "startup", {"lane": lane(), "host_mode": "zero"}, judge_stuck,
                   describe),
    "loopback": ("tb_top", "loopback", {"lane": lane()}, judge_loopback, describe_loopback),
    "replay_lane_words": ("tb_replay", "replay", {}, judge_replay, describe_replay),
    "reset_unknowns": ("tb_top", "reset_outputs", {}, None, describe_reset),
}


class CaseCrash(RuntimeError):
    pass


def run_case(name, folder, runners, seed=1, lane_words=LANE_WORDS):
    top, test, config, judge, text = CASES[name]
    if name == "replay_lane_words":
        if not Path(lane_words).is_file():
            return None, [f"{lane_words} is missing"], "not run"
        config = dict(config, words=str(lane_words))
    if top not in runners:
        runners[top] = rtl.build(folder, top)
    results, path = rtl.run(runners[top], folder, top, test, name,
                            {"LOGIC_CONFIG": json.dumps(config)}, seed=seed)
    if not path.is_file():
        raise CaseCrash(f"{name}: the cocotb test wrote no result (see {path.parent}/sim.log)")
    result = json.loads(path.read_text())
    if judge is None:
        problems = [f"unknown outputs {result['unknown']}"] if result["unknown"] else []
    else:
        problems = judge(result)
    return result, problems, text(result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="cases to run (default: all)")
    arguments = parser.parse_args(argv)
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

    print(f"model: synthetic tt cursors, {NOISE_V * 1e3:.1f} mV rms Gaussian noise at each latch "
          f"input, seed {seed}")
    for name in arguments.cases or CASES:
        try:
            result, problems, text = run_case(name, folder, runners, seed)
        except (rtl.SimulationError, CaseCrash, KeyError, ValueError) as error:
            print(f"case {name}: crashed: {error}", file=sys.stderr)
            return 2
        verdict = "pass" if not problems else "FAIL (" + "; ".join(problems) + ")"
        failures += bool(problems)
        lines.append(f"case {name}: {verdict}: {text}")
        print(lines[-1], flush=True)
        if name == "cal_out_of_range" and not problems:
            cal_fail_flagged = 1
        if name == "reset_unknowns":
            reset_unknown = len(result["unknown"])

    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cases run: {len(lines)}, CPU {cpu:.1f} s")
    print(f"failures = {failures}")
    if not arguments.cases or "cal_out_of_range" in arguments.cases:
        print(f"cal_fail_flagged = {cal_fail_flagged}")
    if reset_unknown is not None:
        print(f"reset_unknown_outputs = {reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
