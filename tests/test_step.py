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
    count = step.RUN_IN_EDGES + step.SEGMENT_EDGES
    rises = 14e-9 + np.arange(count) * T_REF
    shifts = np.where(np.arange(count) >= step.RUN_IN_EDGES, direction * step.STEP_S, 0.0)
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
    _, transistor, modelled = step.evaluate(linear_g(0.3), F_DCO, rises, shifts, timing, pulses)
    # the model reads the pulse delay back from the pulses, so the fit differs in its last digits
    assert transistor == pytest.approx(modelled, rel=1e-6, abs=0)
    # g is a sine, so its pull at 20 ps is beta sin(u)/u of the step; later edges lose near 30 %,
    # three edges in four
    u = 2 * math.pi * 20 * PS * 2 * F_DCO
    assert transistor[1] == pytest.approx(20 * PS * (1 - 0.3 * math.sin(u) / u), rel=1e-3, abs=0)
    assert transistor[0] == pytest.approx(-T_REF / (0.75 * math.log(0.7)), rel=0.15, abs=0)
    _, transistor, modelled = step.evaluate(linear_g(0.15), F_DCO, rises, shifts, timing, pulses)
    assert measure.disagreement_pct(transistor[0], modelled[0]) > 50


def test_evaluate_rejects_a_wrong_gating_pattern():
    from ilcmbench import step
    from ilcmbench.spice import SimulationError
    rises, shifts, timing, pulses = synthetic_run(0.3)
    pulses[3] = np.nan
    with pytest.raises(SimulationError):
        step.evaluate(linear_g(0.3), F_DCO, rises, shifts, timing, pulses)


# the run-in's placement

def test_steady_timing_repeats_whatever_the_start():
    from ilcmbench import step
    g = linear_g(0.3)
    # with no offset the pulse rests on g's zero, three half periods after the edge
    assert step.steady_timing(g, F_DCO, 375 * PS, 30 * PS, 2) == pytest.approx(0.0, abs=1e-3 * PS)
    # a slow tank walks 0.8 ps on the blanked edge and is pulled back on the three after it
    slow = F_DCO * (1 - 100e-6)
    theta = [step.steady_timing(g, slow, 375 * PS, start, 2) for start in (-40 * PS, 0.0, 40 * PS)]
    assert np.ptp(theta) < 1e-3 * PS
    assert theta[0] < -0.5 * PS
    # another gating phase puts edge 0 at another place of the pattern
    assert abs(step.steady_timing(g, slow, 375 * PS, 0.0, 3) - theta[0]) > 0.1 * PS


def test_steady_timing_fails_past_the_lock_range():
    from ilcmbench import step
    from ilcmbench.spice import SimulationError
    with pytest.raises(SimulationError):
        step.steady_timing(linear_g(0.05), F_DCO * (1 - 3e-3), 375 * PS, 0.0, 2)


# the pulses' shift at the step

def gated_pulses(count, delay=400 * PS, blanked=2, start=14e-9):
    centres = start + delay + T_REF * np.arange(count)
    centres[(np.arange(count) - blanked) % 4 == 0] = np.nan
    return centres


@pytest.mark.parametrize("moved, missed", [(20, False), (-20, False), (20.4, False), (19, True), (-21, True)])
def test_pulse_shift_of_20_ps_passes_and_19_fails(moved, missed):
    unstepped = gated_pulses(4)
    stepped = gated_pulses(8) + moved * PS
    # a little of the gating pattern's own excursion, the same with and without the step
    pattern = np.array([0.3, -0.2, 0.0, 0.1]) * PS
    unstepped += pattern
    stepped += np.tile(pattern, 2)
    shifts = measure.pulse_shifts(unstepped, stepped, 4, T_REF, first=8)
    assert np.count_nonzero(np.isnan(shifts)) == 2
    assert np.nanmax(np.abs(shifts - moved * PS)) < 1e-3 * PS
    misses = measure.shift_misses(shifts, math.copysign(20 * PS, moved), 0.5 * PS, first=8)
    assert bool(misses) == missed
    if missed:
        assert len(misses) == 6 and "edge 8 " in misses[0]


