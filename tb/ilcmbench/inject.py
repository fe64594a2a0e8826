"""Injection phase response g of the DCO, measured on transistor blocks."""
import os
import resource
from dataclasses import dataclass, field

import numpy as np

from . import measure
from .measure import MeasurementError
from .spice import ROOT, STDCELLS, cells, read_raw, run

N_DIV = 32
STEP = 2e-12
RISE = 200e-12
DETUNE = 0.006
PULSES = 30
SETTLE = 3.5e-9
FREE_WINDOW = 2.0e-9
FIT_WINDOW = 2e-9
HARMONICS = 2
MIN_CROSSINGS = 10
FIT_RESIDUAL = 0.5e-12
PULSE_VIEW = 150e-12
# the deck's reference falls first at this time and rises half a period later
REFERENCE_FALL = 1e-9

CONTROL_LINES = ([f"coarse{i}" for i in range(5)] + [f"fine_t{i}" for i in range(15)] + [f"fine_b{i}" for i in range(5)]
                 + [f"pw{i}" for i in range(4)] + ["blank", "inj_en"])


@dataclass
class PhaseResponse:
    """Per-pulse delay of the tank's crossings against the pulse's place in the tank cycle."""
    x: np.ndarray
    delay: np.ndarray
    a0: float
    a1: float
    b1: float
    a2: float
    b2: float
    f_free: float
    amplitude: float
    common_mode: float
    width: float
    pulse: tuple = field(repr=False)
    step: float = STEP
    cpu_s: float = 0.0
    pw: int = -1
    workdir: str = ""

    @property
    def period(self):
        """Period of g: half a DCO cycle."""
        return 0.5 / self.f_free

    def coefficients(self):
        return np.array([self.a0, self.a1, self.b1, self.a2, self.b2])

    def to_dict(self):
        return dict(pw=self.pw, a0=self.a0, a1=self.a1, b1=self.b1, a2=self.a2, b2=self.b2, f_free=self.f_free,
                    amplitude=self.amplitude, common_mode=self.common_mode, width=self.width, step=self.step,
                    cpu_s=self.cpu_s, x=list(map(float, self.x)), delay=list(map(float, self.delay)))


# Fourier fit of g

def _basis(x, period):
    phase = 2 * np.pi * np.asarray(x, dtype=float) / period
    columns = [np.ones_like(phase)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    return np.column_stack(columns)


def fourier_fit(x, delay, period):
    """Least-squares a0, a1, b1, a2, b2 of delay(x) with the given period."""
    x = measure._vector("x", x, min_size=2 * HARMONICS + 2)
    delay = measure._vector("delay", delay, size=x.size)
    period = measure._scalar("period", period, positive=True)
    matrix = _basis(x, period)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("the pulses do not spread over the tank cycle enough to fit g")
    coefficients, *_ = np.linalg.lstsq(matrix, delay, rcond=None)
    return coefficients


def evaluate(coefficients, period, x):
    """g at x from its Fourier coefficients."""
    return _basis(np.atleast_1d(x), period) @ np.asarray(coefficients, dtype=float)


def slope(coefficients, period, x):
    a = np.asarray(coefficients, dtype=float)
    phase = 2 * np.pi * np.atleast_1d(x) / period
    total = np.zeros_like(phase)
    for k in range(1, HARMONICS + 1):
        total += 2 * np.pi * k / period * (-a[2 * k - 1] * np.sin(k * phase) + a[2 * k] * np.cos(k * phase))
    return total


def stable_point(coefficients, period, walk=0.0):
    """Pulse position x where g(x) equals the walk per edge and the recursion is stable, and its slope beta.

    The tank's timing moves by walk - g(x) per injected edge, so a stable point needs g(x) = walk with
    0 < g'(x) < 2. Among several, the one with the smallest |x| is returned. None when there is none.
    """
    grid = np.linspace(-period / 2, period / 2, 4001)
    values = evaluate(coefficients, period, grid) - walk
    found = []
    for i in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        x = grid[i] - values[i] * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i])
        beta = float(slope(coefficients, period, x)[0])
        if 0 < beta < 2:
            found.append((float(x), beta))
    if not found:
        return None
    return min(found, key=lambda point: abs(point[0]))


def lock_range(coefficients, period):
    """Lowest and highest walk per injected edge (s) that still has a stable point."""
    grid = np.linspace(-period / 2, period / 2, 4001)
    values = evaluate(coefficients, period, grid)
    return float(values.min()), float(values.max())


# Reduction of a tank record

