"""RTL sources and the Icarus build and run through cocotb's runner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MODULES = ("rx_sync", "rx_reset_sync", "rx_cdc_bus", "rx_gearbox", "rx_prbs_gen", "rx_prbs_chk",
           "rx_offset_cal", "rx_h1_search", "rx_margin_scan", "rx_sequencer", "rx_watchdog",
           "rx_regs", "rx_ctrl")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
BENCH_TOPS = {"tb_top": ROOT / "tb" / "tb_top.sv", "tb_replay": ROOT / "tb" / "tb_replay.sv"}


class SimulationError(RuntimeError):
    pass


def build(folder, toplevel, parameters=None, name=None):
    """Compile the RTL with the bench top into `folder`/`name` and return the runner."""
    from cocotb_tools.runner import get_runner

    sources = list(SOURCES)
    if toplevel in BENCH_TOPS:
        sources.append(BENCH_TOPS[toplevel])
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError(f"missing RTL sources: {missing}")

    build_dir = Path(folder).resolve() / (name or toplevel)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_args=["-g2012"],
                     parameters=parameters or {}, build_dir=build_dir, always=True,
                     log_file=build_dir / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus could not build {toplevel} (see {build_dir}/build.log): "
                              f"{error}") from None
    return runner


def run(runner, folder, toplevel, testcase, name, settings, seed=1, module="tb.cases",
        build_name=None):
    """Run one cocotb test with `settings` passed as environment.

    Returns the results file and the path where the test writes its result.
    """
    build_dir = Path(folder).resolve() / (build_name or toplevel)
    test_dir = Path(folder).resolve() / name
    test_dir.mkdir(parents=True, exist_ok=True)
    result_path = test_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    # the runner passes sys.path on as PYTHONPATH, so the project root must be on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {
        "LOGIC_RESULT": str(result_path),
        **{key: str(value) for key, value in settings.items()},
    }
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(hdl_toplevel=toplevel, test_module=module, testcase=testcase,
                    build_dir=build_dir, test_dir=test_dir, extra_env=environment, seed=seed,
                    results_xml=str(results), log_file=test_dir / "sim.log")
    except (SystemExit, Exception) as error:
        # the runner also raises when a test fails; only a missing results file is a crash
        if not results.is_file():
            raise SimulationError(f"{name}: the simulation did not run (see {test_dir}/sim.log): "
                                  f"{error}") from None
    return results, result_path
