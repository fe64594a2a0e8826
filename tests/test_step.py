import math

import numpy as np
import pytest

from ilcmbench import measure
from ilcmbench.measure import MeasurementError
from model.loop_model import Injection, held_codes_response

F_REF = 125e6
T_REF = 1 / F_REF
F_DCO = 32 * F_REF
PS = 1e-12


def linear_g(beta):
    """g(x) = beta x near x = 0, as the first harmonic of a half period."""
    half = 0.5 / F_DCO
    return Injection([0.0, 0.0, beta * half / (2 * math.pi), 0.0, 0.0], half)


# step errors

def test_step_errors_cancel_the_gating_pattern():
    pattern = np.array([1.0, 3.0, -2.0, 0.5]) * PS
    timing = np.concatenate((pattern, pattern, pattern + 20 * PS, pattern + 5 * PS))
    errors = measure.step_errors(timing, 8, 4, 250 * PS)
    assert np.allclose(errors / PS, [20] * 4 + [5] * 4, rtol=0, atol=1e-9)


def test_step_errors_wrap_across_the_period():
    timing = np.array([120, 120, -120, -125]) * PS
    errors = measure.step_errors(timing, 2, 2, 250 * PS)
    assert np.allclose(errors / PS, [10, 5], rtol=0, atol=1e-9)


def test_step_errors_need_a_period_before_the_step():
    with pytest.raises(MeasurementError):
        measure.step_errors(np.zeros(6), 3, 4, 250 * PS)
    with pytest.raises(MeasurementError):
        measure.step_errors([0.0, float("nan"), 0.0, 0.0, 0.0], 4, 4, 250 * PS)


# settling time and peak

def test_settling_time_of_a_known_exponential():
    times = 1e-6 + np.arange(9) * T_REF
    for tau in (20e-9, 40e-9):
        errors = -20 * PS * np.exp(-(times - times[0]) / tau)
        fitted, start = measure.settling_time(times, errors)
        assert fitted == pytest.approx(tau, rel=1e-6, abs=0)
        assert start == pytest.approx(-20 * PS, rel=1e-6, abs=0)


def test_settling_time_rejects_an_error_that_grows_and_garbled_input():
    times = np.arange(8) * T_REF
    with pytest.raises(MeasurementError):
        measure.settling_time(times, 5 * PS * np.exp(times / 30e-9))
    with pytest.raises(MeasurementError):
        measure.settling_time(times[::-1], 5 * PS * np.exp(-times / 30e-9))
    with pytest.raises(MeasurementError):
        measure.settling_time(times[:3], [3 * PS, 2 * PS, 1 * PS])


def test_peak_error_starts_at_the_first_injected_edge():
    errors = np.array([20, 15, -16, 4]) * PS
    assert measure.peak_error(errors, 0) == pytest.approx(20 * PS, abs=0)
    assert measure.peak_error(errors, 1) == pytest.approx(16 * PS, abs=0)
    with pytest.raises(MeasurementError):
        measure.peak_error(errors, 4)


def test_disagreement_in_both_orders():
    assert measure.disagreement_pct(40e-9, 50e-9) == pytest.approx(25.0)
    assert measure.disagreement_pct(50e-9, 40e-9) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        measure.disagreement_pct(0.0, 1.0)


# the model at held codes

def test_held_codes_response_of_a_linear_g_decays_by_one_minus_beta():
    beta = 0.3
    count = 10
    shifts = np.zeros(count)
    # a small step keeps g on its linear part
    shifts[1:] = 0.5 * PS
    theta = held_codes_response(linear_g(beta), F_DCO, F_REF, 0.0, 0.0, [True] * count, shifts)
    # the step's own sample comes before its pulse
    assert theta[1] == pytest.approx(0.5 * PS, rel=1e-9, abs=0)
    assert theta[2] == pytest.approx(0.5 * PS * (1 - beta), rel=1e-3, abs=0)
    assert theta[6] == pytest.approx(0.5 * PS * (1 - beta) ** 5, rel=1e-3, abs=0)
    tau, _ = measure.settling_time(np.arange(1, count) * T_REF, theta[1:])
    assert tau == pytest.approx(-T_REF / math.log(1 - beta), rel=1e-3, abs=0)


