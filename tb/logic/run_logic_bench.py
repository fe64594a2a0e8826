#!/usr/bin/env python3
"""Builds ilcm_logic in Icarus, runs the cocotb logic bench and prints its figures."""
import argparse
import glob
import json
import os
import resource
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


class BenchError(RuntimeError):
    pass


def figures(path):
    """The bench's figures from its results file; a missing or incomplete file is an error."""
    try:
        with open(path) as handle:
            results = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no results from the logic bench: {error}") from None
    names = ("failures", "cal_fail_flagged", "reset_unknowns")
    if not isinstance(results, dict) or any(not isinstance(results.get(name), int) for name in names):
        raise BenchError(f"results of the logic bench lack one of {names}")
    checks = results.get("checks")
    if not isinstance(checks, list) or not checks:
        raise BenchError("the logic bench ran no checks")
    # a listed miss is a known failing check that stays in without failing the bench
    if results["failures"] != sum(1 for check in checks if not check.get("passed") and not check.get("listed")):
        raise BenchError("the failure count disagrees with the checks")
    return results


def run(workdir, cases=""):
    from cocotb_tools.runner import get_runner

    os.makedirs(workdir, exist_ok=True)
    results = os.path.join(workdir, "logic_bench.json")
    if os.path.exists(results):
        os.remove(results)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="ilcm_logic", build_dir=workdir, always=True,
                 timescale=("1ns", "1ps"))
    # the runner hands its own sys.path to the simulator's Python
    for path in (ROOT, os.path.join(ROOT, "tb", "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_BENCH_RESULTS": results}
    if cases:
        environment["LOGIC_BENCH_CASES"] = cases
    runner.test(hdl_toplevel="ilcm_logic", test_module="logic_bench", build_dir=workdir, test_dir=workdir,
                extra_env=environment)
    return figures(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="", help="comma-separated case names, all by default")
    args = parser.parse_args()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    try:
        results = run(os.path.abspath(workdir), args.cases)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for check in results["checks"]:
        if not check["passed"]:
            kind = "listed miss" if check.get("listed") else "miss"
            print(f"{kind}: {check['case']}: {check['check']}")
    for rate, (swing, at_phase, low, high) in sorted(results.get("ftl_swings", {}).items()):
        print(f"# FTL hold, one edge in {2 ** (int(rate) + 1)}, noiseless model: tank phase at the sample {swing:.2f} ps "
              f"p-p, at most {at_phase:.2f} ps at one gating phase, fine codes {low} to {high}")
    print(f"cycles = {results.get('cycles', 0)}")
    print(f"failures = {results['failures']}")
    print(f"cal_fail_flagged = {results['cal_fail_flagged']}")
    print(f"reset_unknowns = {results['reset_unknowns']}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
