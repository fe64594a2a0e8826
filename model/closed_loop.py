"""The plant and the logic closed around each other, and the runs behind the model rows."""
import copy
import math
from dataclasses import dataclass, field

import numpy as np

from .logic import BAND, FINE, STATE_NAMES, TRACK, Logic, Settings
from .loop_model import N_DIV, Plant

F_REFS = (121.875e6, 125e6, 128.125e6)
GATE_RATES = (0, 1, 2)
SUPPLY_RAMP = (1.71, 1.89, 100e-6)
TEMP_RAMP = (-40.0, 125.0, 10e-3)
OFFSET_WINDOW = 1e-6
LOCK_LIMIT = 100e-6
LOCK_HOLD = 20e-6
# FINE hands over within about 100 ppm, the largest step the FTL must take up
FINE_EXIT = 100e-6
TRACK_STEPS = 4
TRACK_SEEDS = tuple(range(1, 9))
TRACK_WINDOW = 8e-6
TRACK_JITTER_RUN = 4e-6
EXCURSION_PERIODS = 512


class Loop:
    """One plant and one logic; clk_half rises on the even reference edges."""

    def __init__(self, params, f_ref=125e6, settings=None, seed=1, start=BAND, phase=None):
        rng = np.random.default_rng(seed + 1000)
        self.plant = Plant(params, f_ref, seed, rng.uniform(-0.5, 0.5) if phase is None else phase)
        self.logic = Logic(settings or Settings(), start)
        self.plant.set_codes(**self.logic.codes())
        self.previous = [0, 0]
        self.edge_count = 0
        self.divider = 0.0
        self.enable = True

    @property
    def time(self):
        return self.edge_count * self.plant.t_ref

    def step(self):
        n = self.edge_count
        blank = n % 2 == 1 and self.logic.blank
        edge = self.plant.edge(blank)
        self.divider += edge.dco_cycles
        # the logic reads the decisions of the two edges before this one
        if n % 2 == 0:
            bb_a, bb_b = self.previous
            self.logic.tick(self.enable, bool(bb_a), bool(bb_b), self.divider)
            self.plant.set_codes(**self.logic.codes())
        self.previous = [self.previous[1], edge.decision]
        self.edge_count += 1
        return edge


@dataclass
class Record:
    time: list = field(default_factory=list)
    epsilon: list = field(default_factory=list)
    theta: list = field(default_factory=list)
    path: list = field(default_factory=list)
    slips: int = 0
    locked_at: float = None
    lost: int = 0
    dcdl: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    flag: list = field(default_factory=list)
    state: list = field(default_factory=list)
    slipped: list = field(default_factory=list)
    cal_fail: bool = False


def run(loop, duration, environment=None, record_every=1, record=None):
    """Steps the loop for a duration; environment(elapsed) gives (vdd, temp), either None to hold it."""
    record = record or Record()
    plant, logic = loop.plant, loop.logic
    edges = int(round(duration / plant.t_ref))
    slips = plant.slips
    was_locked = logic.locked
    for k in range(edges):
        if environment is not None and k % 16 == 0:
            vdd, temp = environment(k * plant.t_ref)
            plant.set_environment(vdd, temp)
        loop.step()
        if logic.locked and record.locked_at is None:
            record.locked_at = loop.time
        if was_locked and not logic.locked:
            record.lost += 1
        was_locked = logic.locked
        if k % record_every == 0:
            record.time.append(loop.time)
            record.epsilon.append(plant.epsilon)
            record.theta.append(plant.theta)
            record.path.append(plant.delay)
            record.dcdl.append(logic.dll.tap * 256 + logic.dll.fine)
            record.coarse.append(logic.coarse)
            record.fine.append(logic.ftl.code)
            record.flag.append(logic.locked)
            record.state.append(logic.state)
            record.slipped.append(plant.slips)
    record.slips += plant.slips - slips
    record.cal_fail = record.cal_fail or logic.cal_fail
    return record


