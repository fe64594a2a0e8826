import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import closed_loop  # noqa: E402
from model.logic import INJECT, TRACK, Settings  # noqa: E402
from model.loop_model import Injection, ParameterError, Parameters, Plant  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F_REF = 125e6
PS = 1e-12


def quiet(params):
    params.dco_jitter = 0.0
    params.bbpd_noise = 0.0
    return params


def on_target(params, f_ref=F_REF, coarse=15):
    """Fine code (as a float) that puts the DCO on 32 f_ref at a coarse code."""
    return 256 + (32 * f_ref / params.band[coarse] - 1) / params.fine_lsb


def test_linear_g_matches_closed_form_bandwidth():
    params = quiet(Parameters.nominal())
    half = 0.5 / (32 * F_REF)
    beta = 0.3
    # a pure sine of small amplitude is linear near its zero: slope beta, pulled from 0.5 ps
    amplitude = beta * half / (2 * math.pi)
    params.injection = {7: Injection([0, 0, amplitude, 0, 0], half, 55e-12)}
    params.band = [32 * F_REF * (1 + 0.005 * (15 - c)) for c in range(32)]
    params.fine_lsb = 1e-5
    params.path_delay = 0.0
    plant = Plant(params, F_REF, seed=1)
    plant.set_codes(coarse=15, fine=256, tap=0, dcdl_fine=0, pw=7, inj_en=True)
    plant.phase = 0.5e-12 * 32 * F_REF
    errors = []
    for _ in range(12):
        errors.append(plant.theta)
        plant.edge()
    ratio = np.exp(np.mean(np.diff(np.log(np.abs(errors)))))
    measured = -math.log(ratio) * F_REF / (2 * math.pi)
    expected = -math.log(1 - beta) * F_REF / (2 * math.pi)
    assert measured == pytest.approx(expected, rel=0.01)
    bandwidth, slope = closed_loop.injection_bandwidth(params, 7, F_REF)
    assert slope == pytest.approx(beta, rel=0.01)
    assert bandwidth == pytest.approx(expected, rel=0.01)
    # the pull is toward the pulse: the error keeps its sign and shrinks
    assert all(e > 0 for e in errors)


def test_fast_dco_samples_late_crossings():
    params = quiet(Parameters.nominal())
    plant = Plant(params, F_REF, seed=1, phase=0.0)
    code = on_target(params)
    plant.set_codes(coarse=15, fine=int(code) + 4, inj_en=False)
    assert plant.epsilon > 0
    first = plant.theta
    plant.edge()
    assert plant.theta > first
    assert plant.edge().decision == 1


def test_start_out_of_lock_range_stays_unlocked():
    # 0.3 % off with FINE disabled: beyond the lock range of g, so the tank keeps slipping
    params = quiet(Parameters.nominal())
    settings = Settings(preset_coarse=15, preset_fine=int(round(on_target(params) + 0.003 / params.fine_lsb)),
                        fine_enabled=False, tap_size=int(round(params.tap_delay / params.dcdl_step)))
    loop = closed_loop.Loop(params, F_REF, settings, seed=2, start=INJECT)
    assert loop.plant.epsilon == pytest.approx(0.003, abs=1e-4)
    record = closed_loop.run(loop, 60e-6, record_every=16)
    assert closed_loop.judged_lock(record, hold=10e-6) is None
    assert record.slips > 100


def test_lock_range_covers_a_small_offset():
    params = quiet(Parameters.nominal())
    g = params.injection_at(7)
    half = 0.5 / (32 * F_REF)
    low, high = g.lock_range(half)
    assert low < 0 < high
    assert g.stable_point(half, walk=0.5 * high) is not None
    assert g.stable_point(half, walk=1.1 * high) is None


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(os.path.join(CASES, "model_garbled.json"))
    with pytest.raises(ParameterError):
        Parameters.from_json(os.path.join(CASES, "model_missing.json"))
    with pytest.raises(ParameterError):
        Parameters.from_json(str(tmp_path / "absent.json"))


def test_parameter_file_round_trip(tmp_path):
    params = Parameters.nominal()
    path = str(tmp_path / "params.json")
    params.to_json(path)
    again = Parameters.from_json(path)
    assert again.band == pytest.approx(params.band)
    assert again.injection[15].coefficients == pytest.approx(params.injection[15].coefficients)
    record = json.load(open(path))
    record["fine_lsb"] = float("nan")
    json.dump(record, open(path, "w"))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)


