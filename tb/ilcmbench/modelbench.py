"""The model bench: block figures at the corner, the loop model fitted to them, and the model rows."""
import math
import os
import resource
import sys
import time

import numpy as np

from . import dco as dco_bench
from . import inject, measure
from .measure import MeasurementError
from .spice import ROOT, STDCELLS, Corner, SimulationError, cells, process_cpu_s, read_raw, run

sys.path.insert(0, ROOT)
from model import closed_loop  # noqa: E402
from model.logic import Settings  # noqa: E402
from model.loop_model import Injection, ParameterError, Parameters  # noqa: E402

F_REF = 125e6
N_DIV = 32
STEP = inject.STEP
PULSE_CODES = (7, 15)
PULSE_DEFAULT = 7
WIDEST = 15
# the default gating injects on three edges in four
INJECTED_SHARE = 3 / 4
G_PULSES = 8
COARSE_STEP = 0.00514
SUPPLY = (1.71, 1.89)
# the temperature table of the DCO and the path, with the corner's own temperature added when it is not here
TEMPERATURES = (-40.0, 0.0, 27.0, 70.0, 125.0)
PATH_TEMPERATURES = (-40.0, 27.0, 125.0)
FINE_PROBE = (256, 384)

# The path runs end 1.5 ns after their last edge, when the pulse has long ended. The path and BBPD
# runs take steps of up to 5 ps, because only the edges need the fine step: at tt that gave the same
# delays within 0.3 ps and the same sampling instant within 0.1 ps as the 2 ps step, in 40 % of the time.
PATH_TAIL = 1.5e-9
PATH_STEP = 5e-12
# The first edge from the operating point comes 0.35 ps early at tt, and the next four agree within
# 0.1 ps, so the delay is read on the second and third edge.
PATH_EDGES = 3
PATH_READ = slice(1, None)
PATH_SPREAD = 0.3e-12
# a dip of inj_n shallower than this share of the supply is not taken as an injection pulse
PULSE_DEPTH = 0.2

# BBPD sweep: the tank crossing walks through the sampling instant in 1 ps steps
SWEEP_EDGES = 13
SWEEP_STEP = 1e-12
# sampling instant after the clk_s edge from tb/decks/bbpd_offset.sp at 0.5 V a side (schematic, AC-coupled
# inputs), where the sweep is centred
APERTURE_GUESS = {"tt": 48.2e-12, "ss": 67.6e-12, "ff": 32.6e-12}

# impulse sensitivity: 20 differential kicks of 10 fC, one every 8 DCO periods plus 1/20 of one
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_WINDOW = 0.8e-9
KICK_CROSSINGS = 5
# the kicked deck's frequency may differ this much from the injection deck's before the kicks bunch up
KICK_SPREAD = 2e-3
NOISE_POINTS = 8

# Added jitter of the blocks that the bench does not yet measure, typed in from the architecture's
# budget (section Budgets): reference buffer, DCDL and pulse generator edges 0.5 ps, CML buffer 0.1 ps,
# bias and supply 0.2 ps. They are budget figures, not simulations.
BUDGET_JITTER = {"path edges": 0.5e-12, "cml buffer": 0.1e-12, "bias and supply": 0.2e-12}

# noise seeds of the cold starts behind the lock rows
LOCK_SEEDS = (1, 2, 3, 4)

LOAD_ESTIMATE = "cloadp tank_p 0 60f\ncloadn tank_n 0 60f\n"


class BenchError(RuntimeError):
    pass


def dco_drift_ppm(table):
    """Largest less smallest frequency of the DCO's temperature table, in ppm of its own-temperature figure."""
    ratios = [ratio for _, ratio in table]
    return (max(ratios) - min(ratios)) * 1e6


def table_temperatures(own, temperatures=None):
    return sorted(set(TEMPERATURES if temperatures is None else temperatures) | {float(own)})


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