def window_offset(record, t_ref, window=OFFSET_WINDOW, start=0.0):
    """Largest |mean epsilon| over any window after start, in ppm."""
    time = np.asarray(record.time)
    epsilon = np.asarray(record.epsilon)
    keep = time >= start
    epsilon = epsilon[keep]
    count = int(round(window / (time[1] - time[0]))) if time.size > 1 else 0
    if count < 1 or epsilon.size < count:
        raise ValueError("the record is shorter than one offset window")
    sums = np.convolve(epsilon, np.ones(count) / count, mode="valid")
    return float(np.max(np.abs(sums)) * 1e6)


def judged_lock(record, hold=LOCK_HOLD, t_dco=1 / 4e9):
    """Start of the last stretch in TRACK without a slip, with the sample within T_dco/8 of the rising
    crossing and the pulse within T_dco/4 of one period after the sample, if that stretch lasts at least
    hold; None otherwise.

    theta is wrapped, so a DLL that settled with the pulse 1.5 or 2 periods after the sample looks the
    same as one at k = 1, and only the path delay tells them apart. The logic's flag is not used here,
    because a tank that slips once in a few tens of edges leaves the count exact for longer than the flag's
    count watch and the DLL's decisions alternating, so the flag can rise on a loop that is not
    injection-locked.
    """
    time = np.asarray(record.time)
    if time.size == 0:
        return None
    slips = np.asarray(record.slipped)
    good = ((np.asarray(record.state) == TRACK) & (slips == slips[-1])
            & (np.abs(np.asarray(record.theta)) < t_dco / 8)
            & (np.abs(np.asarray(record.path) - t_dco) < t_dco / 4))
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    if time[-1] - time[first] < hold:
        return None
    return float(time[first])


def flag_rise(record):
    """First time the logic's lock flag is high, or None."""
    high = np.nonzero(np.asarray(record.flag, dtype=bool))[0]
    return float(record.time[high[0]]) if high.size else None


def flag_lock(record, hold=LOCK_HOLD, t_dco=1 / 4e9):
    """Rise of the logic's lock flag (s), provided the model's own judgement (judged_lock) already holds there;
    None when the flag never rises, or rises before the judged stretch starts, which is a false flag."""
    rise = flag_rise(record)
    judged = judged_lock(record, hold, t_dco)
    if rise is None or judged is None or rise < judged:
        return None
    return rise


def state_split(record, until=None):
    """Time spent in each sequencer state up to until (s), from the record's samples, as {name: seconds}."""
    time = np.asarray(record.time)
    if time.size < 2:
        return {}
    state = np.asarray(record.state)
    keep = time <= (time[-1] if until is None else until)
    step = time[1] - time[0]
    return {name: float(np.sum(keep & (state == index))) * step
            for index, name in enumerate(STATE_NAMES) if np.any(keep & (state == index))}


def fine_walk(record):
    """FINE's walk from the record's samples: (coarse, fine) on entering FINE, (coarse, fine) on leaving it, and
    the number of code changes between; None when the record never enters FINE."""
    state = np.asarray(record.state)
    inside = np.nonzero(state == FINE)[0]
    if inside.size == 0:
        return None
    first, last = inside[0], inside[-1]
    # the code FINE hands over is the one of the first sample after it
    end = min(last + 1, state.size - 1)
    codes = list(zip(record.coarse[first:end + 1], record.fine[first:end + 1]))
    moves = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    return codes[0], codes[-1], moves


def lock_time(params, f_ref, rate, seed=1, settings=None, limit=LOCK_LIMIT):
    """Time from enable at mid-scale presets, BAND included, to the rise of the lock flag (s), and the loop and its
    record; None if the flag never rises or rises before the model judges a held lock."""
    settings = settings or Settings()
    settings.gate_rate = rate
    loop = Loop(params, f_ref, settings, seed)
    record = run(loop, limit, record_every=16)
    return flag_lock(record, t_dco=loop.plant.t_ref / 32), loop, record


