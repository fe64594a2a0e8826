"""The step bench: 20 ps reference phase steps on transistors at held codes, against the loop model."""
import json
import os
import resource
import sys

import numpy as np

from . import inject, measure, modelbench
from .loop import Bench as LoopBench, _node_voltages, _tran
from .measure import MeasurementError
from .spice import ROOT, SimulationError, process_cpu_s, read_raw, read_wrdata, run

sys.path.insert(0, ROOT)
from model.loop_model import Injection, held_codes_response  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
N_DIV = 32
T_DCO = 1 / (N_DIV * F_REF)
PW_DEFAULT = 7
GATING = 4
STEP_S = 20e-12
RISE = inject.RISE

# The transistors start in lock at the DCO's own codes, placed by the free run at g's stable point.
# Two gating periods let the tank settle from the placement and are judged for lock, and two more
# follow the step.
RUN_IN_EDGES = 8
SEGMENT_EDGES = 8
FINE_PROBE = 96
FREE_WINDOW = (3.5e-9, 12.5e-9)
PROBE_STOP = 7.5e-9
# the blank line changes this far into a reference period, away from both reference edges
BLANK_AT = 0.3

# Hand-overs. The free run enables injection after its reference rise at PRE_EDGE, so that the
# pulse generator's flop takes it at the next falling edge, which the run-in run places. Each state is
# written at a rising tank crossing while the reference is high and every line is still, and the run
# goes on for HANDOVER_CHECK so that the next run's first crossings can be held against its own.
# The free run's reference runs from its start, because the tank ran 32 ppm slower with it still.
PRE_EDGE = inject.reference_rise(T_REF) + T_REF
INJ_ON_DELAY = 0.5e-9
FREE_STATE_AFTER = 2e-9
# after the blank line of the last run-in edge has returned, BLANK_AT plus its driver
STEP_STATE_AFTER = 2.8e-9
HANDOVER_CHECK = 1.2e-9
HANDOVER_LIMIT_S = 0.5e-12
# the run-in run goes on past the step edge's pulse without the step, for the shift and the lock window
PULSE_MARGIN = 0.3e-9
SHIFT_TOLERANCE_S = 0.5e-12

COIL = ("l.xdco.xcoil.lhalfp", "l.xdco.xcoil.lhalfn")
SAVED = "v(tank_p) v(tank_n) v(inj_n)"
# gating periods of the model's run-in to its own steady state, and how still that state must be
MODEL_PERIODS = 200
MODEL_SETTLED_S = 0.01e-12


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# decks

def _circuit(text, kick=True):
    """The circuit of an inject.deck text without its control block, and without its start kick unless kick."""
    circuit = text.split("\n.control\n")[0]
    lines = [line for line in circuit.splitlines() if kick or not line.startswith(".ic ")]
    return "\n".join(lines) + "\n"


def _injection_on(circuit):
    """Injection enabled from t = 0: the inj_en driver's input held low."""
    lines = circuit.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("v_l_inj_en ")]
    if len(found) != 1:
        raise SimulationError("the step deck has no single inj_en source")
    lines[found[0]] = "v_l_inj_en l_inj_en 0 0"
    return "\n".join(lines) + "\n"


def reference_points(rises, vdd):
    """PWL points of a reference that starts high and rises at each of rises, falling half a period before each."""
    rises = np.asarray(rises, dtype=float)
    if rises[0] - T_REF / 2 <= 0 or np.any(np.diff(rises) < T_REF / 2):
        raise SimulationError("the reference's first falling edge lies before the run starts, or two rises crowd")
    points = [0.0, vdd]
    for rise in rises:
        fall = rise - T_REF / 2
        points += [fall, vdd, fall + RISE, 0.0, rise, 0.0, rise + RISE, vdd]
    return points


def blank_points(rises, first, vdd):
    """PWL points of the blank driver's input: low over two periods of every four from edge first on.

    The blank line is then high over two periods, so exactly one edge with clk_half high falls inside
    whatever the toggle flop's phase. rises[0] is edge first.
    """
    points = [0.0, vdd]
    count = len(rises)
    for k in range(1, count - 2):
        if (first + k - 1) % GATING == 0:
            on, off = rises[k] + BLANK_AT * T_REF, rises[k + 2] + BLANK_AT * T_REF
            points += [on, vdd, on + 50e-12, 0.0, off, 0.0, off + 50e-12, vdd]
    return points


