import math

import numpy as np
import pytest

from ilcmbench import modelbench
from ilcmbench.measure import MeasurementError

PS = 1e-12
F_DCO = 4e9
T_DCO = 1 / F_DCO


def test_sampling_instant_from_a_sweep():
    offsets = np.arange(40, 20, -1.5) * PS
    decisions = (offsets < 30.4 * PS).astype(int)
    aperture, step = modelbench.reduce_sweep(offsets, decisions)
    assert aperture == pytest.approx(30.25 * PS, abs=0.8 * PS)
    assert step == pytest.approx(1.5 * PS, rel=1e-6, abs=0)
    # the same sweep in the other order gives the same answer
    assert modelbench.reduce_sweep(offsets[::-1], decisions[::-1])[0] == pytest.approx(aperture)


def test_sweep_with_a_swapped_decision_fails():
    offsets = np.arange(40, 20, -1.5) * PS
    with pytest.raises(MeasurementError):
        modelbench.reduce_sweep(offsets, (offsets > 30.4 * PS).astype(int))


def test_sweep_without_a_single_turn_fails():
    offsets = np.arange(40, 20, -1.5) * PS
    decisions = (offsets < 30.4 * PS).astype(int)
    decisions[1] = 1
    with pytest.raises(MeasurementError):
        modelbench.reduce_sweep(offsets, decisions)
    with pytest.raises(MeasurementError):
        modelbench.reduce_sweep(offsets, np.ones_like(offsets))
    with pytest.raises(MeasurementError):
        modelbench.reduce_sweep(offsets, decisions[:-1])


