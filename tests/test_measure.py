import numpy as np
import pytest

from ilcmbench import measure
from ilcmbench.measure import MeasurementError

F_REF = 125e6
T_REF = 1 / F_REF
F0 = 32 * F_REF
T0 = 1 / F0
PS = 1e-12


def grid(start, stop, step=2e-12, seed=1):
    """Uneven time points near 2 ps apart, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6 * step, 1.4 * step, int((stop - start) / step * 1.1) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, rising, falling=None):
    """A sine-like clock whose rising zero crossings fall exactly at the given times."""
    rising = np.asarray(rising)
    knots, phases = rising, np.arange(rising.size, dtype=float)
    if falling is not None:
        knots = np.ravel(np.column_stack((rising, falling)))
        phases = np.ravel(np.column_stack((phases, phases + 0.5)))
    slope_first = (phases[1] - phases[0]) / (knots[1] - knots[0])
    slope_last = (phases[-1] - phases[-2]) / (knots[-1] - knots[-2])
    phase = np.interp(time, knots, phases)
    phase = np.where(time < knots[0], phases[0] + (time - knots[0]) * slope_first, phase)
    phase = np.where(time > knots[-1], phases[-1] + (time - knots[-1]) * slope_last, phase)
    return np.sin(2 * np.pi * phase)


def code_history(times, codes):
    return np.asarray(times, dtype=float), np.asarray(codes)


BAD_VECTORS = [None, [], [1.0, np.nan, 3.0], ["a", "b", "c"], [[1.0, 2.0], [3.0, 4.0]]]


# crossings and frequency

def test_crossings_of_a_sine_fall_on_the_known_times():
    time = grid(0, 5e-9)
    phase0 = 0.3
    value = np.sin(2 * np.pi * F0 * time + phase0)
    first = (1 - phase0 / (2 * np.pi)) * T0
    expected = first + T0 * np.arange(20)

    rising = measure.crossings(time, value, 0.0, 1)
    falling = measure.crossings(time, value, 0.0, -1)
    both = measure.crossings(time, value, 0.0, 0)

    assert rising.size == 20
    assert np.max(np.abs(rising - expected)) < 0.01 * PS
    assert np.max(np.abs(falling - (expected[: falling.size] - T0 / 2))) < 0.01 * PS
    assert both.size == rising.size + falling.size
    assert np.all(np.diff(both) > 0)


def test_crossings_at_a_level_on_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    value = np.where(time < 0.5e-9, time, 1e-9 - time) * 1e9
    assert measure.crossings(time, value, 0.2, 1) == pytest.approx([0.2e-9], abs=1e-18)
    assert measure.crossings(time, value, 0.2, -1) == pytest.approx([0.8e-9], abs=1e-18)


@pytest.mark.parametrize("bad", BAD_VECTORS)
def test_crossings_refuse_bad_values(bad):
    with pytest.raises(MeasurementError):
        measure.crossings(np.arange(3.0), bad)
    with pytest.raises(MeasurementError):
        measure.crossings(bad, np.arange(3.0))


def test_crossings_refuse_mismatched_or_unordered_time():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0])
    with pytest.raises(MeasurementError):
        measure.crossings([0.0], [1.0])


def test_frequency_of_a_sine_within_one_ppm():
    f_true = 4.0123e9
    time = grid(0, 100e-9)
    value = np.sin(2 * np.pi * f_true * time + 1.0)
    assert measure.frequency(time, value) / f_true - 1 == pytest.approx(0, abs=1e-6)
    assert measure.frequency(time, value, 20e-9, 60e-9) / f_true - 1 == pytest.approx(0, abs=1e-6)


def test_cubic_crossings_of_a_distorted_sine():
    # a second harmonic bends the wave at its crossings, where the linear fit errs by femtoseconds
    f_true = 4.3e9
    time = np.arange(0, 10e-9, 2e-12)
    value = np.sin(2 * np.pi * f_true * time) + 0.2 * np.sin(4 * np.pi * f_true * time + 0.7)
    fine = np.arange(0, 10e-9, 0.01e-12)
    expected = measure.crossings(fine, np.sin(2 * np.pi * f_true * fine) + 0.2 * np.sin(4 * np.pi * f_true * fine + 0.7))

    linear = measure.crossings(time, value, 0.0, 1)
    cubic = measure.crossings(time, value, 0.0, 1, order=3)

    assert cubic.size == linear.size == expected.size
    assert np.max(np.abs(linear - expected)) > 1e-15
    # the last crossing has no two samples after it, so it keeps its linear time
    assert np.max(np.abs(cubic - expected)[:-1]) < 0.1e-15
    assert measure.frequency(time, value, 2e-9, 3e-9, order=3) / f_true - 1 == pytest.approx(0, abs=1e-7)


def test_crossings_refuse_other_orders():
    with pytest.raises(MeasurementError):
        measure.crossings(np.arange(5.0), np.array([-1.0, -0.5, 0.5, 1.0, 0.5]), order=2)


def test_frequency_needs_three_crossings():
    time = np.linspace(0, 2.2 * T0, 500)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.sin(2 * np.pi * F0 * time + 1.0))
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.ones_like(time))
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.sin(2 * np.pi * F0 * time), start="late")


# band table

def bands(steps=None, spans=None):
    """Bands 20 MHz apart and 90 MHz wide from 4.4 GHz down, with chosen exceptions."""
    step = np.full(31, 20e6)
    span = np.full(32, 90e6)
    for code, value in (steps or {}).items():
        step[code] = value
    for code, value in (spans or {}).items():
        span[code] = value
    low = 4.4e9 - np.concatenate(([0.0], np.cumsum(step)))
    return low, low + span


def test_band_table_of_even_bands():
    low, high = bands()
    table = measure.band_table(low, high)
    assert table["f_max_ghz"] == pytest.approx(4.49)
    assert table["f_min_ghz"] == pytest.approx(4.4 - 31 * 0.02)
    assert table["band_overlap"] == pytest.approx(70 / 90)
    assert table["fine_range_pct"] == pytest.approx(90e6 / 4.4e9 * 100)


@pytest.mark.parametrize("small, smaller", [(5, 20), (20, 5)])
def test_band_table_picks_the_worst_overlap(small, smaller):
    low, high = bands(steps={small: 60e6, smaller: 70e6})
    table = measure.band_table(low, high)
    assert table["band_overlap"] == pytest.approx(20 / 90)
    assert table["band_overlap_band"] == smaller


def test_band_table_gap_is_negative():
    low, high = bands(steps={12: 100e6})
    table = measure.band_table(low, high)
    assert table["band_overlap"] == pytest.approx(-10 / 90)
    assert table["band_overlap_band"] == 12


def test_band_overlap_is_over_the_narrower_span():
    low, high = bands(spans={10: 60e6})
    table = measure.band_table(low, high)
    assert table["band_overlap"] == pytest.approx(40 / 60)
    assert table["band_overlap_band"] == 9


@pytest.mark.parametrize("first, second", [(70e6, 60e6), (60e6, 70e6)])
def test_band_table_picks_the_narrowest_fine_range(first, second):
    low, high = bands(spans={3: first, 25: second})
    table = measure.band_table(low, high)
    expected = min(first / 4.34e9, second / 3.9e9) * 100
    assert table["fine_range_pct"] == pytest.approx(expected)
    assert table["fine_range_band"] == (25 if second / 3.9e9 < first / 4.34e9 else 3)


def test_band_table_refuses_bad_input():
    low, high = bands()
    with pytest.raises(MeasurementError):
        measure.band_table(high, low)
    with pytest.raises(MeasurementError):
        measure.band_table(low[:31], high[:31])
    for bad in BAD_VECTORS:
        with pytest.raises(MeasurementError):
            measure.band_table(bad, high)
        with pytest.raises(MeasurementError):
            measure.band_table(low, bad)


# fine bank

UNITS = 5.0e6 + 10e3 * np.arange(15)
BITS = np.array([181e3, 362e3, 730e3, 1.41e6, 2.9e6])


def test_superpose_orders_units_and_bits():
    codes = measure.superpose(4.0e9, UNITS, BITS)
    assert codes.shape == (512,)
    assert codes[0] == 4.0e9
    assert codes[1] == pytest.approx(4.0e9 + BITS[0])
    assert codes[16] == pytest.approx(4.0e9 + BITS[4])
    assert codes[32] == pytest.approx(4.0e9 + UNITS[0])
    assert codes[33] == pytest.approx(4.0e9 + UNITS[0] + BITS[0])
    assert codes[3 * 32 + 0b10110] == pytest.approx(4.0e9 + UNITS[:3].sum() + BITS[[1, 2, 4]].sum())
    assert codes[511] == pytest.approx(4.0e9 + UNITS.sum() + BITS.sum())


def test_superpose_keeps_the_sign_of_a_delta():
    codes = measure.superpose(4.0e9, UNITS, -BITS)
    assert codes[31] == pytest.approx(4.0e9 - BITS.sum())


def test_superpose_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.superpose(4.0e9, UNITS[:14], BITS)
    with pytest.raises(MeasurementError):
        measure.superpose(4.0e9, UNITS, np.append(BITS, 1e6))
    with pytest.raises(MeasurementError):
        measure.superpose(-4.0e9, UNITS, BITS)
    with pytest.raises(MeasurementError):
        measure.superpose(None, UNITS, BITS)
    for bad in BAD_VECTORS:
        with pytest.raises(MeasurementError):
            measure.superpose(4.0e9, bad, BITS)
        with pytest.raises(MeasurementError):
            measure.superpose(4.0e9, UNITS, bad)


def ramp(special):
    """512 codes rising 40 ppm a step, with chosen steps (ppm of the lower code, negative for a fall)."""
    steps = np.full(511, 40.0)
    for code, value in special.items():
        steps[code] = value
    codes = [4.0e9]
    for step in steps:
        ratio = 1 + abs(step) * 1e-6
        codes.append(codes[-1] * ratio if step > 0 else codes[-1] / ratio)
    return np.array(codes)


@pytest.mark.parametrize("special, expected", [
    ({100: 90.0, 400: -70.0}, 90.0),
    ({100: 70.0, 400: -90.0}, 90.0),
    ({100: -90.0, 400: 70.0}, 90.0),
])
def test_fine_step_picks_the_largest_step_of_either_sign(special, expected):
    assert measure.fine_step_ppm(ramp(special)) == pytest.approx(expected, rel=1e-9)


def test_fine_step_of_superposed_codes():
    codes = measure.superpose(4.0e9, np.full(15, 5.76e6), [180e3, 360e3, 720e3, 1.44e6, 2.88e6])
    assert measure.fine_step_ppm(codes) == pytest.approx(180e3 / 4.0e9 * 1e6)


def test_fine_step_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.fine_step_ppm([4.0e9])
    with pytest.raises(MeasurementError):
        measure.fine_step_ppm([4.0e9, 0.0, 4.1e9])
    for bad in BAD_VECTORS:
        with pytest.raises(MeasurementError):
            measure.fine_step_ppm(bad)


# spur

SPUR_START = 20e-9
SPUR_STOP = SPUR_START + 32 * T_REF


@pytest.fixture(scope="module")
def spur_time():
    return grid(0, 300e-9)


def tone(time, offset, dbc):
    return 10 ** (dbc / 20) * np.sin(2 * np.pi * (F0 + offset) * time + 0.7)


def test_spur_of_am_sidebands(spur_time):
    depth = 2 * 10 ** (-50 / 20)
    value = (1 + depth * np.cos(2 * np.pi * F_REF / 4 * spur_time)) * np.sin(2 * np.pi * F0 * spur_time)
    assert measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(-50, abs=0.5)


def test_spur_of_pm_sidebands(spur_time):
    index = 2 * 10 ** (-50 / 20)
    value = 0.4 * np.sin(2 * np.pi * F0 * spur_time + index * np.sin(2 * np.pi * F_REF / 4 * spur_time))
    assert measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(-45.0, -55.0), (-55.0, -45.0)])
def test_spur_picks_the_worst_sideband(spur_time, upper, lower):
    value = np.sin(2 * np.pi * F0 * spur_time)
    value += tone(spur_time, 3 * F_REF / 4, upper) + tone(spur_time, -2 * F_REF / 4, lower)
    offsets, levels = measure.spur_levels(spur_time, value, F_REF, SPUR_START, SPUR_STOP)
    assert measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(-45, abs=0.2)
    assert levels[offsets == 3 * F_REF / 4][0] == pytest.approx(upper, abs=0.2)
    assert levels[offsets == -2 * F_REF / 4][0] == pytest.approx(lower, abs=0.2)


def test_spur_reaches_twice_the_reference(spur_time):
    value = np.sin(2 * np.pi * F0 * spur_time) + tone(spur_time, -2 * F_REF, -48)
    assert measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(-48, abs=0.2)


def test_spur_ignores_offsets_off_the_quarter_grid(spur_time):
    value = np.sin(2 * np.pi * F0 * spur_time)
    value += tone(spur_time, F_REF / 8, -40) + tone(spur_time, F_REF / 4, -60)
    assert measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(-60, abs=0.5)


def test_spur_refuses_bad_windows(spur_time):
    value = np.sin(2 * np.pi * F0 * spur_time)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_START + 31.5 * T_REF)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, value, F_REF, SPUR_START, SPUR_START + 30 * T_REF)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, value, F_REF, 100e-9, 100e-9 + 32 * T_REF)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, np.sin(np.pi * F0 * spur_time), F_REF, SPUR_START, SPUR_STOP)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, value, "125M", SPUR_START, SPUR_STOP)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, value, F_REF, None, SPUR_STOP)
    garbled = value.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasurementError):
        measure.spur_dbc(spur_time, garbled, F_REF, SPUR_START, SPUR_STOP)


# deterministic jitter

def test_dj_of_a_periodic_timing_pattern():
    time = grid(0, 300e-9)
    amplitude = 1.0 * PS
    rising = 0.1 * T0 + T0 * np.arange(1210)
    rising += amplitude * np.sin(2 * np.pi * F_REF / 4 * rising)
    value = clock(time, rising)
    assert measure.dj_pp_ps(time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(2.0, abs=0.05)


def test_dj_shows_a_frequency_error():
    time = grid(0, 300e-9)
    value = np.sin(2 * np.pi * F0 * (1 + 50e-6) * time)
    edges = measure.crossings(time, value)
    count = np.count_nonzero((edges >= SPUR_START) & (edges <= SPUR_STOP))
    expected = (count - 1) * T0 * (1 - 1 / (1 + 50e-6)) / PS
    assert expected == pytest.approx(12.8, abs=0.05)
    assert measure.dj_pp_ps(time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(expected, abs=0.05)


def test_dj_reads_rising_edges_only():
    time = grid(0, 300e-9)
    rising = 0.1 * T0 + T0 * np.arange(1210)
    pattern = np.where(np.arange(rising.size) % 8 == 0, 2.0 * PS, 0.0)
    falling = rising + T0 / 2 + pattern
    value = clock(time, rising, falling)
    assert measure.dj_pp_ps(time, value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(0.0, abs=0.05)
    assert measure.dj_pp_ps(time, -value, F_REF, SPUR_START, SPUR_STOP) == pytest.approx(2.0, abs=0.05)


def test_dj_refuses_bad_input():
    time = grid(0, 50e-9)
    value = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasurementError):
        measure.dj_pp_ps(time, value, F_REF, 30e-9, 20e-9)
    with pytest.raises(MeasurementError):
        measure.dj_pp_ps(time, np.zeros_like(time), F_REF, 10e-9, 40e-9)
    with pytest.raises(MeasurementError):
        measure.dj_pp_ps(time, value, None, 10e-9, 40e-9)
    with pytest.raises(MeasurementError):
        measure.dj_pp_ps(time, value, F_REF, 10e-9, [40e-9, 45e-9])
    for bad in BAD_VECTORS:
        with pytest.raises(MeasurementError):
            measure.dj_pp_ps(time, bad, F_REF, 10e-9, 40e-9)


# phase errors and lock

DELAY = 37 * PS
PATTERN = np.array([0.0, 3.0, -2.0, 1.0]) * PS


def locked_output(periods, pattern=PATTERN, ppm=0.0, steps=None):
    """Time points and an output clock with a timing offset for each reference period.

    The offset changes half a reference period away from the edges, so the phase kinks
    of the constructed clock stay clear of the crossings that are measured.
    """
    cycles = np.arange(-8, 32 * periods + 40)
    period_of_cycle = np.floor_divide(cycles + 16, 32)
    offset = pattern[period_of_cycle % pattern.size]
    if steps is not None:
        offset = offset + np.where(period_of_cycle >= steps[0], steps[1], 0.0)
    rising = DELAY + cycles * T0 / (1 + ppm * 1e-6) + offset
    time = grid(-2e-9, (periods + 1) * T_REF)
    return time, clock(time, rising)


def test_phase_errors_follow_the_output_timing():
    time, value = locked_output(12)
    edges = T_REF * np.arange(12)
    error = measure.phase_errors(time, value, edges, F_REF, DELAY)
    assert np.max(np.abs(error - np.resize(PATTERN, 12))) < 0.01 * PS


def test_phase_errors_do_not_depend_on_the_crossing_picked():
    time, value = locked_output(12)
    edges = T_REF * np.arange(12)
    centred = measure.phase_errors(time, value, edges, F_REF, DELAY)
    for offset in (DELAY + T0 / 2, DELAY - T0 / 2 + 1 * PS, 0.0):
        error = measure.phase_errors(time, value, edges, F_REF, offset)
        assert np.ptp(error - centred) < 1e-3 * PS


@pytest.mark.parametrize("ppm", [2000.0, -2000.0, 30000.0])
def test_phase_errors_of_a_slipping_clock_ramp(ppm):
    time, value = locked_output(24, pattern=np.zeros(1), ppm=ppm)
    error = measure.phase_errors(time, value, T_REF * np.arange(24), F_REF, DELAY)
    drift = T_REF * ppm * 1e-6
    assert np.diff(error) == pytest.approx(np.full(23, -drift), abs=0.1 * PS + T0 * abs(ppm) * 1e-6)
    assert abs(error[-1]) > T0


def test_phase_errors_refuse_bad_edges():
    time, value = locked_output(12)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, value, T_REF / 2 * np.arange(12), F_REF, DELAY)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, value, T_REF * np.arange(20), F_REF, DELAY)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, value, [-3e-9], F_REF, DELAY)
    for bad in BAD_VECTORS:
        with pytest.raises(MeasurementError):
            measure.phase_errors(time, value, bad, F_REF, DELAY)
    with pytest.raises(MeasurementError):
        measure.phase_errors(time, np.zeros_like(value), T_REF * np.arange(12), F_REF, DELAY)


# lock over whole limit cycles

EDGES = 24
SAMPLE = 1.1e-9
LAG = 4 * PS
POST_BLANK = np.arange(EDGES) % 4 == 3
BLANKED = np.arange(EDGES) % 4 == 2
DECISIONS = np.where(np.arange(EDGES) % 3 == 0, 1, 0)
FTL_DITHER = code_history(T_REF * np.arange(0, EDGES, 4), np.where(np.arange(6) % 3 == 1, 201, 200))
DLL_DITHER = code_history(T_REF * np.arange(0, EDGES, 8), [77, 78, 77])


def locked_record(shifts=None, half_period=False, k=1, ppm=0.0):
    """A tank whose rising crossings sit on the samples, with the pulse one DCO period plus LAG later.

    shifts moves the tank's timing from a given edge on; half_period puts the samples on falling
    crossings, and k = 0 puts the pulses on the sampled crossing itself.
    """
    edges = T_REF * np.arange(EDGES)
    samples = edges + SAMPLE
    cycles = np.arange(-8, 32 * EDGES + 40)
    rising = SAMPLE + cycles * T0 / (1 + ppm * 1e-6)
    if shifts is not None:
        at, shift = shifts
        rising = rising + np.where(rising > at * T_REF, shift, 0.0)
    if half_period:
        rising = rising + T0 / 2
    time = grid(-1e-9, EDGES * T_REF)
    tank = clock(time, rising)
    pulses = samples + k * T0 + LAG
    pulses = np.where(BLANKED, np.nan, pulses)
    return time, tank, edges, samples, pulses


def judge_record(record, decisions=DECISIONS, ftl=FTL_DITHER, dll=DLL_DITHER, **options):
    time, tank, edges, samples, pulses = record
    return measure.judge_lock(time, tank, time, tank, edges, samples, pulses, F_REF, LAG, decisions, POST_BLANK,
                              ftl, dll, **options)


def test_lock_over_limit_cycles():
    result = judge_record(locked_record())
    assert result.locked, result.summary()
    assert abs(result.frequency_error_ppm) < 0.1


def test_a_code_move_that_shifts_the_phase_is_still_locked():
    ftl = code_history(T_REF * np.array([0.0, 10.0, 18.0]), [200, 201, 199])
    result = judge_record(locked_record(shifts=(10, 2 * PS)), ftl=ftl)
    assert result.locked, result.summary()


def test_a_lock_on_the_falling_crossing_fails():
    result = judge_record(locked_record(half_period=True))
    assert not result.locked
    assert any("rising tank crossing" in reason for reason in result.reasons)


def test_a_lock_at_k_zero_fails():
    result = judge_record(locked_record(k=0))
    assert not result.locked
    assert any("one DCO period" in reason for reason in result.reasons)


def test_a_sample_off_by_an_eighth_period_fails_and_just_inside_passes():
    assert not judge_record(locked_record(shifts=(-1, -T0 / 8 - 1 * PS))).locked
    assert judge_record(locked_record(shifts=(-1, -T0 / 8 + 1 * PS))).locked


@pytest.mark.parametrize("ppm", [25.0, -25.0])
def test_frequency_limit_is_twenty_ppm(ppm):
    result = judge_record(locked_record(ppm=ppm))
    assert not result.locked
    assert any("ppm" in reason for reason in result.reasons)


@pytest.mark.parametrize("which", ["FTL", "DLL"])
def test_decisions_of_one_sign_are_not_locked(which):
    decisions = DECISIONS.copy()
    decisions[POST_BLANK if which == "FTL" else ~POST_BLANK] = 1
    result = judge_record(locked_record(), decisions=decisions)
    assert not result.locked
    assert any(which in reason for reason in result.reasons)
    assert judge_record(locked_record(), decisions=decisions, limit_cycles=False).locked


def test_codes_beyond_their_dither_are_not_locked():
    ftl = code_history(T_REF * np.arange(0, EDGES, 4), [200, 201, 202, 203, 202, 201])
    result = judge_record(locked_record(), ftl=ftl)
    assert not result.locked
    assert any("FTL code spans 3" in reason for reason in result.reasons)
    dll = code_history([0.0, 9 * T_REF], [77, 74])
    assert not judge_record(locked_record(), dll=dll).locked


def test_an_unlocked_record_gives_no_spur_or_jitter():
    record = locked_record(ppm=2000.0)
    result = judge_record(record)
    assert not result.locked
    time, tank = record[0], record[1]
    assert measure.window_figures(result, time, tank, F_REF, 2 * T_REF, 14 * T_REF) is None
    locked = judge_record(locked_record())
    time, tank = locked_record()[:2]
    spur, jitter = measure.window_figures(locked, time, tank, F_REF, 2 * T_REF, 14 * T_REF)
    assert spur < -100 and jitter < 0.05


def test_judge_lock_refuses_bad_input():
    time, tank, edges, samples, pulses = locked_record()
    with pytest.raises(MeasurementError):
        measure.judge_lock(time, tank, time, tank, edges, samples[:-1], pulses, F_REF, LAG, DECISIONS, POST_BLANK,
                           FTL_DITHER, DLL_DITHER)
    with pytest.raises(MeasurementError):
        measure.judge_lock(time, tank, time, tank, edges, samples, np.full(EDGES, np.nan), F_REF, LAG, DECISIONS,
                           POST_BLANK, FTL_DITHER, DLL_DITHER)
    with pytest.raises(MeasurementError):
        measure.judge_lock(time, tank, time, tank, edges, samples, pulses, F_REF, LAG, DECISIONS, POST_BLANK,
                           code_history([5 * T_REF], [200]), DLL_DITHER)
    for bad in BAD_VECTORS:
        with pytest.raises((MeasurementError, ValueError)):
            measure.judge_lock(time, tank, time, tank, bad, samples, pulses, F_REF, LAG, DECISIONS, POST_BLANK,
                               FTL_DITHER, DLL_DITHER)


# decisions, counts and corrections

def test_edge_decisions_follow_the_read_latency():
    edges = T_REF * np.arange(8)
    reads = edges[[2, 4, 6]] + 0.4e-9
    decisions = measure.edge_decisions(reads, [1, 0, 1], [0, 1, 1], edges)
    assert list(decisions) == [1, 0, 0, 1, 1, 1, -1, -1]
    with pytest.raises(MeasurementError):
        measure.edge_decisions(reads, [1, 2, 1], [0, 1, 1], edges)


def test_count_per_period_sees_a_missing_cycle():
    time, tank, edges = locked_record()[:3]
    assert list(measure.count_per_period(time, tank, edges[:6], F_REF)) == [32] * 5
    slow = locked_record(ppm=-40000.0)
    counts = measure.count_per_period(slow[0], slow[1], edges[:6], F_REF)
    assert 31 in counts


def test_net_vote_signs():
    assert measure.net_vote([0, 0, 1]) == pytest.approx(-1 / 3)
    assert measure.net_vote([1, 1, 0]) == pytest.approx(1 / 3)
    assert measure.net_vote([1, 1, 1]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        measure.net_vote([])
    with pytest.raises(MeasurementError):
        measure.net_vote([1, 2])


def test_whole_cycle_window_finds_the_latest_repeat():
    # settling 195 -> 193, then a limit cycle 193 .. 195 of 32 edges (as the tt settling run's codes)
    codes = [195] * 9 + [194] * 8 + [193] * 16 + [194] * 8 + [195] * 16 + [194] * 8 + [193] * 16 + [194] * 8
    # changes: 9 (195-194), 17 (194-193), 33 (193-194), 41 (194-195), 57 (195-194), 65 (194-193), 81 (193-194)
    assert measure.whole_cycle_window(codes, 88, 16) == (33, 81)
    assert measure.whole_cycle_window(codes, 70, 16) == (17, 65)
    assert measure.whole_cycle_window(codes, 60, 16) == (9, 57)
    # the cycle must be at least as long as asked
    assert measure.whole_cycle_window(codes, 88, 49) is None


def test_whole_cycle_window_rejects_a_walk_and_a_still_code():
    walk = [200] * 8 + [201] * 8 + [202] * 8 + [203] * 8
    assert measure.whole_cycle_window(walk, 31, 4) is None
    assert measure.whole_cycle_window([128] * 40, 39, 16) is None
    # a change back and forth is not a cycle: the directions differ
    assert measure.whole_cycle_window([5] * 8 + [6] * 8 + [5] * 8, 23, 4) is None
    with pytest.raises(MeasurementError):
        measure.whole_cycle_window([1.5, 2.5], 1, 1)
    with pytest.raises(MeasurementError):
        measure.whole_cycle_window([1, 2, 3], 3, 1)


# lock of a short window judged from phase

WINDOW = slice(0, 13)


def judge_window(record, drift_limit=3 * PS):
    time, tank, edges, samples, pulses = record
    return measure.judge_phase_lock(time, tank, time, tank, edges[WINDOW], samples[WINDOW], pulses[WINDOW], F_REF,
                                    LAG, DECISIONS[WINDOW], POST_BLANK[WINDOW], FTL_DITHER, DLL_DITHER, 4,
                                    drift_limit)


def test_a_two_ps_drift_over_two_gating_periods_is_locked():
    # 2 ps over 64 ns is 31.25 ppm, beyond the 20 ppm bound of a long window
    record = locked_record(ppm=2 * PS / (8 * T_REF) * 1e6)
    result = judge_window(record)
    assert result.locked, result.summary()
    assert result.frequency_error_ppm == pytest.approx(31.25, abs=0.5)
    assert np.allclose(result.gating_drift_s, 2 * PS, atol=0.05 * PS)
    time, tank, edges, samples, pulses = record
    bound = measure.judge_lock(time, tank, time, tank, edges[WINDOW], samples[WINDOW], pulses[WINDOW], F_REF, LAG,
                               DECISIONS[WINDOW], POST_BLANK[WINDOW], FTL_DITHER, DLL_DITHER, limit_cycles=False)
    assert not bound.locked


def test_a_drift_of_the_jitter_limit_is_not_locked():
    result = judge_window(locked_record(ppm=-3.2 * PS / (8 * T_REF) * 1e6))
    assert not result.locked
    assert any("gating phase" in reason for reason in result.reasons)
    assert judge_window(locked_record(ppm=-2.8 * PS / (8 * T_REF) * 1e6)).locked


def test_a_lost_cycle_in_a_short_window_is_not_locked():
    # the tank loses one whole period between edges 5 and 6, so every sample still sits on a crossing
    result = judge_window(locked_record(shifts=(5.5, T0)))
    assert not result.locked
    assert any("cycles per reference period" in reason for reason in result.reasons)


def test_a_step_inside_the_window_moves_one_gating_phase_only_once():
    # a crossing 2.5 ps later leaves every sample 2.5 ps earlier against it
    result = judge_window(locked_record(shifts=(6.5, 2.5 * PS)))
    assert result.locked, result.summary()
    assert np.allclose(result.gating_drift_s, -2.5 * PS, atol=0.05 * PS)
    assert not judge_window(locked_record(shifts=(6.5, 3.5 * PS))).locked


def test_gating_drift_needs_two_whole_gating_periods():
    assert list(measure.gating_drift(np.arange(9.0), 4)) == [4.0] * 4
    with pytest.raises(MeasurementError):
        measure.gating_drift(np.arange(5.0), 4)
    with pytest.raises(MeasurementError):
        measure.gating_drift(np.arange(10.0), 4)


def test_spur_and_jitter_need_both_runs_locked():
    record = locked_record()
    time, tank = record[:2]
    held = judge_window(record)
    assert held.locked
    unsettled = judge_record(locked_record(ppm=2000.0))
    assert not unsettled.locked
    assert measure.loop_figures(unsettled, held, time, tank, F_REF, 0.0, 12 * T_REF) is None
    assert measure.loop_figures(None, held, time, tank, F_REF, 0.0, 12 * T_REF) is None
    settled = judge_record(locked_record())
    spur, jitter = measure.loop_figures(settled, held, time, tank, F_REF, 0.0, 12 * T_REF)
    assert spur < -100 and jitter < 0.05
    lost = judge_window(locked_record(shifts=(5.5, T0)))
    assert measure.loop_figures(settled, lost, time, tank, F_REF, 0.0, 12 * T_REF) is None