def test_pulse_shift_reads_each_edge_against_itself_where_it_can():
    unstepped = gated_pulses(6)
    # the edges without the step came late by 1 and 2 ps; a periodic guess would miss them
    unstepped[[0, 4]] += [1 * PS, 2 * PS]
    stepped = gated_pulses(8) + 20 * PS
    stepped[[0, 4]] += [1 * PS, 2 * PS]
    shifts = measure.pulse_shifts(unstepped, stepped, 4, T_REF)
    assert shifts[[0, 4]] == pytest.approx([20 * PS] * 2, abs=1e-3 * PS)


def test_pulse_shift_fails_on_a_missing_or_added_pulse():
    unstepped = gated_pulses(4)
    stepped = gated_pulses(8) + 20 * PS
    lost = stepped.copy()
    lost[3] = np.nan
    with pytest.raises(MeasurementError, match="edge 11 lost its pulse"):
        measure.pulse_shifts(unstepped, lost, 4, T_REF, first=8)
    gained = stepped.copy()
    gained[6] = 14e-9 + 6 * T_REF
    with pytest.raises(MeasurementError, match="edge 14 gained a pulse against edge 10"):
        measure.pulse_shifts(unstepped, gained, 4, T_REF, first=8)
    with pytest.raises(MeasurementError):
        measure.pulse_shifts(unstepped, np.full(8, np.nan), 4, T_REF)
    with pytest.raises(MeasurementError):
        measure.pulse_shifts(unstepped[:3], stepped, 4, T_REF)


# the run-in's lock judgement

def locked_run_in(ppm=0.0, shift=0.0, lag=-6 * PS):
    from ilcmbench import step
    t_dco = 1 / F_DCO
    time = np.arange(0, 80e-9, 2 * PS)
    tank = np.sin(2 * np.pi * F_DCO * (1 + ppm * 1e-6) * (time - shift))
    rises = 5e-9 + T_REF * np.arange(step.RUN_IN_EDGES + 1)
    # the pulse one DCO period plus the lag after a rising crossing, about 400 ps after its rise
    pulses = (np.round((rises + 400 * PS - lag) / t_dco) * t_dco + lag)
    pulses[(np.arange(rises.size) - 2) % 4 == 0] = np.nan
    return time, tank, rises, pulses, lag


def test_run_in_lock_passes_a_locked_tank():
    from ilcmbench import step
    lock = step.run_in_lock(*locked_run_in(), fine=300)
    assert lock.locked, lock.reasons
    assert abs(lock.frequency_error_ppm) < 1


def test_run_in_lock_fails_a_frequency_offset_and_a_falling_crossing():
    from ilcmbench import step
    time, tank, rises, pulses, lag = locked_run_in(ppm=100)
    lock = step.run_in_lock(time, tank, rises, pulses, lag, fine=300)
    assert not lock.locked
    assert any("ppm" in reason for reason in lock.reasons)
    lock = step.run_in_lock(*locked_run_in(shift=0.5 / F_DCO), fine=300)
    assert not lock.locked
    assert any("rising tank crossing" in reason for reason in lock.reasons)


# hand-over pieces

def test_reference_and_blank_follow_the_rises():
    from ilcmbench import step
    rises = 6e-9 + T_REF * np.arange(9)
    points = np.array(step.reference_points(rises, 1.8)).reshape(-1, 2)
    assert points[0].tolist() == [0.0, 1.8]
    assert np.all(np.diff(points[:, 0]) > 0)
    high = points[1:][points[1:, 1] == 1.8][:, 0]
    assert high[1::2] == pytest.approx(rises + step.RISE, abs=1e-15)
    with pytest.raises(Exception):
        step.reference_points(rises - 5.9e-9, 1.8)

    # blank windows over edges 1 to 3 and 5 to 7, and 9 to 11 and 13 to 15 in the runs after the step
    run_in = np.array(step.blank_points(rises, 0, 1.8)).reshape(-1, 2)
    low = run_in[run_in[:, 1] == 0.0][:, 0]
    assert low == pytest.approx(rises[[1, 3, 5, 7]] + step.BLANK_AT * T_REF + np.tile([50e-12, 0.0], 2), abs=1e-15)
    after = np.array(step.blank_points(rises[:8] + 8 * T_REF, 8, 1.8)).reshape(-1, 2)
    assert np.count_nonzero(after[:, 1] == 0.0) == 4
    assert after[after[:, 1] == 0.0][0, 0] == pytest.approx(rises[1] + 8 * T_REF + step.BLANK_AT * T_REF + 50e-12)