def lock_presets(params, f_ref, vdd=None, temp=None, pw=7):
    """Codes at the lock point: coarse and fine nearest 32 f_ref, DCDL one DCO period after the sample
    less the lag of the injection-locked crossing, on the tap that leaves the fine code nearest mid-scale."""
    target = N_DIV * f_ref
    coarse = min(range(32), key=lambda c: abs(params.frequency(c, 256, vdd, temp) / target - 1))
    base = params.frequency(coarse, 256, vdd, temp)
    fine = int(np.clip(round(256 + (target / base - 1) / params.fine_lsb), 0, 511))
    half = 0.5 / target
    point = params.injection_at(pw).stable_point(half)
    lag = point[0] if point is not None else 0.0
    wanted = 2 * half + lag
    best = None
    for tap in range(16):
        code = (wanted - params.path(tap, 0, vdd, temp)) / (params.path(tap, 1, vdd, temp) - params.path(tap, 0, vdd, temp))
        if 0 <= code <= 255 and (best is None or abs(code - 128) < abs(best[1] - 128)):
            best = (tap, int(round(code)))
    if best is None:
        raise ValueError("no DCDL code puts the pulse one DCO period after the sample")
    return coarse, fine, best[0], best[1]


def locked_loop(params, f_ref=125e6, rate=1, seed=1, settings=None, vdd=None, temp=None, settle=30e-6):
    """A loop started in TRACK at the lock point's codes and phase, settled; None if it does not hold."""
    settings = settings or Settings()
    settings.gate_rate = rate
    coarse, fine, tap, dcdl = lock_presets(params, f_ref, vdd, temp)
    settings.preset_coarse, settings.preset_fine = coarse, fine
    settings.preset_tap, settings.preset_dcdl = tap, dcdl
    loop = Loop(params, f_ref, settings, seed, start=TRACK, phase=0.0)
    loop.plant.set_environment(vdd, temp)
    record = run(loop, settle, record_every=16)
    if judged_lock(record, hold=settle / 2, t_dco=loop.plant.t_ref / 32) is None:
        return None
    return loop


def drift(params, rate, f_ref=125e6, seed=1, settings=None, cases=("supply", "temperature")):
    """Ramps from lock: supply each way in 100 us, temperature from cold to hot in 10 ms; slips, offset, taps.

    The temperature ramp runs one way only: it is 1.25 million edges, and its drift is slow beside the
    FTL, so the other way adds time and no new case.
    """
    results = []
    ramps = {"supply": (SUPPLY_RAMP, True), "temperature": (TEMP_RAMP, False)}
    for name in cases:
        (low, high, duration), both = ramps[name]
        for start, stop in ((low, high), (high, low))[:2 if both else 1]:
            def environment(elapsed, start=start, stop=stop, duration=duration, name=name):
                value = start + (stop - start) * min(elapsed / duration, 1.0)
                return (value, None) if name == "supply" else (None, value)

            vdd, temp = environment(0.0)
            loop = locked_loop(params, f_ref, rate, seed, settings, vdd=vdd, temp=temp)
            if loop is None:
                results.append(dict(name=name, start=start, stop=stop, locked=False, slips=None, offset_ppm=None,
                                    taps=None))
                continue
            every = max(1, int(round(OFFSET_WINDOW / loop.plant.t_ref / 25)))
            record = run(loop, duration * 1.05, environment, record_every=every)
            taps = np.asarray(record.dcdl) // 256
            results.append(dict(name=name, start=start, stop=stop, locked=True, slips=record.slips,
                                lost=record.lost, offset_ppm=window_offset(record, loop.plant.t_ref),
                                taps=(int(taps.min()), int(taps.max()))))
    return results


def injection_bandwidth(params, pw, f_ref, half=None, share=1.0):
    """-ln(1 - beta) share f_ref / 2 pi at the stable point of g with no offset (Hz), and beta.

    half is the DCO's half period (that of 32 f_ref unless given) and share the fraction of edges
    that inject. Gives 0 and None when g has no stable point.
    """
    g = params.injection_at(pw)
    point = g.stable_point(0.5 / (32 * f_ref) if half is None else half)
    if point is None:
        return 0.0, None
    beta = point[1]
    if beta >= 1:
        return math.inf, beta
    return -math.log(1 - beta) * share * f_ref / (2 * math.pi), beta


