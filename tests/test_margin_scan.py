from pathlib import Path

import pytest

from benches import scan
from model import margin
from model.pulse import read as read_pulse

PULSE = Path(__file__).parent / "cases" / "pulse_tt.txt"
CODES = {"off_ep": 1, "off_en": 0, "off_op": -1, "off_on": 2, "h1": 15}


def fake_model():
    pulse = read_pulse(PULSE)
    return {"pulse": pulse, "phase": 6.2458e-9, "codes": dict(CODES), "threshold": 0.067,
            "patterns": ([1] * 28, [0] * 28), "figures": {"offset_step_mv": 1.14,
                                                          "spec_eye_mv": 340.0}}


class FakeLane:
    """Errors of a lane whose error-free band runs from delta -20 to +12."""

    def __init__(self, broken=None):
        self.broken = broken

    def __call__(self, header_text, netlist, folder, vdd, corner, bit_count, offset_delta,
                 swing, model):
        if offset_delta == self.broken:
            raise RuntimeError("mean check failed before counting")
        errors = 0 if -20 <= offset_delta <= 12 else 5
        return {"errors": errors, "compared_bits": 240, "spec_eye_mv": 300.0}


def run_scan(tmp_path, monkeypatch, lane_run, deltas=(-28, -20, -8, 0, 12, 20)):
    monkeypatch.setattr(scan.lane, "run_model", lambda *args, **kwargs: fake_model())
    monkeypatch.setattr(scan.lane, "run_lane", lane_run)
    monkeypatch.setattr(scan, "local_netlist", lambda folder: str(tmp_path / "cells.spice"))
    monkeypatch.setattr(scan, "header", lambda corner: "* header\n")
    monkeypatch.setattr(scan, "SPECIFIED_DELTAS", deltas)
    monkeypatch.setattr(scan, "ProcessPoolExecutor", InlinePool)
    return scan.main(["--corner", "tt", "--cases", "specified", "--folder", str(tmp_path)])


class InlinePool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, function, jobs):
        return [function(job) for job in jobs]


def test_scan_writes_the_log_and_points_and_reduces(tmp_path, monkeypatch, capsys):
    assert run_scan(tmp_path, monkeypatch, FakeLane()) == 0
    log = margin.read_log(tmp_path / "margin_specified.log")
    assert [step.delta for step in log.steps] == [-28, -20, -8, 0, 12, 20]
    assert log.trimmed == {"ep": 1, "en": 0, "op": -1, "on": 2}
    assert log.steps[0].bits == 240
    band = margin.reduce(log)
    # Delta -20 moves ep, en and on 19 DAC steps, since crossing from 0 to -1 moves none, and
    # delta +12 moves op at -1 only 11.
    assert band.upper_mv == pytest.approx(19 * 1.14) and band.upper_edge
    assert band.lower_mv == pytest.approx(-11 * 1.14) and band.lower_edge
    lines = (tmp_path / "margin_specified.csv").read_text().splitlines()
    assert lines[0].startswith("# python3 -m benches.scan") and "commit" in lines[0]
    assert lines[1] == margin.CSV_HEADER and len(lines) == 8
    out = capsys.readouterr().out
    assert "specified_upper_edge = 1" in out


def test_a_failed_lane_step_fails_the_scan_and_writes_no_log(tmp_path, monkeypatch):
    assert run_scan(tmp_path, monkeypatch, FakeLane(broken=12)) == 1
    assert not (tmp_path / "margin_specified.log").exists()


def test_saturated_steps_are_listed_from_the_trimmed_codes(tmp_path, monkeypatch):
    assert run_scan(tmp_path, monkeypatch, FakeLane(), deltas=(-32, 0, 30)) == 0
    log = margin.read_log(tmp_path / "margin_specified.log")
    assert log.steps[0].saturated == ("op",)
    assert log.steps[2].saturated == ("on",)