def _pwl(points):
    return " ".join(f"{value:.6e}" for value in points)


def handover_ic(state_path, currents):
    """.ic lines of every node of a written state, and the control lines that set the coil's currents."""
    state = _node_voltages(state_path)
    if "tank_p" not in state or "tank_n" not in state:
        raise SimulationError(f"the state {state_path} holds no tank voltages")
    if sorted(currents) != sorted(COIL):
        raise SimulationError("the state gives no coil currents")
    lines = "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())
    coil = "".join(f"alter @{name}[ic] = {value:.9e}\n" for name, value in currents.items())
    return lines, coil


def state_control(after, stop, name, uic=True):
    """Control lines that run to stop and write the state at the first rising tank crossing after the time after."""
    return (f"stop when time > {after:.6e} when v(tank_p) < v(tank_n)\n" + _tran(inject.STEP, stop, uic=uic)
            + "delete all\nstop when v(tank_p) > v(tank_n)\nresume\n"
            + f"wrnodev {name}.ic\nwrdata {name}.dat v(tank_p) v(tank_n) {' '.join(f'{coil}#branch' for coil in COIL)}\n"
            + "delete all\nresume\n")


def read_state(folder, name, earliest, latest):
    """Time and coil currents of a state written by state_control, checked against its window."""
    time, (_, _, *currents) = read_wrdata(os.path.join(folder, f"{name}.dat"))
    if not earliest < time[-1] < latest:
        raise SimulationError(f"the state {name} was written at {time[-1] * 1e9:.3f} ns, outside "
                              f"{earliest * 1e9:.3f} to {latest * 1e9:.3f} ns")
    return float(time[-1]), {coil: float(current[-1]) for coil, current in zip(COIL, currents)}


def handover_gap(before, at, after, span):
    """Largest gap between the rising tank crossings of a run taken over at time at and those of the run before.

    before and after are (time, differential tank voltage); the crossings compared lie within span
    of the hand-over. A different count of crossings is a MeasurementError.
    """
    old = measure.crossings(before[0], before[1], 0.0, 1)
    new = measure.crossings(after[0], after[1], 0.0, 1)
    old = old[(old > at) & (old < at + span)] - at
    new = new[(new > 0) & (new < span)]
    if old.size == 0 or old.size != new.size:
        raise MeasurementError(f"the runs before and after the hand-over hold {old.size} and {new.size} rising "
                               f"crossings within {span * 1e9:.2f} ns of it")
    return float(np.max(np.abs(new - old)))


# records and judgements

def record(waves, rises, vdd, f_ref):
    """The tank's timing at each reference rise, and the pulse centre that follows it.

    The rise at the source is the timing point, because in this deck the pulse of an edge comes before
    its clk_s edge, and the model's recursion reads the tank before each pulse.
    """
    time = waves["time"]
    diff = waves["v(tank_p)"] - waves["v(tank_n)"]
    centres = inject.pulse_edges(time, waves["v(inj_n)"], vdd / 2).mean(axis=1)
    pulses = []
    for rise in rises:
        inside = centres[(centres > rise) & (centres < rise + 0.6 * T_REF)]
        pulses.append(inside[0] if inside.size else np.nan)
    timing, _ = measure.sample_offsets(time, diff, rises, f_ref)
    return timing, np.array(pulses)