@dataclass
class Tracking:
    """The FTL's response at one gating rate to steps of the free-running frequency."""
    rate: int
    disturbances: list
    bandwidths: list = field(default_factory=list)
    jitter: float = None
    linear: float = None
    held: bool = True

    @property
    def responds(self):
        return self.held and len(self.bandwidths) == len(self.disturbances) and None not in self.bandwidths

    @property
    def largest(self):
        return max(self.bandwidths) if self.responds else None


def track_disturbances(params, count=TRACK_STEPS, largest=FINE_EXIT):
    """Steps of the free-running frequency from one fine LSB to FINE's exit error, evenly spaced in log."""
    return [float(d) for d in np.geomspace(params.fine_lsb, max(largest, params.fine_lsb), count)]


def response_time(mean, time):
    """tau of 1 - exp(-t / tau) fitted to a normalized step response by least squares over every point.

    A fit over the whole response does not jump when the mean moves in coarse steps, as one crossing of
    1 - 1/e does. None when the response never reaches 1 - 1/e, because then it has no time constant.
    """
    mean = np.asarray(mean, dtype=float)
    time = np.asarray(time, dtype=float)
    if mean.size < 2 or not np.any(mean >= 1 - math.exp(-1)):
        return None
    taus = np.geomspace(time[0] / 10, time[-1], 600)
    errors = [float(np.sum((mean - (1 - np.exp(-time / tau))) ** 2)) for tau in taus]
    k = int(np.argmin(errors))
    if 0 < k < taus.size - 1:
        # parabola through the three best points in log tau
        x = np.log(taus[k - 1:k + 2])
        a, b, _ = np.polyfit(x, errors[k - 1:k + 2], 2)
        if a > 0:
            return float(np.exp(np.clip(-b / (2 * a), x[0], x[2])))
    return float(taus[k])


def linear_tracking(params, rate, f_ref, jitter, settings):
    """Bandwidth of the FTL linearized with the bang-bang detector's gain at a timing jitter (Hz).

    A detector with Gaussian jitter sigma at its input decides with a mean of sqrt(2/pi) theta / sigma,
    each decision moves the accumulator by the tracking gear's step, and a frequency error eps holds
    the sample at eps T_ref / (share beta) from the lock point.
    """
    gate = 2 ** (rate + 1)
    share = (gate - 1) / gate
    point = params.injection_at(settings.pw_code).stable_point(0.5 / (N_DIV * f_ref))
    if point is None or jitter is None or jitter <= 0:
        return None
    step = (settings.track_step << rate) / (1 << settings.fraction_bits)
    gain = math.sqrt(2 / math.pi) / jitter * params.fine_lsb / (f_ref * share * point[1]) * step
    return -math.log(1 - min(gain, 0.999)) * f_ref / gate / (2 * math.pi)


def tracking_bandwidth(params, rate, f_ref=125e6, seeds=TRACK_SEEDS, disturbances=None, settings=None,
                       window=TRACK_WINDOW):
    """The FTL's bandwidth after steps of the free-running frequency, each sign, averaged over seeds.

    The loop carries its own jitter (DCO and detector noise, the FTL's and DLL's dither), so the
    detector's gain in these runs is that at the loop's own jitter. Each seed settles in lock once,
    and every step starts from a copy of that state. The response is read from the FTL's accumulator,
    which the delta-sigma's code lines follow on average. A disturbance whose mean response never
    reaches 1 - 1/e of the step gets None.
    """
    settings = settings or Settings()
    disturbances = track_disturbances(params) if disturbances is None else list(disturbances)
    result = Tracking(rate, disturbances)
    edges = int(round(window / (1 / f_ref)))
    responses = [[] for _ in disturbances]
    thetas = []
    for seed in seeds:
        loop = locked_loop(params, f_ref, rate, seed, copy.deepcopy(settings))
        if loop is None:
            result.held = False
            return result
        record = run(loop, TRACK_JITTER_RUN, record_every=1)
        thetas.append(np.asarray(record.theta))
        start_code = loop.logic.ftl.mean_code
        for index, disturbance in enumerate(disturbances):
            for sign in (1, -1):
                trial = copy.deepcopy(loop, {id(params): params})
                trial.plant.disturb(sign * disturbance)
                codes = np.empty(edges)
                for k in range(edges):
                    trial.step()
                    codes[k] = trial.logic.ftl.mean_code - start_code
                responses[index].append(-codes * params.fine_lsb / (sign * disturbance))
    theta = np.concatenate(thetas)
    detector = params.bbpd_noise / (2 * math.pi * N_DIV * f_ref * params.amplitude)
    result.jitter = math.sqrt(float(np.var(theta)) + detector ** 2)
    result.linear = linear_tracking(params, rate, f_ref, result.jitter, settings)
    time = np.arange(1, edges + 1) / f_ref
    for response in responses:
        tau = response_time(np.mean(response, axis=0), time)
        result.bandwidths.append(None if tau is None else 1 / (2 * math.pi * tau))
    return result


