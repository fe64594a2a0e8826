"""The loop bench in two runs: settling with a fitted behavioural oscillator, then in lock on transistors."""
import json
import os
from dataclasses import dataclass
import re
import resource
import subprocess

import numpy as np

from . import behavioural, dco, inject, measure
from .spice import LIMITS, ROOT, STDCELLS, Corner, SimulationError, cells, process_cpu_s, read_raw, read_wrdata, run

F_REF = 125e6
N_DIV = 32
T_REF = 1 / F_REF
T_DCO = 1 / (N_DIV * F_REF)
TANK_STEP = 2e-12
# The DCO alone only finds the band; the whole top, measured after it, sets the codes. Its readers
# load the tank by about 40 fF a side (at tt the top ran 0.65 % faster than with 60 fF).
DCO_LOADS = "cloadp tank_p 0 40f\ncloadn tank_n 0 40f\n"
# The path and sampling-instant runs take a 5 ps step: at 25 ps the reference buffer's clk_s came
# 14 ps late against the 2 ps in-lock run. The settling run keeps 25 ps, because its oscillator and
# logic already hold its steps near 11 ps, where clk_s is 1.5 ps late.
PATH_STEP = 5e-12
SETTLE_STEP = 25e-12
RISE = 200e-12
PHASE_ERROR = 30e-12
PW_DEFAULT = 7
GATE_RATE = 1
GATING = 4
START_ALIGN = 1
START_HOLD_TRACK = 2
START_HANDOVER = 3
TRACK_STATE = 3
START_DELAY = 1e-9
# the settling run's oscillator holds its phase until the logic's lines have left mid-rail
START_HOLD = 2e-9

# free-running DCO in the whole top: a run-in for the tank to start, then one segment a fine code
TOP_RUN_IN = 6e-9
# The start kick's coil current sets the first amplitude, about 9 V per volt of kick at tt; a kick near
# the steady amplitude lets the first segment's frequency settle within its run-in.
TOP_SEGMENT = 3e-9
TOP_WINDOW = 2e-9
TOP_SPREAD = 96

# Settling run: pull-in, then the judged window, which spans the latest whole limit cycle of the FTL
# code and at least JUDGED_PERIODS gating periods. At tt the sample came within 1 ps of the crossing by
# edge 16 and one limit cycle ran 48 reference periods, from edge 17 to 65, so the run needs 66 edges;
# one gating period more is the margin (development run of the loop bench at tt, schematic).
SETTLE_EDGES = 70
# the single whole-loop run of make lock-full
FULL_EDGES = 80
JUDGED_PERIODS = 4
# Forced DCDL offsets at the end of the settling run, where the fitted oscillator makes them cheap and
# the DCDL and BBPD are still transistors. The offset moves the pulse by about DCDL_OFFSET_S, twice
# the 5 ps p-p by which the FTL's limit cycle moves the sample at ss. At tt every DLL decision of the
# first gating period after each step already pushed back, so a step lasts one gating period. The
# code then returns to the loop's own for two, which brought the sample back within 1 ps at tt, so
# the second sign starts from the settled loop.
DCDL_OFFSET_S = 10e-12
DCDL_SEGMENT = 4
DCDL_BACK = 8
# In-lock run: a run-in for the tank to move from the fitted oscillator's phase to its own, then a
# window of three whole gating periods that ends where a blank starts. At tt the sample jumped 2.0 ps at
# the hand-over and came back to within 0.7 ps of the settling run after four edges and 0.5 ps after
# six, so the run-in is five edges, the shortest that leaves the window ending at a blank start. The
# fine code is forced there, half a period after the window's last edge and so after its pulse, and
# held up to the second post-blank edge after it; the logic reads a decision two edges after its own.
INLOCK_RUN_IN = 5
WINDOW_EDGES = 12
FINE_OFFSET = 12
FINE_DELAY = T_REF / 2
FINE_SEGMENT = 6
FINE_DECISIONS = 2
READ_LATENCY = 2
# (name, fine offset, sign of the DCDL offset, edges); a segment with neither offset is not judged
SETTLE_OFFSETS = (("dcdl_up", 0, 1, DCDL_SEGMENT), ("dcdl_back", 0, 0, DCDL_BACK),
                  ("dcdl_down", 0, -1, DCDL_SEGMENT))
INLOCK_OFFSETS = (("fine", FINE_OFFSET, 0, FINE_SEGMENT),)
# the logic wrapper's DCDL offset input is seven bits, signed
DCDL_OFFSET_MAX = 63

# Codes either side of a run's start codes that the loop may reach. Control lines that no code in that
# reach moves share one kit inverter per level; the lines log of the logic shows that none of them moved.
FINE_REACH = 32
DCDL_REACH = 64
# In decks with the transistor DCO its lines keep their own drivers. Tied together they carry the sum
# of every unit's ripple from the tank, which moved the free-running frequency by -12.5 ppm at tt;
# sharing the other lines moved it by less than 0.01 ppm.
DCO_LINES = tuple([f"coarse{i}" for i in range(5)] + [f"fine_t{i}" for i in range(15)] + [f"fine_b{i}" for i in range(5)])

# g fit from pulses on every edge of a deck without the DCDL and the tank's readers
PHASE_PULSES = 9
# largest share of the half period that the pulses may leave unsampled
MAX_PHASE_GAP = 0.35
PATH_EDGES = 12
PATH_TAPS = 5
# the path run measures every tap at the middle fine code, and two chains the fine slope on the tap
# nearest the target
PATH_MIDDLE = 128
SLOPE_CODES = (64, 192)
FINE_EDGES = 3
# inj_n load of the fine-slope chains in place of the DCO core, whose gate load moves the pulse alike at every code
INJ_LOAD = 60e-15
# cycles of the BBPD's test sine gained per reference period, far from a simple fraction
PATH_WALK = 0.4142
# the fine sweep of the sampling instant
APERTURE_EDGES = 24
APERTURE_SPAN = 24e-12

# nodes that oscillate with the tank, started from the free-running run's peak
# the coil's two halves, whose currents start the in-lock run, because UIC would start them at zero
COIL = ("l.xtop.xdco.xcoil.lhalfp", "l.xtop.xdco.xcoil.lhalfn")
OSCILLATING = ("xtop.xdco.", "xtop.xdivider.", "xtop.xcmlbuf.", "xser.", "xtop.tank_p", "xtop.tank_n", "xtop.xbias.",
               "xtop.vbias_dco", "xtop.vbias_cml", "xtop.vct", "xtop.inj_well")

CONTROLS = ([f"coarse{i}" for i in range(5)] + [f"fine_t{i}" for i in range(15)] + [f"fine_b{i}" for i in range(5)]
            + [f"tap{i}" for i in range(4)] + [f"dcdl_fine{i}" for i in range(8)] + [f"pw{i}" for i in range(4)]
            + ["blank", "inj_en"])
LOGIC_OUTPUTS = ([f"coarse{i}" for i in reversed(range(5))] + [f"fine_t{i}" for i in reversed(range(15))]
                 + [f"fine_b{i}" for i in reversed(range(5))] + [f"tap{i}" for i in reversed(range(4))]
                 + [f"dcdl_fine{i}" for i in reversed(range(8))] + [f"pw{i}" for i in reversed(range(4))]
                 + ["blank", "inj_en"])
LOGIC_OBSERVED = ["locked", "state2", "state1", "state0"] + [f"code{i}" for i in reversed(range(9))]


def _bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def control_levels(coarse, fine, tap, dcdl_fine, pw=PW_DEFAULT, blank=0, inj_en=0):
    """Logic level of every control line for a set of codes."""
    therm = fine >> 5
    levels = {}
    levels.update({f"coarse{i}": b for i, b in enumerate(_bits(coarse, 5))})
    levels.update({f"fine_t{i}": int(i < therm) for i in range(15)})
    levels.update({f"fine_b{i}": b for i, b in enumerate(_bits(fine & 31, 5))})
    levels.update({f"tap{i}": b for i, b in enumerate(_bits(tap, 4))})
    levels.update({f"dcdl_fine{i}": b for i, b in enumerate(_bits(dcdl_fine, 8))})
    levels.update({f"pw{i}": b for i, b in enumerate(_bits(pw, 4))})
    levels.update({"blank": blank, "inj_en": inj_en})
    return levels


def start_levels(presets):
    """Control line levels while the logic wrapper holds its presets: injection on, no blank."""
    coarse, fine, tap, dcdl_fine = presets
    return control_levels(coarse, fine, tap, dcdl_fine, blank=0, inj_en=1)


def reference_source(delay, suffix=""):
    """50 ohm reference with 200 ps edges, rising at delay + k T_REF for k >= 1, on node ref_in + suffix.

    The source starts high and its first edge falls, so the pulse generator's retiming flop has taken
    inj_en before the first rising edge. delay may be negative, as long as that first fall comes after 0.
    """
    high = T_REF / 2 - RISE
    low = T_REF - 2 * RISE - high
    first_fall = delay + RISE + high
    if first_fall <= 0:
        raise SimulationError("the reference's first falling edge lies before the run starts")
    return (f"vref{suffix} ref_src{suffix} 0 pulse({{vdd}} 0 {first_fall:.9e} {RISE:.3e} {RISE:.3e} {low:.6e} {T_REF:.6e})\n"
            f"rref{suffix} ref_src{suffix} ref_in{suffix} 50\n")