def wrap(value, period):
    """Wrap into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2) % period - period / 2


def grid_anchor(time, diff, start, stop, period, least=MIN_CROSSINGS):
    """Crossing grid of the tank voltage inside [start, stop], fitted at a fixed period.

    Rising and falling crossings are fitted together with one shared anchor and a small offset between
    the two signs, so an even-order distortion of the tank does not move the anchor. Returns the time
    of the grid crossing nearest start.
    """
    rising = measure.crossings(time, diff, 0.0, 1)
    falling = measure.crossings(time, diff, 0.0, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    falling = falling[(falling >= start) & (falling <= stop)]
    if rising.size + falling.size < least or rising.size == 0 or falling.size == 0:
        raise MeasurementError(f"too few tank crossings between {start:.4e} and {stop:.4e} s")
    half = period / 2
    points = np.concatenate((rising, falling))
    signs = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    # count half periods from the first crossing: counted from start, crossings that sit half a half
    # period after it round either way
    index = np.round((points - points.min()) / half)
    matrix = np.column_stack((np.ones(points.size), signs))
    (anchor, offset), *_ = np.linalg.lstsq(matrix, points - index * half, rcond=None)
    residual = points - index * half - anchor - offset * signs
    if np.max(np.abs(residual)) > FIT_RESIDUAL:
        raise MeasurementError(f"the tank crossings between {start:.4e} and {stop:.4e} s are not on a free-running grid")
    return anchor


def pulse_edges(time, inj_n, level):
    """(fall, rise) pairs of every injection pulse."""
    falls = measure.crossings(time, inj_n, level, -1)
    rises = measure.crossings(time, inj_n, level, 1)
    pairs = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            pairs.append((fall, later[0]))
    return np.array(pairs).reshape(-1, 2)


def reduce_record(time, diff, inj_n, level, f_free, f_ref):
    """x and delay of every pulse that the next one follows.

    The crossing grid before pulse n comes from the last FIT_WINDOW before it, the grid after from the
    last FIT_WINDOW before pulse n + 1, that is at the next sampling instant. Both are carried to the
    pulse centre on the free-running period.
    """
    f_free = measure._scalar("f_free", f_free, positive=True)
    f_ref = measure._scalar("f_ref", f_ref, positive=True)
    time, diff = measure._checked(time, diff)
    inj_n = measure._vector("inj_n", inj_n, size=time.size)
    period = 1 / f_free
    half = period / 2
    t_ref = 1 / f_ref
    edges = pulse_edges(time, inj_n, level)
    if edges.shape[0] < 2 * HARMONICS + 3:
        raise MeasurementError(f"only {edges.shape[0]} injection pulses in the record")
    widths = edges[:, 1] - edges[:, 0]
    if np.any(widths <= 0) or np.any(widths > period):
        raise MeasurementError("an injection pulse is wider than a DCO period")
    if np.any(np.abs(np.diff(edges[:, 0]) - t_ref) > 0.05 * t_ref):
        raise MeasurementError("the injection pulses do not come once a reference period")
    centres = edges.mean(axis=1)

    anchors = []
    for fall in edges[:, 0]:
        if fall - FIT_WINDOW < time[0]:
            raise MeasurementError("the record starts too late for the first pulse's window")
        anchors.append(grid_anchor(time, diff, fall - FIT_WINDOW, fall, period))
    anchors = np.array(anchors)

    x, delay = [], []
    for n in range(len(centres) - 1):
        before = anchors[n] + np.round((centres[n] - anchors[n]) / half) * half
        x.append(wrap(centres[n] - before, half))
        after = anchors[n + 1] + np.round((before - anchors[n + 1]) / half) * half
        delay.append(wrap(after - before, half))
    return np.array(x), np.array(delay), widths, centres


# Deck

def _lines(coarse, fine, pw, blank, inj_en):
    units, binary = divmod(fine, 32)
    levels = {f"coarse{i}": (coarse >> i) & 1 for i in range(5)}
    levels.update({f"fine_t{i}": int(i < units) for i in range(15)})
    levels.update({f"fine_b{i}": (binary >> i) & 1 for i in range(5)})
    levels.update({f"pw{i}": (pw >> i) & 1 for i in range(4)})
    levels.update(blank=blank, inj_en=inj_en)
    return levels


def _well_node():
    from .dco import core_devices, _switch
    _, _, nodes = _switch(core_devices())
    return nodes["B"] if nodes["B"] not in ("vdd", "0") else None


def deck(corner, coarse, fine, pw, t_ref, stop, inj_on=None, title="injection phase response", readers=True,
         pw_change=None, reference=None, blank=None):
    """Reference buffer, pulse generator, DCO with its coil, bias cell and the tank's readers.

    The DCDL is left out: the pulse generator takes ref_b straight from the reference buffer, because
    only the pulse's shape and width matter here, not its delay. The logic's lines reach the blocks
    through kit inverters, as in the top. With inj_on None injection stays off. Without readers the
    BBPD, divider and output buffer are left out and their load on the tank is an estimate. pw_change
    (time, code) moves the pulse code. reference replaces the reference source's line, and blank is the
    source of the blank line's driver input.
    """
    vdd = corner.vdd
    spice = os.path.join(ROOT, "spice")
    # the temperature line follows the header so that a run away from the corner's own temperature wins
    out = [f"* {title}, coarse {coarse} fine {fine} pw {pw}", corner.header(), f".temp {corner.temp:g}", cells(),
           f".include {STDCELLS}"]
    out += [f".include {os.path.join(spice, name)}" for name in ("coil.spice", "dco.spice", "serializer_load.spice")]

    # supplies and reference
    out += [f"vdd vdd 0 {vdd:g}", f"vctl vdd_ctl 0 {vdd:g}", f"vser vdd_ser 0 {vdd:g}"]
    high = t_ref / 2 - RISE
    low = t_ref - 2 * RISE - high
    first = REFERENCE_FALL
    out.append(reference or f"vref ref_src 0 pulse({vdd:g} 0 {first:.6e} {RISE:.3e} {RISE:.3e} {low:.6e} {t_ref:.9e})")
    out.append("rref ref_src ref_in 50")

    # control lines through kit inverters
    levels = _lines(coarse, fine, pw, 0, 1)
    later = _lines(coarse, fine, pw_change[1], 0, 1) if pw_change else levels
    for net in CONTROL_LINES:
        if net == "blank" and blank is not None:
            source = blank
        elif net == "inj_en" and inj_on is not None:
            source = f"pwl(0 {vdd:g} {inj_on:.6e} {vdd:g} {inj_on + 50e-12:.6e} 0)"
        elif net == "inj_en":
            source = f"{vdd:g}"
        elif later[net] != levels[net]:
            at = pw_change[0]
            source = f"pwl(0 {0 if levels[net] else vdd:g} {at:.6e} {0 if levels[net] else vdd:g} {at + 50e-12:.6e} {0 if later[net] else vdd:g})"
        else:
            source = f"{0 if levels[net] else vdd:g}"
        out.append(f"v_l_{net} l_{net} 0 {source}")
        out.append(f"xdrv_{net} l_{net} 0 0 vdd_ctl vdd_ctl {net} sky130_fd_sc_hd__inv_1")

    # blocks
    coarse_ports = " ".join(f"coarse{i}" for i in range(5))
    fine_ports = " ".join([f"fine_t{i}" for i in range(15)] + [f"fine_b{i}" for i in range(5)])
    pw_ports = " ".join(f"pw{i}" for i in range(4))
    out += [
        "xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf",
        f"xpulsegen vdd 0 ref_b {pw_ports} blank inj_en clk_half inj_n inj_well pulsegen",
        f"xdco vdd 0 tank_p tank_n vbias_dco inj_n {coarse_ports} {fine_ports} vct inj_well dco",
        "xbias vdd 0 vbias_dco vbias_cml vct bias",
        "cw_ref_b ref_b 0 8f", "cw_clk_s clk_s 0 10f", "cw_inj_n inj_n 0 10f",
        "cw_tank_p tank_p 0 15f", "cw_tank_n tank_n 0 15f",
        "cw_vbias_dco vbias_dco 0 20f", "cw_vbias_cml vbias_cml 0 20f",
    ]
    if readers:
        out += [
            "xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd",
            "xdivider vdd 0 tank_p tank_n div64 divider",
            "xcmlbuf vdd 0 tank_p tank_n vbias_cml out_p out_n cmlbuf",
            "xser vdd_ser 0 out_p out_n serializer_load",
        ]
        for net in ("clk_half", "bb_a", "bb_b", "div64"):
            out.append(f"xin_{net} {net} 0 0 vdd_ctl vdd_ctl in_{net} sky130_fd_sc_hd__buf_1")
            out.append(f"cw_in_{net} {net} 0 10f")
    else:
        # BBPD input pair 10 fF, divider coupling 10 fF, CML coupling 25 fF, with their wiring
        out += ["cloadp tank_p 0 45f", "cloadn tank_n 0 45f", "xin_clk_half clk_half 0 0 vdd_ctl vdd_ctl in_clk_half sky130_fd_sc_hd__buf_1"]

    # start
    # A current kick starts the tank. An initial condition on the tank nodes would carry the tail's
    # current in the operating point, and V_ct then sags by about 0.3 V for over 5 ns once released.
    from .dco import KICK, well_start
    out.append(f"istart tank_p tank_n {KICK}")
    well = _well_node()
    if well:
        # start the switch well near the tank peak, or it takes 10 ns to pump up
        out.append(f".ic v({well})={well_start(vdd):.3f}")
    out += [".options method=trap"]

    body = ["set num_threads=1", "set filetype=binary", "save v(tank_p) v(tank_n) v(inj_n)",
            f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
            "write tank.raw v(tank_p) v(tank_n) v(inj_n)", "quit"]
    out += [".control", *body, ".endc", ".end"]
    return "\n".join(out) + "\n"


def _run(deck_text, workdir, name):
    folder = os.path.join(workdir, name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(deck_text, folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = read_raw(os.path.join(folder, "tank.raw"))
    return waves, cpu


def free_running(corner, workdir, coarse, fine, pw, name="inject_free", readers=True):
    """Free-running frequency, amplitude and common mode of the same deck with injection off."""
    stop = SETTLE + FREE_WINDOW
    waves, cpu = _run(deck(corner, coarse, fine, pw, 8e-9, stop, None, "free-running DCO", readers), workdir,
                      name)
    return _free(waves, SETTLE, stop) + (cpu,)


def _free(waves, start, stop):
    time = waves["time"]
    diff = waves["v(tank_p)"] - waves["v(tank_n)"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasurementError("the record is too short for the free-running window")
    f_free = measure.frequency(time, diff, start, stop)
    amplitude = float(np.max(np.abs(diff[inside])))
    common = float(np.mean((waves["v(tank_p)"][inside] + waves["v(tank_n)"][inside]) / 2))
    return f_free, amplitude, common


def reference_rise(t_ref):
    """Start of the deck's first rising reference edge; the others follow every t_ref."""
    return REFERENCE_FALL + t_ref / 2