def test_window_offset_takes_the_worst_window_either_way():
    record = closed_loop.Record()
    t_ref = 1 / F_REF
    record.time = list(np.arange(1000) * t_ref)
    for first, second in ((30e-6, -80e-6), (-80e-6, 30e-6)):
        record.epsilon = [first] * 500 + [second] * 500
        assert closed_loop.window_offset(record, t_ref) == pytest.approx(80, rel=1e-6)


def test_rj_of_a_random_walk():
    # with f_inj far above the band the integral tends to sigma^2 f_ref / (2 pi^2) * (1/f_low - 1/f_high)
    sigma = 10e-15
    value = closed_loop.rj_from_dco(sigma, F_REF, 1e3, 10e3, 40e6)
    assert value < closed_loop.rj_from_dco(sigma, F_REF, 1e3 / 2, 10e3, 40e6) * 1.01
    free = math.sqrt(sigma ** 2 * F_REF / (2 * math.pi ** 2) * (1 / 10e3 - 1 / 40e6))
    assert closed_loop.rj_from_dco(sigma, F_REF, 1.0, 10e3, 40e6) == pytest.approx(free, rel=1e-3)
    assert closed_loop.rj_from_dco(sigma, F_REF, 10e6, 10e3, 40e6) < 0.2 * free


def test_cycles_and_blanking():
    params = quiet(Parameters.nominal())
    plant = Plant(params, F_REF, seed=1, phase=0.1)
    plant.set_codes(coarse=15, fine=int(on_target(params)) + 20, inj_en=True)
    walk = 32 * plant.epsilon
    before = plant.phase
    edge = plant.edge(blank=True)
    assert not edge.injected
    assert plant.phase - before == pytest.approx(walk, rel=1e-12)
    before = plant.phase
    edge = plant.edge()
    assert edge.injected
    pulled = plant.phase - before - walk
    assert pulled != pytest.approx(0.0, abs=1e-6)
    # the count of an edge covers the period before it
    assert plant.edge().dco_cycles == pytest.approx(32 + walk + pulled, rel=1e-12)


def settled_record(periods, t_dco=1 / (32 * F_REF), points=200):
    record = closed_loop.Record()
    for k in range(points):
        record.time.append(k * 0.25e-6)
        record.theta.append(0.0)
        record.path.append(periods * t_dco + 4 * PS)
        record.state.append(TRACK)
        record.slipped.append(0)
    return record


@pytest.mark.parametrize("periods", [1.5, 2.0])
def test_lock_past_one_period_is_not_counted(periods):
    t_dco = 1 / (32 * F_REF)
    assert closed_loop.judged_lock(settled_record(periods), hold=20e-6, t_dco=t_dco) is None


def test_lock_one_period_after_the_sample_is_counted():
    t_dco = 1 / (32 * F_REF)
    assert closed_loop.judged_lock(settled_record(1.0), hold=20e-6, t_dco=t_dco) == 0.0


def with_tables(params):
    # a DCO that drifts -97 ppm/K cold and -16 ppm/K hot, as the first cut did at ff and ss
    params.temp_table = [[-40.0, 1 + 97e-6 * 67], [27.0, 1.0], [125.0, 1 - 16e-6 * 98]]
    params.path_temp_table = [[-40.0, 0.99], [27.0, 1.0], [70.0, 1.004], [125.0, 1.01]]
    return params


def test_temperature_table_is_interpolated_not_extrapolated():
    params = with_tables(Parameters.nominal())
    f27 = params.frequency(15, 256)
    assert params.frequency(15, 256, temp=-40.0) / f27 - 1 == pytest.approx(97e-6 * 67, rel=1e-9)
    assert params.frequency(15, 256, temp=125.0) / f27 - 1 == pytest.approx(-16e-6 * 98, rel=1e-9)
    # halfway between two points
    assert params.frequency(15, 256, temp=76.0) / f27 - 1 == pytest.approx(-8e-6 * 98, rel=1e-9)
    # one slope from the corner's own temperature would have put 125 C at -97 ppm/K
    assert params.frequency(15, 256, temp=125.0) / f27 - 1 > -2000e-6
    assert params.path(0, 128, temp=125.0) / params.path(0, 128) == pytest.approx(1.01, rel=1e-12)
    assert params.path(0, 128, temp=48.5) / params.path(0, 128) == pytest.approx(1.002, rel=1e-12)
    with pytest.raises(ParameterError):
        params.frequency(15, 256, temp=150.0)


