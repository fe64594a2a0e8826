"""The step bench: 20 ps reference phase steps on transistors at held codes, against the loop model."""
import json
import os
import resource
import sys

import numpy as np

from . import inject, measure, modelbench
from .loop import Bench as LoopBench
from .spice import ROOT, SimulationError, read_raw

sys.path.insert(0, ROOT)
from model.loop_model import Injection, held_codes_response  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
N_DIV = 32
PW_DEFAULT = 7
GATING = 4
STEP_S = 20e-12
RISE = inject.RISE

# The transistors start in lock at the DCO's own codes, placed by the free run at g's stable point.
# Two gating periods let the tank settle from the placement, and two more follow the step.
LEAD_EDGES = 8
SEGMENT_EDGES = 8
FINE_PROBE = 96
FREE_WINDOW = (3.5e-9, 12.5e-9)
PROBE_STOP = 7.5e-9
FIRST_PULSE = 14e-9
# the blank line changes this far into a reference period, away from both reference edges
BLANK_AT = 0.3
# largest move of the settled pattern from one gating period to the next that still counts as lock
SETTLED_S = 1.5e-12


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


class Bench:
    def __init__(self, workdir):
        self.loop = LoopBench(workdir)
        self.corner = self.loop.corner
        self.workdir = workdir
        self.runs = []

    def timed(self, label, function, *args, **kwargs):
        before = _cpu()
        result = function(*args, **kwargs)
        cpu = _cpu() - before
        self.runs.append((label, cpu))
        print(f"# run {label}: {cpu:.0f} CPU s", flush=True)
        return result

    def free_run(self, coarse, fine, stop, name):
        """The step deck with injection off: frequency, amplitude and the crossing grid's anchor."""
        text = inject.deck(self.corner, coarse, fine, PW_DEFAULT, T_REF, stop, None, "step deck, free-running",
                           readers=True)
        waves, _ = self.timed(name, inject._run, text, self.workdir, name)
        end = min(FREE_WINDOW[1], stop)
        f_free, amplitude, _ = inject._free(waves, FREE_WINDOW[0], end)
        anchor = inject.grid_anchor(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], end - 2e-9, end, 1 / f_free)
        return f_free, anchor, amplitude

    def pulse_delay(self, response, pulses):
        """Reference rise to pulse centre over the first pulses of the g run.

        t_ref is taken from the pulses' own spacing.
        """
        waves = read_raw(os.path.join(response.workdir, "tank.raw"))
        centres = inject.pulse_edges(waves["time"], waves["v(inj_n)"], self.corner.vdd / 2).mean(axis=1)[:pulses]
        if centres.size < 2:
            raise SimulationError("the g run holds fewer than two pulses")
        t_ref = (centres[-1] - centres[0]) / (centres.size - 1)
        delays = (centres - inject.reference_rise(t_ref)) % t_ref
        if np.ptp(delays) > 5e-12:
            raise SimulationError(f"the pulse delay moves by {np.ptp(delays) * 1e12:.1f} ps in the g run")
        return float(np.median(delays))

    def step_run(self, coarse, fine, rises, name="step"):
        """The step deck with a pulse on every edge of rises but one in four; returns its waveforms.

        An edge one period before rises[0] lets the pulse generator take inj_en, which comes on at it.
        """
        vdd = self.corner.vdd
        points = [f"0 {vdd:g}"]
        for rise in np.concatenate(([rises[0] - T_REF], rises)):
            fall = rise - T_REF / 2
            points.append(f"{fall:.6e} {vdd:g} {fall + RISE:.6e} 0 {rise:.6e} 0 {rise + RISE:.6e} {vdd:g}")
        reference = f"vref ref_src 0 pwl({' '.join(points)})"

        # blank (inverted by its driver) high over two periods of every four, so that exactly one edge
        # with clk_half high falls inside whatever the toggle flop's phase
        blank = [f"0 {vdd:g}"]
        for k in range(1, len(rises) - 2, GATING):
            on, off = rises[k] + BLANK_AT * T_REF, rises[k + 2] + BLANK_AT * T_REF
            blank.append(f"{on:.6e} {vdd:g} {on + 50e-12:.6e} 0 {off:.6e} 0 {off + 50e-12:.6e} {vdd:g}")
        stop = rises[-1] + 1e-9
        text = inject.deck(self.corner, coarse, fine, PW_DEFAULT, T_REF, stop, rises[0] - T_REF,
                           "reference phase steps at held codes", readers=True, reference=reference,
                           blank=f"pwl({' '.join(blank)})")
        waves, _ = self.timed(name, inject._run, text, self.workdir, name)
        return waves


def _record(waves, rises, vdd, f_ref):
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


def evaluate(g, f_free, rises, shifts, timing, pulses):
    """Transistors and the model at the same codes after one step at edge LEAD_EDGES.

    The model starts from the transistors' timing at the first edge, with the same pulses and the
    same reference phase at every edge. Returns the model's timing and, when the transistors were in
    lock before the step, (settling time, peak error) of each; None in their place otherwise.
    """
    first_step = LEAD_EDGES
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

    # lock before the step: the last gating period repeats the one before it
    settled = float(np.max(np.abs(timing[first_step - GATING:first_step]
                                  - timing[first_step - 2 * GATING:first_step - GATING])))
    if settled > SETTLED_S:
        return model, settled, None, None

    first_pulse = int(np.nonzero(injected[first_step:])[0][0])
    figures = []
    for values in (timing, model):
        errors = measure.step_errors(values, first_step, GATING, 1 / f_free)
        tau, _ = measure.settling_time(rises[first_step:], errors)
        figures.append((tau, measure.peak_error(errors, first_pulse + 1)))
    return model, settled, figures[0], figures[1]