def phase_response(corner, workdir, coarse, fine, pw, name="inject", pulses=PULSES, readers=True, f_probe=None):
    """g of one pulse code: one free-running run to set the reference, then one run with a pulse every edge.

    The reference period puts 32 f_ref DETUNE below the free-running frequency, so the tank walks about
    0.38 of a half period per edge and the pulses land at spread phases. A free-running frequency from
    the same deck at the same codes may be passed as f_probe in place of the first run.
    """
    cpu_free = 0.0
    if f_probe is None:
        f_probe, _, _, cpu_free = free_running(corner, workdir, coarse, fine, pw, name + "_free", readers)
    t_ref = N_DIV / (f_probe * (1 - DETUNE))

    # Injection is enabled before a falling reference edge so that the pulse generator's flop takes
    # it there, and the first pulse comes after the tank has settled for SETTLE + FREE_WINDOW.
    first_rise = reference_rise(t_ref)
    start = SETTLE + FREE_WINDOW
    edge = first_rise + np.ceil((start - first_rise) / t_ref) * t_ref
    inj_on = edge - t_ref
    stop = edge + (pulses + 0.3) * t_ref
    waves, cpu = _run(deck(corner, coarse, fine, pw, t_ref, stop, inj_on, readers=readers), workdir, name)
    response = reduce_waves(waves, corner.vdd, t_ref, SETTLE, edge - 0.2e-9)
    response.cpu_s = cpu_free + cpu
    response.pw = pw
    response.workdir = os.path.join(workdir, name)
    return response


