"""The FTL's gears, decisions in flight and delta-sigma in the model's copy of ftl_control."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import closed_loop  # noqa: E402
from model.logic import Ftl, Settings  # noqa: E402
from model.loop_model import Parameters  # noqa: E402


def tracking(code=200, fraction=0, tracking_start=False):
    """An FTL in TRACK with its hold over, at a code plus a fraction of an LSB."""
    s = Settings()
    ftl = Ftl(s, code)
    ftl.tick(False, True, code, False, 0, True, False, tracking_start, False, False, False, 1, False)
    ftl.accumulator = (code << s.fraction_bits) + int(fraction * (1 << s.fraction_bits))
    return ftl


def tick(ftl, valid=False, fast=False, rate=1, period_end=False):
    ftl.tick(False, False, 0, False, 0, True, False, False, False, valid, fast, rate, period_end)


@pytest.mark.parametrize("rate", [0, 1, 2])
@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.875])
def test_delta_sigma_averages_the_fraction_and_moves_once_per_gating_period(rate, fraction):
    ftl = tracking(fraction=fraction)
    cycles = 2 ** rate
    codes = []
    for k in range(64 * cycles):
        end = k % cycles == cycles - 1
        before = ftl.code
        tick(ftl, rate=rate, period_end=end)
        if not end:
            assert ftl.code == before
        codes.append(ftl.code)
    assert set(codes) <= {200, 201}
    assert np.mean(codes) == pytest.approx(200 + fraction, abs=1 / 64)


def test_frozen_ftl_keeps_its_code():
    ftl = tracking(fraction=0.5)
    codes = set()
    for _ in range(16):
        ftl.tick(False, False, 0, False, 0, True, False, False, True, True, True, 0, True)
        codes.add(ftl.code)
    assert codes == {200}


def test_fast_gear_discards_the_decisions_in_flight_at_one_edge_in_two():
    # every clk_half cycle carries a post-blank decision at one edge in two
    ftl = tracking()
    ftl.step = 4 << ftl.s.fraction_bits
    trace = []
    for _ in range(9):
        tick(ftl, valid=True, fast=True, rate=0, period_end=True)
        trace.append(ftl.mean_code)
    # a 4-LSB move, two decisions in flight skipped, then the next move
    assert trace == [196, 196, 196, 192, 192, 192, 188, 188, 188]


def test_fast_gear_discards_one_decision_at_one_edge_in_four():
    ftl = tracking()
    ftl.step = 4 << ftl.s.fraction_bits
    trace = []
    for k in range(8):
        tick(ftl, valid=k % 2 == 0, fast=True, rate=1, period_end=k % 2 == 1)
        trace.append(ftl.mean_code)
    assert trace == [196, 196, 196, 196, 192, 192, 192, 192]


def test_tracking_gear_takes_every_post_blank_decision_at_one_edge_in_two():
    ftl = tracking()
    step = ftl.s.track_step / (1 << ftl.s.fraction_bits)
    ftl.step = ftl.s.track_step
    start = ftl.mean_code
    for k in range(8):
        tick(ftl, valid=True, fast=False, rate=0, period_end=True)
        assert ftl.mean_code == pytest.approx(start + (k + 1) * step)


def test_step_halves_at_each_reversal_down_to_the_tracking_step():
    ftl = tracking()
    steps = []
    for k in range(24):
        tick(ftl, valid=True, fast=k % 2 == 0, rate=2, period_end=True)
        for _ in range(3):
            tick(ftl, rate=2)
        steps.append(ftl.step)
    one = 1 << ftl.s.fraction_bits
    assert steps[0] == 4 * one
    assert steps[-1] == ftl.s.track_step << 2
    assert all(b in (a, a // 2, ftl.s.track_step << 2) for a, b in zip(steps, steps[1:]))


@pytest.mark.parametrize("rate", [0, 1, 2])
def test_realignment_restarts_in_the_tracking_gear(rate):
    s = Settings()
    ftl = Ftl(s, 200)
    ftl.tick(False, True, 200, False, 0, True, False, True, False, False, False, rate, False)
    assert ftl.step == s.track_step << rate


def test_whole_cycles_start_and_end_on_the_same_change():
    codes = [5, 5, 6, 6, 5, 6, 7, 6, 5, 5, 6, 6]
    first, last = closed_loop.whole_cycles(codes)
    assert (codes[first - 1], codes[first]) == (codes[last - 1], codes[last])
    assert (first, last) == (2, 10)
    assert closed_loop.whole_cycles([4, 4, 5, 6, 7]) is None


def test_ftl_excursion_is_noiseless_and_spans_the_designed_dither():
    params = Parameters.nominal()
    result = closed_loop.ftl_excursion(params, 1, periods=256)
    assert result.held
    assert result.codes[1] - result.codes[0] <= 2
    assert 0 < result.ftl_pp < 4e-12 and 0 < result.sample_pp < 4e-12
    # noise is off, so a second run repeats it exactly
    again = closed_loop.ftl_excursion(params, 1, periods=256)
    assert again.sample_pp == result.sample_pp