def run_in_lock(time, diff, rises, pulses, lag, fine):
    """The loop bench's lock judgement over the run-in's whole gating periods, at held codes.

    The sample of each edge is placed one DCO period plus the lag before its pulse (before the median
    pulse delay on a blanked edge), so the judgement holds the output frequency to 32 f_ref and the
    pulse on g's stable point after a rising crossing. With the codes held there are no decisions or
    code dither to judge. Every reference period must also hold 32 tank cycles.
    """
    rises = np.asarray(rises, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    injected = np.isfinite(pulses)
    if not injected.any():
        raise MeasurementError("no injection pulse in the run-in")
    delay = float(np.median(pulses[injected] - rises[injected]))
    samples = np.where(injected, pulses, rises + delay) - T_DCO - lag
    blanked = ~injected
    post_blank = np.concatenate(([False], blanked[:-1])) & injected
    start = float(time[0])
    lock = measure.judge_lock(time, diff, time, diff, rises, samples, pulses, F_REF, lag, np.full(rises.size, -1),
                              post_blank, ((start,), (fine,)), ((start,), (0,)), limit_cycles=False)
    # count between the falling crossings, half a period from the sampled rising ones
    counts = measure.count_per_period(time, diff, samples, F_REF)
    if np.any(counts != N_DIV):
        lock.locked = False
        lock.reasons.append(f"tank cycles per reference period {list(counts)}")
    return lock


def steady_timing(g, f_free, delay, start, blanked):
    """The model's timing at an edge in position 0 of the gating pattern, held until it repeats.

    Edges blanked, blanked + GATING, ... carry no pulse. start is the first guess. A model that
    does not settle to a repeating pattern at this frequency offset is a SimulationError.
    """
    count = MODEL_PERIODS * GATING
    injected = (np.arange(count) - blanked) % GATING != 0
    theta = held_codes_response(g, f_free, F_REF, delay, start, injected, np.zeros(count))
    moved = abs((theta[-GATING] - theta[-2 * GATING] + T_DCO / 2) % T_DCO - T_DCO / 2)
    if moved > MODEL_SETTLED_S:
        raise SimulationError(f"the model at held codes still moves {moved * 1e12:.3f} ps a gating period "
                              f"after {MODEL_PERIODS} periods")
    return float(theta[-GATING])


def evaluate(g, f_free, rises, shifts, timing, pulses):
    """Transistors and the model at the same codes after one step at edge RUN_IN_EDGES.

    The model starts from the transistors' timing at the first edge, with the same pulses and the
    same reference phase at every edge. Returns the model's timing and (settling time, peak error) of
    the transistors and of the model.
    """
    first_step = RUN_IN_EDGES
    count = rises.size
    injected = ~np.isnan(pulses)
    blanked = [int(k) for k in np.nonzero(~injected)[0]]
    print(f"# blanked edges {blanked}")
    if not blanked or blanked != [k for k in range(count) if (k - blanked[0]) % GATING == 0]:
        raise SimulationError(f"the step deck blanked edges {blanked}, not one in {GATING}")
    if count < first_step + 4:
        raise SimulationError("the run holds fewer than four edges after the step")
    delay = float(np.median(pulses[injected] - rises[injected]))
    model = held_codes_response(g, f_free, F_REF, delay, timing[0], injected, shifts)

    first_pulse = int(np.nonzero(injected[first_step:])[0][0])
    figures = []
    for values in (timing, model):
        errors = measure.step_errors(values, first_step, GATING, 1 / f_free)
        tau, _ = measure.settling_time(rises[first_step:], errors)
        figures.append((tau, measure.peak_error(errors, first_pulse + 1)))
    return model, figures[0], figures[1]


def _tank(waves):
    return waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"]


# bench

class Bench:
    def __init__(self, workdir):
        self.loop = LoopBench(workdir)
        self.corner = self.loop.corner
        self.vdd = self.corner.vdd
        self.workdir = workdir
        self.runs = []

    def simulate(self, text, name, simulated, transients=1):
        """Run one deck in its own folder and book its CPU time and simulated time; returns the folder."""
        folder = os.path.join(self.workdir, name)
        before = _cpu()
        run(text, folder, name)
        cpu = _cpu() - before
        self.runs.append(dict(name=name, simulated=simulated, step=inject.STEP, cpu=cpu, transients=transients))
        print(f"# run {name}: {transients} transients, {simulated * 1e9:.1f} ns at {inject.STEP * 1e12:g} ps, "
              f"{cpu:.0f} CPU s", flush=True)
        return folder

    def deck(self, coarse, fine, stop, inj_on=None, title="step deck", reference=None, blank=None):
        return inject.deck(self.corner, coarse, fine, PW_DEFAULT, T_REF, stop, inj_on, title, readers=True,
                           reference=reference, blank=blank)

    def probes(self, coarse, codes):
        """Free-running frequency of the step deck at two fine codes, in one process."""
        runs = [dict(coarse=coarse, fine=code) for code in codes]
        results, cpu = inject.free_running_set(self.corner, self.workdir, runs, "free_probes", readers=True,
                                               stop=PROBE_STOP)
        self.runs.append(dict(name="free_probes", simulated=PROBE_STOP * len(codes), step=inject.STEP, cpu=cpu,
                              transients=len(codes)))
        print(f"# run free_probes: {len(codes)} transients, {PROBE_STOP * len(codes) * 1e9:.1f} ns at "
              f"{inject.STEP * 1e12:g} ps, {cpu:.0f} CPU s", flush=True)
        return [frequency for frequency, _, _ in results]

    def free_run(self, coarse, fine):
        """The step deck with injection off up to the run-in's first pulse.

        Returns the waveforms, the free-running frequency and amplitude, and the state written after
        the reference's rise at PRE_EDGE, where injection has come on for the next edge.
        """
        earliest = PRE_EDGE + FREE_STATE_AFTER
        stop = earliest + T_DCO + HANDOVER_CHECK
        text = self.deck(coarse, fine, stop, inj_on=PRE_EDGE + INJ_ON_DELAY, title="step deck, free-running up to the run-in")
        control = (f"set num_threads=1\nset filetype=binary\nsave {SAVED} v(clk_half) "
                   + " ".join(f"{coil}#branch" for coil in COIL) + "\n"
                   + state_control(earliest, stop, "free_state", uic=False)
                   + f"write free.raw {SAVED} v(clk_half)\n")
        deck = _circuit(text) + ".control\n" + control + "quit\n.endc\n.end\n"
        folder = self.simulate(deck, "free", stop)
        waves = read_raw(os.path.join(folder, "free.raw"))
        if waves["time"][-1] < stop - inject.STEP:
            raise SimulationError("the free run ended early")
        at, currents = read_state(folder, "free_state", earliest, earliest + T_DCO)
        f_free, amplitude, _ = inject._free(waves, *FREE_WINDOW)
        return waves, f_free, amplitude, (os.path.join(folder, "free_state.ic"), at, currents)

    def run_in(self, coarse, fine, state, rises, pulse_delay):
        """From the free run's state through edge RUN_IN_EDGES without the step; writes the state before the step."""
        path, _, currents = state
        ic, coil = handover_ic(path, currents)
        earliest = rises[RUN_IN_EDGES - 1] + STEP_STATE_AFTER
        latest = rises[RUN_IN_EDGES] - T_REF / 2 - STEP_S
        stop = rises[RUN_IN_EDGES] + pulse_delay + PULSE_MARGIN
        if earliest + T_DCO >= latest:
            raise SimulationError("no room for the step's hand-over before the reference moves")
        reference = f"vref ref_src 0 pwl({_pwl(reference_points(rises, self.vdd))})"
        blank = f"pwl({_pwl(blank_points(rises, 0, self.vdd))})"
        text = self.deck(coarse, fine, stop, title="step deck, run-in up to the step", reference=reference, blank=blank)
        control = (f"set num_threads=1\nset filetype=binary\nsave {SAVED} "
                   + " ".join(f"{name}#branch" for name in COIL) + "\n" + coil
                   + state_control(earliest, stop, "step_state") + f"write run_in.raw {SAVED}\n")
        deck = _injection_on(_circuit(text, kick=False)) + ic + ".control\n" + control + "quit\n.endc\n.end\n"
        folder = self.simulate(deck, "run_in", stop)
        waves = read_raw(os.path.join(folder, "run_in.raw"))
        if waves["time"][-1] < stop - inject.STEP:
            raise SimulationError("the run-in ended early")
        at, step_currents = read_state(folder, "step_state", earliest, latest - T_DCO)
        return waves, (os.path.join(folder, "step_state.ic"), at, step_currents)

    def steps(self, coarse, fine, state, plans, blank_rises):
        """Runs from the run-in's state in one process: plans maps a name to (rises, stop) in the runs' own time.

        The blank line follows blank_rises, the edges from the step on without it.
        """
        path, _, currents = state
        ic, coil = handover_ic(path, currents)
        names = list(plans)
        points = {name: reference_points(rises, self.vdd) for name, (rises, _) in plans.items()}
        longest = max(stop for _, stop in plans.values())
        reference = f"vref ref_src 0 pwl({_pwl(points[names[0]])})"
        blank = f"pwl({_pwl(blank_points(blank_rises, RUN_IN_EDGES, self.vdd))})"
        text = self.deck(coarse, fine, longest, title="step deck, reference phase steps", reference=reference,
                         blank=blank)
        control = f"set num_threads=1\nset filetype=binary\nsave {SAVED}\n"
        for index, name in enumerate(names):
            if index:
                control += f"reset\nalter @vref[pwl] = [ {_pwl(points[name])} ]\n"
            control += coil + _tran(inject.STEP, plans[name][1], uic=True) + f"write {name}.raw {SAVED}\n"
        deck = _injection_on(_circuit(text, kick=False)) + ic + ".control\n" + control + "quit\n.endc\n.end\n"
        folder = self.simulate(deck, "steps", sum(stop for _, stop in plans.values()), transients=len(names))
        result = {}
        for name in names:
            waves = read_raw(os.path.join(folder, f"{name}.raw"))
            if waves["time"][-1] < plans[name][1] - inject.STEP:
                raise SimulationError(f"the {name} run ended early")
            result[name] = waves
        return result

    def pulse_delay(self, response, pulses):
        """Reference rise to pulse centre over the first pulses of the g run.

        t_ref is taken from the pulses' own spacing.
        """
        waves = read_raw(os.path.join(response.workdir, "tank.raw"))
        centres = inject.pulse_edges(waves["time"], waves["v(inj_n)"], self.vdd / 2).mean(axis=1)[:pulses]
        if centres.size < 2:
            raise SimulationError("the g run holds fewer than two pulses")
        t_ref = (centres[-1] - centres[0]) / (centres.size - 1)
        delays = (centres - inject.reference_rise(t_ref)) % t_ref
        if np.ptp(delays) > 5e-12:
            raise SimulationError(f"the pulse delay moves by {np.ptp(delays) * 1e12:.1f} ps in the g run")
        return float(np.median(delays))


def main(workdir):
    bench = Bench(workdir)
    corner = bench.corner
    print(f"# step bench at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")

    # codes: the band from the DCO alone, then the fine code from the step deck's own free runs
    coarse, fine_guess = bench.loop.dco_codes()
    probes = [int(np.clip(fine_guess + shift, 0, 511)) for shift in (-FINE_PROBE, FINE_PROBE)]
    f_low, f_high = bench.probes(coarse, probes)
    if f_high <= f_low:
        raise SimulationError("the fine code does not raise the step deck's frequency")
    target = N_DIV * F_REF
    fine = int(round(probes[0] + (target - f_low) * (probes[1] - probes[0]) / (f_high - f_low)))
    if not 0 <= fine <= 511:
        raise SimulationError(f"no fine code of band {coarse} brings the step deck to 32 f_ref (code {fine})")
    free, f_free, amplitude, free_state = bench.free_run(coarse, fine)
    epsilon = f_free / target - 1

    # the model's g at this corner and these codes, measured as the model bench measures it
    before = _cpu()
    responses = inject.phase_responses(corner, workdir, coarse, fine, modelbench.PULSE_CODES,
                                       (modelbench.G_PULSES - 1, modelbench.G_PULSES), name="inject", readers=False)
    bench.runs.append(dict(name="inject", simulated=0.0, step=inject.STEP, cpu=_cpu() - before, transients=2))
    print(f"# run inject: {bench.runs[-1]['cpu']:.0f} CPU s", flush=True)
    response = responses[PW_DEFAULT]
    g = Injection(list(response.coefficients()), response.period, response.width)
    walk = epsilon * T_REF / modelbench.INJECTED_SHARE
    stable = g.stable_point(0.5 / f_free, walk)
    if stable is None:
        raise SimulationError("g has no stable point at the step deck's frequency offset")
    lag, beta = stable
    pulse_delay = bench.pulse_delay(response, modelbench.G_PULSES - 1)
    for name, value in (("step_coarse", coarse), ("step_fine", fine)):
        print(f"{name} = {value}")
    print(f"step_free_offset_ppm = {epsilon * 1e6:.1f}")
    print(f"step_tank_peak_v = {amplitude:.3f}")
    print(f"step_beta = {beta:.3f}")
    print(f"step_lag_ps = {lag * 1e12:.2f}")

    # Run-in: from the free run's state, with the first edge where the model at these codes repeats
    # itself, against a rising crossing of the free run's grid carried to the run-in's own time. That
    # lies nearer the transistors' own pattern than g's stable point, because the blanked edge walks
    # and the injected ones pull back. The gating phase follows from clk_half at the hand-over: high
    # there, and the blank line's first window removes edge 2.
    free_time, free_diff = _tank(free)
    _, state_time, _ = free_state
    high = np.interp(state_time, free_time, free["v(clk_half)"]) > corner.vdd / 2
    blanked = 2 if high else 3
    theta = steady_timing(g, f_free, pulse_delay, (lag - pulse_delay + T_DCO / 2) % T_DCO - T_DCO / 2, blanked)
    print(f"step_run_in_timing_ps = {theta * 1e12:.2f}")
    rising = measure.crossings(free_time, free_diff, 0.0, 1)
    last = rising[rising <= state_time]
    if last.size == 0:
        raise SimulationError("no rising crossing before the free run's state")
    nominal = PRE_EDGE + T_REF - state_time
    crossing = last[-1] - state_time
    crossing += np.round((nominal - theta - crossing) * f_free) / f_free
    rises = crossing + theta + T_REF * np.arange(RUN_IN_EDGES + 1)
    run_in, step_state = bench.run_in(coarse, fine, free_state, rises, pulse_delay)
    run_in_time, run_in_diff = _tank(run_in)
    gaps = [handover_gap((free_time, free_diff), state_time, (run_in_time, run_in_diff), HANDOVER_CHECK)]

    run_in_timing, run_in_pulses = record(run_in, rises, corner.vdd, F_REF)
    if not np.isnan(run_in_pulses[blanked]) or np.isnan(run_in_pulses[blanked - 1]):
        print(f"# the run-in did not blank edge {blanked} alone, so it was placed for another gating phase")
    lock = run_in_lock(run_in_time, run_in_diff, rises, run_in_pulses, lag, fine)
    print(f"step_run_in_freq_error_ppm = {lock.frequency_error_ppm:.2f}")
    print(f"step_run_in_sample_error_ps = {max(abs(v) for v in lock.sample_error_s) * 1e12:.2f}")
    for reason in lock.reasons:
        print(f"# the run-in was not in lock before the step: {reason}")
    print(f"step_run_in_locked = {int(lock.locked)}")

    # One run a sign from the same state, so both steps meet the same gating phase and loop state,
    # and a run without the step over one gating period from the same state, so that the pulses'
    # shift is read between runs that share their hand-over.
    _, step_at, _ = step_state
    count = RUN_IN_EDGES + SEGMENT_EDGES
    nominal_rises = rises[0] + T_REF * np.arange(count)
    shifts = {sign: np.where(np.arange(count) >= RUN_IN_EDGES, direction * STEP_S, 0.0)
              for sign, direction in (("up", 1), ("down", -1))}
    unstepped_rises = nominal_rises[RUN_IN_EDGES:RUN_IN_EDGES + GATING] - step_at
    plans = {"unstepped": (unstepped_rises, unstepped_rises[-1] + pulse_delay + PULSE_MARGIN)}
    for sign, shift in shifts.items():
        step_rises = (nominal_rises + shift)[RUN_IN_EDGES:] - step_at
        plans[sign] = (step_rises, step_rises[-1] + 1e-9)
    taken = bench.steps(coarse, fine, step_state, plans, nominal_rises[RUN_IN_EDGES:] - step_at)
    span = rises[RUN_IN_EDGES] - T_REF / 2 - STEP_S - step_at
    for waves in taken.values():
        gaps.append(handover_gap((run_in_time, run_in_diff), step_at, _tank(waves), span))
    _, unstepped = record(taken["unstepped"], unstepped_rises, corner.vdd, F_REF)

    runs, figures, misses = {}, {}, []
    for sign in shifts:
        step_rises = nominal_rises + shifts[sign]
        timing, pulses = record(taken[sign], step_rises[RUN_IN_EDGES:] - step_at, corner.vdd, F_REF)
        try:
            moved = measure.pulse_shifts(unstepped, pulses, GATING, T_REF, first=RUN_IN_EDGES)
        except MeasurementError as error:
            misses.append(f"{sign} run: {error}")
            continue
        wanted = STEP_S if sign == "up" else -STEP_S
        worst = moved[np.nanargmax(np.abs(moved - wanted))]
        print(f"step_{sign}_pulse_shift_ps = {worst * 1e12:.3f}")
        sign_misses = measure.shift_misses(moved, wanted, SHIFT_TOLERANCE_S, RUN_IN_EDGES)
        misses += [f"{sign} run: {miss}" for miss in sign_misses]
        timing = np.concatenate((run_in_timing[:RUN_IN_EDGES], timing))
        pulses = np.concatenate((run_in_pulses[:RUN_IN_EDGES], pulses + step_at))
        model, transistor, modelled = evaluate(g, f_free, step_rises, shifts[sign], timing, pulses)
        figures[sign] = (transistor, modelled)
        runs[sign] = dict(rises=list(step_rises), shifts=list(shifts[sign]), timing=list(timing), model=list(model),
                          pulse_shifts=list(moved), transistor=transistor, modelled=modelled)
        for source, (tau, peak) in (("transistor", transistor), ("model", modelled)):
            print(f"step_{sign}_{source}_tau_ns = {tau * 1e9:.2f}")
            print(f"step_{sign}_{source}_peak_ps = {peak * 1e12:.2f}")
    print(f"step_handover_ps = {max(gaps) * 1e12:.3f}")
    if max(gaps) > HANDOVER_LIMIT_S:
        misses.append(f"a run taken over from a written state moved its tank by {max(gaps) * 1e12:.2f} ps")
    for miss in misses:
        print(f"# {miss}")

    if not lock.locked:
        print("# settle_err_pct and peak_err_pct are not given: the run-in was not in lock before the step")
    elif misses:
        print("# settle_err_pct and peak_err_pct are not given: the step did not move the pulses by 20 ps")
    else:
        print("settle_err_pct = %.1f" % max(measure.disagreement_pct(t[0], m[0]) for t, m in figures.values()))
        print("peak_err_pct = %.1f" % max(measure.disagreement_pct(t[1], m[1]) for t, m in figures.values()))

    costs = [(entry["name"], entry["cpu"]) for entry in bench.loop.runs] + [(e["name"], e["cpu"]) for e in bench.runs]
    for name, cpu in costs:
        print(f"cpu_s_{name} = {cpu:.0f}")
    print(f"cpu_s_runs = {sum(cpu for _, cpu in costs):.0f}")
    print(f"cpu_s = {process_cpu_s():.0f}")
    print(f"step_ps = {inject.STEP * 1e12:g}")
    with open(os.path.join(workdir, "step.json"), "w") as handle:
        json.dump(dict(corner=corner.name, coarse=coarse, fine=fine, epsilon=epsilon, lag=lag, beta=beta,
                       run_in=dict(rises=list(rises), timing=list(run_in_timing), pulses=list(run_in_pulses),
                                 locked=lock.locked, reasons=lock.reasons),
                       handover_gaps=gaps, runs=runs, cpu=costs), handle, indent=1)
    _plot(os.path.join(workdir, "step_response.png"), runs, corner.name)
    return 0


def _plot(path, runs, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for (sign, run_data), colour in zip(runs.items(), ("C0", "C1")):
        rises = np.asarray(run_data["rises"])
        time = (rises - rises[RUN_IN_EDGES]) * 1e9
        axis.plot(time, np.asarray(run_data["timing"]) * 1e12, "o-", color=colour, label=f"step {sign}, transistors")
        axis.plot(time, np.asarray(run_data["model"]) * 1e12, "s--", color=colour, alpha=0.6,
                  label=f"step {sign}, loop model")
    axis.set_xlabel("time from the step (ns)")
    axis.set_ylabel("reference edge - rising crossing (ps)")
    axis.set_title(f"20 ps reference steps at held codes, step bench at {corner}, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
