"""The TRACK gear in the model's copy of dll_control: when it takes the larger step."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.logic import Dll, Settings  # noqa: E402


def tracking(fine=128):
    dll = Dll(Settings(), 3, fine)
    dll.tick_track(0, False)
    return dll


def window(dll, cycles_per_period, votes):
    """One TRACK window of 16 gating periods; votes(cycle) gives each cycle's vote. Returns the fine code after it."""
    cycles = 16 * cycles_per_period
    for cycle in range(cycles):
        dll.tick_track(votes(cycle), (cycle + 1) % cycles_per_period == 0)
    return dll.fine


def net(total):
    """Votes over a window that add up to a net total, spread from the first cycle."""
    return lambda cycle: (2 if cycle < total // 2 else 0) + (1 if cycle == total // 2 and total % 2 else 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_second_strong_window_of_one_sign_takes_the_larger_step(sign):
    dll = tracking()
    assert window(dll, 4, lambda cycle: 2 * sign) == 128 + sign
    assert window(dll, 4, lambda cycle: 2 * sign) == 128 + 5 * sign
    assert window(dll, 4, lambda cycle: 2 * sign) == 128 + 9 * sign


def test_a_weak_window_moves_one_code():
    dll = tracking()
    window(dll, 4, net(40))
    assert window(dll, 4, net(31)) == 130
    assert window(dll, 4, net(32)) == 134


def test_a_reversal_starts_again_with_one_code():
    dll = tracking()
    window(dll, 4, lambda cycle: 2)
    window(dll, 4, lambda cycle: 2)
    assert window(dll, 4, lambda cycle: -2) == 132


def test_one_edge_in_two_never_takes_the_larger_step():
    dll = tracking()
    for k in range(1, 6):
        assert window(dll, 1, lambda cycle: 1) == 128 + k