def test_held_codes_response_waits_on_a_blanked_edge():
    shifts = np.full(4, 20 * PS)
    shifts[0] = 0.0
    theta = held_codes_response(linear_g(0.3), F_DCO, F_REF, 0.0, 0.0, [True, False, True, True], shifts)
    assert theta[2] == pytest.approx(theta[1], rel=1e-9, abs=0)
    assert theta[3] < theta[2] - 1 * PS


def test_held_codes_response_walks_with_a_frequency_offset():
    # without pulses the sample moves by epsilon T_ref an edge
    epsilon = 100e-6
    theta = held_codes_response(linear_g(0.3), F_DCO * (1 + epsilon), F_REF, 0.0, 0.0, [False] * 3, np.zeros(3))
    assert theta[2] - theta[1] == pytest.approx(epsilon * T_REF, rel=1e-3, abs=0)


# the bench's comparison

def synthetic_run(beta, settle_from=0.0, direction=1):
    from ilcmbench import step
    count = step.LEAD_EDGES + step.SEGMENT_EDGES
    rises = 14e-9 + np.arange(count) * T_REF
    shifts = np.where(np.arange(count) >= step.LEAD_EDGES, direction * step.STEP_S, 0.0)
    injected = np.array([(k - 2) % step.GATING != 0 for k in range(count)])
    # three half periods after the edge, where the linear g has its stable point
    delay = 375 * PS
    pulses = np.where(injected, rises + delay, np.nan)
    timing = held_codes_response(linear_g(beta), F_DCO, F_REF, delay, settle_from, injected, shifts)
    return rises, shifts, timing, pulses


@pytest.mark.parametrize("direction", [1, -1])
def test_evaluate_agrees_with_itself_and_sees_a_wrong_beta(direction):
    from ilcmbench import step
    rises, shifts, timing, pulses = synthetic_run(0.3, direction=direction)
    _, settled, transistor, modelled = step.evaluate(linear_g(0.3), F_DCO, rises, shifts, timing, pulses)
    assert settled < step.SETTLED_S
    assert transistor == pytest.approx(modelled, rel=1e-9, abs=0)
    # g is a sine, so its pull at 20 ps is beta sin(u)/u of the step; later edges lose near 30 %,
    # three edges in four
    u = 2 * math.pi * 20 * PS * 2 * F_DCO
    assert transistor[1] == pytest.approx(20 * PS * (1 - 0.3 * math.sin(u) / u), rel=1e-3, abs=0)
    assert transistor[0] == pytest.approx(-T_REF / (0.75 * math.log(0.7)), rel=0.15, abs=0)
    _, _, transistor, modelled = step.evaluate(linear_g(0.15), F_DCO, rises, shifts, timing, pulses)
    assert measure.disagreement_pct(transistor[0], modelled[0]) > 50


def test_evaluate_gives_no_figure_before_lock():
    from ilcmbench import step
    # a start 40 ps off has not settled within the lead at beta 0.05
    rises, shifts, timing, pulses = synthetic_run(0.05, settle_from=40 * PS)
    _, settled, transistor, modelled = step.evaluate(linear_g(0.05), F_DCO, rises, shifts, timing, pulses)
    assert settled > step.SETTLED_S
    assert transistor is None and modelled is None


def test_evaluate_rejects_a_wrong_gating_pattern():
    from ilcmbench import step
    from ilcmbench.spice import SimulationError
    rises, shifts, timing, pulses = synthetic_run(0.3)
    pulses[3] = np.nan
    with pytest.raises(SimulationError):
        step.evaluate(linear_g(0.3), F_DCO, rises, shifts, timing, pulses)