def phase_responses(corner, workdir, coarse, fine, codes, pulses, name="inject", readers=True, f_probe=None):
    """g of two pulse codes from one run: pulses[0] pulses at codes[0], then pulses[1] at codes[1].

    The code moves three quarters of a reference period after the last pulse of the first code, while
    the reference is low. The last pulse of the first code is read against the grid before the first
    pulse of the second, so the first code gets pulses[0] points and the second pulses[1] - 1. The
    reference is that of phase_response().
    """
    cpu_free = 0.0
    if f_probe is None:
        f_probe, _, _, cpu_free = free_running(corner, workdir, coarse, fine, codes[0], name + "_free", readers)
    t_ref = N_DIV / (f_probe * (1 - DETUNE))
    first_rise = reference_rise(t_ref)
    start = SETTLE + FREE_WINDOW
    edge = first_rise + np.ceil((start - first_rise) / t_ref) * t_ref
    inj_on = edge - t_ref
    stop = edge + (sum(pulses) - 1 + 0.3) * t_ref
    change = (edge + (pulses[0] - 1 + 0.75) * t_ref, codes[1])
    text = deck(corner, coarse, fine, codes[0], t_ref, stop, inj_on, readers=readers, pw_change=change)
    waves, cpu = _run(text, workdir, name)
    responses = reduce_waves(waves, corner.vdd, t_ref, SETTLE, edge - 0.2e-9, split=pulses[0])
    for code, response in zip(codes, responses):
        response.cpu_s = (cpu_free + cpu) / len(codes)
        response.pw = code
        response.workdir = os.path.join(workdir, name)
    return dict(zip(codes, responses))


