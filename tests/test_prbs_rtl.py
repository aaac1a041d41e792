from cocotb_tools.runner import get_results

from tb import rtl


def run_units(folder, toplevel, testcases, parameters=None, name=None):
    runner = rtl.build(folder, toplevel, parameters=parameters, name=name)
    results, _ = rtl.run(runner, folder, toplevel, testcases, f"{name or toplevel}_run", {},
                         module="tb.units", build_name=name)
    return get_results(results)


def test_generator_matches_the_project_prbs(tmp_path):
    assert run_units(tmp_path, "rx_prbs_gen", ["generator_matches_stimulus"]) == (1, 0)


def test_checker_lock_and_stuck_words(tmp_path):
    cases = ["checker_locks_and_counts", "checker_never_locks_on_stuck_words",
             "checker_wrong_polynomial_never_locks"]
    assert run_units(tmp_path, "rx_prbs_chk", cases) == (3, 0)


def test_checker_density_rule(tmp_path):
    outcome = run_units(tmp_path, "rx_prbs_chk", ["checker_drops_lock_on_density"],
                        parameters={"LossMismatches": 32}, name="rx_prbs_chk_density")
    assert outcome == (1, 0)