def kicked_tank(h, charge=10e-15, kicks=30, seed=2):
    """A tank whose crossings move by h(phase) * charge after each kick; returns time, diff, kick centres, spacing."""
    rng = np.random.default_rng(seed)
    spacing = 8 * T_DCO + T_DCO / kicks
    first = 6.5e-9
    stop = first + spacing * kicks
    steps = rng.uniform(1.2e-12, 2.8e-12, int(stop / 2e-12 * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    centres = first + spacing * np.arange(kicks)
    shift = np.zeros_like(time)
    moved = 0.0
    for centre in centres:
        phase = ((centre - moved) * F_DCO) % 1.0
        delay = h(phase) * charge
        shift += delay * np.clip((time - centre) / 0.3e-9, 0, 1)
        moved += delay
    return time, np.sin(2 * np.pi * F_DCO * (time - shift)), centres, spacing


def test_kick_response_known_sensitivity():
    def h(phase):
        return -90.0 * math.cos(2 * math.pi * phase) + 20.0 * math.sin(2 * math.pi * phase)

    time, diff, centres, spacing = kicked_tank(h)
    phases, sensitivity = modelbench.kick_response(time, diff, F_DCO, centres, 10e-15, spacing)
    expected = np.array([h(p) for p in phases])
    assert np.max(np.abs(sensitivity - expected)) < 0.02 * 90
    assert np.ptp(phases) > 0.9
    # a swapped sign of the kick would read as the opposite sensitivity
    assert np.corrcoef(sensitivity, expected)[0, 1] > 0.99


def test_kick_response_garbled_record_fails():
    time, diff, centres, spacing = kicked_tank(lambda phase: 50.0)
    diff = diff.copy()
    diff[(time > centres[3] - 0.5e-9) & (time < centres[3])] = 0.3
    with pytest.raises(MeasurementError):
        modelbench.kick_response(time, diff, F_DCO, centres, 10e-15, spacing)


def test_jitter_per_period_known_answer():
    # constant h and noise: variance h^2 S T / 2
    phases = np.linspace(0, 1, 30, endpoint=False)
    h = np.full(30, 90.0)
    noise = np.full(8, 1e-22)
    t_ref = 8e-9
    expected = math.sqrt(90.0 ** 2 * 1e-22 * t_ref / 2)
    assert modelbench.jitter_per_period(phases, h, noise, t_ref) == pytest.approx(expected, rel=1e-9)
    # noise only where h is zero adds nothing; unequal halves in both orders
    h = np.where(phases < 0.5, 90.0, 0.0)
    points = np.arange(8) / 8
    low = np.where(points < 0.5, 0.0, 1e-22)
    high = np.where(points < 0.5, 1e-22, 0.0)
    assert modelbench.jitter_per_period(phases, h, low, t_ref) < 0.35 * modelbench.jitter_per_period(phases, h, high, t_ref)


def path_waves(delays, start=2e-9, t_ref=8e-9, vdd=1.8, step=2e-12):
    time = np.arange(0, start + len(delays) * t_ref, step)
    clk = np.zeros_like(time)
    inj = np.full_like(time, vdd)
    for k, delay in enumerate(delays):
        edge = start + t_ref / 2 + k * t_ref
        clk += vdd * np.clip((time - (edge + 0.1e-9)) / 40e-12 + 0.5, 0, 1) * (time < edge + t_ref / 2)
        centre = edge + 0.1e-9 + 30e-12 + delay
        inj -= vdd * np.clip((27e-12 - np.abs(time - centre)) / 20e-12 + 0.5, 0, 1)
    return {"time": time, "v(clk_s)": clk, "v(inj_n)": inj, "v(vdd)": np.full_like(time, vdd)}


def test_path_delays_known_answer():
    wanted = [200e-12, 205e-12, 229e-12, 433e-12]
    found = modelbench.path_delays(path_waves(wanted), 2e-9, 8e-9, 4, 30e-12)
    assert found == pytest.approx(wanted, abs=0.1e-12)


def test_path_without_a_pulse_fails():
    waves = path_waves([200e-12, 205e-12, 229e-12])
    waves["v(inj_n)"] = np.where(waves["time"] > 12e-9, 1.8, waves["v(inj_n)"])
    with pytest.raises(MeasurementError):
        modelbench.path_delays(waves, 2e-9, 8e-9, 3, 30e-12)


def test_replay_of_a_garbled_parameter_file_fails():
    import os
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    assert modelbench.replay(os.path.join(cases, "model_garbled.json")) == 1
    assert modelbench.replay(os.path.join(cases, "model_missing.json")) == 1


def test_held_delay_reads_steady_edges_and_refuses_a_moving_one():
    # the first edge from the operating point is left out
    assert modelbench.held_delay([207.09 * PS, 207.43 * PS, 207.46 * PS], "code 128") == pytest.approx(207.445 * PS)
    # a fine unit's node still charging, as on the edges after a code change
    with pytest.raises(modelbench.BenchError):
        modelbench.held_delay([201.2 * PS, 226.4 * PS, 229.0 * PS], "code 128")
    with pytest.raises(MeasurementError):
        modelbench.held_delay([207.0 * PS, 207.4 * PS], "code 128")


def test_temperature_table_spans_the_sweep_and_the_corner():
    for own in (27.0, 125.0, -40.0, 85.0):
        temps = modelbench.table_temperatures(own)
        assert temps[0] == -40.0 and temps[-1] == 125.0 and own in temps and len(temps) >= 3
        assert temps == sorted(temps)
        path = modelbench.table_temperatures(own, modelbench.PATH_TEMPERATURES)
        assert own in path and len(path) >= 3


def test_grouped_free_runs_set_every_code_and_temperature_again_after_reset():
    from ilcmbench import inject
    from ilcmbench.spice import Corner
    runs = [dict(coarse=15, fine=189), dict(coarse=15, fine=189, temp=-40.0), dict(coarse=14, fine=256, temp=125.0)]
    text = inject.free_running_deck(Corner("tt"), runs)
    control = text[text.index(".control"):]
    blocks = control.split("reset")
    assert len(blocks) == len(runs)
    for block, setting in zip(blocks, runs):
        assert f"option temp={setting.get('temp', 27.0):g}" in block
        for net in inject.CONTROL_LINES:
            assert f"alter v_l_{net} dc=" in block
        assert block.count("tran ") == 1
    # coarse 14 sets coarse1 to 3 high, so their inverter inputs go low
    assert "alter v_l_coarse1 dc=0" in blocks[2] and "alter v_l_coarse0 dc=1.8" in blocks[2]
    assert "alter v_l_inj_en dc=1.8" in blocks[2]


def test_dco_drift_spans_the_whole_table():
    table = [[-40.0, 1.0049], [0.0, 1.002], [27.0, 1.0], [70.0, 0.996], [125.0, 0.9902]]
    assert modelbench.dco_drift_ppm(table) == pytest.approx(14700, abs=1)