def test_circuit_drops_the_kick_and_control_and_enables_injection():
    from ilcmbench import step
    text = ("* deck\nv_l_inj_en l_inj_en 0 pwl(0 1.8 1e-9 1.8 1.05e-9 0)\n.ic v(tank_p)=1.95 v(tank_n)=1.65\n"
            ".options method=trap\n.control\nset num_threads=1\ntran 2p 10n\nquit\n.endc\n.end\n")
    kept = step._circuit(text)
    assert ".ic v(tank_p)" in kept and ".control" not in kept and "tran" not in kept
    bare = step._injection_on(step._circuit(text, kick=False))
    assert ".ic" not in bare
    assert "v_l_inj_en l_inj_en 0 0\n" in bare


def test_handover_ic_sets_every_node_and_both_coil_currents(tmp_path):
    from ilcmbench import step
    from ilcmbench.spice import SimulationError
    state = tmp_path / "state.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(tank_p) = 2.01\n.ic v(tank_n) = 1.52\n"
                     ".ic v(xdco.xcore.tail) = 0.3\n")
    currents = {"l.xdco.xcoil.lhalfp": 1.5e-4, "l.xdco.xcoil.lhalfn": -1.4e-4}
    lines, coil = step.handover_ic(str(state), currents)
    assert lines.count(".ic v(") == 3 and ".ic v(tank_p)=2.01\n" in lines
    assert "alter @l.xdco.xcoil.lhalfp[ic] = 1.500000000e-04" in coil
    assert "alter @l.xdco.xcoil.lhalfn[ic]" in coil
    with pytest.raises(SimulationError):
        step.handover_ic(str(state), {"l.xdco.xcoil.lhalfp": 0.0})
    state.write_text(".ic v(out_p) = 1.0\n")
    with pytest.raises(SimulationError):
        step.handover_ic(str(state), currents)


def test_state_control_writes_at_a_peak_and_goes_on():
    from ilcmbench import step
    text = step.state_control(20e-9, 25e-9, "step_state")
    assert text.index("stop when time > 2.000000e-08") < text.index("tran 2p 25.000000n 0.000000n 2p uic")
    assert text.index("stop when v(tank_p) > v(tank_n)") < text.index("wrnodev step_state.ic") < text.rindex("resume")
    assert "ddt" not in text
    assert "uic" not in step.state_control(20e-9, 25e-9, "free_state", uic=False)


def test_read_state_checks_its_window(tmp_path):
    from ilcmbench import step
    from ilcmbench.spice import SimulationError
    rows = [(14.9e-9, 1.7, 1.9, 1e-4, 2e-4), (15.1e-9, 1.81, 1.79, 2e-6, -3e-6)]
    with open(tmp_path / "free_state.dat", "w") as handle:
        for time, *values in rows:
            handle.write(" ".join(f"{time:.6e} {value:.6e}" for value in values) + "\n")
    at, currents = step.read_state(str(tmp_path), "free_state", 15e-9, 15.25e-9)
    assert at == pytest.approx(15.1e-9)
    assert currents == pytest.approx({"l.xdco.xcoil.lhalfp": 2e-6, "l.xdco.xcoil.lhalfn": -3e-6})
    with pytest.raises(SimulationError):
        step.read_state(str(tmp_path), "free_state", 15.2e-9, 15.5e-9)


def test_handover_gap_reads_the_move_of_the_crossings():
    from ilcmbench import step
    time = np.arange(0, 20e-9, 2 * PS)
    before = (time, np.sin(2 * np.pi * F_DCO * time))
    at = 12.3e-9
    after_time = np.arange(0, 3e-9, 2 * PS)
    for moved in (0.0, 0.3 * PS):
        after = (after_time, np.sin(2 * np.pi * F_DCO * (after_time + at - moved)))
        assert step.handover_gap(before, at, after, 1.2e-9) == pytest.approx(moved, abs=0.01 * PS)
    with pytest.raises(MeasurementError):
        step.handover_gap(before, at, (after_time, np.ones_like(after_time)), 1.2e-9)
