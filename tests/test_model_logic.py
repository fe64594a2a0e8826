"""The model's copy of the loop logic against ilcm_core in Icarus, cycle by cycle on the decisions of model runs."""
import glob
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from model import closed_loop  # noqa: E402
from model.logic import ALIGN, BAND, FINE, INJECT, RESET, TRACK, Logic, Settings  # noqa: E402
from model.loop_model import Parameters  # noqa: E402

BUILD = os.path.join(ROOT, "build", "logic")
IMAGE = os.path.join(BUILD, "replay_core.vvp")
RTL_STATES = {RESET: 0, INJECT: 1, ALIGN: 2, TRACK: 3, BAND: 4, FINE: 5}
START_STATES = {BAND: 0, ALIGN: 1, TRACK: 2}
COLUMNS = ("state", "coarse", "fine", "tap", "dcdl_fine", "blank", "inj_en", "locked", "cal_fail", "lost_lock", "pw",
           "rate_error")


class Recorder(Logic):
    """Logic that keeps its inputs and outputs of every cycle."""

    def __init__(self, settings, start):
        super().__init__(settings, start)
        self.inputs = []
        self.outputs = []

    def tick(self, enable, bb_a, bb_b, divider_phase=0.0):
        assert enable
        s = self.s
        self.inputs.append((int(bb_a), int(bb_b), int(divider_phase // 64), s.pw_code, s.gate_rate, int(s.auto_relock)))
        super().tick(enable, bb_a, bb_b, divider_phase)
        self.outputs.append((RTL_STATES[self.state], self.coarse, self.ftl.code, self.dll.tap, self.dll.fine,
                             int(self.gating.blank), int(self.inj_en), int(self.locked), int(self.cal_fail),
                             int(self.lost_lock), self.pw, int(self.rate_error)))


@pytest.fixture(scope="module")
def image():
    os.makedirs(BUILD, exist_ok=True)
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    bench = os.path.join(ROOT, "tb", "logic", "replay_core.sv")
    result = subprocess.run(["iverilog", "-g2012", "-o", IMAGE, "-s", "replay_core"] + rtl + [bench],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return IMAGE


def replay(image, tmp_path, params, f_ref, settings, start=BAND, duration=100e-6, seed=1, phase=None, environment=None,
           events=()):
    """Runs the model, replays it into the RTL and compares every cycle. events are (time, action(loop)) pairs,
    run in order once the model passes each time, for setting writes and pushes of the plant."""
    loop = closed_loop.Loop(params, f_ref, settings, seed, start=start, phase=phase)
    loop.logic = Recorder(settings, start)
    loop.plant.set_codes(**loop.logic.codes())
    record = closed_loop.Record()
    elapsed = 0.0
    for when, action in list(events) + [(duration, None)]:
        if when > elapsed:
            record = closed_loop.run(loop, when - elapsed, environment, record_every=16, record=record)
            elapsed = when
        if action is not None:
            action(loop)
    stimulus = tmp_path / "stimulus.txt"
    outputs = tmp_path / "outputs.txt"
    stimulus.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in loop.logic.inputs))
    first = loop.logic.inputs[0]
    arguments = [f"+stimulus={stimulus}", f"+outputs={outputs}", f"+rate={first[4]}",
                 f"+start={START_STATES[start]}", f"+tap_size={settings.tap_size}", f"+bound={settings.fine_bound}",
                 f"+pw={first[3]}", f"+coarse={settings.preset_coarse}", f"+fine={settings.preset_fine}",
                 f"+tap={settings.preset_tap}", f"+dcdl={settings.preset_dcdl}"]
    result = subprocess.run(["vvp", "-n", image] + arguments, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    rtl = [tuple(int(v) for v in line.split()) for line in outputs.read_text().splitlines()]
    assert len(rtl) == len(loop.logic.outputs)
    for cycle, (ours, theirs) in enumerate(zip(loop.logic.outputs, rtl)):
        if ours != theirs:
            differ = {name: (a, b) for name, a, b in zip(COLUMNS, ours, theirs) if a != b}
            pytest.fail(f"cycle {cycle}: model against RTL {differ}, model outputs {dict(zip(COLUMNS, ours))}")
    return loop, record


def settings_for(params, **values):
    settings = Settings(tap_size=int(round(params.tap_delay / params.dcdl_step)))
    for name, value in values.items():
        setattr(settings, name, value)
    return settings


@pytest.mark.parametrize("f_ref, rate", [(125e6, 1), (121.875e6, 0), (128.125e6, 2)])
def test_cold_start_matches_rtl(image, tmp_path, f_ref, rate):
    params = Parameters.nominal()
    loop, record = replay(image, tmp_path, params, f_ref, settings_for(params, gate_rate=rate))
    states = set(record.state)
    assert {BAND, FINE, INJECT, ALIGN, TRACK} <= states


def test_port_tap_size_and_late_search_match_rtl(image, tmp_path):
    # a port tap size 20 % short, which ALIGN measures again
    params = Parameters.nominal()
    settings = settings_for(params)
    settings.tap_size = int(0.8 * settings.tap_size)
    loop, record = replay(image, tmp_path, params, 125e6, settings, seed=3)
    assert TRACK in record.state


def test_fine_band_step_matches_rtl(image, tmp_path):
    # a narrow fine bank leaves the target a band away from BAND's code, so FINE steps the band at a rail
    params = Parameters.nominal()
    params.fine_lsb = 8e-6
    loop, record = replay(image, tmp_path, params, 125e6, settings_for(params), duration=150e-6)
    assert FINE in record.state


def test_track_tap_change_matches_rtl(image, tmp_path):
    # a supply ramp after lock carries the DLL's TRACK gear across a tap with the measured tap size
    params = Parameters.nominal()

    def supply(elapsed):
        return 1.71 + 0.18 * min(max((elapsed - 50e-6) / 100e-6, 0.0), 1.0), None

    loop, record = replay(image, tmp_path, params, 125e6, settings_for(params, gate_rate=2), duration=160e-6,
                          environment=supply)
    taps = {dcdl // 256 for dcdl, state in zip(record.dcdl, record.state) if state == TRACK}
    assert len(taps) > 1


@pytest.mark.parametrize("start", [ALIGN, TRACK])
def test_handover_starts_match_rtl(image, tmp_path, start):
    params = Parameters.nominal()
    coarse, fine, tap, dcdl = closed_loop.lock_presets(params, 125e6)
    settings = settings_for(params, preset_coarse=coarse, preset_fine=fine, preset_tap=tap, preset_dcdl=dcdl)
    replay(image, tmp_path, params, 125e6, settings, start=start, duration=40e-6, phase=0.0)


FF_PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_ff.json")
SS_PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_ss.json")
# the corner sets of the design whose divider has lvt gain stages
LVT_DIVIDER = {corner: os.path.join(ROOT, "tests", "cases", f"model_params_{corner}_lvt_divider.json")
               for corner in ("tt", "ss", "ff")}
CASES = {"ff": FF_PARAMS, "ss": SS_PARAMS, **{f"{c}_lvt_divider": path for c, path in LVT_DIVIDER.items()}}
OLD_SS_MISS = ("listed miss: the saved ss set of an earlier design puts the pulse at code 0 0.76 to 0.80 periods "
               "after the sample, above the window of the stop rule at 0.25 T; that design's sets give 0.39 to 0.58")


@pytest.mark.parametrize("name", ["nominal", "ff", pytest.param("ss", marks=pytest.mark.xfail(reason=OLD_SS_MISS)),
                                  "tt_lvt_divider", "ss_lvt_divider", "ff_lvt_divider"])
def test_pulse_at_code_zero_lies_where_the_search_counts_k_from(name):
    # The search takes k = 1 at the lowest turn it sees at least 0.25 T above code 0, which holds while the pulse
    # at code 0 lies between 0.25 and 0.75 DCO periods after the sample, less the tank's lag behind the climb and
    # half a climb step either side for where the window saw the turn; the lag is not known here
    params = Parameters.nominal() if name == "nominal" else Parameters.from_json(CASES[name])
    settings = settings_for(params)
    for f_ref in closed_loop.F_REFS:
        period = 1 / (32 * f_ref)
        margin = settings.search_step * params.dcdl_step / 2 / period
        x = params.path(0, 0) / period
        assert 0.25 + margin < x < 0.75 - margin, (f_ref, x, margin)


@pytest.mark.parametrize("rate", [0, 1, 2])
def test_ff_late_search_locks_and_matches_rtl(image, tmp_path, rate):
    # at ff, 128.125 MHz the pulse at code 0 lies just under half a period after the sample
    params = Parameters.from_json(FF_PARAMS)
    loop, record = replay(image, tmp_path, params, 128.125e6, settings_for(params, gate_rate=rate), duration=70e-6)
    assert not loop.logic.cal_fail
    assert TRACK in record.state
    assert abs(loop.plant.delay * 32 * 128.125e6 - 1) < 0.125



@pytest.mark.parametrize("f_ref, rate", [(121.875e6, 1),
                                         pytest.param(128.125e6, 0, marks=pytest.mark.xfail(reason=OLD_SS_MISS))])
def test_ss_search_locks_one_period_late_and_matches_rtl(image, tmp_path, f_ref, rate):
    # on the saved ss set of an earlier design the pulse at code 0 lies 0.76 to 0.80 periods after the sample,
    # at and above the top of the window from which the search counts k, and the lock point is out of both
    # neighbouring taps' reach
    params = Parameters.from_json(SS_PARAMS)
    loop, record = replay(image, tmp_path, params, f_ref, settings_for(params, gate_rate=rate), duration=70e-6)
    assert not loop.logic.cal_fail
    assert TRACK in record.state
    assert abs(loop.plant.delay * 32 * f_ref - 1) < 0.125


def test_setting_writes_match_rtl(image, tmp_path):
    # a pulse width and a rate written during ALIGN's search wait for the DLL, the undefined rate is refused in
    # TRACK, and a pulse width written in TRACK realigns there
    params = Parameters.nominal()
    settings = settings_for(params)

    def write(**values):
        def action(loop):
            for name, value in values.items():
                setattr(loop.logic.s, name, value)
        return action

    loop, record = replay(image, tmp_path, params, 125e6, settings, duration=90e-6,
                          events=[(39e-6, write(pw_code=10)), (40e-6, write(gate_rate=2)),
                                  (70e-6, write(gate_rate=3)), (75e-6, write(pw_code=7))])
    outputs = loop.logic.outputs
    states = [row[0] for row in outputs]
    assert RTL_STATES[ALIGN] in states[int(39e-6 * 62.5e6):int(40e-6 * 62.5e6)]
    assert any(row[11] for row in outputs)
    assert loop.logic.pw == 7 and loop.logic.gating.rate == 2
    assert loop.logic.locked


def test_relock_after_loss_matches_rtl(image, tmp_path):
    # a push out of the lock range in TRACK is a one-cycle loss, and auto-relock starts over from BAND
    params = Parameters.nominal()
    coarse, fine, tap, dcdl = closed_loop.lock_presets(params, 125e6)
    settings = settings_for(params, preset_coarse=coarse, preset_fine=fine, preset_tap=tap, preset_dcdl=dcdl,
                            auto_relock=True)

    def push(loop):
        loop.plant.disturb(loop.plant.disturbance + 0.012)

    loop, record = replay(image, tmp_path, params, 125e6, settings, start=TRACK, duration=90e-6, phase=0.0,
                          events=[(15e-6, push)])
    losses = [k for k, row in enumerate(loop.logic.outputs) if row[9]]
    assert losses and all(loop.logic.outputs[k + 1][9] == 0 for k in losses if k + 1 < len(loop.logic.outputs))
    assert RTL_STATES[BAND] in [row[0] for row in loop.logic.outputs[losses[0]:]]


def flag_record(rise, stretch):
    """A record 40 us long in TRACK whose flag rises at rise and whose model judgement holds from stretch on."""
    record = closed_loop.Record()
    t_dco = 1 / (32 * 125e6)
    for k in range(161):
        time = k * 0.25e-6
        record.time.append(time)
        record.state.append(TRACK)
        record.slipped.append(0)
        record.theta.append(0.0 if time >= stretch else t_dco / 4)
        record.path.append(t_dco)
        record.flag.append(time >= rise)
    return record, t_dco


def test_lock_time_is_the_flag_rise():
    record, t_dco = flag_record(rise=12e-6, stretch=10e-6)
    assert closed_loop.flag_lock(record, hold=20e-6, t_dco=t_dco) == pytest.approx(12e-6)


def test_flag_rising_before_the_model_judges_lock_fails():
    record, t_dco = flag_record(rise=8e-6, stretch=10e-6)
    assert closed_loop.flag_lock(record, hold=20e-6, t_dco=t_dco) is None
    record, t_dco = flag_record(rise=60e-6, stretch=10e-6)
    assert closed_loop.flag_lock(record, hold=20e-6, t_dco=t_dco) is None


@pytest.mark.parametrize("rate", [0, 1, 2])
def test_flag_rises_after_the_model_judges_lock(rate):
    # cold starts at 121.875 MHz, where the lock-time row is set
    params = Parameters.nominal()
    locked_at, loop, record = closed_loop.lock_time(params, 121.875e6, rate, settings=settings_for(params))
    judged = closed_loop.judged_lock(record, t_dco=loop.plant.t_ref / 32)
    assert judged is not None and locked_at is not None and locked_at >= judged


def test_fine_from_a_large_slow_offset_matches_rtl(image, tmp_path):
    # 1.1 % slow at FINE's start: a first step the wrong way would leave a beat that aliases past the edge rate,
    # so FINE waits for the count's sign and must leave within its bound
    params = Parameters.nominal()

    def push(loop):
        assert loop.logic.state == FINE
        plant = loop.plant
        plant.disturb((1 - 0.011) / (1 + plant.epsilon) * (1 + plant.disturbance) - 1)

    loop, record = replay(image, tmp_path, params, 125e6, settings_for(params), duration=60e-6,
                          events=[(21.3e-6, push)])
    states = np.asarray(record.state)
    handover = np.nonzero(states == INJECT)[0]
    assert handover.size and not loop.logic.cal_fail
    assert abs(record.epsilon[handover[0]]) < 150e-6


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_tap_size_measured_with_the_port_off_matches_rtl(image, tmp_path, scale):
    # the lock point's reach is judged at the port's tap size, so with the port 20 % long ALIGN may see no
    # reachable neighbour at any point it tries and must then try one from its rail, and with the port 20 % short
    # the neighbour's lock point may lie past the rail, so ALIGN measures again half a period up
    params = Parameters.nominal()
    size = params.tap_delay / params.dcdl_step
    settings = settings_for(params, gate_rate=0, tap_size=int(scale * size))
    loop, record = replay(image, tmp_path, params, 121.875e6, settings, duration=60e-6)
    assert TRACK in record.state and not loop.logic.cal_fail
    assert abs(loop.logic.dll.tap_step - size) <= 3
    assert abs(loop.plant.delay * 32 * 121.875e6 - 1) < 0.125


@pytest.mark.parametrize("corner, f_ref, rate", [("tt", 121.875e6, 0), ("ss", 125e6, 1), ("ff", 128.125e6, 0),
                                                 ("ff", 121.875e6, 0)])
def test_corner_cold_starts_lock_one_period_late_and_match_rtl(image, tmp_path, corner, f_ref, rate):
    # Starts on the corner sets that, with FINE's step sized for 45 ppm and ALIGN's stop at 0.125 periods, ended
    # ALIGN half a period after the sample (tt and ff: the tank lags the climb, so the search sees its first turns
    # late) or took FINE 24.1 us (ss)
    params = Parameters.from_json(LVT_DIVIDER[corner])
    loop, record = replay(image, tmp_path, params, f_ref, settings_for(params, gate_rate=rate), duration=70e-6)
    assert not loop.logic.cal_fail
    assert abs(loop.plant.delay * 32 * f_ref - 1) < 0.125
    assert closed_loop.state_split(record)["FINE"] < 15e-6
    assert closed_loop.flag_lock(record, t_dco=loop.plant.t_ref / 32) is not None


@pytest.mark.parametrize("corner, f_ref, rate, seed", [("tt", 121.875e6, 0, 3), ("ss", 121.875e6, 0, 4),
                                                       ("ff", 125e6, 0, 1), ("ff", 128.125e6, 0, 2)])
def test_cold_starts_at_the_reset_values_lock_one_period_late_and_match_rtl(image, tmp_path, corner, f_ref, rate,
                                                                             seed):
    # Starts with every register at its reset value but CONTROL and RATE, whose ALIGN ends half a DCO period or
    # more from k = 1 with TAP_SIZE a third short of the tap
    params = Parameters.from_json(LVT_DIVIDER[corner])
    settings = Settings(gate_rate=rate)
    loop, record = replay(image, tmp_path, params, f_ref, settings, seed=seed, duration=70e-6)
    assert not loop.logic.cal_fail
    assert abs(loop.plant.delay * 32 * f_ref - 1) < 0.125
    assert closed_loop.flag_lock(record, t_dco=loop.plant.t_ref / 32) is not None


def test_fine_walk_steps_short_of_the_target_at_the_largest_lsb():
    # FINE's step is 0.95 of the offset at a 65 ppm LSB, so with that LSB it never steps past the target: from
    # +0.64 % the code moves one way only and FINE ends within its bound
    params = Parameters.nominal()
    params.fine_lsb = 65e-6
    settings = settings_for(params)
    loop = closed_loop.Loop(params, 125e6, settings, seed=1)
    record = closed_loop.run(loop, 21.3e-6, record_every=16)
    assert loop.logic.state == FINE
    plant = loop.plant
    plant.disturb((1 + 0.0064) / (1 + plant.epsilon) * (1 + plant.disturbance) - 1)
    record = closed_loop.run(loop, 30e-6, record_every=16, record=record)
    states = np.asarray(record.state)
    inside = np.nonzero(states == FINE)[0]
    codes = [record.fine[k] for k in inside]
    moves = np.diff(codes)
    assert np.all(moves[moves != 0] < 0), codes
    handover = np.nonzero(states == INJECT)[0]
    assert handover.size and abs(record.epsilon[handover[0]]) < 150e-6


def test_fine_walk_reads_the_codes_on_entering_and_leaving_fine():
    record = closed_loop.Record()
    samples = [(BAND, 16, 256), (FINE, 5, 256), (FINE, 5, 228), (FINE, 5, 280), (FINE, 5, 289), (INJECT, 5, 289)]
    for state, coarse, fine in samples:
        record.state.append(state)
        record.coarse.append(coarse)
        record.fine.append(fine)
    assert closed_loop.fine_walk(record) == ((5, 256), (5, 289), 3)
    record.state = [BAND] * len(samples)
    assert closed_loop.fine_walk(record) is None