def reduce_waves(waves, vdd, t_ref, settle, free_stop, split=None):
    """PhaseResponse of one injection run's waveforms; the tank runs free from settle to free_stop.

    With split, the first split pulses and the rest belong to two pulse codes, and a pair is returned.
    """
    for key in ("time", "v(tank_p)", "v(tank_n)", "v(inj_n)"):
        if key not in waves:
            raise MeasurementError(f"the record has no {key}")
    time = waves["time"]
    diff = waves["v(tank_p)"] - waves["v(tank_n)"]
    inj_n = waves["v(inj_n)"]
    f_free, amplitude, common = _free(waves, settle, free_stop)
    x, delay, widths, centres = reduce_record(time, diff, inj_n, vdd / 2, f_free, 1 / t_ref)
    groups = [slice(None)] if split is None else [slice(0, split), slice(split, None)]
    responses = []
    for group in groups:
        points = np.arange(x.size)[group]
        pulses = np.arange(widths.size)[group]
        coefficients = fourier_fit(x[points], delay[points], 0.5 / f_free)
        middle = centres[pulses][len(pulses) // 2]
        near = (time >= middle - PULSE_VIEW) & (time <= middle + PULSE_VIEW)
        responses.append(PhaseResponse(
            x=x[points], delay=delay[points], a0=coefficients[0], a1=coefficients[1], b1=coefficients[2],
            a2=coefficients[3], b2=coefficients[4], f_free=f_free, amplitude=amplitude, common_mode=common,
            width=float(np.mean(widths[pulses])), pulse=(time[near] - middle, inj_n[near].copy()), step=STEP))
    return responses[0] if split is None else tuple(responses)


def free_running_deck(corner, runs, readers=False, stop=SETTLE + FREE_WINDOW):
    """Deck text of free_running_set(), which writes tank0.raw, tank1.raw and so on."""
    if not runs:
        raise MeasurementError("no runs to simulate")
    first = runs[0]
    text = deck(corner, first["coarse"], first["fine"], 7, 8e-9, stop, None, "free-running DCO", readers)
    body = ["set num_threads=1", "set filetype=binary", "save v(tank_p) v(tank_n) v(inj_n)"]
    vdd = corner.vdd
    for index, setting in enumerate(runs):
        levels = _lines(setting["coarse"], setting["fine"], 7, 0, 0)
        if index:
            body.append("reset")
        body.append(f"option temp={setting.get('temp', corner.temp):g}")
        for net in CONTROL_LINES:
            # inj_en's driver input stays high, so injection is off
            level = vdd if net == "inj_en" else (0 if levels[net] else vdd)
            body.append(f"alter v_l_{net} dc={level:g}")
        body += [f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
                 f"write tank{index}.raw v(tank_p) v(tank_n) v(inj_n)"]
    body.append("quit")
    return text[:text.index(".control\n")] + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def free_running_set(corner, workdir, runs, name, readers=False, stop=SETTLE + FREE_WINDOW):
    """Free-running frequency, amplitude and common mode of several runs of one deck in one ngspice process.

    Each run is a dict of coarse, fine and optionally temp, all at the corner's supply, because the
    initial condition and the reference swing follow the supply and cannot be altered. Every run after
    the first starts with reset, because a second transient after alter can start from a wrong
    operating point, and reset drops the alters and the temperature, so each run sets them again.
    """
    text = free_running_deck(corner, runs, readers, stop)
    folder = os.path.join(workdir, name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(text, folder, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    results = [_free(read_raw(os.path.join(folder, f"tank{index}.raw")), SETTLE, stop) for index in range(len(runs))]
    return results, cpu