def main(workdir):
    bench = Bench(workdir)
    corner = bench.corner
    print(f"# step bench at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")

    # codes: the band from the DCO alone, then the fine code from the step deck's own free runs
    coarse, fine_guess = bench.loop.dco_codes()
    probes = [int(np.clip(fine_guess + shift, 0, 511)) for shift in (-FINE_PROBE, FINE_PROBE)]
    f_low = bench.free_run(coarse, probes[0], PROBE_STOP, "free_low")[0]
    f_high = bench.free_run(coarse, probes[1], PROBE_STOP, "free_high")[0]
    if f_high <= f_low:
        raise SimulationError("the fine code does not raise the step deck's frequency")
    target = N_DIV * F_REF
    fine = int(round(probes[0] + (target - f_low) * (probes[1] - probes[0]) / (f_high - f_low)))
    if not 0 <= fine <= 511:
        raise SimulationError(f"no fine code of band {coarse} brings the step deck to 32 f_ref (code {fine})")
    f_free, anchor, amplitude = bench.free_run(coarse, fine, FIRST_PULSE + 0.5e-9, "free")
    epsilon = f_free / target - 1

    # the model's g at this corner and these codes, measured as the model bench measures it
    responses = bench.timed("inject", inject.phase_responses, corner, workdir, coarse, fine, modelbench.PULSE_CODES,
                            (modelbench.G_PULSES - 1, modelbench.G_PULSES), name="inject", readers=False)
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

    # One run a sign, identical up to the step, so both steps leave the same gating phase and state.
    # The first pulse sits on g's stable point against the free run's crossing grid.
    half = 0.5 / f_free
    crossing = anchor + np.round((FIRST_PULSE - anchor) / half) * half
    count = LEAD_EDGES + SEGMENT_EDGES
    runs, figures = {}, {}
    for sign, direction in (("up", 1), ("down", -1)):
        shifts = np.where(np.arange(count) >= LEAD_EDGES, direction * STEP_S, 0.0)
        rises = crossing + lag - pulse_delay + T_REF * np.arange(count) + shifts
        if rises[0] - T_REF * 1.5 < 1e-9:
            raise SimulationError("the reference's first edges fall before the run starts")
        waves = bench.step_run(coarse, fine, rises, name=f"step_{sign}")
        timing, pulses = _record(waves, rises, corner.vdd, F_REF)
        model, settled, transistor, modelled = evaluate(g, f_free, rises, shifts, timing, pulses)
        print(f"step_{sign}_settled_ps = {settled * 1e12:.2f}")
        runs[sign] = dict(rises=list(rises), shifts=list(shifts), timing=list(timing), model=list(model),
                          settled=settled, transistor=transistor, modelled=modelled)
        if transistor is None:
            print(f"# the {sign} run moved {settled * 1e12:.2f} ps between the two gating periods before its step, "
                  "so it was not in lock")
            continue
        figures[sign] = (transistor, modelled)
        for source, (tau, peak) in (("transistor", transistor), ("model", modelled)):
            print(f"step_{sign}_{source}_tau_ns = {tau * 1e9:.2f}")
            print(f"step_{sign}_{source}_peak_ps = {peak * 1e12:.2f}")

    if len(figures) == 2:
        print("settle_err_pct = %.1f" % max(measure.disagreement_pct(t[0], m[0]) for t, m in figures.values()))
        print("peak_err_pct = %.1f" % max(measure.disagreement_pct(t[1], m[1]) for t, m in figures.values()))
    else:
        print("# settle_err_pct and peak_err_pct are not given: a run was not in lock before its step")

    bench.runs = [(entry["name"], entry["cpu"]) for entry in bench.loop.runs] + bench.runs
    for name, cpu in bench.runs:
        print(f"cpu_s_{name} = {cpu:.0f}")
    print(f"cpu_s = {sum(cpu for _, cpu in bench.runs):.0f}")
    print(f"step_ps = {inject.STEP * 1e12:g}")
    with open(os.path.join(workdir, "step.json"), "w") as handle:
        json.dump(dict(corner=corner.name, coarse=coarse, fine=fine, epsilon=epsilon, lag=lag, beta=beta,
                       runs=runs, cpu=bench.runs), handle, indent=1)
    _plot(os.path.join(workdir, "step_response.png"), runs, corner.name)
    return 0


def _plot(path, runs, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for (sign, run), colour in zip(runs.items(), ("C0", "C1")):
        rises = np.asarray(run["rises"])
        time = (rises - rises[LEAD_EDGES]) * 1e9
        axis.plot(time, np.asarray(run["timing"]) * 1e12, "o-", color=colour, label=f"step {sign}, transistors")
        axis.plot(time, np.asarray(run["model"]) * 1e12, "s--", color=colour, alpha=0.6, label=f"step {sign}, loop model")
    axis.set_xlabel("time from the step (ns)")
    axis.set_ylabel("reference edge - rising crossing (ps)")
    axis.set_title(f"20 ps reference steps at held codes, step bench at {corner}, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