class Bench:
    def __init__(self, workdir):
        self.workdir = workdir
        self.corner = Corner()
        self.cpu = {}

    def variant(self, vdd=None, temp=None):
        c = self.corner
        return Corner(c.name, c.process, c.vdd if vdd is None else vdd, c.temp if temp is None else temp,
                      c.res, c.cap, c.seed)

    def _timed(self, label, function, *args, name=None, **kwargs):
        before = _cpu()
        result = function(*args, **kwargs) if name is None else function(*args, name=name, **kwargs)
        self._spent(label, name or label, _cpu() - before)
        return result

    def _spent(self, label, name, seconds):
        self.cpu[label] = self.cpu.get(label, 0.0) + seconds
        print(f"# CPU {name}: {seconds:.0f} s")

    # DCO: band near the target, fine slope, pushing, temperature drift

    def free(self, runs, name, readers=False, corner=None):
        """Frequency, amplitude and common mode of free-running runs of the injection deck, one ngspice process."""
        before = _cpu()
        results, _ = inject.free_running_set(corner or self.corner, self.workdir, runs, name, readers)
        self._spent("dco", name, _cpu() - before)
        return results

    def dco(self):
        """Band, fine slope, pushing and temperature table at the preset codes.

        Most runs leave out the BBPD, divider and output buffer for their estimated load, which halves
        their cost. One run with them at the first code gives the capacitance by which the estimate
        misses (1.3 % of the tank at tt), and every frequency is carried to the loaded tank with it.
        Pushing is measured with the readers, because their own load moves with the supply: without
        them it came out 6.5 % higher at tt.
        """
        c = self.corner
        target = N_DIV * F_REF
        f_loaded, amplitude_loaded, common_loaded = self.free([dict(coarse=16, fine=256)], "free_loaded", True)[0]
        f_probe, amplitude_probe, common_probe = self.free([dict(coarse=16, fine=256)], "free_probe")[0]
        excess = 1 - (f_probe / f_loaded) ** 2

        def loaded(f):
            return f / math.sqrt(1 - excess * (f / f_probe) ** 2)

        lean = {16: f_probe}

        def measure_codes(codes, name):
            codes = [code for code in codes if code not in lean]
            if codes:
                for code, found in zip(codes, self.free([dict(coarse=code, fine=256) for code in codes], name)):
                    lean[code] = found[0]

        centre = int(np.clip(16 + round(math.log(loaded(f_probe) / target) / COARSE_STEP), 1, 30))
        measure_codes((centre - 1, centre, centre + 1), "free_bands")
        centre = min((c for c in lean if 1 <= c <= 30), key=lambda c: abs(math.log(loaded(lean[c]) / target)))
        missing = [code for code in (centre - 1, centre + 1) if code not in lean]
        runs = [dict(coarse=code, fine=256) for code in missing] + [dict(coarse=centre, fine=FINE_PROBE[1])]
        found = self.free(runs, "free_fine")
        for code, result in zip(missing, found):
            lean[code] = result[0]
        high, amplitude, common = found[-1]
        amplitude *= amplitude_loaded / amplitude_probe
        common *= common_loaded / common_probe
        measured = {code: loaded(f) for code, f in lean.items()}
        low = measured[centre]
        lsb = (loaded(high) / low - 1) / (FINE_PROBE[1] - FINE_PROBE[0])
        if lsb <= 0:
            raise BenchError("a higher fine code does not raise the DCO frequency")
        step = (measured[centre - 1] / measured[centre + 1]) ** 0.5
        if step <= 1:
            raise BenchError("a higher coarse code does not lower the DCO frequency")
        band = [measured.get(code, measured[centre] * step ** (centre - code)) for code in range(32)]
        fine = int(np.clip(round(256 + (target / measured[centre] - 1) / lsb), 0, 511))
        f_preset = measured[centre] * (1 + lsb * (fine - 256))

        # Pushing with the readers, and the temperature table without them, at the preset codes. Each
        # supply gets its own process, because the deck's initial condition and reference swing follow the
        # supply, and altered in one process the two runs read 70 to 80 ppm apart from separate ones at tt.
        f_supply = [self.free([dict(coarse=centre, fine=fine)], f"free_v{v:g}", True, self.variant(vdd=v))[0][0]
                    for v in SUPPLY]
        pushing = (f_supply[1] / f_supply[0] - 1) / (SUPPLY[1] - SUPPLY[0])
        temps = table_temperatures(c.temp)
        f_temps = [found[0] for found in self.free([dict(coarse=centre, fine=fine, temp=t) for t in temps], "free_temps")]
        f_unloaded = f_temps[temps.index(c.temp)]
        table = [[t, f / f_unloaded] for t, f in zip(temps, f_temps)]
        tempco = (f_temps[-1] / f_temps[0] - 1) / (temps[-1] - temps[0])
        return dict(band=band, lsb=lsb, coarse=centre, fine=fine, f_preset=f_preset, f_unloaded=f_unloaded,
                    pushing=pushing, tempco=tempco, temp_table=table, amplitude=amplitude, common_mode=common,
                    coarse_step=step - 1, load_scale=f_loaded / f_probe, f_supply=f_supply, f_temps=f_temps)

    # g against pulse code

    def phase_responses(self, coarse, fine, f_unloaded):
        # One run takes both codes, with the tank's readers left out as in the DCO runs. A pulse comes
        # every reference period, so g is read at the next sampling instant, after the tank has recovered.
        return self._timed("inject", inject.phase_responses, self.corner, self.workdir, coarse, fine, PULSE_CODES,
                           (G_PULSES - 1, G_PULSES), name="inject", readers=False, f_probe=f_unloaded)

    # BBPD: sampling instant after the clk_s edge, and the step it resolves

    def bbpd(self, amplitude, common):
        c = self.corner
        vdd = c.vdd
        t_ref = 1 / F_REF
        first = 1e-9
        # clk_s edge from a short run of the reference buffer with the BBPD on it
        probe = self._bbpd_deck(amplitude, common, None, first + t_ref / 2 + 1e-9)
        before = _cpu()
        run(probe, os.path.join(self.workdir, "bbpd_clock"), "bbpd_clock")
        self._spent("bbpd", "bbpd_clock", _cpu() - before)
        waves = read_raw(os.path.join(self.workdir, "bbpd_clock", "bbpd.raw"))
        clocks = measure.crossings(waves["time"], waves["v(clk_s)"], vdd / 2, 1)
        if clocks.size < 1:
            raise BenchError("no clk_s edge in the BBPD clock run")
        to_clock = clocks[0] - (first + t_ref / 2)

        # The tank runs slightly fast so that its rising crossing walks back through the sampling instant.
        guess = APERTURE_GUESS.get(c.name, 30e-12)
        f_tank = N_DIV * F_REF * (1 + SWEEP_STEP / t_ref)
        start = first + t_ref / 2 + to_clock + guess + SWEEP_STEP * (SWEEP_EDGES - 1) / 2
        stop = first + t_ref / 2 + SWEEP_EDGES * t_ref
        deck = self._bbpd_deck(amplitude, common, (f_tank, start), stop)
        before = _cpu()
        run(deck, os.path.join(self.workdir, "bbpd_sweep"), "bbpd_sweep")
        self._spent("bbpd", "bbpd_sweep", _cpu() - before)
        waves = read_raw(os.path.join(self.workdir, "bbpd_sweep", "bbpd.raw"))
        time = waves["time"]
        clocks = measure.crossings(time, waves["v(clk_s)"], vdd / 2, 1)
        diff = waves["v(tank_p)"] - waves["v(tank_n)"]
        rising = measure.crossings(time, diff, 0.0, 1)
        offsets, decisions = [], []
        for clock in clocks:
            read_at = clock + 6e-9
            if read_at > time[-1]:
                break
            nearest = rising[np.argmin(np.abs(rising - clock))]
            offsets.append(nearest - clock)
            decisions.append(int(np.interp(read_at, time, waves["v(bb_b)"]) > vdd / 2))
        return reduce_sweep(np.array(offsets), np.array(decisions))

    def _bbpd_deck(self, amplitude, common, sweep, stop):
        c = self.corner
        vdd = c.vdd
        t_ref = 1 / F_REF
        high = t_ref / 2 - inject.RISE
        low = t_ref - 2 * inject.RISE - high
        lines = [f"* BBPD sampling instant, {c.name}", c.header(), f".temp {c.temp:g}", cells(), f".include {STDCELLS}",
                 f"vdd vdd 0 {vdd:g}", f"vctl vdd_ctl 0 {vdd:g}",
                 f"vref ref_src 0 pulse({vdd:g} 0 1e-9 {inject.RISE:.3e} {inject.RISE:.3e} {low:.6e} {t_ref:.9e})",
                 "rref ref_src ref_in 50",
                 "xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf",
                 "* the delay line and the pulse generator's input load ref_b as in the top",
                 "xload_ref_b ref_b 0 0 vdd vdd ref_b_load sky130_fd_sc_hd__inv_2",
                 "cw_ref_b ref_b 0 8f", "cw_clk_s clk_s 0 10f"]
        if sweep is None:
            lines += [f"vtp tank_p 0 {common:g}", f"vtn tank_n 0 {common:g}"]
        else:
            f_tank, crossing = sweep
            # tank from sine sources through the tank's own wire, rising crossing at the given time
            delay = crossing - math.ceil(crossing * f_tank) / f_tank
            lines += [f"vtp tank_src_p 0 sin({common:g} {amplitude / 2:g} {f_tank:.9e} 0 0 {-360 * f_tank * delay:.6f})",
                      f"vtn tank_src_n 0 sin({common:g} {-amplitude / 2:g} {f_tank:.9e} 0 0 {-360 * f_tank * delay:.6f})",
                      "rtp tank_src_p tank_p 1", "rtn tank_src_n tank_n 1",
                      "cw_tank_p tank_p 0 15f", "cw_tank_n tank_n 0 15f"]
        lines += ["xbbpd vdd 0 tank_p tank_n clk_s bb_a bb_b bbpd"]
        for net in ("clk_half", "bb_a", "bb_b"):
            lines.append(f"xin_{net} {net} 0 0 vdd_ctl vdd_ctl in_{net} sky130_fd_sc_hd__buf_1")
            lines.append(f"cw_in_{net} {net} 0 10f")
        lines += [".options method=trap", ".control", "set num_threads=1", "set filetype=binary",
                  "save v(clk_s) v(tank_p) v(tank_n) v(bb_b)",
                  f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {PATH_STEP * 1e12:g}p",
                  "write bbpd.raw v(clk_s) v(tank_p) v(tank_n) v(bb_b)", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # reference path: pulse centre less sampling instant against the DCDL code, supply and temperature

    def path(self, aperture, runs, name):
        """Pulse centre less sampling instant, one run for each (tap, fine, vdd, temp) in one ngspice process.

        A fine unit's node floats, so a delay read on the first edges after a code change carries the
        previous code's history. Every run therefore holds its code and supply from the operating point
        on, and the delay is read on its edges PATH_READ, which must agree within PATH_SPREAD.
        """
        c = self.corner
        t_ref = 1 / F_REF
        start = 2e-9
        high = t_ref / 2 - inject.RISE
        low = t_ref - 2 * inject.RISE - high
        levels = {f"pw{bit}": (PULSE_DEFAULT >> bit) & 1 for bit in range(4)}
        levels.update(blank=0, inj_en=1)
        lines = [f"* injection path delays, {c.name}", c.header(), f".temp {c.temp:g}", cells(),
                 f".include {STDCELLS}", f".include {ROOT}/spice/coil.spice", f".include {ROOT}/spice/dco.spice",
                 f"vdd vdd 0 {c.vdd:g}",
                 f"vref ref_src 0 pulse({c.vdd:g} 0 {start:.6e} {inject.RISE:.3e} {inject.RISE:.3e} {low:.6e} {t_ref:.9e})",
                 "rref ref_src ref_in 50"]
        for net in [f"tap{bit}" for bit in range(4)] + [f"dfine{bit}" for bit in range(8)] + list(levels):
            lines.append(f"v_l_{net} l_{net} 0 {c.vdd:g}")
            lines.append(f"xdrv_{net} l_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
        taps = " ".join(f"tap{bit}" for bit in range(4))
        dfine = " ".join(f"dfine{bit}" for bit in range(8))
        pw = " ".join(f"pw{bit}" for bit in range(4))
        codes = " ".join(["0"] * 25)
        lines += [
            "xrefbuf vdd 0 ref_in ref_b clk_s clk_half refbuf",
            f"xdcdl vdd 0 ref_b {taps} {dfine} ref_d dcdl",
            f"xpulsegen vdd 0 ref_d {pw} blank inj_en clk_half inj_n inj_well pulsegen",
            "xbbpd vdd 0 vdd vdd clk_s bb_a bb_b bbpd",
            "* the DCO loads inj_n with its tail off",
            f"xdco vdd 0 tank_p tank_n 0 inj_n {codes} vct inj_well dco",
            "* the switch well, and so the pulse's high level, sits at the peak of a tank that does not swing here",
            f"vwell_peak inj_well 0 {dco_bench.well_start(c.vdd):.3f}",
            "xbias vdd 0 vbias_idle vbias_cml_idle vct bias",
            "cw_ref_b ref_b 0 8f", "cw_ref_d ref_d 0 8f", "cw_clk_s clk_s 0 10f", "cw_inj_n inj_n 0 10f",
            "xin_clk_half clk_half 0 0 vdd vdd in_clk_half sky130_fd_sc_hd__buf_1",
            ".options method=trap"]
        stop = start + (PATH_EDGES - 0.5) * t_ref + PATH_TAIL
        body = ["set num_threads=1", "set filetype=binary", "save v(clk_s) v(inj_n)"]
        for index, (tap, fine, vdd, temp) in enumerate(runs):
            if index:
                body.append("reset")
            body += [f"option temp={temp:g}", f"alter vdd dc={vdd:g}"]
            held = dict(levels)
            held.update({f"tap{bit}": (tap >> bit) & 1 for bit in range(4)})
            held.update({f"dfine{bit}": (fine >> bit) & 1 for bit in range(8)})
            body += [f"alter v_l_{net} dc={0 if level else vdd:g}" for net, level in held.items()]
            body += [f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {PATH_STEP * 1e12:g}p",
                     f"write path{index}.raw v(clk_s) v(inj_n)"]
        lines += [".control", *body, "quit", ".endc", ".end"]
        before = _cpu()
        run("\n".join(lines) + "\n", os.path.join(self.workdir, name), name)
        self._spent("path", name, _cpu() - before)
        found = []
        for index, (tap, fine, vdd, temp) in enumerate(runs):
            waves = read_raw(os.path.join(self.workdir, name, f"path{index}.raw"))
            waves["v(vdd)"] = np.full_like(waves["time"], vdd)
            every = path_delays(waves, start, t_ref, PATH_EDGES, aperture)
            print(f"# path ({tap}, {fine}) at {vdd:g} V, {temp:g} C: "
                  + ", ".join(f"{value * 1e12:.2f}" for value in every) + " ps")
            found.append(held_delay(every, f"DCDL code ({tap}, {fine}) at {vdd:g} V and {temp:g} C"))
        return found

    def paths(self, aperture):
        c = self.corner
        far = max(SUPPLY, key=lambda v: abs(v - c.vdd))
        temps = table_temperatures(c.temp, PATH_TEMPERATURES)
        runs = [(0, 128, c.vdd, c.temp), (0, 191, c.vdd, c.temp), (4, 128, c.vdd, c.temp), (0, 128, far, c.temp)]
        runs += [(0, 128, c.vdd, t) for t in temps if t != c.temp]
        found = self.path(aperture, runs, "path")
        d = found[:4]
        step = (d[1] - d[0]) / 63
        tap = (d[2] - d[0]) / 4
        if step <= 0 or tap <= 0:
            raise BenchError("the DCDL codes do not add delay")
        base = d[0] - 128 * step
        path_vdd = (d[3] - d[0]) / (far - c.vdd) / d[0]

        # tap 0, fine 128 over the temperature table, against its delay at the corner's own temperature
        at = dict(zip([t for *_, t in runs[4:]], found[4:]))
        at[c.temp] = d[0]
        table = [[t, at[t] / d[0]] for t in temps]
        path_temp = (table[-1][1] - table[0][1]) / (temps[-1] - temps[0])
        return dict(path_delay=base, tap_delay=tap, dcdl_step=step, path_vdd=path_vdd, path_temp=path_temp,
                    path_temp_table=table, delays=d)

    # DCO noise: impulse sensitivity from kicks, device noise from .noise at points of the cycle

    def _core_deck(self, coarse, fine, title):
        c = self.corner
        vdd = c.vdd
        units, binary = divmod(fine, 32)
        levels = [(coarse >> i) & 1 for i in range(5)] + [int(i < units) for i in range(15)] \
            + [(binary >> i) & 1 for i in range(5)]
        lines = [f"* {title}, {c.name}", c.header(), f".temp {c.temp:g}", cells(),
                 f".include {ROOT}/spice/coil.spice", f".include {ROOT}/spice/dco.spice",
                 f"vdd vdd 0 {vdd:g}", "xbias vdd 0 vbias vbias_cml vct bias", "cw_vbias_cml vbias_cml 0 20f"]
        # code lines are held by sources: they do not move in these runs
        ports = []
        for index, level in enumerate(levels):
            lines.append(f"vcode{index} code{index} 0 {level * vdd:g}")
            ports.append(f"code{index}")
        lines.append(f"vinj inj_n 0 {vdd:g}")
        lines.append(f"xdco vdd 0 tank_p tank_n vbias inj_n {' '.join(ports)} vct inj_well dco")
        lines.append(LOAD_ESTIMATE.strip())
        return lines

    def _core_run(self, lines, stop, name):
        lines = list(lines)
        # a current kick starts the tank, so the operating point draws the tail's current from V_ct
        lines.append(f"istart tank_p tank_n {dco_bench.KICK}")
        well = inject._well_node()
        if well:
            lines.append(f".ic v({well})={dco_bench.well_start(self.corner.vdd):.3f}")
        lines += [".options method=trap", ".control", "set num_threads=1", "set filetype=binary",
                  "save v(tank_p) v(tank_n)", f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
                  "write tank.raw v(tank_p) v(tank_n)", "quit", ".endc", ".end"]
        before = _cpu()
        run("\n".join(lines) + "\n", os.path.join(self.workdir, name), name)
        self._spent("isf", name, _cpu() - before)
        waves = read_raw(os.path.join(self.workdir, name, "tank.raw"))
        return waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"]

    def isf(self, coarse, fine, f_estimate):
        """Delay per coulomb of a differential kick against its phase in the tank cycle.

        The kicks are spaced from the injection deck's frequency at the same codes, and the deck's own
        frequency is read before the first kick, so one run does both.
        """
        first = inject.SETTLE + 3e-9
        lines = self._core_deck(coarse, fine, "impulse sensitivity of the DCO")
        period = 1 / f_estimate
        spacing = 8 * period + period / KICKS
        times = first + spacing * np.arange(KICKS)
        current = KICK_CHARGE / KICK_WIDTH
        points = ["0 0"]
        for t in times:
            points.append(f"{t - 2e-12:.6e} 0 {t:.6e} {current:g} {t + KICK_WIDTH:.6e} {current:g} "
                          f"{t + KICK_WIDTH + 2e-12:.6e} 0")
        # the source pushes charge into tank_p and takes it from tank_n
        lines.append(f"ikick tank_n tank_p pwl({' '.join(points)})")
        time, diff = self._core_run(lines, times[-1] + spacing, "isf")
        f_free = measure.frequency(time, diff, inject.SETTLE, first - 0.1e-9)
        if abs(f_free / f_estimate - 1) > KICK_SPREAD:
            raise BenchError(f"the kicked deck runs {(f_free / f_estimate - 1) * 1e6:.0f} ppm from the injection deck, "
                             "so its kicks do not spread over the cycle")
        return kick_response(time, diff, f_free, times + KICK_WIDTH / 2, KICK_CHARGE, spacing)

    def device_noise(self, coarse, fine, amplitude, common, f_dco):
        """Differential noise current (A^2/Hz) into the tank at points of the cycle, tank held there.

        The density is read at the DCO frequency: there the coil's series loss reaches the tank as its
        parallel equivalent, while at low frequency it would short the held nodes. The points share one
        ngspice process, the holding sources altered between them.
        """
        lines = self._core_deck(coarse, fine, "device noise at points of the cycle")
        lines = [line for line in lines if not line.startswith("cload")]
        lines = [line.replace(f"vdd vdd 0 {self.corner.vdd:g}", f"vdd vdd 0 {self.corner.vdd:g} ac 1")
                 for line in lines]
        lines += [f"vholdp hold_p 0 {common:.4f}", f"vholdn hold_n 0 {common:.4f}",
                  "vsensep hold_p tank_p 0", "vsensen hold_n tank_n 0",
                  "* noiseless current sensors",
                  "hsensep sense_p 0 vsensep 1", "hsensen sense_n 0 vsensen 1",
                  "rsensep sense_p 0 1e9", "rsensen sense_n 0 1e9",
                  ".control", "set num_threads=1"]
        for k in range(NOISE_POINTS):
            angle = 2 * math.pi * k / NOISE_POINTS
            vp = common + amplitude / 2 * math.sin(angle)
            vn = common - amplitude / 2 * math.sin(angle)
            # every noise analysis leaves a spectrum plot and an integrated one
            lines += [f"alter vholdp dc={vp:.4f}", f"alter vholdn dc={vn:.4f}",
                      f"noise v(sense_p, sense_n) vdd lin 2 {f_dco:.6e} {1.01 * f_dco:.6e}",
                      f"setplot noise{2 * k + 1}", f"wrdata noise{k}.txt onoise_spectrum"]
        lines += ["quit", ".endc", ".end"]
        folder = os.path.join(self.workdir, "noise")
        before = _cpu()
        run("\n".join(lines) + "\n", folder, "noise")
        self._spent("noise", "noise", _cpu() - before)
        levels = []
        for k in range(NOISE_POINTS):
            path = os.path.join(folder, f"noise{k}.txt")
            data = np.loadtxt(path, ndmin=2) if os.path.exists(path) else np.empty((0, 2))
            if data.shape[0] < 1 or not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
                raise BenchError(f"no noise spectrum at bias point {k}")
            # sense_p - sense_n is twice the differential current
            levels.append(float(data[0, 1] ** 2 / 4))
        return np.array(levels)


def held_delay(delays, label):
    """Mean of the delays on the edges PATH_READ of a held run; fails when they differ by more than PATH_SPREAD."""
    read = np.asarray(delays, dtype=float)[PATH_READ]
    if read.size < 2:
        raise MeasurementError(f"the run of {label} has too few edges to read")
    if np.ptp(read) > PATH_SPREAD:
        raise BenchError(f"the delay of {label} moves by {np.ptp(read) * 1e12:.2f} ps between the edges it is read on")
    return float(np.mean(read))


def reduce_sweep(offsets, decisions):
    """Sampling instant (s after the clk_s edge) and sweep step from decisions against crossing offsets.

    The decision is 1 when the rising crossing came before the sampling instant, so as the crossing
    walks later the decisions turn from 1 to 0 exactly once.
    """
    offsets = measure._vector("offsets", offsets, min_size=3)
    decisions = measure._vector("decisions", decisions, size=offsets.size)
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    turns = np.nonzero(np.diff(decisions) != 0)[0]
    if turns.size != 1:
        raise MeasurementError(f"the decisions turn {turns.size} times across the sweep, not once")
    k = turns[0]
    if not (decisions[k] == 1 and decisions[k + 1] == 0):
        raise MeasurementError("a crossing before the sampling instant gave 0: the decision has the wrong sign")
    return float((offsets[k] + offsets[k + 1]) / 2), float(offsets[k + 1] - offsets[k])


def path_delays(waves, start, t_ref, count, aperture):
    """Pulse centre less sampling instant after each reference edge.

    The pulse centre is taken at half the pulse's own depth, between the idle level and its lowest point,
    so a pulse that a heavy load keeps from swinging rail to rail still has a centre; a full-swing pulse
    gives the half-supply crossings. The first edge is compared only with the first edge of another run,
    because alternate edges of the reference buffer differ by a few tenths of a picosecond.
    """
    time = waves["time"]
    vdd = float(np.max(waves["v(vdd)"]))
    if vdd <= 0:
        raise MeasurementError("no supply in the path record")
    inj = waves["v(inj_n)"]
    delays = []
    for index in range(count):
        edge = start + t_ref / 2 + index * t_ref
        supply = float(np.interp(edge, time, waves["v(vdd)"]))
        samples = measure.crossings(time, waves["v(clk_s)"], supply / 2, 1)
        sample = samples[(samples > edge - 0.2e-9) & (samples < edge + t_ref / 2)]
        if sample.size == 0:
            raise MeasurementError(f"no clk_s edge after reference edge {index}")
        window = (time > sample[0]) & (time < edge + t_ref / 2)
        low = float(np.min(inj[window]))
        if supply - low < PULSE_DEPTH * supply:
            raise MeasurementError(f"no injection pulse after reference edge {index}: inj_n falls only to "
                                   f"{low:.3f} V from {supply:.3f} V")
        if low > supply / 2:
            print(f"# the injection pulse after reference edge {index} falls only to {low:.3f} V of {supply:.3f} V")
        pulses = inject.pulse_edges(time, inj, (supply + low) / 2)
        pulses = pulses[(pulses[:, 0] > sample[0]) & (pulses[:, 0] < edge + t_ref / 2)]
        if pulses.size == 0:
            raise MeasurementError(f"the injection pulse after reference edge {index} does not end in the record")
        delays.append(float(pulses[0].mean()) - (sample[0] + aperture))
    return delays


def kick_response(time, diff, f_free, centres, charge, spacing):
    """Phase of each kick in the tank cycle (0 to 1 from a rising crossing) and the delay per coulomb it caused."""
    period = 1 / f_free
    ends = list(centres - 0.05e-9) + [centres[-1] + spacing - 0.05e-9]
    anchors = [inject.grid_anchor(time, diff, end - KICK_WINDOW, end, period, KICK_CROSSINGS) for end in ends]
    phases, sensitivity = [], []
    for k, centre in enumerate(centres):
        before = anchors[k]
        # the anchor is a crossing of either sign: find out which
        rising = np.interp(before + period / 8, time, diff) > 0
        start = before if rising else before - period / 2
        phases.append(((centre - start) / period) % 1.0)
        delay = inject.wrap(anchors[k + 1] - before, period / 2)
        sensitivity.append(delay / charge)
    return np.array(phases), np.array(sensitivity)


def jitter_per_period(phases, sensitivity, noise, t_ref):
    """rms timing noise a reference period of the free-running DCO (s), from h(phase) and S_i(phase).

    The timing moves by h i dt, so white noise of one-sided density S_i gives a variance of <h^2 S_i> / 2
    per second, with the mean taken over the cycle.
    """
    points = np.arange(noise.size) / noise.size
    # the kick's phase counts from a rising crossing of tank_p - tank_n; the noise points from sin = 0 rising
    h = np.interp(points, phases[np.argsort(phases)], sensitivity[np.argsort(phases)], period=1.0)
    return math.sqrt(t_ref * float(np.mean(h ** 2 * noise)) / 2)


def fit(figures, corner):
    d, p, b = figures["dco"], figures["path"], figures["bbpd"]
    half = 0.5 / d["f_preset"]
    injection = {}
    for pw, response in figures["g"].items():
        injection[pw] = Injection([float(c) for c in response.coefficients()], float(response.period),
                                  float(response.width))
    slope = 2 * math.pi * d["f_preset"] * d["amplitude"]
    params = Parameters(
        source=f"model bench at {corner.name}, schematic", corner=corner.name, vdd=corner.vdd, temp=corner.temp,
        band=[float(f) for f in d["band"]], fine_lsb=d["lsb"], pushing=d["pushing"], tempco=d["tempco"],
        temp_table=d["temp_table"], path_temp_table=p["path_temp_table"],
        injection=injection, amplitude=d["amplitude"], bbpd_offset=0.0,
        # the sweep resolves the sampling instant to its step; we take that step as a uniform error
        bbpd_noise=slope * b["step"] / math.sqrt(12), aperture=b["aperture"], path_delay=p["path_delay"],
        tap_delay=p["tap_delay"], dcdl_step=p["dcdl_step"], path_vdd=p["path_vdd"], path_temp=p["path_temp"],
        dco_jitter=figures["jitter"], notes=dict(half_period=half))
    params.check()
    return params


def settings_for(params):
    """Settings of a loop that has aligned once: the port's tap size is the corner's own, as ALIGN measures it."""
    return Settings(tap_size=int(round(params.tap_delay / params.dcdl_step)))


def cold_start_rows(starts):
    """The lock rows from cold starts given as (label, locked_at or None): the latest flag rise over the starts
    (s, printed in us), inf when any start holds no lock one DCO period after the sample, and the number of
    such starts; inf for both when no start was run."""
    if not starts:
        print("# lock_time fails: no cold start was run")
        return math.inf, math.inf
    misses = [label for label, locked_at in starts if locked_at is None]
    for label in misses:
        print(f"# lock fails: {label} holds no lock one DCO period after the sample")
    worst = math.inf if misses else max(locked_at for _, locked_at in starts)
    return worst, len(misses)


def model_rows(params):
    rows = {}

    # Lock from enable, BAND included, worst over reference, gating rate and noise seed. Each start is a cold one:
    # every register at its reset value but CONTROL and the gating rate.
    starts = []
    for seed in LOCK_SEEDS:
        for f_ref in closed_loop.F_REFS:
            for rate in closed_loop.GATE_RATES:
                locked_at, loop, record = closed_loop.lock_time(params, f_ref, rate, seed, settings=Settings())
                state = loop.logic
                label = f"f_ref {f_ref / 1e6:.3f} MHz, one edge in {2 ** (rate + 1)}, seed {seed}"
                print(f"# lock {label}: "
                      + (f"{locked_at * 1e6:.1f} us" if locked_at is not None else "no held lock")
                      + f", coarse {state.coarse}, fine {state.fine}, tap {state.dll.tap}, DCDL fine {state.dll.fine}, "
                      f"tap size {state.dll.tap_step}, pulse {loop.plant.delay * N_DIV * f_ref:.2f} periods after "
                      f"the sample, slips {record.slips}, cal_fail {int(state.cal_fail)}")
                split = closed_loop.state_split(record, locked_at)
                print("#   time by state: " + ", ".join(f"{name} {seconds * 1e6:.1f} us"
                                                        for name, seconds in split.items()))
                walk = closed_loop.fine_walk(record)
                print("#   FINE: " + ("not entered" if walk is None else
                                       f"coarse {walk[0][0]}, fine {walk[0][1]} to coarse {walk[1][0]}, fine "
                                       f"{walk[1][1]} in {walk[2]} moves"))
                starts.append((label, locked_at))
    worst, misses = cold_start_rows(starts)
    rows["lock_time_us"] = worst * 1e6
    rows["lock_misses"] = misses

    # supply and temperature ramps at each gating rate
    held, offset = True, 0.0
    for rate in closed_loop.GATE_RATES:
        for case in closed_loop.drift(params, rate, settings=settings_for(params)):
            text = (f"# drift one edge in {2 ** (rate + 1)}, {case['name']} {case['start']:g} to {case['stop']:g}: ")
            if not case["locked"]:
                print(text + "no lock before the ramp")
                held = False
                offset = math.inf
                continue
            print(text + f"slips {case['slips']}, flag dropped {case['lost']} times, offset {case['offset_ppm']:.1f} ppm, "
                  f"DCDL taps {case['taps'][0]} to {case['taps'][1]}")
            held = held and case["slips"] == 0
            offset = max(offset, case["offset_ppm"])
    rows["drift_lock_held"] = int(held)
    rows["offset_ppm"] = offset

    # bandwidths
    bandwidth, beta = closed_loop.injection_bandwidth(params, WIDEST, closed_loop.F_REFS[-1])
    print(f"# beta at pulse code {WIDEST}: " + ("no stable point" if beta is None else f"{beta:.4f}"))
    rows["inj_bw_mhz"] = bandwidth / 1e6 if beta is not None else math.inf
    rows["track_bw_mhz"] = track_row([closed_loop.tracking_bandwidth(params, rate, settings=settings_for(params))
                                      for rate in closed_loop.GATE_RATES]) / 1e6

    # the FTL's limit cycle, noiseless, at every reference and gating rate
    excursions = [closed_loop.ftl_excursion(params, rate, f_ref, settings=settings_for(params))
                  for f_ref in closed_loop.F_REFS for rate in closed_loop.GATE_RATES]
    rows["ftl_excursion_ps"], rows["ftl_dj_ps"] = excursion_rows(excursions)
    return rows


def excursion_rows(results):
    """Largest peak-to-peak of the sample's timing over whole FTL limit cycles, with every loop running and from
    the FTL's codes alone (s, printed in ps); inf when a run holds no lock or no whole cycle."""
    if not results:
        print("# ftl_excursion fails: no run")
        return math.inf, math.inf
    sample, ftl = 0.0, 0.0
    for result in results:
        text = f"# FTL limit cycle, noiseless, {result.f_ref / 1e6:.3f} MHz, one edge in {2 ** (result.rate + 1)}: "
        if not result.held:
            print(text + "no held lock or no whole limit cycle")
            sample = ftl = math.inf
            continue
        print(text + f"codes {result.codes[0]} to {result.codes[1]} over {result.edges} edges, sample "
              f"{result.sample_pp * 1e12:.2f} ps p-p with every loop running, {result.ftl_pp * 1e12:.2f} ps from the "
              f"FTL's codes alone")
        sample = max(sample, result.sample_pp * 1e12)
        ftl = max(ftl, result.ftl_pp * 1e12)
    return sample, ftl


def track_row(results):
    """The largest tracking bandwidth over gating rates and disturbances (Hz); inf when a rate does not respond."""
    if not results:
        print("# track_bw fails: no gating rate was run")
        return math.inf
    largest = 0.0
    for result in results:
        gate = 2 ** (result.rate + 1)
        if not result.held:
            print(f"# tracking bandwidth, one edge in {gate}: the loop did not hold lock before the step")
            largest = math.inf
            continue
        for disturbance, bandwidth in zip(result.disturbances, result.bandwidths):
            print(f"# tracking bandwidth, one edge in {gate}, step {disturbance * 1e6:.1f} ppm: "
                  + ("the fine code does not follow" if bandwidth is None else f"{bandwidth / 1e6:.3f} MHz"))
        linear = "none" if result.linear is None else f"{result.linear / 1e6:.2f} MHz"
        print(f"# tracking, one edge in {gate}: sample jitter in lock {result.jitter * 1e12:.2f} ps rms; "
              f"the FTL linearized with the detector's gain there, without its loop delay, {linear}")
        if not result.responds:
            print(f"# track_bw fails: at one edge in {gate} the fine code does not follow every step")
            largest = math.inf
        else:
            largest = max(largest, result.largest)
    return largest


def replay(path):
    """The model rows from a parameter set that an earlier bench run wrote."""
    try:
        params = Parameters.from_json(path)
        for key, value in model_rows(params).items():
            print(f"{key} = {value:.4g}")
    except (ParameterError, RuntimeError, ValueError) as error:
        print(f"model replay failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(workdir):
    bench = Bench(workdir)
    corner = bench.corner
    try:
        figures = {}
        figures["dco"] = d = bench.dco()
        print(f"# preset coarse {d['coarse']}, fine {d['fine']}, {d['f_preset'] / 1e9:.6f} GHz; the readers' load "
              f"moves the frequency by {(d['load_scale'] - 1) * 1e6:.0f} ppm against its estimate")
        print(f"fine_lsb_ppm = {d['lsb'] * 1e6:.2f}")
        print(f"coarse_step_pct = {d['coarse_step'] * 100:.3f}")
        print(f"pushing_pct_per_v = {d['pushing'] * 100:.3f}")
        print(f"tempco_ppm_per_k = {d['tempco'] * 1e6:.2f}")
        for t, ratio in d["temp_table"]:
            print(f"# DCO at {t:g} C: {(ratio - 1) * 1e6:+.0f} ppm from its frequency at {corner.temp:g} C")
        print(f"dco_drift_ppm = {dco_drift_ppm(d['temp_table']):.0f}")
        print(f"amplitude_v = {d['amplitude']:.3f}")

        figures["bbpd"] = b = dict(zip(("aperture", "step"), bench.bbpd(d["amplitude"], d["common_mode"])))
        print(f"aperture_ps = {b['aperture'] * 1e12:.2f}")
        print(f"bbpd_resolution_ps = {b['step'] * 1e12:.2f}")

        figures["path"] = p = bench.paths(b["aperture"])
        print(f"path_delay_ps = {p['path_delay'] * 1e12:.1f}")
        print(f"tap_delay_ps = {p['tap_delay'] * 1e12:.2f}")
        print(f"dcdl_step_ps = {p['dcdl_step'] * 1e12:.3f}")
        print(f"path_drift_ps_per_v = {p['path_vdd'] * p['delays'][0] * 1e12:.1f}")
        print(f"path_drift_ps_per_k = {p['path_temp'] * p['delays'][0] * 1e12:.4f}")
        for t, ratio in p["path_temp_table"]:
            print(f"# path at tap 0, fine 128, {t:g} C: {(ratio - 1) * p['delays'][0] * 1e12:+.2f} ps from {corner.temp:g} C")

        figures["g"] = responses = bench.phase_responses(d["coarse"], d["fine"], d["f_unloaded"])
        for pw, response in responses.items():
            half = response.period
            point = inject.stable_point(response.coefficients(), half)
            text = "no stable point" if point is None else f"x {point[0] * 1e12:.2f} ps, beta {point[1]:.4f}"
            low, high = inject.lock_range(response.coefficients(), half)
            print(f"# g at pulse code {pw} ({response.width * 1e12:.1f} ps): a0 {response.a0 * 1e12:.3f}, "
                  f"a1 {response.a1 * 1e12:.3f}, b1 {response.b1 * 1e12:.3f}, a2 {response.a2 * 1e12:.3f}, "
                  f"b2 {response.b2 * 1e12:.3f} ps; {text}; pull {low * 1e12:.2f} to {high * 1e12:.2f} ps an edge")

        phases, sensitivity = bench.isf(d["coarse"], d["fine"], d["f_unloaded"])
        noise = bench.device_noise(d["coarse"], d["fine"], d["amplitude"], d["common_mode"], d["f_preset"])
        figures["jitter"] = jitter = jitter_per_period(phases, sensitivity, noise, 1 / F_REF)
        print(f"isf_rms_ps_per_fc = {math.sqrt(np.mean(sensitivity ** 2)) * 1e-3:.4f}")
        print(f"noise_current_pa = {math.sqrt(np.mean(noise)) * 1e12:.2f}")
        print(f"dco_jitter_fs = {jitter * 1e15:.2f}")

        params = fit(figures, corner)
        params.to_json(os.path.join(workdir, "params.json"))
        rows = model_rows(params)

        # added jitter: the DCO's random walk above the injection bandwidth at the default code and rate,
        # and the budget figures of the path, the CML buffer and the bias
        f_inj, beta = closed_loop.injection_bandwidth(params, PULSE_DEFAULT, F_REF, params.notes["half_period"],
                                                      INJECTED_SHARE)
        if beta is None or not 0 < beta < 1:
            raise BenchError(f"g at the default pulse code gives no injection bandwidth (beta {beta})")
        dco_part = closed_loop.rj_from_dco(jitter, F_REF, f_inj)
        total = math.sqrt(dco_part ** 2 + sum(v ** 2 for v in BUDGET_JITTER.values()))
        print("# rj_added_ps is an estimate from .noise and the impulse sensitivity, not from a noisy "
              "transient; the path, CML buffer and bias terms are the architecture's budget figures")
        print(f"rj_dco_ps = {dco_part * 1e12:.4f}")
        print(f"rj_added_ps = {total * 1e12:.3f}")
        for key, value in rows.items():
            print(f"{key} = {value:.4g}")
    except (SimulationError, MeasurementError, BenchError, ParameterError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for label, seconds in bench.cpu.items():
        print(f"# CPU of the {label} runs: {seconds:.0f} s")
    print(f"cpu_s_runs = {sum(bench.cpu.values()):.0f}")
    # the model rows run in this process
    print(f"cpu_s_model_rows = {time.process_time():.0f}")
    print(f"cpu_s = {process_cpu_s():.0f}")
    print(f"step_ps = {STEP * 1e12:g}")
    return 0
