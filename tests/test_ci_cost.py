import pytest

from sim import ci_cost


def _log(folder, text, name="command.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_last_figure_is_read(tmp_path):
    _log(tmp_path / "run", "offset: search [3 CPU s]\ncpu_s = 12.5\nresidual_mv = 3\ncpu_s = 20.25\n")
    assert ci_cost.read_cpu(str(tmp_path / "run" / "command.log")) == 20.25


def test_missing_figure_is_none_not_zero(tmp_path):
    _log(tmp_path / "run", "boost_db = 8.9\n", "run.log")
    assert ci_cost.read_cpu(str(tmp_path / "run" / "run.log")) is None


@pytest.mark.parametrize("value", ["fast", "-3", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    _log(tmp_path / "run", f"cpu_s = {value}\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_cpu(str(tmp_path / "run" / "command.log"))


def test_samples_are_summed_per_corner_and_faults_kept_apart(tmp_path):
    spec = tmp_path / "rx" / "spec"
    _log(spec / "offset" / "ss_sample_1", "cpu_s = 10\n")
    _log(spec / "offset" / "ss_sample_2", "cpu_s = 30\n")
    _log(spec / "offset" / "tt_sample_1", "cpu_s = 7\n")
    _log(spec / "lane" / "tt", "cpu_s = 400\n")
    _log(spec / "term" / "tt", "rl_min_db = 12\n", "run.log")
    _log(tmp_path / "rx" / "faults" / "fault_logic" / "run" / "spec" / "logic" / "tt", "cpu_s = 90\n")
    lines = ci_cost.summarise(ci_cost.collect(str(tmp_path)))
    by_key = {(line["part"], line["bench"], line["corner"]): line for line in lines}
    assert by_key[("spec", "offset", "ss")]["cpu_s"] == 40
    assert by_key[("spec", "offset", "ss")]["most_s"] == 30
    assert by_key[("spec", "offset", "ss")]["runs"] == 2
    assert by_key[("spec", "offset", "tt")]["cpu_s"] == 7
    assert by_key[("spec", "term", "tt")]["cpu_s"] is None
    assert by_key[("fault_logic", "logic", "tt")]["cpu_s"] == 90
    table = ci_cost.rst_table(lines)
    assert "not printed" in table and "fault_logic" in table


def test_most_is_the_largest_in_either_order(tmp_path):
    for order in ((5, 9), (9, 5)):
        spec = tmp_path / str(order) / "rx" / "spec"
        for index, value in enumerate(order, start=1):
            _log(spec / "offset" / f"ff_sample_{index}", f"cpu_s = {value}\n")
        (line,) = ci_cost.summarise(ci_cost.collect(str(tmp_path / str(order))))
        assert line["most_s"] == 9 and line["cpu_s"] == 14


def test_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(str(tmp_path / "none"))
    (tmp_path / "rx" / "spec" / "lane" / "tt").mkdir(parents=True)
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(str(tmp_path))
    assert ci_cost.main([str(tmp_path)]) == 1


def test_benches_are_summed_over_corners(tmp_path):
    spec = tmp_path / "rx" / "spec"
    _log(spec / "dac" / "tt", "cpu_s = 470\n")
    _log(spec / "dac" / "ss", "cpu_s = 815\n")
    _log(spec / "loop" / "tt", "delay_ps = 140\n", "run.log")
    totals = {line["bench"]: line for line in ci_cost.by_bench(ci_cost.summarise(ci_cost.collect(str(tmp_path))))}
    assert totals["dac"]["cpu_s"] == 1285 and totals["dac"]["most_s"] == 815 and totals["dac"]["runs"] == 2
    assert totals["loop"]["cpu_s"] is None
