"""Shared control-line drivers, the line log check and the in-lock run's timing of the loop bench."""
import os
import re

import numpy as np
import pytest

from ilcmbench import loop
from ilcmbench.spice import ROOT, SimulationError


def top_text():
    with open(os.path.join(ROOT, "spice", "ilcm.spice")) as handle:
        return handle.read()


def test_still_lines_leave_out_every_line_a_code_in_reach_moves():
    still = loop.still_lines(3, (195, 220), 1, (100, 120))
    assert "blank" not in still
    for fine in range(195, 221):
        for code in (100, 110, 120):
            levels = loop.control_levels(3, fine, 1, code, blank=0, inj_en=1)
            assert all(levels[net] == level for net, level in still.items())
    # 195 .. 220 crosses no multiple of 32, so every thermometer line holds
    assert all(f"fine_t{i}" in still for i in range(15))
    assert not any(f"fine_b{i}" in still for i in range(5))
    assert all(f"coarse{i}" in still and f"tap{i}" in still for i in range(4))
    assert still["inj_en"] == 1 and "dcdl_fine7" in still and "dcdl_fine0" not in still


def test_still_lines_free_the_taps_at_the_ends_of_the_dcdl_range():
    assert not any(f"tap{i}" in loop.still_lines(3, (200, 200), 1, (-10, 40)) for i in range(4))
    assert not any(f"tap{i}" in loop.still_lines(3, (200, 200), 1, (230, 270)) for i in range(4))
    thermometer = loop.still_lines(3, (250, 260), 1, (100, 100))
    assert "fine_t7" not in thermometer and "fine_t6" in thermometer and "fine_t8" in thermometer


def test_shared_top_keeps_a_kit_driver_in_front_of_every_line():
    still = loop.still_lines(3, (195, 220), 1, (100, 120))
    text = loop.shared_top(top_text(), "ilcm_shared", still)
    lines = text.splitlines()
    assert lines.count(".ends ilcm_shared") == 1 and any(line.startswith(".subckt ilcm_shared ") for line in lines)
    drivers = [line for line in lines if line.startswith("xdrv_")]
    assert len(drivers) == len(loop.CONTROLS) - len(still) + 2
    assert all(line.endswith("sky130_fd_sc_hd__inv_1") for line in drivers)
    blocks = " ".join(line for line in lines if line.startswith(("xdco ", "xdcdl ", "xpulsegen ")))
    pins = blocks.split()
    for net in loop.CONTROLS:
        if net in still:
            assert net not in pins
        else:
            assert net in pins and any(line.split()[-2] == net for line in drivers)
    outputs = {line.split()[-2] for line in drivers}
    assert {"still0", "still1"} <= outputs
    assert pins.count("still0") + pins.count("still1") == len(still)
    # the subcircuit's ports are untouched
    assert re.findall(r"\bl_\w+", top_text().split(".subckt")[1].split("\n*")[0]) == \
        re.findall(r"\bl_\w+", text.split(".subckt")[1].split("\n*")[0])


def test_shared_top_of_the_settling_top_keeps_its_swaps():
    still = loop.still_lines(3, (195, 220), 1, (100, 120))
    text = loop.shared_top(loop.settle_top(), "ilcm_settle", still)
    assert any(line.startswith("xdco ") and line.endswith(" dco_behavioural") for line in text.splitlines())
    assert ".ends ilcm_settle" in text


def write_lines(path, rows):
    path.write_text("".join(f"{time} {bits}\n" for time, bits in rows))
    return str(path)


def line_bits(levels):
    return "".join(str(levels[net]) for net in loop.LOGIC_OUTPUTS)


def test_check_still_passes_a_log_that_moves_free_lines_only(tmp_path):
    still = loop.still_lines(3, (195, 220), 1, (100, 120))
    rows = [(10, line_bits(loop.control_levels(3, 200, 1, 110, blank=0, inj_en=1))),
            (8000, line_bits(loop.control_levels(3, 201, 1, 111, blank=1, inj_en=1))),
            (16000, line_bits(loop.control_levels(3, 219, 1, 104, blank=0, inj_en=1)))]
    loop.check_still(write_lines(tmp_path / "lines.log", rows), still)


def test_check_still_refuses_a_moved_line_a_garbled_or_missing_log(tmp_path):
    still = loop.still_lines(3, (195, 220), 1, (100, 120))
    rows = [(10, line_bits(loop.control_levels(3, 200, 1, 110, blank=0, inj_en=1))),
            (8000, line_bits(loop.control_levels(3, 224, 1, 110, blank=0, inj_en=1)))]
    with pytest.raises(SimulationError, match="fine_t6"):
        loop.check_still(write_lines(tmp_path / "moved.log", rows), still)
    with pytest.raises(SimulationError):
        loop.check_still(write_lines(tmp_path / "short.log", [(10, "0101")]), still)
    with pytest.raises(SimulationError):
        loop.check_still(write_lines(tmp_path / "empty.log", []), still)
    with pytest.raises(SimulationError):
        loop.check_still(str(tmp_path / "none.log"), still)


def test_in_lock_window_and_fine_offset_sit_on_the_gating_pattern():
    # in-lock edges 2, 6, 10, ... are blanked, so 3, 7, 11, ... are post-blank
    first, last = loop.INLOCK_RUN_IN, loop.INLOCK_RUN_IN + loop.WINDOW_EDGES
    assert loop.WINDOW_EDGES == 3 * loop.GATING
    assert (last + 1) % loop.GATING == 2
    forced = [edge for edge in range(last + 1, last + loop.FINE_SEGMENT + 1) if edge % loop.GATING == 3]
    assert len(forced) == loop.FINE_DECISIONS and forced[-1] == last + loop.FINE_SEGMENT
    edges = 1e-9 + loop.T_REF * np.arange(30)
    (at, fine, dcdl), = loop._offset_times(edges, last, loop.INLOCK_OFFSETS, delay=loop.FINE_DELAY)
    assert edges[last] < at < edges[last + 1] and fine == loop.FINE_OFFSET and dcdl == 0


def test_the_jitter_limit_comes_from_the_locked_limits():
    assert loop.spec_limit("dj") == 3
    with pytest.raises(SimulationError):
        loop.spec_limit("no_such_row")


class Decisions:
    def __init__(self, decisions):
        self.decisions = np.array(decisions)
        self.post_blank = np.arange(self.decisions.size) % loop.GATING == 3


def window_lock():
    return loop.measure.LockJudgement(True, 0.0, 1.0, 0.0, (0.0, 0.0), (0.0, 0.0), (0, 0), (0, 0), (), ())


def forced_decisions(unforced, forced):
    # window edges 5 .. 17 with post-blank edges 7, 11, 15; forced post-blank edges 19 and 23
    decisions = np.zeros(26, dtype=int)
    decisions[[7, 11, 15]] = unforced
    decisions[[19, 23]] = forced
    return Decisions(decisions)


@pytest.mark.parametrize("unforced, forced, held", [([0, 0, 1], [1, 1], True), ([0, 0, 0], [1, 0], False),
                                                    ([1, 1, 1], [1, 1], False), ([0, 1, 0], [-1, 1], False)])
def test_fine_correction_needs_two_pushing_decisions_above_the_unforced_vote(unforced, forced, held):
    lock = window_lock()
    loop._check_fine_correction(lock, forced_decisions(unforced, forced), 5, 17, 23)
    assert lock.locked == held
