# ALU output block under cocotb

import argparse
import os
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TESTS = ("named_cases", "addc_exhaustive", "add_seeded", "da_exhaustive", "add16_seeded")

BLOCK = ROOT / "block" / "alu_out"
BUILD = ROOT / "build" / "block"
LIBRARY = ROOT / "verilog" / "jms.v"


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]


NETLISTS = {
    "rtl": lambda: [BLOCK / "alu_out.v", BLOCK / "alu_ctrl.v"],
    "top": lambda: [BLOCK / "alu_ctrl.v", BUILD / "alu_out.v", LIBRARY, *kit_models()],
    "routed": lambda: [BUILD / "6_final.v", LIBRARY, *kit_models()],
}


class RunError(Exception):
    pass


def run_folder(netlist, folder=None):
    return Path(folder or ROOT / "build" / "model" / netlist).resolve()


def read_results(path, tests):
    """Failed tests as {name: message}; a test missing or run twice is failed too."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no results; the simulation stopped early")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RunError(f"{path}: unreadable results ({error})") from None
    seen = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise RunError(f"{path}: a test case without a name")
        if name in seen:
            raise RunError(f"{path}: {name} reported twice")
        problems = [item.get("error_msg") or item.get("message") or item.tag for item in case
                    if item.tag in ("failure", "error", "skipped")]
        seen[name] = "; ".join(problems)
    failed = {name: message for name, message in seen.items() if message and name in tests}
    for name in tests:
        if name not in seen:
            failed[name] = "not run"
    return failed


def simulate(netlist, tests=TESTS, folder=None, sources=None):
    """Build and run the testbench on one netlist; return the failed tests."""
    if sources is None:
        if netlist not in NETLISTS:
            raise RunError(f"unknown netlist {netlist}; one of {', '.join(NETLISTS)}")
        sources = NETLISTS[netlist]()
    sources = [Path(source) for source in sources]
    for source in sources:
        if not source.is_file():
            raise RunError(f"{source}: no such file")
    folder = run_folder(netlist, folder)
    folder.mkdir(parents=True, exist_ok=True)

    from cocotb_tools.runner import get_runner

    # compile with Icarus, then run the named tests in one simulation
    runner = get_runner("icarus")
    log = folder / "simulate.log"
    runner.build(sources=[str(source) for source in sources], hdl_toplevel="alu_out",
                 build_dir=folder, always=True, timescale=("1ns", "1ps"), log_file=log)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(HERE), str(ROOT / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    # keep the runner from judging the results itself, as it does under pytest
    under_pytest = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module="alu_out_tb", hdl_toplevel="alu_out", build_dir=folder, test_dir=folder,
                    testcase=list(tests), results_xml=str(results), seed=8051, log_file=log)
    except SystemExit as stop:
        print(f"  the simulator stopped with {stop.code}, see {log}")
    finally:
        if under_pytest is not None:
            os.environ["PYTEST_CURRENT_TEST"] = under_pytest
    return read_results(results, tests)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the ALU output block against the reference model.")
    parser.add_argument("netlist", choices=sorted(NETLISTS))
    parser.add_argument("--tests", default=",".join(TESTS), help="comma-separated cocotb tests")
    parser.add_argument("--folder", help="build and run folder")
    options = parser.parse_args(arguments)
    tests = [name for name in options.tests.split(",") if name]
    unknown = [name for name in tests if name not in TESTS]
    if unknown or not tests:
        parser.error(f"unknown tests: {', '.join(unknown) or 'none named'}")

    started = time.monotonic()
    print(f"model test {options.netlist}: {', '.join(tests)}", flush=True)
    try:
        failed = simulate(options.netlist, tests, options.folder)
    except RunError as error:
        print(f"model test {options.netlist}: error: {error}")
        return 2
    seconds = time.monotonic() - started
    for name in tests:
        print(f"  {'FAIL' if name in failed else 'pass'} {name}" + (f": {failed[name]}" if name in failed else ""))
    if failed:
        log = run_folder(options.netlist, options.folder) / "simulate.log"
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if " ERROR " in line]
        for line in errors[:20]:
            print(f"  {line}")
        print(f"model test {options.netlist}: {len(failed)} of {len(tests)} tests failed ({seconds:.0f} s)")
        return 1
    print(f"model test {options.netlist}: {len(tests)} tests passed ({seconds:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
