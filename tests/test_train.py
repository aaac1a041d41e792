import json

import pytest

from benches import logic
from tb import rtl
from model.link import offset_steps
from tb.train import TrainingError, find_codes

STEP = 1e-3 * logic.dac("tt")["offset_step_mv"]


def params(**offsets):
    return json.loads(json.dumps(logic.lane("tt", **offsets)))


def test_zero_offsets_train_to_zero_codes_and_the_middle_h1(tmp_path, capsys):
    found = find_codes(params(), str(tmp_path))
    assert found["state"] == "mission"
    assert found["errors"] == 0
    assert not any(found["flags"].values())
    assert all(abs(found[f"off_{name}"]) <= 1 for name in ("ep", "en", "op", "on"))
    # every h1 code is error-free on the tt pulse, so the search returns 15
    assert found["h1"] == 15
    stages = capsys.readouterr().out
    for stage in ("bias", "calibration", "host_wait", "h1_search", "mission"):
        assert f"train: {stage}" in stages


def test_each_latch_gets_its_own_trim(tmp_path):
    offsets = {"ep": 0.010, "en": -0.005, "op": 0.003, "on": -0.020}
    found = find_codes(params(**offsets), str(tmp_path))
    assert found["state"] == "mission"
    for name, offset in offsets.items():
        assert abs(offset_steps(found[f"off_{name}"]) - (-offset / STEP)) <= 1.0, (name, found)


def test_garbled_parameters_raise(tmp_path):
    bad = params()
    bad["cursors_v"] = []
    with pytest.raises(TrainingError, match="lane parameters"):
        find_codes(bad, str(tmp_path))


def test_a_failed_build_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "SOURCES", rtl.SOURCES + [tmp_path / "absent.sv"])
    with pytest.raises(TrainingError, match="training simulation failed"):
        find_codes(params(), str(tmp_path))
