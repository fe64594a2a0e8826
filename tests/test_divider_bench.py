import numpy as np

from ilcmbench import divider

F_IN = 4e9
VDD = 1.71
START = 10e-9


def waves(ratio=64, stop_after=None, cycles=520, step=2e-12):
    """A tank sine and a square div64 that toggles every ratio/2 tank periods, optionally stuck after some time."""
    time = np.arange(0.0, cycles / F_IN, step)
    tank = np.sin(2 * np.pi * F_IN * time + 0.3)
    halves = np.floor(F_IN * time * 2 / ratio)
    if stop_after is not None:
        halves = np.minimum(halves, np.floor(F_IN * stop_after * 2 / ratio))
    div64 = VDD * (halves % 2)
    return time, tank, div64


def test_a_divide_by_64_counts_64_in_every_period():
    whole, head, tail = divider.period_counts(*waves(), VDD, START)
    assert len(whole) >= 5
    assert set(whole.tolist()) == {64}
    assert divider.count_error(whole, head, tail) == 0


def test_a_wrong_ratio_misses():
    whole, head, tail = divider.period_counts(*waves(ratio=66), VDD, START)
    assert divider.count_error(whole, head, tail) == 2


def test_a_divider_that_stops_misses_on_the_tail():
    whole, head, tail = divider.period_counts(*waves(stop_after=60e-9), VDD, START)
    assert divider.count_error(whole, head, tail) > 0


def test_a_div64_that_never_moves_misses_by_the_whole_window():
    time, tank, div64 = waves()
    whole, head, tail = divider.period_counts(time, tank, np.zeros_like(div64), VDD, START)
    assert len(whole) == 0
    assert divider.count_error(whole, head, tail) > 300
