import numpy as np
import pytest

from ilcmbench import inject
from ilcmbench.measure import MeasurementError

F_FREE = 4.0e9
T_DCO = 1 / F_FREE
HALF = T_DCO / 2
T_REF = 32 / (F_FREE * (1 - 0.006))
VDD = 1.8
PS = 1e-12
WIDTH = 55e-12
# a g with unequal terms, so a swapped sign, a swapped term or a factor of 2 shows
TRUE = np.array([1.0, -0.8, 4.0, 0.6, -0.4]) * PS


def record(coefficients=TRUE, pulses=28, sign=1, step=2e-12, seed=3, later=None, split=None):
    """Tank voltage and inj_n whose crossing grid moves by g(x) after each pulse, settling over 1 ns.

    With later and split, the pulses from number split on move it by the g of later.
    """
    rng = np.random.default_rng(seed)
    stop = 6.5e-9 + (pulses + 0.3) * T_REF
    steps = rng.uniform(0.6 * step, 1.4 * step, int(stop / step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    centres = 6.5e-9 + np.arange(pulses) * T_REF
    anchor = 0.3 * T_DCO
    shift = np.zeros_like(time)
    moved = 0.0
    for index, centre in enumerate(centres):
        crossing = anchor + moved + np.round((centre - anchor - moved) / HALF) * HALF
        x = inject.wrap(centre - crossing, HALF)
        g = later if later is not None and index >= split else coefficients
        delay = sign * inject.evaluate(g, HALF, x)[0]
        shift += delay * np.clip((time - centre) / 1e-9, 0, 1)
        moved += delay
    diff = 0.6 * np.sin(2 * np.pi * F_FREE * (time - anchor - shift))
    inj_n = np.full_like(time, VDD)
    for centre in centres:
        depth = np.clip((WIDTH / 2 + 10e-12 - np.abs(time - centre)) / 20e-12, 0, 1)
        inj_n -= VDD * depth
    waves = {"time": time, "v(tank_p)": 1.4 + diff / 2, "v(tank_n)": 1.4 - diff / 2, "v(inj_n)": inj_n}
    return waves


def test_known_shift_per_pulse():
    response = inject.reduce_waves(record(), VDD, T_REF, 1e-9, 6.3e-9)
    assert response.x.size == 27
    assert np.ptp(response.x) > 0.6 * HALF
    assert response.f_free == pytest.approx(F_FREE, rel=1e-5)
    assert response.width == pytest.approx(WIDTH, abs=1e-12)
    expected = inject.evaluate(TRUE, HALF, response.x)
    assert np.max(np.abs(response.delay - expected)) < 0.02 * PS
    assert response.coefficients() == pytest.approx(TRUE, abs=0.03 * PS)
    assert response.amplitude == pytest.approx(0.6, rel=0.01)
    assert response.common_mode == pytest.approx(1.4, abs=0.01)


def test_two_codes_in_one_record():
    later = np.array([2.0, -1.2, 6.0, 0.2, -0.7]) * PS
    first, second = inject.reduce_waves(record(pulses=16, later=later, split=8), VDD, T_REF, 1e-9, 6.3e-9, split=8)
    assert first.x.size == 8 and second.x.size == 7
    assert first.coefficients() == pytest.approx(TRUE, abs=0.03 * PS)
    assert second.coefficients() == pytest.approx(later, abs=0.03 * PS)


def test_swapped_sign_is_caught():
    response = inject.reduce_waves(record(sign=-1), VDD, T_REF, 1e-9, 6.3e-9)
    assert response.coefficients() == pytest.approx(-TRUE, abs=0.03 * PS)
    assert not np.allclose(response.coefficients(), TRUE, atol=0.5 * PS)


def test_stable_point_and_slope():
    coefficients = np.array([0, 0, 5 * PS, 0, 0])
    x, beta = inject.stable_point(coefficients, HALF)
    assert x == pytest.approx(0, abs=0.01 * PS)
    assert beta == pytest.approx(5 * PS * 2 * np.pi / HALF, rel=1e-3)
    x, beta = inject.stable_point(coefficients, HALF, walk=2.5 * PS)
    assert x == pytest.approx(HALF / 12, rel=1e-3)
    assert inject.stable_point(coefficients, HALF, walk=6 * PS) is None
    assert inject.lock_range(coefficients, HALF) == pytest.approx((-5 * PS, 5 * PS), rel=1e-4, abs=0)


def test_pulse_without_stable_point():
    # a pulse that only ever delays the tank, as in the 110 ps case of the review bench
    assert inject.stable_point(np.array([3 * PS, 0, 1 * PS, 0, 0]), HALF) is None


def test_missing_record_fails():
    waves = record()
    del waves["v(inj_n)"]
    with pytest.raises(MeasurementError):
        inject.reduce_waves(waves, VDD, T_REF, 1e-9, 6.3e-9)


def test_garbled_record_fails():
    waves = record()
    waves["v(tank_p)"][len(waves["time"]) // 2] = np.nan
    with pytest.raises(MeasurementError):
        inject.reduce_waves(waves, VDD, T_REF, 1e-9, 6.3e-9)


def test_noisy_tank_fails():
    waves = record()
    rng = np.random.default_rng(5)
    waves["v(tank_p)"] = waves["v(tank_p)"] + 0.2 * rng.standard_normal(waves["time"].size)
    with pytest.raises(MeasurementError):
        inject.reduce_waves(waves, VDD, T_REF, 1e-9, 6.3e-9)


def test_no_pulses_fails():
    waves = record()
    waves["v(inj_n)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasurementError):
        inject.reduce_waves(waves, VDD, T_REF, 1e-9, 6.3e-9)