@dataclass
class Excursion:
    """The sample's timing over whole limit cycles of the FTL code in a noiseless locked loop."""
    rate: int
    f_ref: float
    held: bool = True
    sample_pp: float = None
    ftl_pp: float = None
    codes: tuple = None
    edges: int = 0


def noiseless(params):
    """A copy of the parameters without DCO or detector noise, so every movement left is deterministic."""
    quiet = copy.copy(params)
    quiet.dco_jitter = 0.0
    quiet.bbpd_noise = 0.0
    return quiet


def whole_cycles(codes):
    """First and last edge of the longest stretch that starts and ends on the same change of the code (from one
    code to another in the same direction), so it holds whole limit cycles; None when the code never repeats a
    change."""
    first = {}
    best = None
    for k in range(1, len(codes)):
        if codes[k] != codes[k - 1]:
            change = (codes[k - 1], codes[k])
            first.setdefault(change, k)
            if k > first[change] and (best is None or k - first[change] > best[1] - best[0]):
                best = (first[change], k)
    return best


def ftl_excursion(params, rate, f_ref=125e6, seed=1, settings=None, periods=EXCURSION_PERIODS):
    """Peak-to-peak of the sample's timing over whole limit cycles, noiseless, with every loop running (sample_pp),
    and the same from the FTL's code sequence alone, replayed into the plant with the DCDL held (ftl_pp).

    The second figure is the FTL's share of deterministic jitter: the DLL's dither, which moves the
    FTL's decision threshold and so its codes, stays in the codes but not in the path delay.
    """
    quiet = noiseless(params)
    loop = locked_loop(quiet, f_ref, rate, seed, copy.deepcopy(settings or Settings()))
    result = Excursion(rate, f_ref)
    if loop is None:
        result.held = False
        return result
    plant = copy.deepcopy(loop.plant, {id(quiet): quiet})
    edges = periods * 2 ** (rate + 1)
    codes, blanks, theta = [], [], []
    for _ in range(edges):
        codes.append(loop.plant.codes["fine"])
        blanks.append(loop.edge_count % 2 == 1 and loop.logic.blank)
        loop.step()
        theta.append(loop.plant.theta)
    replayed = []
    for code, blank in zip(codes, blanks):
        plant.set_codes(fine=code)
        plant.edge(blank)
        replayed.append(plant.theta)
    window = whole_cycles(codes)
    if window is None:
        result.held = False
        return result
    first, last = window
    result.sample_pp = float(np.ptp(theta[first:last]))
    result.ftl_pp = float(np.ptp(replayed[first:last]))
    result.codes = (int(min(codes[first:last + 1])), int(max(codes[first:last + 1])))
    result.edges = last - first
    return result


def rj_from_dco(sigma_per_period, f_ref, f_inj, f_low=10e3, f_high=40e6):
    """Integrated jitter (s rms) of a free-running random walk of sigma per reference period, high-passed by injection.

    The free-running DCO's timing is a random walk, one-sided S(f) = sigma^2 f_ref / (2 pi^2 f^2), and
    injection removes it below f_inj as f^2 / (f^2 + f_inj^2).
    """
    scale = sigma_per_period ** 2 * f_ref / (2 * math.pi ** 2)
    integral = (math.atan(f_high / f_inj) - math.atan(f_low / f_inj)) / f_inj
    return math.sqrt(scale * integral)
