import json
import re
import shutil

import pytest

from benches import logic, logic_inputs
from model import pda
from model.link import H1_CODES, OFFSET_MAX, SYNTHETIC_TT, Host, Lane, offset_steps
from tb.lane_words import LaneWordsError, read_lane_words, write_lane_words

ZERO = {"off_ep": 0, "off_en": 0, "off_op": 0, "off_on": 0, "h1": 0}


def model_words(idle_cycles=2, prbs_cycles=14, swap=False):
    lane = Lane.from_params(SYNTHETIC_TT)
    host = Host("idle")
    pairs = []
    for cycle in range(idle_cycles + prbs_cycles):
        if cycle == idle_cycles:
            host.start("prbs7")
        d_even, d_odd = lane.step(ZERO, host)
        pairs.append((d_even, d_odd) if swap else (d_odd, d_even))
    return pairs


def test_reader_takes_comments_and_pairs(tmp_path):
    path = write_lane_words(tmp_path / "words.txt", [(0xA5, 0x3C), (0x00, 0xFF)],
                            ["python -m benches.lane --corner tt", "commit 0123456"])
    assert read_lane_words(path) == [(0xA5, 0x3C), (0x00, 0xFF)]


@pytest.mark.parametrize("text", ["# only a comment\n", "a5\n", "a5 3c 00\n", "a5 zz\n",
                                  "a53c 00\n", "1a5 3c\n"])
def test_reader_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(LaneWordsError):
        read_lane_words(path)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(LaneWordsError):
        read_lane_words(tmp_path / "absent.txt")


def test_model_words_replay_locks_with_no_error(tmp_path):
    path = write_lane_words(tmp_path / "words.txt", model_words(), ["from model.link"])
    result, problems, text = logic.run_case("replay_lane_words", tmp_path, {}, lane_words=path)
    assert problems == [], text
    assert result["words_checked_in_lock"] >= 2


def test_even_first_words_fail_the_replay(tmp_path):
    path = write_lane_words(tmp_path / "words.txt", model_words(swap=True))
    _, problems, _ = logic.run_case("replay_lane_words", tmp_path, {}, lane_words=path)
    assert problems


def test_missing_lane_words_is_a_failure(tmp_path):
    result, problems, text = logic.run_case("replay_lane_words", tmp_path, {},
                                            lane_words=tmp_path / "absent.txt")
    assert result is None and problems and "missing" in problems[0]


def mission_result(**changes):
    result = {
        "state": "mission", "locked": 1, "errors": 0, "h1": 15, "h1_first": 0, "h1_last": 31,
        "flags": {name: 0 for name in ("cal_timeout", "host_timeout", "range_ep", "noisy_op",
                                       "h1_none", "clock_missing")},
        "codes": {"off_ep": 0, "off_en": 1, "off_op": -1, "off_on": 2},
        "states": [[0.1, "idle", ZERO], [0.2, "bias", ZERO], [2.9, "calibration", ZERO],
                   [6.1, "host_wait", ZERO], [6.7, "h1_search", ZERO], [19.8, "mission", ZERO]],
        "locked_in": ["h1_search", "mission"],
    }
    result.update(changes)
    return json.loads(json.dumps(result))


def test_mission_judge_passes_a_clean_start_up():
    assert logic.judge_mission(mission_result()) == []


@pytest.mark.parametrize("changes", [
    {"state": "failed"}, {"errors": 1}, {"locked": 0}, {"h1": 16},
    {"codes": {"off_ep": 3, "off_en": 0, "off_op": 0, "off_on": 0}},
])
def test_mission_judge_catches_each_fault(changes):
    assert logic.judge_mission(mission_result(**changes))


def test_mission_judge_catches_a_raised_flag_and_a_skipped_state():
    flagged = mission_result()
    flagged["flags"]["clock_missing"] = 1
    assert logic.judge_mission(flagged)
    skipped = mission_result()
    del skipped["states"][3]
    assert logic.judge_mission(skipped)


