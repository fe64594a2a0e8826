"""The logic bench's results reader and its serial host."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tb", "logic"))

from run_logic_bench import BenchError, figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_figures_read():
    results = figures(os.path.join(CASES, "logic_bench_good.json"))
    assert results["failures"] == 1
    assert results["cal_fail_flagged"] == 1
    assert results["reset_unknowns"] == 0


def test_listed_miss_is_kept_but_not_counted():
    results = figures(os.path.join(CASES, "logic_bench_listed.json"))
    assert results["failures"] == 1
    assert [check["case"] for check in results["checks"] if not check["passed"]] == ["b", "c"]


@pytest.mark.parametrize("name", ["logic_bench_miscounted.json", "logic_bench_incomplete.json",
                                  "logic_bench_garbled.json", "logic_bench_absent.json",
                                  "logic_bench_listed_counted.json"])
def test_bad_results_fail(name):
    with pytest.raises(BenchError):
        figures(os.path.join(CASES, name))


def _run(host, value=0):
    """Steps the host to the end of its frame, with a port that shifts out value after each falling edge."""
    pins = [host.pins]
    rising = 0
    out = 0
    while True:
        before = host.pins
        host.step(out)
        after = host.pins
        if after[0] == 0 and before[1] == 0 and after[1] == 1:
            rising += 1
        if after[0] == 0 and before[1] == 1 and after[1] == 0 and 8 <= rising < 16:
            out = (value >> (15 - rising)) & 1
        pins.append(after)
        if not host.busy:
            return pins


def test_serial_write_frame():
    pytest.importorskip("cocotb")
    import logic_bench

    host = logic_bench.SerialHost()
    host.write(0x05, 0xA6)
    pins = _run(host)
    sampled = [after[2] for before, after in zip(pins, pins[1:])
               if after[0] == 0 and before[1] == 0 and after[1] == 1]
    assert sampled == [int(c) for c in f"{0x05 << 8 | 0xA6:016b}"]
    assert pins[-1][0] == 1


def test_serial_read_value():
    pytest.importorskip("cocotb")
    import logic_bench

    host = logic_bench.SerialHost()
    host.read(0x10)
    _run(host, 0x5A)
    assert host.results[0x10] == 0x5A
