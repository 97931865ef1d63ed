#!/usr/bin/env python3
"""Stico decimator bench"""

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "decimator"
SOURCE = ROOT / "rtl" / "stico_sinc2.sv"
TOP = "stico_sinc2"
MODULES = ("sinc2_bench", "sinc2_reset")
SEED = 1


def fail(text):
    print(f"decimator: {text}", flush=True)
    sys.exit(1)


def tail(path, lines=30):
    if path.is_file():
        print(*path.read_text(errors="replace").splitlines()[-lines:], sep="\n")


def run(work):
    """Build the RTL in Icarus and run both cocotb modules; return their records."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    if not SOURCE.is_file():
        fail(f"{SOURCE} is missing")
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")

    # start from an empty folder, so no record of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    records = work / "records"
    records.mkdir(parents=True)

    # make the model and the test modules importable in the simulator
    for path in (ROOT, TESTS):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = get_runner("icarus")
    print(f"decimator: building {SOURCE.relative_to(ROOT)} in Icarus", flush=True)
    try:
        runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=work / "sim_build",
                     always=True, timescale=("1ns", "1ps"), log_file=work / "build.log")
    except (Exception, SystemExit) as error:
        tail(work / "build.log")
        fail(f"the build failed ({error})")

    # run each module in its own simulation, so the reset test starts from power-up
    for module in MODULES:
        print(f"decimator: running {module}", flush=True)
        results = work / f"{module}.xml"
        log = work / f"{module}.log"
        start = time.monotonic()
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, test_dir=work,
                        build_dir=work / "sim_build", results_xml=str(results), seed=SEED,
                        extra_env={"STICO_DECIMATOR_RESULTS": str(records)}, log_file=log)
            tests, _ = get_results(results)
        except (Exception, SystemExit) as error:
            tail(log)
            fail(f"{module} did not run ({error})")
        if tests != 1:
            tail(log)
            fail(f"{module} ran {tests} tests, expected 1")
        print(f"decimator: {module} took {time.monotonic() - start:.1f} s, log in {log}", flush=True)

    # every test must have run to its end and left its record
    found = {}
    for name in ("bench", "reset"):
        path = records / f"{name}.json"
        if not path.is_file():
            fail(f"the {name} test stopped before its end")
        found[name] = json.loads(path.read_text())
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR or build/decimator)")
    arguments = parser.parse_args()
    work = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")) / "decimator"
    records = run(work.resolve())

    # report each stream
    bench = records["bench"]
    for name, stream in bench["streams"].items():
        print(f"decimator: {name:14s} {stream['bits']:6d} bits, {stream['expected']:4d} words, "
              f"{stream['mismatches']} mismatched, {stream['missing']} missing, "
              f"{stream['extra']} extra, {stream['unknown']} unknown")
    if bench["words"] == 0:
        fail("the bench compared no words")
    reset = records["reset"]
    for note in reset["notes"]:
        print(f"decimator: reset test: {note}")
    if reset["checks"] == 0:
        fail("the reset test sampled no outputs")
    print(f"decimator: {bench['words']} words compared, {reset['checks']} outputs sampled in the reset test")

    # figures
    print(f"model_mismatches = {bench['mismatches']}")
    print(f"missing_words = {bench['missing']}")
    print(f"extra_words = {bench['extra']}")
    print(f"reset_word_errors = {reset['errors']}")
    print(f"failures = {bench['failures'] + reset['errors']}")
    print(f"unknown_outputs = {reset['unknown']}")


if __name__ == "__main__":
    main()