def test_temperature_table_round_trip_and_refusals(tmp_path):
    params = with_tables(Parameters.nominal())
    path = str(tmp_path / "params.json")
    params.to_json(path)
    again = Parameters.from_json(path)
    assert np.ravel(again.temp_table) == pytest.approx(np.ravel(params.temp_table))
    assert np.ravel(again.path_temp_table) == pytest.approx(np.ravel(params.path_temp_table))
    bad = {"two points": [[-40.0, 1.0], [125.0, 1.0]],
           "short of the sweep": [[-40.0, 1.0], [27.0, 1.0], [100.0, 1.0]],
           "falling temperatures": [[-40.0, 1.0], [125.0, 1.0], [27.0, 1.0]],
           "not a number": [[-40.0, 1.0], [27.0, float("nan")], [125.0, 1.0]]}
    for table in bad.values():
        record = json.load(open(path))
        record["temp_table"] = table
        json.dump(record, open(path, "w"))
        with pytest.raises(ParameterError):
            Parameters.from_json(path)
    # a parameter set without tables keeps its one slope
    record = json.load(open(path))
    del record["temp_table"], record["path_temp_table"]
    json.dump(record, open(path, "w"))
    plain = Parameters.from_json(path)
    assert plain.frequency(15, 256, temp=127.0) / plain.frequency(15, 256) - 1 == pytest.approx(100 * plain.tempco)


def test_response_time_does_not_follow_the_quantization():
    time = np.arange(1, 1001) / F_REF
    tau = 0.9e-6
    smooth = 1 - np.exp(-time / tau)
    assert closed_loop.response_time(smooth, time) == pytest.approx(tau, rel=0.01)
    # a mean of 8 seeds and 3 codes moves in steps of 1/24: the fit stays put where a crossing of
    # 1 - 1/e would move by up to a step
    for shift in (0.0, 0.25, 0.5):
        coarse = (np.round(smooth * 24 + shift) - shift) / 24
        assert closed_loop.response_time(coarse, time) == pytest.approx(tau, rel=0.02)
    assert closed_loop.response_time(0.5 * smooth, time) is None


def test_tracking_disturbances_span_one_lsb_to_the_fine_exit_error():
    params = Parameters.nominal()
    steps = closed_loop.track_disturbances(params)
    assert steps[0] == pytest.approx(params.fine_lsb)
    assert steps[-1] == pytest.approx(closed_loop.FINE_EXIT)
    assert len(steps) >= 3


def test_tracking_row_is_the_largest_over_rates_and_steps_and_fails_on_a_silent_rate():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
    from ilcmbench import modelbench
    params = Parameters.nominal()
    settings = modelbench.settings_for(params)
    steps = closed_loop.track_disturbances(params, count=3)
    result = closed_loop.tracking_bandwidth(params, 0, seeds=(1, 2), disturbances=steps, settings=settings)
    assert result.responds
    assert modelbench.track_row([result]) == pytest.approx(max(result.bandwidths))
    # the figure is the largest over the steps, so it does not hang on one chosen step
    for index in range(len(steps)):
        assert result.bandwidths[index] <= modelbench.track_row([result])
    # an FTL that needs more votes than it ever gets does not respond, and the row fails
    silent = modelbench.settings_for(params)
    silent.fast_step = silent.track_step = 0
    still = closed_loop.tracking_bandwidth(params, 2, seeds=(1, 2), disturbances=steps, settings=silent)
    assert not still.responds
    assert None in still.bandwidths
    assert modelbench.track_row([result, still]) == math.inf


def test_excursion_rows_are_the_largest_and_fail_on_a_run_without_lock():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
    from ilcmbench import modelbench
    good = [closed_loop.Excursion(0, F_REF, True, 1.2 * PS, 0.9 * PS, (10, 11), 400),
            closed_loop.Excursion(1, F_REF, True, 2.0 * PS, 1.1 * PS, (10, 12), 800)]
    assert modelbench.excursion_rows(good) == pytest.approx((2.0, 1.1))
    assert modelbench.excursion_rows(good + [closed_loop.Excursion(2, F_REF, False)]) == (math.inf, math.inf)
    assert modelbench.excursion_rows([]) == (math.inf, math.inf)


def test_cold_start_rows_take_the_latest_lock_and_count_the_starts_without_one():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
    from ilcmbench import modelbench
    held = [("a", 40e-6), ("b", 46e-6)]
    assert modelbench.cold_start_rows(held) == (46e-6, 0)
    assert modelbench.cold_start_rows(held + [("c", None), ("d", None)]) == (math.inf, 2)
    assert modelbench.cold_start_rows([]) == (math.inf, math.inf)