def test_stuck_judge_needs_no_lock_in_the_search():
    result = mission_result(state="failed", locked_in=[])
    result["flags"]["h1_none"] = 1
    assert logic.judge_stuck(result) == []
    result["locked_in"] = ["h1_search"]
    assert logic.judge_stuck(result)


def test_out_of_range_judge_needs_the_flag():
    result = mission_result(state="failed")
    del result["states"][3:]
    assert logic.judge_out_of_range(result)
    result["flags"]["range_ep"] = 1
    assert logic.judge_out_of_range(result) == []


def test_start_up_runs_at_every_corner_and_every_lane_names_one():
    for corner in logic.CORNERS:
        assert f"startup_prbs7_{corner}" in logic.CASES
    for name, (_, _, corner, config, _, _) in logic.CASES.items():
        if "lane" in config:
            assert corner in logic.CORNERS, name
            Lane.from_params(logic.lane(corner, **logic.lane_changes(config)))


def test_corner_lanes_come_from_the_pulse_files():
    for corner in logic.CORNERS:
        params = logic.lane(corner)
        assert params["main"] == pda.PRE
        assert len(params["cursors_v"]) == pda.PRE + pda.POST + 1
        assert params["h1_thresholds_v"][0] == 0.0
        assert params["h1_thresholds_v"][H1_CODES - 1] == pytest.approx(
            1e-3 * logic.dac(corner)["h1_top_mv"])
        assert params["noise_v"] == logic.NOISE_V
    assert logic.lane("ss")["cursors_v"] != logic.lane("tt")["cursors_v"]


def test_every_generated_input_names_its_run_and_commit():
    paths = [logic_inputs.pulse_path(corner) for corner in logic.CORNERS] + [logic_inputs.lanes_path()]
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by python3 -m benches.logic --inputs-from "), path
        assert "sign-off run" in first and re.search(r"commit [0-9a-f]{7}", first), path


def test_mission_judge_checks_the_error_free_range_when_every_code_is_open():
    assert logic.judge_mission(mission_result(h1_first=1))
    assert logic.judge_mission(mission_result(h1_last=30))
    assert logic.judge_mission(mission_result(h1_first=31, h1_last=0))


def test_retrain_judge_needs_the_saturated_count_and_the_same_window():
    fresh = mission_result(h1=20, h1_first=11, h1_last=29)
    result = {"fresh": fresh, "outage": {"errors": logic.SATURATED},
              "count_before_search": logic.SATURATED, "count_in_search": 96,
              "retrained": json.loads(json.dumps(fresh))}
    assert logic.judge_retrain(json.loads(json.dumps(result))) == []
    for key, value in (("count_before_search", 7), ("outage", {"errors": 12}),
                       ("count_in_search", logic.SATURATED)):
        assert logic.judge_retrain({**json.loads(json.dumps(result)), key: value})
    # the review's retrain after an outage: codes 10 to 29 and 19
    wrong = json.loads(json.dumps(result))
    wrong["retrained"].update(h1=19, h1_first=10)
    assert logic.judge_retrain(wrong)


def test_restart_judge_catches_a_flag_of_the_last_run():
    stuck = mission_result(state="failed", locked_in=[], h1=0, h1_first=0, h1_last=0)
    stuck["flags"]["h1_none"] = 1
    silent = mission_result(state="failed", locked_in=[], h1=0, h1_first=0, h1_last=0)
    silent["flags"]["host_timeout"] = 1
    clean = {"flags": mission_result()["flags"], "h1": 0, "h1_first": 0, "h1_last": 0}
    runs = [mission_result(), {**stuck, "in_bias": clean}, {**silent, "in_bias": clean}]
    assert logic.judge_restarts(json.loads(json.dumps({"runs": runs, "states": []}))) == []
    late = json.loads(json.dumps(runs))
    late[2]["flags"]["h1_none"] = 1
    assert logic.judge_restarts({"runs": late, "states": []})
    shown = json.loads(json.dumps(runs))
    shown[1]["in_bias"]["h1_last"] = 31
    assert logic.judge_restarts({"runs": shown, "states": []})


