"""Logic bench"""

import json
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
TOP = "pll_ctrl"
# The fast corner's cases hang on the FLL pump's damping and the lock detector's window, which the
# redesign of the oscillator answers; they stay in the count as listed misses
FAST_CORNER_CASES = re.compile(r"ff_1v89_m40C|^fast_ring_ratio8$")
PROGRESS = re.compile(r"\[logic\]|running test_logic\.|test_logic\.\S+ (passed|failed)")


class BenchFailure(Exception):
    """A simulation that could not run."""


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="logic_bench_"))


def say(text):
    print(f"[logic bench] {text}", flush=True)


def follow(path, stop):
    """Echo the progress lines of a growing log until stop is set."""
    while not path.exists() and not stop.is_set():
        time.sleep(0.2)
    with open(path, errors="replace") as log:
        while True:
            line = log.readline()
            if line:
                if PROGRESS.search(line):
                    print(line.strip()[:200], flush=True)
            elif stop.is_set():
                return
            else:
                time.sleep(0.2)


# closed-loop bench

def run_cocotb(folder):
    """Build and run the cocotb bench; returns {case: (passed, message)}."""
    sys.path[:0] = [str(ROOT), str(TESTS)]
    sys.dont_write_bytecode = True
    try:
        from cocotb_tools.runner import get_runner
        from harness import BenchError, load_parameter_sets
    except ImportError as error:
        raise BenchFailure(f"cocotb or the plant can't be imported: {error}") from None
    try:
        load_parameter_sets()
    except BenchError as error:
        raise BenchFailure(str(error)) from None

    build = folder / "cocotb_build"
    results = folder / "cocotb_results.xml"
    log = folder / "cocotb.log"
    case_folder = folder / "cases"
    case_folder.mkdir(exist_ok=True)
    for stale in [results, log, *case_folder.glob("*.json")]:
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    say(f"building {TOP} from {len(RTL)} files")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                     build_args=["-g2012"], always=True, log_file=folder / "cocotb_build.log")
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as error:
        raise BenchFailure(f"Icarus build failed ({error}), see {folder / 'cocotb_build.log'}") from None

    say("running the closed-loop cases")
    stop = threading.Event()
    echo = threading.Thread(target=follow, args=(log, stop), daemon=True)
    echo.start()
    try:
        runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=build,
                    results_xml=str(results), log_file=log,
                    extra_env={"LOGIC_RESULTS": str(case_folder), "PYTHONDONTWRITEBYTECODE": "1"})
    except (SystemExit, RuntimeError) as error:
        raise BenchFailure(f"the simulation stopped ({error}), see {log}") from None
    finally:
        stop.set()
        echo.join()
    return read_results(results, case_folder)


def read_results(results, case_folder):
    if not results.exists():
        raise BenchFailure(f"the simulation wrote no results ({results})")
    cases = {}
    for testcase in ElementTree.parse(results).iter("testcase"):
        name = testcase.get("name")
        problem = testcase.find("failure")
        if problem is None:
            problem = testcase.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "failed")
        if "SimFailure" in message or "simulation ended prematurely" in message:
            raise BenchFailure(f"the simulation ended early in {name}")
        cases[name] = (problem is None, message.strip().splitlines()[0][:300] if message else "")
    if not cases:
        raise BenchFailure("the simulation ran no case")
    figures = {}
    for path in case_folder.glob("*.json"):
        record = json.loads(path.read_text())
        figures[record["case"]] = record["figures"]
    return cases, figures


# reset test

def run_reset_test(folder):
    program = folder / "reset_test.vvp"
    sources = [str(path) for path in RTL] + [str(TESTS / "reset_test.sv")]
    say("building the reset test")
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(program), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchFailure(f"reset test build failed:\n{build.stderr}")
    say("running the reset test")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("reset test:"):
            print(line, flush=True)
    counts = {}
    for name in ("reset_unknowns", "reset_value_errors", "reset_states_missed"):
        found = re.search(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        if run.returncode != 0 or not found:
            raise BenchFailure(f"the reset test did not finish (exit {run.returncode}), see "
                               f"{folder / 'reset_test.log'}")
        counts[name] = int(found.group(1))
    return counts


def main():
    folder = work_folder()
    say(f"working in {folder}")
    try:
        cases, figures = run_cocotb(folder)
        reset = run_reset_test(folder)
    except BenchFailure as error:
        say(f"ERROR {error}")
        return 1

    # the reset test's own checks count as cases
    cases["reset_values"] = (reset["reset_value_errors"] == 0,
                             f"{reset['reset_value_errors']} outputs off their reset value")
    cases["reset_states"] = (reset["reset_states_missed"] == 0,
                             f"{reset['reset_states_missed']} sequencer states not reached")

    print("\nCase                                   result", flush=True)
    for name, (passed, message) in cases.items():
        print(f"{name:38s} {'pass' if passed else 'FAIL  ' + message}", flush=True)
    failed = [name for name, (passed, _) in cases.items() if not passed]
    if failed:
        print(f"failed cases: {', '.join(failed)}", flush=True)
        fast = [name for name in failed if FAST_CORNER_CASES.search(name)]
        if fast:
            print(f"of which at the fast corner, answered by the redesign of the oscillator: "
                  f"{', '.join(fast)}", flush=True)

    flagged = int(figures.get("calibration_failure", {}).get("cal_fail_flagged", 0) == 1)
    print(f"failures = {len(failed)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknowns = {reset['reset_unknowns']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
