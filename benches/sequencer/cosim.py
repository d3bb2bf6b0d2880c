# ==============================================================================
# cosim.py  sequencer RTL in Icarus with the plant, through cocotb
# ==============================================================================

import json
import os
import pathlib
import sys

REPOSITORY = pathlib.Path(__file__).resolve().parents[2]
RTL = REPOSITORY / "rtl"
TOPLEVEL = "nonivo_ctrl"
TEST_MODULE = "benches.sequencer.harness"
MODES = ("bypass", "integer", "injected")


class CosimError(RuntimeError):
    """A co-simulation that could not be built or run, or gave no result."""


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise CosimError(f"no SystemVerilog sources in {RTL}")
    return files


def build(folder, include_dirs=()):
    """Compile the RTL with Icarus into folder; returns the build folder."""
    from cocotb_tools.runner import get_runner

    build_dir = pathlib.Path(folder).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    includes = [RTL, *map(pathlib.Path, include_dirs)]
    if not any((path / "pump_table.svh").exists() for path in includes):
        raise CosimError("pump_table.svh is not in rtl/ (scripts/pump_table.py writes it)")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                     includes=includes, timescale=("1ps", "1ps"), always=True,
                     log_file=build_dir / "build.log")
    except (Exception, SystemExit) as error:
        raise CosimError(f"Icarus build failed, see {build_dir / 'build.log'}: {error}") from error
    return build_dir


def run(parameters, scenario, folder, ratio=15, mode="injected", seed=1, build_dir=None,
        include_dirs=(), **options):
    """Run one named scenario of scenarios.py around the plant.

    Returns the scenario's result dict: locked, lock_time_us, band, pump_code,
    delay_code, cal_failed, trim_failed, lor_periods, narrow_stopped (pulses
    the narrow window stopped), vctrl, checks (each with name, passed and
    detail) and failures. Raises CosimError when the simulation cannot run or
    writes no result.
    """
    from benches.sequencer import scenarios
    from cocotb_tools.runner import get_runner

    if scenario not in scenarios.SCENARIOS:
        raise CosimError(f"unknown scenario {scenario!r}")
    if ratio not in (11, 13, 15):
        raise CosimError(f"ratio {ratio} is not 11, 13 or 15")
    if mode not in MODES:
        raise CosimError(f"mode {mode!r} is not one of {MODES}")

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if build_dir is None:
        build_dir = build(folder / "build", include_dirs)

    parameters_path = folder / "parameters.json"
    parameters.to_json(parameters_path)
    results_path = folder / "results.json"
    if results_path.exists():
        results_path.unlink()
    config = {"parameters": str(parameters_path), "scenario": scenario, "ratio": ratio,
              "mode": mode, "seed": seed, "options": options, "results": str(results_path)}
    config_path = folder / "cosim.json"
    config_path.write_text(json.dumps(config, indent=1))

    runner = get_runner("icarus")
    environment = {"NONIVO_COSIM": str(config_path),
                   "PYTHONPATH": os.pathsep.join([str(REPOSITORY), *sys.path])}
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=folder, extra_env=environment, seed=seed, timescale=("1ps", "1ps"),
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        # the runner exits when the cocotb test raised
        raise CosimError(f"simulation of {scenario} failed, see {folder / 'sim.log'}: {error}") from error
    if not results_path.exists():
        raise CosimError(f"simulation of {scenario} wrote no result, see {folder / 'sim.log'}")
    return json.loads(results_path.read_text())