def test_reach_cases_straddle_the_end_of_the_offset_range():
    step_v = 1e-3 * logic.dac("tt")["offset_step_mv"]
    inside, beyond = (logic.reach_lane(steps)["on"] for steps in logic.REACH_STEPS)
    reach_v = offset_steps(OFFSET_MAX) * step_v
    assert -reach_v < inside < -reach_v + step_v and -reach_v - step_v < beyond < -reach_v
    assert logic.expected_code(inside, step_v) in (OFFSET_MAX - 1, OFFSET_MAX)
    assert logic.expected_code(-3.4 * step_v, step_v) == 3
    assert logic.expected_code(3.4 * step_v, step_v) == -4


def test_a_binary_or_garbled_input_stops_the_bench_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "CASE_FILES", tmp_path)
    for corner in logic.CORNERS:
        shutil.copy(logic_inputs.pulse_path(corner), tmp_path)
    logic.front_end.cache_clear()
    logic_inputs.lane_table.cache_clear()
    try:
        for text in (b"\x00\xff\xfe binary", b"# generated by\ntt 6200 4.8\n"):
            logic_inputs.lanes_path(tmp_path).write_bytes(text)
            logic_inputs.lane_table.cache_clear()
            assert logic.main(["startup_prbs7_tt"]) == 2
            error = capsys.readouterr().err.strip().splitlines()
            assert len(error) == 1 and "logic_lanes.txt" in error[0], error
    finally:
        logic.front_end.cache_clear()
        logic_inputs.lane_table.cache_clear()


def test_binary_lane_words_are_a_case_that_cannot_run(tmp_path):
    path = tmp_path / "words.txt"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00")
    result, problems, text = logic.run_case("replay_lane_words", tmp_path, {}, lane_words=path)
    assert result is None and "not a text file" in problems[0]


def test_inputs_from_a_folder_without_a_model_bench_fail(tmp_path, capsys):
    assert logic.main(["--inputs-from", str(tmp_path)]) == 2
    assert "no model bench" in capsys.readouterr().err


def test_every_h1_code_is_open_at_every_corner():
    # the start-up judge expects the middle code, which needs all 32 codes error-free
    for corner in logic.CORNERS:
        params = logic.lane(corner)
        main = params["main"]
        for threshold in params["h1_thresholds_v"]:
            eye = pda.spec_eye(params["cursors_v"], main, threshold)
            assert eye > 20 * logic.NOISE_V, (corner, threshold, eye)


def test_a_missing_or_mislabelled_pulse_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "CASE_FILES", tmp_path)
    logic.front_end.cache_clear()
    try:
        assert logic.main(["startup_prbs7_tt"]) == 2
        shutil.copy(logic_inputs.pulse_path("ss"), logic_inputs.pulse_path("tt", tmp_path))
        with pytest.raises(ValueError, match="corner"):
            logic.lane("tt")
    finally:
        logic.front_end.cache_clear()
    assert "failures =" not in capsys.readouterr().out


def test_pulse_runs_are_found_in_the_model_or_the_lane_folder(tmp_path):
    (tmp_path / "lane" / "tt" / "pulse").mkdir(parents=True)
    (tmp_path / "model" / "ss" / "pulse").mkdir(parents=True)
    (tmp_path / "lane" / "ss" / "pulse").mkdir(parents=True)
    assert logic_inputs.pulse_folder(tmp_path, "tt") == tmp_path / "lane" / "tt" / "pulse"
    assert logic_inputs.pulse_folder(tmp_path, "ss") == tmp_path / "model" / "ss" / "pulse"
    with pytest.raises(logic_inputs.InputsError):
        logic_inputs.pulse_folder(tmp_path, "ff")