def top_instance(top="ilcm", serializer=True):
    ports = " ".join("l_" + name for name in CONTROLS)
    text = ("vdd vdd 0 {vdd}\n"
            "vctl vdd_ctl 0 {vdd}\n"
            "vser vdd_ser 0 {vdd}\n"
            f"xtop vdd 0 vdd_ctl ref_in out_p out_n clk_half bb_a bb_b div64 {ports} {top}\n")
    if serializer:
        text += "xser vdd_ser 0 out_p out_n serializer_load\n"
    # logic input cells on the signals the logic reads; they must not invert, because the logic takes
    # their outputs as its clock and decisions
    text += "".join(f"xin_{net} {net} 0 0 vdd_ctl vdd_ctl in_{net} sky130_fd_sc_hd__buf_1\ncw_in_{net} {net} 0 10f\n"
                    for net in ("clk_half", "bb_a", "bb_b", "div64"))
    return text


def settle_top():
    """The top with the fitted oscillator and divider in place of the transistor ones, and no output buffer."""
    with open(os.path.join(ROOT, "spice", "ilcm.spice")) as handle:
        text = handle.read()
    swaps = [(r"^(\.subckt) ilcm\b", r"\1 ilcm_settle"), (r"^(\.ends) ilcm\b", r"\1 ilcm_settle"),
             (r"^(xdco .*) dco\s*$", r"\1 dco_behavioural"), (r"^(xdivider .*) divider\s*$", r"\1 divider_behavioural"),
             (r"^xcmlbuf .*$", "* the output buffer takes no part in settling\nrstub_p out_p vss 1k\nrstub_n out_n vss 1k")]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SimulationError(f"the top netlist does not have exactly one line matching {pattern!r}")
    return text


def still_lines(coarse, fine_span, tap, dcdl_span):
    """Level of every control line that no code in the spans moves, as {net: level}.

    The tap lines count as moving when the DCDL span reaches an end of the fine range, where the DLL
    carries into the tap.
    """
    fine_span = (max(int(fine_span[0]), 0), min(int(fine_span[1]), 511))
    dcdl_span = (max(int(dcdl_span[0]), 0), min(int(dcdl_span[1]), 255))
    base = control_levels(coarse, fine_span[0], tap, dcdl_span[0], blank=0, inj_en=1)
    moving = {"blank"}
    reach = [control_levels(coarse, fine, tap, dcdl_span[0], blank=0, inj_en=1)
             for fine in range(fine_span[0], fine_span[1] + 1)]
    reach += [control_levels(coarse, fine_span[0], tap, code, blank=0, inj_en=1)
              for code in range(dcdl_span[0], dcdl_span[1] + 1)]
    for levels in reach:
        moving.update(net for net in CONTROLS if levels[net] != base[net])
    if dcdl_span[0] == 0 or dcdl_span[1] == 255:
        moving.update(f"tap{i}" for i in range(4))
    return {net: base[net] for net in CONTROLS if net not in moving}


def shared_top(text, name, still):
    """A top netlist, renamed, whose still control lines share one kit inverter per level.

    Each still line loses its own inverter and its block pins join still0 or still1, driven by one
    inverter from the logic output of the first such line. The other still lines' logic outputs then
    drive nothing.
    """
    lines = []
    for line in text.splitlines():
        own = re.match(r"^xdrv_(\w+) ", line)
        if own and own.group(1) in still:
            continue
        if line.startswith((".subckt", ".ends")):
            line = re.sub(r"^(\.subckt|\.ends) \S+", rf"\1 {name}", line)
        elif line.strip() and not line.startswith(("*", "+")):
            for net, level in still.items():
                line = re.sub(rf"\b{net}\b", f"still{level}", line)
        lines.append(line)
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(ends) != 1 or not any(line.startswith(".subckt") for line in lines):
        raise SimulationError("the top netlist does not hold exactly one subcircuit")
    drivers = ["* one kit inverter a level for every control line that stays still through the run"]
    for level in (0, 1):
        nets = [net for net in CONTROLS if still.get(net) == level]
        if nets:
            drivers.append(f"xdrv_still{level} l_{nets[0]} vss vss vdd_ctl vdd_ctl still{level} sky130_fd_sc_hd__inv_1")
    lines[ends[0]:ends[0]] = drivers
    return "\n".join(lines) + "\n"


def check_still(path, still):
    """Raise when a control line tied to a shared driver left its level in a run's line log."""
    if not os.path.exists(path):
        raise SimulationError(f"missing line log {path}")
    rows = 0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2 or not fields[0].isdigit() or len(fields[1]) != len(LOGIC_OUTPUTS):
                raise SimulationError(f"garbled line log line: {line.strip()!r}")
            rows += 1
            for net, level in still.items():
                bit = fields[1][LOGIC_OUTPUTS.index(net)]
                if bit != str(level):
                    raise SimulationError(f"control line {net} shares a driver at level {level} but read {bit} at "
                                          f"{int(fields[0]) * 1e-3:.3f} ns")
    if not rows:
        raise SimulationError(f"empty line log {path}")


