#!/usr/bin/env python3
# ==============================================================================
# logic.py  sequencer scenarios around the plant, and the reset test
# ==============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

from benches.sequencer import cosim, scenarios
from model.parameters import Parameters

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
PARAMETERS = REPOSITORY / "tests" / "cases" / "plant_tt.json"
RESET_BENCH = REPOSITORY / "benches" / "sequencer" / "reset_tb.sv"
_UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    """A simulation that could not run."""


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder, include_dirs):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    includes = [f"-I{path}" for path in [cosim.RTL, *include_dirs]]
    compile_command = ["iverilog", "-g2012", "-o", str(image), *includes, "-s", "reset_tb",
                       *map(str, cosim.sources()), str(RESET_BENCH)]
    for command in (compile_command, ["vvp", "-n", str(image)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "reset.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed: {result.stderr.strip()[-400:]}")
    found = _UNKNOWN.findall(result.stdout)
    if len(found) != 1:
        raise BenchError("the reset test printed no unknown_outputs line")
    return int(found[0])


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------

def run_scenarios(folder, include_dirs, names):
    build_dir = cosim.build(folder / "build", include_dirs)
    failures = 0
    for name in names:
        parameters = Parameters.from_json(PARAMETERS)
        case = scenarios.SCENARIOS[name]
        start = time.time()
        try:
            result = cosim.run(parameters, name, folder / name, build_dir=build_dir)
        except cosim.CosimError as error:
            raise BenchError(str(error)) from error
        failed = [check for check in result["checks"] if not check["passed"]]
        if not result["checks"]:
            failed = [{"name": "no_checks", "detail": "the scenario made no check"}]
        failures += len(failed)
        verdict = "pass" if not failed else f"{len(failed)} failed"
        print(f"{name:28s} {verdict:10s} {time.time() - start:5.1f} s  {case.about}")
        for check in failed:
            print(f"    FAILED {check['name']}: {check['detail']}")
        if name == "lock_injected_15":
            print(f"    lock time {result['lock_time_us']:.2f} us, band {result['band']}, "
                  f"pump code {result['pump_code']}, delay code {result['delay_code']}")
        if result.get("lor_periods") is not None:
            print(f"    {result['lor_periods']:.2f} reference periods from the last good edge to injection off")
        if result["unknown_outputs"]:
            print(f"    unknown outputs during the run: {result['unknown_outputs']}")
            failures += 1
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", action="append", default=[],
                        help="extra include folder for the RTL")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("scenario", nargs="*", help="scenarios to run, all by default")
    arguments = parser.parse_args()

    names = arguments.scenario or list(scenarios.SCENARIOS)
    unknown = [name for name in names if name not in scenarios.SCENARIOS]
    if unknown:
        raise BenchError("unknown scenarios: " + ", ".join(unknown))
    folder = pathlib.Path(arguments.folder).resolve()

    started = time.time()
    unknown_outputs = reset_test(folder / "reset", arguments.include)
    failures = run_scenarios(folder, arguments.include, names)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cosim.CosimError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