class Bench:
    def __init__(self, workdir):
        self.workdir = workdir
        self.corner = Corner()
        self.vdd = self.corner.vdd
        self.runs = []
        self.peak_state = None
        self.peak_lag = 0.0
        self.coil_currents = {}

    def simulate(self, deck, name, step, stop, tank):
        """Run one deck in its own folder and book its CPU time; returns the folder."""
        folder = os.path.join(self.workdir, name)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run(deck, folder, name)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.runs.append(dict(name=name, step=step, stop=stop, cpu=cpu, tank=tank))
        print(f"# run {name}: {stop * 1e9:.1f} ns at {step * 1e12:g} ps, {cpu:.0f} CPU s", flush=True)
        return folder

    def includes(self, levels):
        spice = os.path.join(ROOT, "spice")
        return (cells() + f".include {STDCELLS}\n"
                + "".join(f".include {os.path.join(spice, name)}\n" for name in levels))

    def shared_includes(self, folder, still):
        """Includes of the levels above the leaf cells, with the top as ilcm_shared: its still lines on shared drivers."""
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(ROOT, "spice", "ilcm.spice")) as handle:
            text = shared_top(handle.read(), "ilcm_shared", still)
        path = os.path.join(folder, "ilcm_shared.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return self.includes(("coil.spice", "dco.spice", "serializer_load.spice")) + f".include {path}\n"

    # presets

    def dco_codes(self):
        """Coarse and fine code nearest 32 f_ref, from short runs of the DCO alone."""
        target = N_DIV * F_REF
        bands = self.dco_run("bands", [8, 24], [256, 256])
        inverse = 1 / np.array([bands[0][-1], bands[1][-1]]) ** 2
        coarse = int(np.clip(round(8 + (1 / target ** 2 - inverse[0]) * 16 / (inverse[1] - inverse[0])), 0, 31))
        fine_runs = self.dco_run("fine", [coarse], [192, 320])
        low, high = fine_runs[0]
        if high <= low:
            raise SimulationError("the fine code does not raise the DCO frequency")
        fine = int(round(192 + (target - low) * 128 / (high - low)))
        if not 0 <= fine <= 511:
            raise SimulationError(f"no fine code of band {coarse} reaches 32 f_ref (code {fine})")
        return coarse, fine

    def dco_run(self, name, coarse_codes, fine_codes):
        """Frequencies of the DCO alone with its bias cell, [coarse][fine], from the dco bench's deck."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        frequencies, _ = dco.simulate(self.corner, os.path.join(self.workdir, name), coarse_codes, fine_codes, name,
                                      loads=DCO_LOADS, use_bias_cell=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        stop = dco.RUN_IN + (len(fine_codes) - 1) * dco.SEGMENT
        self.runs.append(dict(name=name, step=dco.STEP_PS * 1e-12, stop=stop, cpu=cpu, tank=True))
        print(f"# run {name}: {len(coarse_codes)} x {stop * 1e9:.1f} ns at {dco.STEP_PS:g} ps, {cpu:.0f} CPU s", flush=True)
        return frequencies

    def top_free_running(self, coarse, codes, well=None, name="free"):
        """Frequency at each fine code, differential peak and common mode of the DCO inside the whole top.

        Injection is off and the fine code steps through codes, one segment each, in one run. The
        first code starts from the operating point, so its banks' plates have settled, and the run
        writes every node at the last differential peak of that segment, which starts the in-lock
        run's core with its coil current near zero. Plates of a unit that switched keep moving for
        microseconds, so a state written after a code change would start the in-lock DCO off.

        well starts the injection switch's well there. The well charges from the tank's peaks with a
        time constant of about 200 ns at tt, and its junctions move the DCO by about 3 ppm per mV, so
        a well left at its operating point would still be moving the frequency hundreds of ppm through
        the in-lock run.
        """
        levels = [control_levels(coarse, code, 8, 128) for code in codes]
        changes = [TOP_RUN_IN + k * TOP_SEGMENT for k in range(len(codes) - 1)]
        sources = []
        for net in CONTROLS:
            points = [f"0 {0 if levels[0][net] else self.vdd:g}"]
            for at, (before, after) in zip(changes, zip(levels, levels[1:])):
                if before[net] != after[net]:
                    points.append(f"{at:.4e} {0 if before[net] else self.vdd:g} {at + 50e-12:.4e} {0 if after[net] else self.vdd:g}")
            sources.append(f"v_l_{net} l_{net} 0 pwl({' '.join(points)})")
        stop = TOP_RUN_IN + (len(codes) - 1) * TOP_SEGMENT
        still = {net: levels[0][net] for net in CONTROLS
                 if net not in DCO_LINES and all(step[net] == levels[0][net] for step in levels)}
        deck = (f"* free-running DCO in the whole top, coarse {coarse}, fine codes {codes}\n" + self.corner.header()
                + self.shared_includes(os.path.join(self.workdir, name), still)
                + top_instance("ilcm_shared") + reference_source(START_DELAY) + "\n".join(sources) + "\n"
                + "bdiff tank_diff 0 v = v(xtop.tank_p) - v(xtop.tank_n)\n"
                + "bslope tank_slope 0 v = ddt(v(tank_diff)) * 1e-10\n"
                # a current kick, so the operating point draws the tail's current from V_ct
                + f"istart xtop.tank_p xtop.tank_n {dco.KICK}\n"
                + (f".ic v(xtop.inj_well)={well:.6g}\n" if well is not None else "")
                + ".control\nset num_threads=1\n"
                + f"stop when time > {TOP_RUN_IN - 2 * T_DCO:.6e} when v(tank_diff) < 0\n"
                + _tran(TANK_STEP, stop)
                + "delete all\nstop when v(tank_diff) > 0 when v(tank_slope) < 0\nresume\n"
                + f"wrnodev peak.ic\nwrdata peak.dat v(tank_diff) {' '.join(f'{name}#branch' for name in COIL)}\n"
                + "delete all\nresume\n"
                + "wrdata free.dat v(xtop.tank_p) v(xtop.tank_n)\nquit\n.endc\n.end\n")
        folder = self.simulate(deck, name, TANK_STEP, stop, tank=True)
        self.peak_state = os.path.join(folder, "peak.ic")
        peak_time, (peak_diff, *currents) = read_wrdata(os.path.join(folder, "peak.dat"))
        if not TOP_RUN_IN - 2 * T_DCO < peak_time[-1] <= TOP_RUN_IN:
            raise SimulationError(f"the free-running run wrote its state at {peak_time[-1] * 1e9:.3f} ns, not at the "
                                  "last differential peak of its first segment")
        self.coil_currents = {name: float(current[-1]) for name, current in zip(COIL, currents)}
        state_time = peak_time[-1]
        time, (tank_p, tank_n) = read_wrdata(os.path.join(folder, "free.dat"))
        if time[-1] < stop - TANK_STEP:
            raise SimulationError("the free-running run ended early")

        # The state lies a step or two past the peak, and the tank's harmonics move its crossings off
        # the sine's, so the hand-over moves by the gap between the free-running tank's next rising
        # crossing and a sine's.
        rising = measure.crossings(time, tank_p - tank_n, 0.0, 1)
        after = rising[rising > state_time]
        if after.size == 0:
            raise SimulationError("no rising crossing after the free-running run's state")
        self.peak_lag = float(0.75 * T_DCO - (after[0] - state_time))
        if not -T_DCO / 8 < self.peak_lag < T_DCO / 8:
            raise SimulationError(f"the free-running run wrote its state {self.peak_lag * 1e12:.1f} ps from the peak")
        # the first window closes before the breakpoints, whose restart nudges the tank
        diff = tank_p - tank_n
        ends = [TOP_RUN_IN - 2 * T_DCO] + [TOP_RUN_IN + k * TOP_SEGMENT for k in range(1, len(codes))]
        frequencies = np.array([measure.frequency(time, diff, end - TOP_WINDOW, end) for end in ends])
        inside = (time >= ends[0] - TOP_WINDOW) & (time <= ends[0])
        return frequencies, float(np.max(np.abs(diff[inside]))), float(np.mean((tank_p + tank_n)[inside] / 2))

    def phase_response(self, coarse, fine):
        """Injection phase response at the default pulse code, from the DCO, pulse generator and reference buffer.

        The deck's own free-running frequency sets its detuning: the whole top's is not close enough,
        because with the readers' load estimated the tank runs faster, and a deck that comes out near
        32 f_ref locks and samples g over a few ps only.
        """
        response = inject.phase_response(self.corner, self.workdir, coarse, fine, PW_DEFAULT, name="inject",
                                         pulses=PHASE_PULSES, readers=False)
        self.runs.append(dict(name="inject", step=response.step, stop=0.0, cpu=response.cpu_s, tank=True))
        print(f"# run inject: {response.cpu_s:.0f} CPU s at {response.step * 1e12:g} ps", flush=True)
        return response

    def path(self, amplitude, common_mode):
        """Pulse centre after the clk_s edge at each tap, and the BBPD's sampling instant after it.

        The tap steps every second period over the first edges, with the fine code held. The BBPD reads a sine that gains
        PATH_WALK of a cycle on the reference every period, so its samples spread over the whole cycle
        and its decisions give the instant at which it samples.
        """
        settings = [(tap, PATH_MIDDLE) for tap in range(PATH_TAPS)]
        sequence = [settings[0]] + [setting for setting in settings for _ in range(2)]
        sequence += [sequence[-1]] * (PATH_EDGES - len(sequence))
        if len(sequence) != PATH_EDGES:
            raise SimulationError("the path run's code sequence does not fit its edges")
        change = 0.25 * T_REF
        lines = []
        for net in [f"tap{i}" for i in range(4)] + [f"dcdl_fine{i}" for i in range(8)] + [f"pw{i}" for i in range(4)] \
                + ["blank", "inj_en"]:
            levels = [control_levels(0, 0, tap, code, inj_en=1)[net] for tap, code in sequence]
            points = [f"0 {0 if levels[0] else self.vdd:g}"]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    at = START_DELAY + (index - 1) * T_REF + change
                    points.append(f"{at:.6e} {0 if levels[index - 1] else self.vdd:g} "
                                  f"{at + 50e-12:.6e} {0 if levels[index] else self.vdd:g}")
            lines.append(f"v_l_{net} l_{net} 0 pwl({' '.join(points)})")
            lines.append(f"xdrv_{net} l_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
        held = control_levels(16, 256, 0, 0)
        for net in CONTROLS[:25]:
            lines.append(f"v_{net} {net} 0 {self.vdd if held[net] else 0:g}")
        omega = 2 * np.pi * N_DIV * F_REF * (1 + PATH_WALK / N_DIV)
        stop = START_DELAY + (PATH_EDGES + 0.5) * T_REF
        taps = " ".join(f"tap{i}" for i in range(4))
        fine = " ".join(f"dcdl_fine{i}" for i in range(8))
        pw = " ".join(f"pw{i}" for i in range(4))
        deck = (
            "* reference path delays against the DCDL code, and the BBPD's sampling instant\n" + self.corner.header()
            + self.includes(("coil.spice", "dco.spice")) + "vdd vdd 0 {vdd}\n" + reference_source(START_DELAY)
            + "\n".join(lines) + "\n"
            + "xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf\n"
            + f"xdcdl vdd 0 ref_b {taps} {fine} ref_d dcdl\n"
            + f"xpulsegen vdd 0 ref_d {pw} blank inj_en clk_half inj_n inj_well pulsegen\n"
            + f"btankp tank_p 0 v = {common_mode:.6g} + {amplitude / 2:.6g} * sin({omega:.12e} * time)\n"
            + f"btankn tank_n 0 v = {common_mode:.6g} - {amplitude / 2:.6g} * sin({omega:.12e} * time)\n"
            + "xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd\n"
            + "* the DCO core loads inj_n with its tail held off\n"
            + "vtail vbias_off 0 0\n"
            + f"xdco vdd 0 core_p core_n vbias_off inj_n {' '.join(CONTROLS[:25])} vct inj_well dco\n"
            + "* the switch well sits at the tank's peak, which the core does not reach with its tail off\n"
            + f"vwell_peak inj_well 0 {common_mode + amplitude / 2:.6g}\n"
            + "xbias vdd 0 vbias_idle vbias_cml_idle vct bias\n"
            + "cw_ref_b ref_b 0 8f\ncw_ref_d ref_d 0 8f\ncw_clk_s clk_s 0 10f\ncw_inj_n inj_n 0 10f\n"
            + "".join(f"xin_{net} {net} 0 0 vdd vdd in_{net} sky130_fd_sc_hd__buf_1\n" for net in ("clk_half", "bb_a", "bb_b"))
            + ".control\nset num_threads=1\n" + _tran(PATH_STEP, stop)
            + "wrdata path.dat v(clk_s) v(inj_n) v(clk_half) v(bb_a) v(bb_b)\nquit\n.endc\n.end\n")
        folder = self.simulate(deck, "path", PATH_STEP, stop, tank=False)
        time, (clk_s, inj_n, clk_half, bb_a, bb_b) = read_wrdata(os.path.join(folder, "path.dat"))
        half = self.vdd / 2
        clocks = measure.crossings(time, clk_s, half, 1)
        pulses = inject.pulse_edges(time, inj_n, half).mean(axis=1)
        edges = START_DELAY + T_REF * np.arange(1, PATH_EDGES + 1)

        # edge index k rises at START_DELAY + k T_REF with the code sequence[k] in place
        delays = {}
        for index in range(2, 2 * len(settings) + 1, 2):
            clock = _first_after(clocks, edges[index - 1])
            centre = _first_after(pulses, clock)
            if centre - clock > T_REF / 2:
                raise SimulationError(f"no injection pulse after reference edge {index}")
            delays[sequence[index]] = centre - clock
        to_clock = _first_after(clocks, edges[0]) - edges[0]

        # sampling instant: the offset that best separates the decisions by the sine's sign
        edge_clocks, decisions = _read_decisions(time, clocks, clk_half, bb_a, bb_b, edges, half)
        return delays, to_clock, sampling_instant(edge_clocks, decisions, omega)

    def fine_delays(self, tap, codes):
        """Pulse centre after the clk_s edge at each fine code of one tap, one chain a code from its operating point.

        A fine unit's source diffusion floats and charges over several edges after a code change, so
        each code gets its own reference buffer, delay line and pulse generator, held from t = 0, and
        is read over its last edges. A capacitor stands for the DCO core on inj_n, so only the
        difference between codes is used.
        """
        taps = " ".join(f"tap{i}_{{0}}" for i in range(4))
        pw = " ".join(f"pw{i}_{{0}}" for i in range(4))
        lines = [f"vcm tank_cm 0 {self.vdd:g}"]
        for index, code in enumerate(codes):
            levels = control_levels(0, 0, tap, code, inj_en=1)
            nets = [f"tap{i}" for i in range(4)] + [f"dcdl_fine{i}" for i in range(8)] + [f"pw{i}" for i in range(4)] \
                + ["blank", "inj_en"]
            for net in nets:
                lines.append(f"v_l_{net}_{index} l_{net}_{index} 0 {0 if levels[net] else self.vdd:g}")
                lines.append(f"xdrv_{net}_{index} l_{net}_{index} 0 0 vdd vdd {net}_{index} sky130_fd_sc_hd__inv_1")
            fine = " ".join(f"dcdl_fine{i}_{index}" for i in range(8))
            lines += [
                reference_source(START_DELAY, f"_{index}").rstrip("\n"),
                f"xrefbuf_{index} vdd 0 ref_in_{index} ref_b_{index} clk_s_{index} clk_half_{index} refbuf",
                f"xdcdl_{index} vdd 0 ref_b_{index} {taps.format(index)} {fine} ref_d_{index} dcdl",
                f"xpulsegen_{index} vdd 0 ref_d_{index} {pw.format(index)} blank_{index} inj_en_{index} clk_half_{index} "
                f"inj_n_{index} well_{index} pulsegen",
                f"vwell_{index} well_{index} 0 {dco.well_start(self.vdd):.3f}",
                f"xbbpd_{index} vdd 0 tank_cm tank_cm clk_s_{index} bb_a_{index} bb_b_{index} bbpd",
                f"cw_ref_b_{index} ref_b_{index} 0 8f\ncw_ref_d_{index} ref_d_{index} 0 8f",
                f"cw_clk_s_{index} clk_s_{index} 0 10f\ncw_inj_n_{index} inj_n_{index} 0 {INJ_LOAD * 1e15:g}f",
                f"xin_clk_half_{index} clk_half_{index} 0 0 vdd vdd in_clk_half_{index} sky130_fd_sc_hd__buf_1",
            ]
        stop = START_DELAY + (FINE_EDGES + 0.5) * T_REF
        saved = " ".join(f"v(clk_s_{index}) v(inj_n_{index})" for index in range(len(codes)))
        deck = ("* pulse delay at several DCDL fine codes of one tap, each held from the operating point\n"
                + self.corner.header() + self.includes(()) + "vdd vdd 0 {vdd}\n"
                + "\n".join(lines) + "\n"
                + ".control\nset num_threads=1\n" + _tran(PATH_STEP, stop)
                + f"wrdata fine_delay.dat {saved}\nquit\n.endc\n.end\n")
        folder = self.simulate(deck, "fine_delay", PATH_STEP, stop, tank=False)
        time, waves = read_wrdata(os.path.join(folder, "fine_delay.dat"))
        half = self.vdd / 2
        edges = START_DELAY + T_REF * np.arange(1, FINE_EDGES + 1)
        result = []
        for index, code in enumerate(codes):
            clocks = measure.crossings(time, waves[2 * index], half, 1)
            pulses = inject.pulse_edges(time, waves[2 * index + 1], half).mean(axis=1)
            read = []
            for edge in edges[1:]:
                clock = _first_after(clocks, edge)
                centre = _first_after(pulses, clock)
                if centre - clock > T_REF / 2:
                    raise SimulationError(f"no injection pulse at DCDL code ({tap}, {code})")
                read.append(centre - clock)
            if np.ptp(read) > 1e-12:
                raise SimulationError(f"the pulse delay at DCDL code ({tap}, {code}) moves by {np.ptp(read) * 1e12:.1f} ps "
                                      "from edge to edge")
            result.append(float(np.mean(read)))
        return np.array(result)

    def sampling_fine(self, to_clock, estimate, amplitude, common_mode):
        """The BBPD's sampling instant to about 1 ps: a sine whose rising crossing sweeps past the estimate.

        Over APERTURE_EDGES edges the crossing moves from APERTURE_SPAN/2 after estimate to as much
        before it, so the decisions turn from 0 to 1 where the sample passes the crossing.
        """
        f_tank = N_DIV * F_REF * (1 + APERTURE_SPAN / APERTURE_EDGES / (N_DIV * T_DCO))
        first = START_DELAY + T_REF + to_clock + estimate + APERTURE_SPAN / 2
        omega = 2 * np.pi * f_tank
        stop = START_DELAY + (APERTURE_EDGES + 2.5) * T_REF
        deck = ("* sampling instant of the BBPD, a slow sweep of the tank's crossing past it\n" + self.corner.header()
                + self.includes(()) + "vdd vdd 0 {vdd}\n" + reference_source(START_DELAY)
                + "xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf\n"
                + f"btankp tank_p 0 v = {common_mode:.6g} + {amplitude / 2:.6g} * sin({omega:.12e} * (time - {first:.9e}))\n"
                + f"btankn tank_n 0 v = {common_mode:.6g} - {amplitude / 2:.6g} * sin({omega:.12e} * (time - {first:.9e}))\n"
                + "xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd\n"
                + "cw_ref_b ref_b 0 8f\ncw_clk_s clk_s 0 10f\n"
                + "".join(f"xin_{net} {net} 0 0 vdd vdd in_{net} sky130_fd_sc_hd__buf_1\n" for net in ("clk_half", "bb_a", "bb_b"))
                + ".control\nset num_threads=1\n" + _tran(PATH_STEP, stop)
                + "wrdata aperture.dat v(clk_s) v(clk_half) v(bb_a) v(bb_b)\nquit\n.endc\n.end\n")
        folder = self.simulate(deck, "aperture", PATH_STEP, stop, tank=False)
        time, (clk_s, clk_half, bb_a, bb_b) = read_wrdata(os.path.join(folder, "aperture.dat"))
        half = self.vdd / 2
        clocks = measure.crossings(time, clk_s, half, 1)
        edges = START_DELAY + T_REF * np.arange(1, APERTURE_EDGES + 1)
        edge_clocks, decisions = _read_decisions(time, clocks, clk_half, bb_a, bb_b, edges, half)
        # the sine's phase is counted from first, so its crossings sit where omega (t - first) = 2 pi m
        return sampling_instant(edge_clocks - first, decisions, omega)

    # logic under d_cosim

    def logic_section(self, vvp, presets, start_state, rst_release, offsets=(), start_phase=0):
        """Sources, bridges and the d_cosim instance of the logic wrapper compiled by compile_logic.

        offsets are (time, fine offset, DCDL offset) steps of the forced offsets, from zero at t = 0.
        """
        polarity = start_levels(presets)
        coarse, fine, tap, dcdl_fine = presets
        fast = 1 if rst_release is None else 0
        values = [("enable", 1, 1), ("fast_start", fast, 1), ("start", start_state, 2), ("phase", start_phase, 3),
                  ("pcoarse", coarse, 5), ("pfine", fine, 9), ("ptap", tap, 4), ("pdcdl", dcdl_fine, 8),
                  ("tapsize", 0, 8), ("pwcode", PW_DEFAULT, 4), ("rate", GATE_RATE, 2)]
        inputs = ["in_clk_half", "rst_n", "enable", "in_bb_a", "in_bb_b", "fast_start"]
        sources = []
        for name, value, width in values:
            names = [name] if width == 1 else [f"{name}{k}" for k in reversed(range(width))]
            for k, net in enumerate(names):
                bit = (value >> (width - 1 - k)) & 1
                sources.append(f"v_{net} {net} 0 {self.vdd if bit else 0:g}")
            if width > 1:
                inputs += names
        for name, width, column in (("foff", 6, 1), ("doff", 7, 2)):
            steps = [(at, values[column - 1] & ((1 << width) - 1)) for at, *values in offsets]
            for k in reversed(range(width)):
                points, previous = ["0 0"], 0
                for at, value in steps:
                    bit = (value >> k) & 1
                    if bit != previous:
                        points.append(f"{at:.6e} {self.vdd if previous else 0:g} {at + 20e-12:.6e} {self.vdd if bit else 0:g}")
                        previous = bit
                sources.append(f"v_{name}{k} {name}{k} 0 pwl({' '.join(points)})")
                inputs.append(f"{name}{k}")
        if rst_release is None:
            sources.append(f"v_rst_n rst_n 0 {self.vdd:g}")
        else:
            sources.append(f"v_rst_n rst_n 0 pwl(0 0 {rst_release:.6e} 0 {rst_release + 50e-12:.6e} {self.vdd:g})")
        digital_in = ["d_" + name for name in inputs]
        control = ["d_" + name for name in LOGIC_OUTPUTS]
        observed = ["d_" + name for name in LOGIC_OBSERVED]
        inverted = [name for name in LOGIC_OUTPUTS if polarity[name]]
        direct = [name for name in LOGIC_OUTPUTS if not polarity[name]]
        vdd = self.vdd
        return ("\n".join(sources) + "\n"
                + f"ain [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in\n"
                + f"alogic [{' '.join(digital_in)}] [{' '.join(control + observed)}] logic\n"
                + "* the logic's output flops drive the kit inverters of the top from their complement; the lines\n"
                + "* that start high come inverted from the logic and are inverted back here\n"
                + f"aout [{' '.join('d_' + name for name in direct)}] [{' '.join('l_' + name for name in direct)}] logic_out_n\n"
                + (f"aout_inv [{' '.join('d_' + name for name in inverted)}] [{' '.join('l_' + name for name in inverted)}] logic_out\n"
                   if inverted else "")
                + f"aobs [{' '.join(observed)}] [{' '.join('obs_' + name for name in LOGIC_OBSERVED)}] logic_out\n"
                + f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=200p\n"
                + f".model logic_in adc_bridge (in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1p fall_delay=1p)\n"
                + f".model logic_out dac_bridge (out_low=0 out_high={vdd:.3f} out_undef={vdd / 2:.3f} t_rise=50p t_fall=50p)\n"
                + f".model logic_out_n dac_bridge (out_low={vdd:.3f} out_high=0 out_undef={vdd / 2:.3f} t_rise=50p t_fall=50p)\n")

    def compile_logic(self, folder, presets):
        """The logic wrapper for d_cosim, with the control lines' start levels at presets compiled in."""
        os.makedirs(folder, exist_ok=True)
        vvp = os.path.join(folder, "loop_logic.vvp")
        sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                         if name.endswith(".sv"))
        levels = start_levels(presets)
        polarity = "".join(str(levels[name]) for name in LOGIC_OUTPUTS)
        result = subprocess.run(["iverilog", "-g2012", f"-DOUTPUT_POLARITY={len(polarity)}'b{polarity}", "-o", vvp,
                                 "-s", "loop_logic", *sources,
                                 os.path.join(ROOT, "tb", "loop_logic.sv")], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError("the logic did not compile: " + result.stderr[-2000:])
        return vvp

    # settling run

    def settle(self, fit, presets, sample_delay, start_state, offsets, stop, still):
        """The loop with the fitted oscillator and divider, from the presets with PHASE_ERROR at the first sample."""
        folder = os.path.join(self.workdir, "settle")
        vvp = self.compile_logic(folder, presets)
        top = os.path.join(folder, "ilcm_settle.spice")
        with open(top, "w") as handle:
            handle.write(shared_top(settle_top(), "ilcm_settle", still) + behavioural.oscillator_subckt(fit)
                         + behavioural.divider_subckt(self.vdd))

        # tank delay at t = 0 that puts the first sample PHASE_ERROR after a rising crossing
        first = START_DELAY + T_REF + sample_delay
        epsilon = fit.epsilon + fit.slope * (presets[1] - fit.fine_code)
        delay0 = (first - PHASE_ERROR + epsilon * (first - fit.hold)) % T_DCO
        deck = ("* loop settling run: fitted oscillator and divider, the other blocks on transistors\n"
                + self.corner.header() + self.includes(()) + f".include {top}\n"
                + top_instance("ilcm_settle", serializer=False) + reference_source(START_DELAY)
                + self.logic_section(vvp, presets, start_state, None, offsets)
                + f".ic v(xtop.xdco.dly)={delay0 * 1e12:.6f}\n"
                + ".control\nset num_threads=1\nset filetype=binary\n"
                + "save v(xtop.tank_p) v(xtop.tank_n) v(xtop.clk_s) v(xtop.inj_n) v(xtop.xdco.dly)\n"
                + _tran(SETTLE_STEP, stop)
                + "write settle.raw v(xtop.tank_p) v(xtop.tank_n) v(xtop.clk_s) v(xtop.inj_n) v(xtop.xdco.dly)\n"
                + "quit\n.endc\n.end\n")
        self.simulate(deck, "settle", SETTLE_STEP, stop, tank=False)
        check_still(os.path.join(folder, "lines.log"), still)
        return folder

    # in-lock run

    def inlock(self, presets, handover, offsets, stop, start_phase, start_state=START_HANDOVER, name="inlock", still=None):
        """Every block on transistors from the hand-over.

        The DCO, its coil, the divider and the output buffer start from the free-running run's
        differential peak, where the coil's current is near zero; every other node starts from the
        deck's own operating point. Without still every control line keeps its own kit inverter.
        """
        folder = os.path.join(self.workdir, name)
        vvp = self.compile_logic(folder, presets)
        if still:
            levels, top = self.shared_includes(folder, still), "ilcm_shared"
        else:
            levels, top = self.includes(("coil.spice", "dco.spice", "ilcm.spice", "serializer_load.spice")), "ilcm"
        body = (self.corner.header() + levels + top_instance(top) + reference_source(handover)
                + self.logic_section(vvp, presets, start_state, None, offsets, start_phase))
        # clk_half is high after a post-blank edge, so the reference buffer's toggle flop starts that way.
        # A bare operating point ignores .ic and lets .nodeset go, so a 2 ps transient holds the flop
        # through its operating point and writes the state.
        flop = f".ic v(xtop.xrefbuf.master)={self.vdd:g} v(xtop.xrefbuf.slave)=0\n"
        operating = ("* operating point of the in-lock deck\n" + body + flop
                     + ".control\nset num_threads=1\ntran 1p 2p\nwrnodev operating.ic\nquit\n.endc\n.end\n")
        self.simulate(operating, name + "_op", 0.0, 0.0, tank=False)
        state = _node_voltages(os.path.join(self.workdir, name + "_op", "operating.ic"))
        peak = _node_voltages(self.peak_state)
        missing = [node for node in ("xtop.tank_p", "xtop.tank_n") if node not in peak]
        if missing or not state:
            raise SimulationError("the free-running run's peak state or the in-lock operating point is incomplete")
        initial = []
        for node, value in state.items():
            if node.startswith(OSCILLATING) or node in ("out_p", "out_n"):
                value = peak.get(node, value)
            initial.append(f".ic v({node})={value:.6g}")
        if sorted(self.coil_currents) != sorted(COIL):
            raise SimulationError("the free-running run gave no coil currents")
        coil = "".join(f"alter @{name}[ic] = {current:.6e}\n" for name, current in self.coil_currents.items())
        deck = ("* loop in-lock run: every block on transistors, handed over in lock\n" + body + "\n".join(initial) + "\n"
                + ".control\nset num_threads=1\nset filetype=binary\n" + coil
                + "save v(out_p) v(out_n) v(xtop.clk_s) v(xtop.tank_p) v(xtop.tank_n) v(xtop.inj_n) i(vdd)\n"
                + _tran(TANK_STEP, stop, uic=True)
                + "write inlock.raw v(out_p) v(out_n) v(xtop.clk_s) v(xtop.tank_p) v(xtop.tank_n) v(xtop.inj_n) i(vdd)\n"
                + "quit\n.endc\n.end\n")
        self.simulate(deck, name, TANK_STEP, stop, tank=True)
        if still:
            check_still(os.path.join(folder, "lines.log"), still)
        return folder


def _tran(step, stop, start=0.0, uic=False):
    return (f"tran {step * 1e12:g}p {stop * 1e9:.6f}n {start * 1e9:.6f}n {step * 1e12:g}p"
            + (" uic" if uic else "") + "\n")


def _read_decisions(time, clocks, clk_half, bb_a, bb_b, edges, half):
    """The clk_s edge after each reference edge, and the BBPD decision the logic reads for it."""
    reads = measure.crossings(time, clk_half, half, 1)
    decisions = measure.edge_decisions(reads, np.interp(reads, time, bb_a) > half,
                                       np.interp(reads, time, bb_b) > half, edges)
    return np.array([_first_after(clocks, edge) for edge in edges]), decisions


def _first_after(times, at):
    later = times[times > at]
    if later.size == 0:
        raise SimulationError(f"no crossing after {at:.3e} s")
    return later[0]


def sampling_instant(clocks, decisions, omega):
    """Delay from the clk_s edge to the instant whose sine sign matches the decisions best, in s.

    The sine is sin(omega t); a decision of 1 means it was above zero at the sample. Every offset
    over one period is tried at 0.25 ps; the middle of the widest run of best matches is returned.
    """
    clocks = measure._vector("clocks", clocks)
    decisions = np.asarray(decisions)
    known = decisions >= 0
    if np.count_nonzero(known) < 8:
        raise measure.MeasurementError("fewer than eight decisions for the sampling instant")
    period = 2 * np.pi / omega
    offsets = np.arange(-period / 2, period / 2, 0.25e-12)
    predicted = np.sin(omega * (clocks[known][None, :] + offsets[:, None])) > 0
    matches = np.count_nonzero(predicted == (decisions[known][None, :] == 1), axis=1)
    best = matches == matches.max()
    if matches.max() < np.count_nonzero(known) - 1:
        raise measure.MeasurementError("the decisions do not follow the sign of the tank at any one sampling instant")
    runs = np.split(np.nonzero(best)[0], np.nonzero(np.diff(np.nonzero(best)[0]) != 1)[0] + 1)
    widest = max(runs, key=len)
    return float(offsets[widest].mean())


def read_code_log(path):
    """Rows of the logic's code log: time (s), state, FTL code, tap, DCDL fine code, decisions, blank, locked.

    Rows with unknown values are dropped while the logic is still in reset; an unknown after the
    first fully known row is an error.
    """
    if not os.path.exists(path):
        raise SimulationError(f"missing code log {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 9 or not fields[0].isdigit():
                raise SimulationError(f"garbled code log line: {line.strip()!r}")
            if not all(field.isdigit() for field in fields[1:]):
                if rows or not all(field.isdigit() or field in ("x", "z") for field in fields[1:]):
                    raise SimulationError(f"unknown or garbled value in code log line: {line.strip()!r}")
                continue
            rows.append([float(fields[0]) * 1e-12] + [int(field) for field in fields[1:]])
    if not rows:
        raise SimulationError(f"empty code log {path}")
    return np.array(rows)


class Record:
    """Edges, samples, pulses and decisions of one loop run."""

    def __init__(self, waves, codes, edges, vdd, aperture, tank_keys=("v(xtop.tank_p)", "v(xtop.tank_n)")):
        self.time = waves["time"]
        self.tank = waves[tank_keys[0]] - waves[tank_keys[1]]
        self.edges = edges
        half = vdd / 2
        clocks = measure.crossings(self.time, waves["v(xtop.clk_s)"], half, 1)
        self.samples = np.array([_first_after(clocks, edge) for edge in edges]) + aperture
        pulses = inject.pulse_edges(self.time, waves["v(xtop.inj_n)"], half).mean(axis=1)
        self.pulses = np.full(edges.size, np.nan)
        for index, edge in enumerate(edges):
            inside = pulses[(pulses > edge) & (pulses < edge + 0.6 * T_REF)]
            if inside.size:
                self.pulses[index] = inside[0]
        blanked = np.isnan(self.pulses)
        self.post_blank = np.concatenate(([False], blanked[:-1])) & ~blanked
        self.codes = codes
        self.decisions = measure.edge_decisions(codes[:, 0], codes[:, 5], codes[:, 6], edges)
        self.ftl = (codes[:, 0], codes[:, 2].astype(int))
        self.dll = (codes[:, 0], (codes[:, 3] * 256 + codes[:, 4]).astype(int))

    def code_at(self, column, at):
        index = np.searchsorted(self.codes[:, 0], at, side="right") - 1
        if index < 0:
            raise SimulationError("no code logged before the handover")
        return int(self.codes[index, column])

    def judge(self, first, last, lag, output=None, limit_cycles=True):
        """Lock over edges first .. last (indices), optionally on another output than the tank."""
        span = slice(first, last + 1)
        out_time, out_value = output if output is not None else (self.time, self.tank)
        return measure.judge_lock(out_time, out_value, self.time, self.tank, self.edges[span], self.samples[span],
                                  self.pulses[span], F_REF, lag, self.decisions[span], self.post_blank[span],
                                  self.ftl, self.dll, limit_cycles=limit_cycles)


    def judge_phase(self, first, last, lag, output, drift_limit):
        """Lock over edges first .. last of a window too short for a frequency bound, judged from phase."""
        span = slice(first, last + 1)
        return measure.judge_phase_lock(output[0], output[1], self.time, self.tank, self.edges[span], self.samples[span],
                                        self.pulses[span], F_REF, lag, self.decisions[span], self.post_blank[span],
                                        self.ftl, self.dll, GATING, drift_limit)


@dataclass
class Setup:
    """Presets and fits of one corner, from the runs that come before the settling run."""
    coarse: int
    fine: int
    tap: int
    dcdl_fine: int
    fit: behavioural.OscillatorFit
    lag: float
    beta: float
    aperture: float
    to_clock: float
    dcdl_step: float

    @property
    def presets(self):
        return (self.coarse, self.fine, self.tap, self.dcdl_fine)


def prepare(bench):
    """Codes nearest 32 f_ref, the oscillator's fit and the DCDL code that puts the pulse T_dco after the sample."""
    corner = bench.corner
    coarse, fine_dco = bench.dco_codes()
    # The middle code runs first, and the in-lock run starts its core from the state written after it.
    # The offset is the middle code's own and the slope the chord of the outer two, because a line
    # through all three missed the middle code by 60 ppm at tt.
    codes = [int(np.clip(fine_dco + shift, 0, 511)) for shift in (0, -TOP_SPREAD, TOP_SPREAD)]
    # a first run finds the tank's peak, at which the second starts the switch's well
    _, amplitude, common_mode = bench.top_free_running(coarse, codes, name="free_well")
    frequencies, amplitude, common_mode = bench.top_free_running(coarse, codes, well=common_mode + amplitude / 2)
    offsets = frequencies / (N_DIV * F_REF) - 1
    slope = (offsets[2] - offsets[1]) / (codes[2] - codes[1])
    epsilon = offsets[0]
    codes = [codes[1], codes[0], codes[2]]
    if slope <= 0:
        raise SimulationError("the fine code does not raise the DCO frequency in the top")
    response = bench.phase_response(coarse, codes[1])
    fine = int(round(codes[1] - epsilon / slope))
    if not 0 <= fine <= 511:
        raise SimulationError(f"no fine code of band {coarse} brings the DCO in the top to 32 f_ref (code {fine})")
    spread = np.sort(np.mod(response.x, response.period))
    gap = np.max(np.diff(np.concatenate((spread, [spread[0] + response.period]))))
    if gap > MAX_PHASE_GAP * response.period:
        raise SimulationError(f"the injection pulses leave {gap * 1e12:.0f} ps of the tank's half period unsampled")
    stable = inject.stable_point(response.coefficients(), response.period)
    if stable is None:
        raise SimulationError("the phase response has no stable point at the default pulse code")
    lag, beta = stable
    delays, to_clock, coarse_aperture = bench.path(amplitude, common_mode)
    aperture = bench.sampling_fine(to_clock, coarse_aperture, amplitude, common_mode)
    if abs(aperture - coarse_aperture) > APERTURE_SPAN / 2 + T_DCO / PATH_EDGES:
        raise SimulationError(f"the fine sampling instant {aperture * 1e12:.1f} ps lies outside the coarse one's "
                              f"reach ({coarse_aperture * 1e12:.1f} ps)")

    # DCDL preset: the pulse one DCO period plus the lag after the sample
    target = T_DCO + lag + aperture
    tap = min(range(PATH_TAPS), key=lambda t: abs(target - delays[(t, PATH_MIDDLE)]))
    low, high = bench.fine_delays(tap, SLOPE_CODES)
    step = (high - low) / (SLOPE_CODES[1] - SLOPE_CODES[0])
    if step <= 0:
        raise SimulationError("the DCDL fine code does not add delay")
    code = PATH_MIDDLE + (target - delays[(tap, PATH_MIDDLE)]) / step
    if not 0 <= code <= 255:
        raise SimulationError(f"no DCDL code puts the pulse one DCO period after the sample (tap {tap}, code {code:.0f})")

    time, inj_n = response.pulse
    area, weights = behavioural.pulse_weights(time, inj_n, 0.0, N_DIV * F_REF, corner.vdd)
    fit = behavioural.OscillatorFit(f_ref=F_REF, coarse=coarse, fine_code=codes[1], epsilon=epsilon, slope=slope,
                                    amplitude=amplitude, common_mode=common_mode,
                                    delay_fit=tuple(response.coefficients()), weights=weights, weight_area=area,
                                    vdd=corner.vdd, hold=START_HOLD)
    setup = Setup(coarse=coarse, fine=fine, tap=tap, dcdl_fine=int(round(code)), fit=fit, lag=lag, beta=beta,
                  aperture=aperture, to_clock=to_clock, dcdl_step=step)
    for name, value in (("preset_coarse", coarse), ("preset_fine", fine), ("preset_tap", setup.tap),
                        ("preset_dcdl_fine", setup.dcdl_fine)):
        print(f"{name} = {value}")
    print(f"free_offset_ppm = {epsilon * 1e6:.1f}")
    print(f"fine_slope_ppm = {slope * 1e6:.2f}")
    print(f"tank_peak_v = {amplitude:.3f}")
    print(f"tank_common_mode_v = {common_mode:.3f}")
    print(f"injection_beta = {beta:.3f}")
    print(f"injection_lag_ps = {lag * 1e12:.2f}")
    print(f"dcdl_step_ps = {step * 1e12:.3f}")
    print(f"sampling_delay_ps = {aperture * 1e12:.1f}")
    return setup


def _offset_times(edges, after, segments, dcdl_codes=0, delay=0.5e-9):
    """(time, fine offset, DCDL offset) of each segment, delay after the edge that precedes it."""
    times, edge = [], after
    for _, fine, dcdl, length in segments:
        times.append((edges[edge] + delay, fine, dcdl * dcdl_codes))
        edge += length
    return times


def settle_and_judge(bench, setup):
    """The settling run, its lock judgement and the hand-over: (record, judgement, post-blank edge, peak, codes)."""
    dcdl_codes = int(round(DCDL_OFFSET_S / setup.dcdl_step))
    if not 1 <= dcdl_codes <= DCDL_OFFSET_MAX or not 0 <= setup.dcdl_fine - dcdl_codes < setup.dcdl_fine + dcdl_codes <= 255:
        raise SimulationError(f"a DCDL offset of {dcdl_codes} codes does not fit the wrapper or the code range "
                              f"around {setup.dcdl_fine}")
    print(f"dcdl_offset_codes = {dcdl_codes}")
    count = SETTLE_EDGES + sum(segment[3] for segment in SETTLE_OFFSETS) + 1 + READ_LATENCY
    edges = START_DELAY + T_REF * np.arange(1, count + 1)
    offsets = _offset_times(edges, SETTLE_EDGES - 1, SETTLE_OFFSETS, dcdl_codes)
    if dcdl_codes >= DCDL_REACH:
        raise SimulationError(f"a DCDL offset of {dcdl_codes} codes leaves the reach of the shared drivers")
    still = still_lines(setup.coarse, (setup.fine - FINE_REACH, setup.fine + FINE_REACH), setup.tap,
                        (setup.dcdl_fine - DCDL_REACH, setup.dcdl_fine + DCDL_REACH))
    print(f"# settling run: {len(still)} of {len(CONTROLS)} control lines on the shared drivers")
    folder = bench.settle(setup.fit, setup.presets, setup.to_clock + setup.aperture, START_HANDOVER, offsets,
                          edges[-1] + 1e-9, still)
    waves = read_raw(os.path.join(folder, "settle.raw"))
    settle = Record(waves, read_code_log(os.path.join(folder, "codes.log")), edges, bench.vdd, setup.aperture)
    first_offset = measure.sample_offsets(settle.time, settle.tank, settle.samples[:1], F_REF)[0][0]
    print(f"phase_error0_ps = {first_offset * 1e12:.1f}")

    # the judged window: the latest whole limit cycle of the FTL code before the forced offsets
    fine_codes = np.array([settle.code_at(2, edge) for edge in edges[:SETTLE_EDGES]])
    cycle = measure.whole_cycle_window(fine_codes, SETTLE_EDGES - 1, JUDGED_PERIODS * GATING)
    if cycle is None:
        judged_first, judged_last = SETTLE_EDGES - 1 - JUDGED_PERIODS * GATING, SETTLE_EDGES - 1
        print(f"# the FTL code holds no whole limit cycle of {JUDGED_PERIODS * GATING} periods or more; the last "
              f"{JUDGED_PERIODS * GATING} periods are judged")
    else:
        judged_first, judged_last = cycle
    print(f"settle_window_edges = {judged_first} to {judged_last}")
    lock = settle.judge(judged_first, judged_last, setup.lag)
    lock.window = (judged_first, judged_last)
    if cycle is None:
        lock.locked = False
        lock.reasons.append("the FTL code holds no whole limit cycle in the run")
    states = settle.codes[(settle.codes[:, 0] >= edges[judged_first]) & (settle.codes[:, 0] <= edges[judged_last]), 1]
    if states.size == 0 or np.any(states != TRACK_STATE):
        lock.locked = False
        lock.reasons.append(f"the logic is not in TRACK throughout the judged window (states {sorted(set(states.astype(int)))})")
    _report("settle", lock)
    _check_corrections(lock, settle, SETTLE_EDGES - 1, SETTLE_OFFSETS)

    # the FTL's excursion over the judged limit cycle, which the in-lock window is too short to hold
    offsets_ps = measure.sample_offsets(settle.time, settle.tank, settle.samples[judged_first:judged_last + 1],
                                        F_REF)[0] * 1e12
    lock.excursion = (float(np.ptp(offsets_ps)), lock.ftl_codes[1] - lock.ftl_codes[0], cycle is not None)

    # hand-over at the differential peak after the last post-blank sample of the judged window
    candidates = [k for k in range(judged_first, judged_last) if settle.post_blank[k]]
    if not candidates:
        raise SimulationError("no post-blank edge in the settling run's judged window")
    k_post = candidates[-1]
    peak = _peak_after(waves, settle.samples[k_post], setup.fit.f0) + bench.peak_lag
    handover = (setup.coarse, settle.code_at(2, peak), settle.code_at(3, peak), settle.code_at(4, peak))
    print(f"handover_fine = {handover[1]}")
    print(f"handover_tap = {handover[2]}")
    print(f"handover_dcdl_fine = {handover[3]}")
    return settle, lock, k_post, peak, handover


def main(workdir, plot=None):
    bench = Bench(workdir)
    corner = bench.corner
    print(f"# loop bench at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C")
    setup = prepare(bench)
    settle, lock, k_post, peak, handover = settle_and_judge(bench, setup)
    edges, lag, aperture = settle.edges, setup.lag, setup.aperture

    # in-lock run: in-lock edge j is settling edge k_post + 1 + j, so edges 2, 6, 10, ... are blanked
    first, last = INLOCK_RUN_IN, INLOCK_RUN_IN + WINDOW_EDGES
    if (last + 1) % GATING != 2:
        raise SimulationError("the in-lock window does not end where a blank starts")
    forced_last = last + FINE_SEGMENT
    last_read = forced_last + READ_LATENCY
    inlock_edges = edges[k_post] - peak + T_REF * np.arange(1, last_read + 2)
    offsets = _offset_times(inlock_edges, last, INLOCK_OFFSETS, delay=FINE_DELAY)
    stop = inlock_edges[last_read] + 1e-9
    still = still_lines(handover[0], (handover[1] - FINE_REACH, handover[1] + FINE_OFFSET + FINE_REACH), handover[2],
                        (handover[3] - DCDL_REACH, handover[3] + DCDL_REACH))
    still = {net: level for net, level in still.items() if net not in DCO_LINES}
    print(f"# in-lock run: {len(still)} of {len(CONTROLS)} control lines on the shared drivers")
    folder = bench.inlock(handover, edges[k_post] - peak, offsets, stop, start_phase=1, still=still)
    waves = read_raw(os.path.join(folder, "inlock.raw"))
    held = Record(waves, read_code_log(os.path.join(folder, "codes.log")), inlock_edges[:last_read + 1], corner.vdd,
                  aperture)
    out = (held.time, waves["v(out_p)"] - waves["v(out_n)"])
    blanked = np.nonzero(np.isnan(held.pulses))[0]
    print(f"# in-lock run blanked edges {[int(j) for j in blanked]}; the settling run's pattern continues at 2, 6, 10, ...")
    window = held.judge_phase(first, last, lag, out, spec_limit("dj") * 1e-12)
    if list(blanked[blanked <= forced_last]) != [j for j in range(2, forced_last + 1, GATING)]:
        window.locked = False
        window.reasons.append("the in-lock run's gating pattern does not continue the settling run's")
    print(f"inlock_gating_drift_ps = {max(abs(v) for v in window.gating_drift_s) * 1e12:.2f}")
    print("# the in-lock window's frequency is printed, not judged: the window is too short for a 20 ppm bound")
    _report("inlock", window)
    _check_fine_correction(window, held, first, last, forced_last)

    start, end = held.edges[first], held.edges[last]
    inside = (held.time >= start) & (held.time <= end)
    current = -np.trapezoid(waves["i(vdd)"][inside], held.time[inside]) / (end - start)
    print(f"power_mw = {current * corner.vdd * 1e3:.3f}")
    locked = lock.locked and window.locked
    print(f"locked = {int(locked)}")
    figures = measure.loop_figures(lock, window, out[0], out[1], F_REF, start, end)
    if figures is None:
        unlocked = [name for name, run in (("settling", lock), ("in-lock", window)) if not run.locked]
        print(f"# spur_dbc and dj_pp_ps are not given: the {' and '.join(unlocked)} run did not hold lock")
    else:
        print(f"spur_dbc = {figures[0]:.2f}")
        print(f"dj_pp_ps = {figures[1]:.3f}")
    excursion_ps, excursion_codes, whole = lock.excursion
    if not whole:
        print("# the settling run's FTL code held no whole limit cycle, so its excursion covers the last periods only")
    print(f"settle_ftl_excursion_ps = {excursion_ps:.2f}")
    print(f"settle_ftl_excursion_codes = {excursion_codes}")

    tank_steps = sorted({entry["step"] for entry in bench.runs if entry["tank"]})
    if tank_steps != [TANK_STEP]:
        raise SimulationError(f"runs with an LC tank used maximum steps {tank_steps}, not one {TANK_STEP * 1e12:g} ps")
    for entry in bench.runs:
        print(f"cpu_s_{entry['name']} = {entry['cpu']:.0f}")
    print(f"cpu_s_runs = {sum(entry['cpu'] for entry in bench.runs):.0f}")
    print(f"cpu_s = {process_cpu_s():.0f}")
    print(f"step_ps = {TANK_STEP * 1e12:g}")
    print(f"settle_step_ps = {SETTLE_STEP * 1e12:g}")
    with open(os.path.join(workdir, "run.json"), "w") as handle:
        json.dump(dict(corner=corner.name, presets=setup.presets, handover=handover, lag=lag, beta=setup.beta, aperture=aperture,
                       runs=bench.runs, settle_locked=lock.locked, inlock_locked=window.locked,
                       settle_window=[int(v) for v in lock.window], inlock_window=[first, last]), handle, indent=1)
    _plot(plot or os.path.join(workdir, "lock_transient.png"), settle, held, corner.name, peak)
    return 0


def _report(run_name, lock):
    print(f"{run_name}_freq_error_ppm = {lock.frequency_error_ppm:.2f}")
    print(f"{run_name}_sample_error_ps = {max(abs(v) for v in lock.sample_error_s) * 1e12:.2f}")
    print(f"{run_name}_ftl_codes = {lock.ftl_codes[1] - lock.ftl_codes[0]}")
    print(f"{run_name}_dll_codes = {lock.dll_codes[1] - lock.dll_codes[0]}")
    for reason in lock.reasons:
        print(f"# {run_name} run not locked: {reason}")
    print(f"{run_name}_locked = {int(lock.locked)}")


def _node_voltages(path):
    """Node voltages of a wrnodev file, without the devices' internal nodes."""
    if not os.path.exists(path):
        raise SimulationError(f"missing node state {path}")
    with open(path) as handle:
        text = handle.read()
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^\.ic v\(([^)#\s]+)\)\s*=\s*(\S+)", text, re.M)}


def _peak_after(waves, at, f0):
    """The behavioural tank's first differential peak after at: f0 (t - d) = m + 1/4."""
    time = waves["time"]
    delay = waves["v(xtop.xdco.dly)"] * 1e-12
    phase = f0 * (at - np.interp(at, time, delay))
    target = np.floor(phase - 0.25) + 1.25
    peak = at
    for _ in range(3):
        peak = target / f0 + np.interp(peak, time, delay)
    return float(peak)


def _corrections(record, after, segments):
    """(name, net vote, wanted sign) of the DLL's decisions after each forced DCDL offset of segments.

    The segments follow edge after. A DCDL step up delays the pulse, so the tank crosses later and the
    DLL's decisions must vote 0, and a step down must make them vote 1.
    """
    results, edge = [], after
    for name, _, dcdl, length in segments:
        # the sample of the first edge after a step precedes that edge's pulse, the first one moved
        span = slice(edge + 2, edge + length + 2)
        edge += length
        if not dcdl:
            continue
        values, post_blank = record.decisions[span], record.post_blank[span]
        values = values[~post_blank & (values >= 0)]
        if values.size == 0:
            raise SimulationError(f"no decision after the {name} offset")
        results.append((name, measure.net_vote(values), -int(np.sign(dcdl))))
    return results


def _check_corrections(lock, record, after, segments):
    """Print each correction and count a wrong or missing sign against the lock."""
    for name, value, wanted in _corrections(record, after, segments):
        print(f"correction_{name} = {value:+.2f}")
        if np.sign(value) != wanted:
            lock.locked = False
            lock.reasons.append(f"the decisions after the {name} offset do not push back")


def _check_fine_correction(lock, record, first, last, forced_last):
    """The post-blank decisions after the fine code is forced up, against those of the unforced window.

    A higher fine code runs the DCO fast, so every post-blank decision from the blank start after
    edge last to edge forced_last must be 1, there must be FINE_DECISIONS of them, and their vote
    must exceed that of the window before.
    """
    def votes(span):
        return record.decisions[span][record.post_blank[span] & (record.decisions[span] >= 0)]

    unforced = votes(slice(first, last + 1))
    forced = votes(slice(last + 1, forced_last + 1))
    if unforced.size == 0:
        raise SimulationError("no post-blank decision in the in-lock window")
    print(f"# post-blank decisions after the fine offset: {' '.join(str(v) for v in forced)}")
    print(f"correction_fine_count = {forced.size}")
    print(f"correction_fine_unforced = {measure.net_vote(unforced):+.2f}")
    if forced.size:
        print(f"correction_fine = {measure.net_vote(forced):+.2f}")
    if forced.size < FINE_DECISIONS:
        lock.locked = False
        lock.reasons.append(f"{forced.size} post-blank decisions after the fine offset, not {FINE_DECISIONS}")
    elif np.any(forced != 1) or measure.net_vote(forced) <= measure.net_vote(unforced):
        lock.locked = False
        lock.reasons.append("the post-blank decisions after the fine offset do not all push back")


def spec_limit(name):
    """The locked bound of one specification row (its max, else its min)."""
    import tomllib
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            return float(row["max"] if "max" in row else row["min"])
    raise SimulationError(f"no specification row {name} in {LIMITS}")


def _plot(path, settle, held, corner, handover):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5))
    # the in-lock run's t = 0 is the hand-over instant of the settling run
    for record, shift, colour, label in ((settle, 0.0, "C0", "settling run, fitted oscillator"),
                                         (held, handover, "C1", "in-lock run, transistors")):
        offsets, _ = measure.sample_offsets(record.time, record.tank, record.samples, F_REF)
        axes[0].plot((record.edges + shift) * 1e9, offsets * 1e12, ".-", color=colour, label=label)
    axes[0].set_ylabel("sample - rising crossing (ps)")
    axes[0].legend(fontsize=8)
    axes[1].step(settle.codes[:, 0] * 1e9, settle.codes[:, 2], where="post")
    axes[1].set_ylabel("DCO fine code")
    axes[2].step(settle.codes[:, 0] * 1e9, settle.codes[:, 3] * 256 + settle.codes[:, 4], where="post")
    axes[2].set_ylabel("DCDL code")
    axes[2].set_xlabel("time from the settling run's start (ns)")
    axes[0].set_title(f"Lock transient, loop bench at {corner}, schematic")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main_full(workdir):
    """The whole loop on transistors from the presets with PHASE_ERROR at the first sample (make lock-full).

    This is the single-run form that the two runs stand in for; at 6 to 7 CPU s a simulated ns it takes
    over an hour a corner, so it is no sign-off bench.
    """
    bench = Bench(workdir)
    print(f"# whole loop on transistors at {bench.corner.name}, from the presets")
    setup = prepare(bench)
    f_free = setup.fit.f0 * (1 + setup.fit.epsilon + setup.fit.slope * (setup.fine - setup.fit.fine_code))
    # the tank starts peak_lag past a differential peak, so its rising crossings come at (m + 3/4) / f_free - peak_lag
    sample = T_REF + setup.to_clock + setup.aperture
    delay = 0.75 / f_free - bench.peak_lag + PHASE_ERROR - sample
    delay -= np.floor((delay + 3e-9) * f_free) / f_free
    stop = delay + (FULL_EDGES + 1.5) * T_REF
    folder = bench.inlock(setup.presets, delay, [], stop, start_phase=0, start_state=START_HOLD_TRACK, name="full")
    waves = read_raw(os.path.join(folder, "inlock.raw"))
    edges = delay + T_REF * np.arange(1, FULL_EDGES + 1)
    record = Record(waves, read_code_log(os.path.join(folder, "codes.log")), edges, bench.vdd, setup.aperture)
    out = (record.time, waves["v(out_p)"] - waves["v(out_n)"])
    first = FULL_EDGES - 1 - JUDGED_PERIODS * GATING
    lock = record.judge(first, FULL_EDGES - 1, setup.lag, output=out)
    _report("full", lock)
    start, end = edges[FULL_EDGES - 1 - WINDOW_EDGES], edges[FULL_EDGES - 1]
    figures = measure.window_figures(lock, out[0], out[1], F_REF, start, end)
    if figures is not None:
        print(f"full_spur_dbc = {figures[0]:.2f}")
        print(f"full_dj_pp_ps = {figures[1]:.3f}")
    for entry in bench.runs:
        print(f"cpu_s_{entry['name']} = {entry['cpu']:.0f}")
    return 0
