"""The dco command bench: band table, fine steps, terminal voltages and switch leakage of the DCO."""
import json
import os
import re
import resource
import sys

import numpy as np

from . import measure, spice

STEP_PS = 2
RUN_IN = 7e-9
SEGMENT = 4e-9
WINDOW = 2.4e-9
EDGE = 50e-12
KICK = "pulse(0 4m 0 10p 10p 100p 1)"
# the bias cell holds the coil's centre tap at this share of vdd
VCT_RATIO = 0.74
AMPLITUDE_START = 0.5

# bench timing
# The frequency settles with the tank's amplitude, time constant about 1 ns at tt and longer at ff,
# where Q is 13. With 1.6 ns holds and a 6 ns run-in the ff units read up to 40 ppm apart and bit 0
# at a third of its size, so the fine walk holds every code 2.6 ns after a 12 ns run-in.
BENCH_RUN_IN = 6e-9
ELEMENT_RUN_IN = 12e-9
FINE_HOLD = 2.6e-9
SETTLE_HOLD = 2.6e-9
SWING_HOLD = 3e-9
BENCH_WINDOW = 0.9e-9

HIGHEST = 0
FINE_MAX = 511
# The fine bank is measured in the highest band only. Every fine figure is a share of the
# band's own frequency, and the fine devices are the same in every band, so each figure is
# largest where the tank capacitance is smallest.
# The bits are stepped in at the bottom and near the top of the range, and each unit takes its bits
# interpolated between the two, because the units grow with the swing from code 0 to 480. Codes 287
# and 511 check the superposition, and 31/32 and 479/480 are two steps measured directly. No step of
# the walk exceeds one unit, since a larger one lifts the tank's peak for a few nanoseconds.
BIT_BASE = 448
LOW_BITS = [2 ** (bit + 1) - 1 for bit in range(5)]
HIGH_BITS = [BIT_BASE + code for code in LOW_BITS]
CHECK_MIDDLE = 287
UNIT_CODES = [32 * unit for unit in range(1, 15)]
ELEMENT_CODES = [0] + LOW_BITS + UNIT_CODES[:8] + [CHECK_MIDDLE] + UNIT_CODES[8:] + HIGH_BITS + [480, FINE_MAX]
CHECK_CODES = (CHECK_MIDDLE, FINE_MAX)
DIRECT_STEPS = ((31, 32), (479, 480))
# codes that the direct and check figures read
SETTLE_CODES = (31, 32, BIT_BASE, 479, 480, CHECK_MIDDLE)
ELEMENT_HOLDS = [SETTLE_HOLD if code in SETTLE_CODES else FINE_HOLD for code in ELEMENT_CODES[1:]]
BAND_CODES = [1, 2, 4, 8, 15, 16, 31]
SEARCH_FINE = 256
# drift over the temperature sweep, at the corner's process and supply, in the band nearest 4 GHz
DRIFT_TEMPERATURES = (-40.0, 27.0, 125.0)
DRIFT_TARGET = 4.0e9
DRIFT_RUN_IN = 9e-9

# Tank loads of the other blocks, estimated until their own cells are in the deck:
# 15 fF of wire, BBPD input pair 10 fF, divider coupling 10 fF, CML coupling 25 fF.
LOAD_ESTIMATE = "cloadp tank_p 0 60f\ncloadn tank_n 0 60f\n"
IDLE_JUNCTIONS = "ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0"

ROOT = spice.ROOT
FET = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)


class BenchError(RuntimeError):
    pass


def coarse_lines(code):
    return {f"coarse{bit}": (code >> bit) & 1 for bit in range(5)}


def fine_lines(code):
    units, binary = divmod(code, 32)
    lines = {f"fine_t{unit}": int(unit < units) for unit in range(15)}
    lines.update({f"fine_b{bit}": (binary >> bit) & 1 for bit in range(5)})
    return lines


def core_devices(text=None):
    """Transistors of dco_core as (name, model, kind, {D, G, S, B: bench node}) from its netlist."""
    return cell_devices("dco_core", "xdco.xcore.", text)


def bias_devices(text=None):
    """Transistors of the bias cell as the dco bench instantiates it."""
    return cell_devices("bias", "xbias.", text, {"vbias_dco": "vbias"})


def cell_devices(cell, prefix, text=None, renamed=None):
    """Transistors of one cell, their nets named as bench nodes under prefix."""
    if text is None:
        text = _netlist()
    renamed = renamed or {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    ports, devices, inside = [], [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "xXmM":
            model = next((w for w in words[1:] if FET.fullmatch(w)), None)
            if model is None:
                continue
            pins = words[1:5]
            nodes = {pin: _bench_node(net, ports, prefix, renamed) for pin, net in zip("DGSB", pins)}
            devices.append((words[0], model, FET.fullmatch(model).group(1).lower(), nodes))
    if not devices:
        raise BenchError(f"no transistors found in {cell}")
    return devices


def _bench_node(net, ports, prefix="xdco.xcore.", renamed=None):
    if net in ("vss", "0"):
        return "0"
    if net in ports:
        return (renamed or {}).get(net, net)
    return f"{prefix}{net}"


def _netlist():
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if not os.path.exists(given):
            raise BenchError(f"missing netlist {given}")
        return open(given).read()
    text = ""
    for cell in ("dco_core", "bias"):
        path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        if not os.path.exists(path):
            raise BenchError(f"missing netlist {path}")
        text += open(path).read()
    return text


def _switch(devices):
    for name, model, kind, nodes in devices:
        if kind == "p" and nodes["G"] == "inj_n":
            return name, model, nodes
    raise BenchError("no injection switch (a pfet gated by inj_n) in dco_core")


def _pwl(levels, vdd, ends):
    """PWL text for a line holding levels[k] until ends[k], with 50 ps edges."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(ends[k - 1], levels[k - 1]), (ends[k - 1] + EDGE, levels[k])]
    return "pwl(" + " ".join(f"{t:.6g} {level * vdd:g}" for t, level in points) + ")"


def segment_ends(count, segment=SEGMENT, run_in=RUN_IN):
    """End of each fine-code segment. segment is one length, or one for each code after the first."""
    holds = np.broadcast_to(np.asarray(segment, dtype=float), (count - 1,))
    return run_in + np.concatenate([[0.0], np.cumsum(holds)])


def segment_windows(count, segment=SEGMENT, run_in=RUN_IN, window=WINDOW):
    """(start, stop) of the settled window at the end of each fine-code segment."""
    return [(end - window, end) for end in segment_ends(count, segment, run_in)]


def vct_nominal(vdd):
    """Centre-tap voltage that the bias cell's regulator aims at."""
    return VCT_RATIO * vdd


def well_start(vdd):
    """Start of the injection switch's well: the tank's peak, or it takes 10 ns to pump up."""
    return vct_nominal(vdd) + AMPLITUDE_START


def deck(corner, coarse_codes, fine_codes, name, monitors=(), loads=None, use_bias_cell=True, segment=SEGMENT,
         run_in=RUN_IN, window=WINDOW):
    """One ngspice deck that runs the fine-code sequence once for every coarse code."""
    devices = core_devices()
    vdd = corner.vdd
    ends = segment_ends(len(fine_codes), segment, run_in)
    stop = ends[-1]
    switch_name, switch_model, switch_nodes = _switch(devices)
    # the temperature line follows the header, so a run away from the corner's own temperature wins
    out = [f"* dco bench {name}", corner.header(), f".temp {corner.temp:g}", spice.cells()]
    out += [f".include {ROOT}/spice/coil.spice", f".include {ROOT}/spice/dco.spice"]

    # supply and bias
    out.append(f"vsupply vdd 0 {vdd:g}")
    out.append("vground vss 0 0")
    if use_bias_cell:
        out.append("xbias vdd vss vbias vbias_cml vct bias")
    else:
        # the tail's bias is replaced by a diode unit fed from an ideal 100 uA source
        out.append("xbias vdd vss vbias_cell vbias_cml vct bias")
        out.append("ibias vdd vbias 100u")
        out.append("xdiode vbias vbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1")
    # the pulse generator's idle output: its last stage pulls inj_n up to the switch's well
    out.append(f"xidle inj_n 0 inj_well inj_well sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 {IDLE_JUNCTIONS} m=1")
    out.append("cw_inj_n inj_n 0 10f")

    # code lines
    # Code lines are ideal sources, not kit buffers: every run holds its coarse code, and
    # the fine lines switch once a segment with a 50 ps edge.
    for line, level in coarse_lines(coarse_codes[0]).items():
        out.append(f"v{line} {line} 0 {level * vdd:g}")
    sequences = [fine_lines(code) for code in fine_codes]
    for line in sequences[0]:
        out.append(f"v{line} {line} 0 {_pwl([seq[line] for seq in sequences], vdd, ends)}")

    ports = " ".join(["vdd vss tank_p tank_n vbias inj_n"] + list(coarse_lines(0)) + list(fine_lines(0))
                     + ["vct inj_well"])
    out.append(f"xdco {ports} dco")
    out.append(loads if loads is not None else LOAD_ESTIMATE)
    out.append(f"ikick tank_p tank_n {KICK}")
    if switch_nodes["B"] not in ("vdd", "0"):
        out.append(f".ic v({switch_nodes['B']})={well_start(vdd):.3f}")
    out.append(".options method=trap")

    # control: one transient per coarse code
    settled = min(run_in, stop - window)
    # the limits also cover the first code's settled window, before the first swing
    watched = max(run_in - window, 0.0)
    probe = f"@m.xdco.xcore.{switch_name.lower()}.m{switch_model.lower()}[id]"
    body = [f"save v(tank_p) v(tank_n) v(vct) i(vsupply) {probe} " + " ".join(_monitor_nodes(monitors))]
    for run, code in enumerate(coarse_codes):
        if run:
            # Without a reset the next transient starts from a wrong operating point. The reset
            # also drops the switch's current from the saved vectors, so the save is repeated.
            body.append("reset")
            body.append(body[0])
        for line, level in coarse_lines(code).items():
            body.append(f"alter v{line} dc={level * vdd:g}")
        body.append(f"tran {STEP_PS}p {stop:.6g} 0 {STEP_PS}p")
        body.append(f"wrdata {name}_{run}.txt v(tank_p)-v(tank_n)")
        body.append(f"meas tran r{run}_isupply avg i(vsupply) from={settled:.4g} to={stop:.6g}")
        body.append(f"meas tran r{run}_vct avg v(vct) from={settled:.4g} to={stop:.6g}")
        body.append("let tank_swing = abs(v(tank_p) - v(tank_n)) / 2")
        body.append(f"meas tran r{run}_amplitude max tank_swing from={stop - window:.6g} to={stop:.6g}")
        body.append(f"let switch_current = abs({probe})")
        body.append(f"meas tran r{run}_iswitch max switch_current from={watched:.4g} to={stop:.6g}")
        for index, (high, low) in enumerate(monitors):
            if low == "0":
                difference = f"v({high})"
            elif high == "0":
                difference = f"-v({low})"
            else:
                difference = f"v({high}) - v({low})"
            body.append(f"let pair{index} = {difference}")
            body.append(f"meas tran r{run}_hi{index} max pair{index} from={watched:.4g} to={stop:.6g}")
            body.append(f"meas tran r{run}_lo{index} min pair{index} from={watched:.4g} to={stop:.6g}")
    out.append(spice.control("\n".join(body)))
    out.append(".end")
    return "\n".join(out) + "\n"


def _monitor_nodes(monitors):
    nodes = sorted({node for pair in monitors for node in pair if node != "0"})
    return [f"v({node})" for node in nodes]


def terminal_pairs(devices):
    """Node pairs whose voltage difference bounds every terminal voltage of the core's transistors."""
    pairs = set()
    for _, _, _, nodes in devices:
        for a, b in (("D", "S"), ("G", "S"), ("G", "D"), ("D", "B"), ("S", "B")):
            if nodes[a] != nodes[b]:
                pairs.add((nodes[a], nodes[b]))
    return sorted(pairs)


def terminal_voltages(devices, pairs, results, runs):
    """Largest |Vds|, |Vgs| or |Vgd|, and forward junction bias, over every run and device."""
    each = device_voltages(devices, pairs, results, runs)
    return tuple(max(values[k] for values in each.values()) for k in range(3))


def device_voltages(devices, pairs, results, runs):
    """{device: (largest |Vds|, largest |Vgs| or |Vgd|, largest forward junction bias)} over every run."""
    extreme = {}
    for index, pair in enumerate(pairs):
        highs = [_need(results, f"r{run}_hi{index}") for run in range(runs)]
        lows = [_need(results, f"r{run}_lo{index}") for run in range(runs)]
        extreme[pair] = (max(highs), min(lows))
        extreme[pair[::-1]] = (-min(lows), -max(highs))

    def span(a, b):
        if a == b:
            return 0.0
        high, low = extreme[(a, b)]
        return max(abs(high), abs(low))

    def most(a, b):
        return -np.inf if a == b else extreme[(a, b)][0]

    each = {}
    for name, _, kind, nodes in devices:
        vds = span(nodes["D"], nodes["S"])
        vgs = max(span(nodes["G"], nodes["S"]), span(nodes["G"], nodes["D"]))
        forward = -np.inf
        for pin in ("D", "S"):
            if kind == "n":
                forward = max(forward, most(nodes["B"], nodes[pin]))
            else:
                forward = max(forward, most(nodes[pin], nodes["B"]))
        each[name] = (vds, vgs, forward if np.isfinite(forward) else 0.0)
    return each


def _need(results, key):
    if key not in results:
        raise BenchError(f"measure {key} is missing")
    value = results[key]
    if not np.isfinite(value):
        raise BenchError(f"measure {key} is not finite")
    return value


def segment_frequencies(path, count, segment=SEGMENT, run_in=RUN_IN, window=WINDOW, order=1):
    time, (value,) = spice.read_wrdata(path)
    return np.array([measure.frequency(time, value, start, stop, order=order)
                     for start, stop in segment_windows(count, segment, run_in, window)])


def simulate(corner, workdir, coarse_codes, fine_codes, name, monitors=(), loads=None, use_bias_cell=True,
             segment=SEGMENT, run_in=RUN_IN, window=WINDOW, order=1):
    """Frequencies [run][segment] and the measures of one deck."""
    text = spice.run(deck(corner, coarse_codes, fine_codes, name, monitors, loads, use_bias_cell, segment, run_in,
                          window), workdir, name)
    results = spice.measures(text)
    frequencies = [segment_frequencies(os.path.join(workdir, f"{name}_{run}.txt"), len(fine_codes), segment, run_in,
                                       window, order)
                   for run in range(len(coarse_codes))]
    return np.array(frequencies), results


def frequency(corner, coarse, fine, workdir, loads=None, use_bias_cell=True):
    """Free-running frequency (Hz) at one coarse and fine code, 2 ps step."""
    frequencies, _ = simulate(corner, workdir, [coarse], [fine], "point", loads=loads, use_bias_cell=use_bias_cell)
    return float(frequencies[0][0])


def preset_codes(corner, workdir, target_hz, loads=None, use_bias_cell=True):
    """(coarse, fine, f_hz) nearest target_hz: binary search of the band at mid fine code, then of the fine code."""
    known = {}

    def at(coarse, fine):
        if (coarse, fine) not in known:
            known[coarse, fine] = frequency(corner, coarse, fine, workdir, loads, use_bias_cell)
        return known[coarse, fine]

    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if at(middle, SEARCH_FINE) > target_hz:
            low = middle + 1
        else:
            high = middle
    coarse = low
    if coarse > 0 and abs(at(coarse - 1, SEARCH_FINE) - target_hz) < abs(at(coarse, SEARCH_FINE) - target_hz):
        coarse -= 1

    low, high = 0, FINE_MAX
    while low < high:
        middle = (low + high) // 2
        if at(coarse, middle) < target_hz:
            low = middle + 1
        else:
            high = middle
    best = (abs(at(coarse, low) - target_hz), low)
    if low > 0:
        best = min(best, (abs(at(coarse, low - 1) - target_hz), low - 1))
    fine = best[1]
    return coarse, fine, at(coarse, fine)


def band_superposition(measured):
    """f at fine 0 and 511 for all 32 coarse codes from the single bits, adding capacitance as 1/f**2.

    Bits switched in together lower the swing, so they add about 4 % more than their sum.
    One interaction term on all but the largest bit is fitted at code 31 and checked at code 15.
    """
    base = 1.0 / measured[0] ** 2
    deltas = np.array([1.0 / measured[2 ** bit] ** 2 - base for bit in range(5)])

    def parts(code):
        on = deltas[[bit for bit in range(5) if (code >> bit) & 1]]
        return on.sum(), (on.sum() - on.max()) if on.size else 0.0

    total, cross = parts(31)
    interaction = (1.0 / measured[31] ** 2 - base - total) / cross
    table = []
    for code in range(32):
        total, cross = parts(code)
        table.append(1.0 / np.sqrt(base + total + interaction * cross))
    return np.array(table)


def fine_elements(frequencies):
    """f at code 0, the 15 unit and 5 bit changes near the top, and the directly measured codes, from one element run."""
    by_code = dict(zip(ELEMENT_CODES, frequencies))
    units = [by_code[32 * (unit + 1)] - by_code[32 * unit] for unit in range(15)]
    bits = [by_code[BIT_BASE + 2 ** (bit + 1) - 1] - by_code[BIT_BASE + 2 ** bit - 1] for bit in range(5)]
    return by_code[0], units, bits, by_code


def superpose_capacitance(by_code):
    """f at all 512 fine codes, adding units and bits as capacitance (1/f**2) rather than as frequency.

    A unit moves the frequency in proportion to f**3, so over a wide fine range the same unit differs
    in Hz from bottom to top; as capacitance it does not. The bits of thermometer count t are taken
    between those measured on count 0 and on count 14, in proportion to t.
    """
    inverse = {code: 1.0 / value ** 2 for code, value in by_code.items()}
    steps = [inverse[32 * (unit + 1)] - inverse[32 * unit] for unit in range(15)]
    thermometer = inverse[0] + np.concatenate(([0.0], np.cumsum(steps)))

    def bits(base):
        return np.array([inverse[base + 2 ** (bit + 1) - 1] - inverse[base + 2 ** bit - 1] for bit in range(5)])

    low, high = bits(0), bits(BIT_BASE)
    weights = (np.arange(32)[:, None] >> np.arange(5)) & 1
    codes = []
    for count in range(16):
        share = low + (high - low) * count / 14
        codes.append(thermometer[count] + weights @ share)
    reduced = np.concatenate(codes)
    if np.any(reduced <= 0):
        raise BenchError("the superposed fine capacitance is not positive")
    return 1.0 / np.sqrt(reduced)


def write_tuning(path, corner, low, high, measured_bands, fine_codes, fine_measured):
    """Band table and fine curve of one run as JSON, in Hz, for tools/plot_tuning.py."""
    record = {
        "corner": corner.name,
        "netlist": os.environ.get("SIGNOFF_NETLIST") or os.path.join("build", "xschem", "dco_core.spice"),
        "bands": {
            "f_fine_min_hz": [float(value) for value in low],
            "f_fine_max_hz": [float(value) for value in high],
            "measured": [int(code) for code in measured_bands],
        },
        "fine": {
            "coarse": HIGHEST,
            "f_hz": [float(value) for value in fine_codes],
            "measured": {str(code): float(value) for code, value in sorted(fine_measured.items())},
        },
    }
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def main(workdir):
    corner = spice.Corner()
    workdir = os.path.abspath(workdir)
    try:
        figures = run_bench(corner, workdir)
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def run_bench(corner, workdir):
    core = core_devices()
    supply_cell = bias_devices()
    devices = core + supply_cell
    pairs = terminal_pairs(devices)

    # fine elements at the highest band
    element_f, element_results = simulate(corner, workdir, [HIGHEST], ELEMENT_CODES, "elements", pairs,
                                          segment=ELEMENT_HOLDS, run_in=ELEMENT_RUN_IN, window=BENCH_WINDOW, order=3)

    # band edges of single coarse bits, the 15/16 transition and the lowest band
    # Each band starts at fine code 511 and swings down to 0. Every fine line rising at once kicks
    # the tank's peak up for a few ns, a step the loop never takes, and falling lines kick it down.
    band_f, band_results = simulate(corner, workdir, BAND_CODES, [FINE_MAX, 0], "bands", pairs,
                                    segment=SWING_HOLD, run_in=BENCH_RUN_IN, window=BENCH_WINDOW, order=3)

    # band table
    edges = {HIGHEST: (element_f[0][0], element_f[0][ELEMENT_CODES.index(FINE_MAX)])}
    for run, code in enumerate(BAND_CODES):
        edges[code] = (band_f[run][1], band_f[run][0])
    tables = []
    for side in (0, 1):
        measured = {code: pair[side] for code, pair in edges.items()}
        table = band_superposition(measured)
        tables.append((table, measured))
    superposition_error = max(abs(table[15] / measured[15] - 1) for table, measured in tables)
    low = tables[0][0].copy()
    high = tables[1][0].copy()
    for code, (f_low, f_high) in edges.items():
        low[code], high[code] = f_low, f_high
    figures = measure.band_table(low, high)
    figures.pop("band_overlap_band", None)
    figures.pop("fine_range_band", None)

    # fine steps by superposition of the elements
    base, units, bits, by_code = fine_elements(element_f[0])
    codes = superpose_capacitance(by_code)
    direct = [abs(by_code[high_code] / by_code[low_code] - 1) * 1e6 for low_code, high_code in DIRECT_STEPS]
    figures["fine_step_ppm"] = max([measure.fine_step_ppm(codes)] + direct)
    figures["fine_step_direct_ppm"] = max(direct)
    figures["fine_lsb_ppm"] = (codes[FINE_MAX] - codes[0]) / FINE_MAX / codes[0] * 1e6
    figures["fine_superposition_ppm"] = max(abs(codes[code] / by_code[code] - 1) * 1e6 for code in CHECK_CODES)
    figures["band_superposition_ppm"] = superposition_error * 1e6
    coarse_steps = [(low[code] / low[code + 1] - 1) * 100 for code in range(31)]
    figures["coarse_step_max_pct"] = max(coarse_steps)
    figures["coarse_step_min_pct"] = min(coarse_steps)

    # tuning record for the plot
    write_tuning(os.path.join(workdir, "tuning.json"), corner, low, high, sorted(edges), codes, by_code)

    # terminal voltages and switch leakage
    results = dict(element_results)
    runs = 1
    for key, value in band_results.items():
        match = re.match(r"r(\d+)_(.*)", key)
        if match:
            results[f"r{int(match.group(1)) + runs}_{match.group(2)}"] = value
    runs += len(BAND_CODES)
    vds, vgs, forward = terminal_voltages(devices, pairs, results, runs)
    tank_peak = max(_tank_peaks(pairs, results, runs))
    supply = [-_need(results, f"r{run}_isupply") for run in range(runs)]
    switch = [_need(results, f"r{run}_iswitch") for run in range(runs)]
    if min(switch) <= 0:
        raise BenchError("the injection switch's current reads zero in a run, so its probe was not saved")
    leak = max(current / total for current, total in zip(switch, supply))
    amplitude = [_need(results, f"r{run}_amplitude") for run in range(runs)]
    centre = [_need(results, f"r{run}_vct") for run in range(runs)]
    figures["vmax_vds_v"] = vds
    figures["vmax_vgs_v"] = vgs
    figures["v_junction_fwd_v"] = forward
    figures["v_tank_peak_v"] = tank_peak
    figures["inj_off_pct"] = leak * 100
    figures["inj_off_ua"] = max(switch) * 1e6
    figures["amplitude_min_v"] = min(amplitude)
    figures["amplitude_max_v"] = max(amplitude)
    figures["vct_min_v"] = min(centre)
    figures["vct_max_v"] = max(centre)
    figures["supply_ma"] = min(supply) * 1e3

    # every device's largest terminal voltage: |Vds|, |Vgs| or |Vgd|
    for cell, members in (("core", core), ("bias", supply_cell)):
        for name, (device_vds, device_vg, _) in device_voltages(members, pairs, results, runs).items():
            figures[f"vterm_{cell}_{name.lstrip('xX')}_v"] = max(device_vds, device_vg)

    # frequency, amplitude and V_ct over the temperature sweep
    middle = (low + high) / 2
    band = int(np.argmin(abs(middle - DRIFT_TARGET)))
    sweep = temperature_sweep(corner, workdir, band, SEARCH_FINE)
    at_own = min(sweep, key=lambda row: abs(row[0] - corner.temp))[1]
    frequencies = [row[1] for row in sweep]
    figures["drift_band"] = band
    figures["drift_ppm"] = (max(frequencies) - min(frequencies)) / at_own * 1e6
    for temperature, f_hz, swing, centre_tap in sweep:
        label = f"m{abs(temperature):g}" if temperature < 0 else f"{temperature:g}"
        figures[f"drift_{label}c_ppm"] = (f_hz / at_own - 1) * 1e6
        figures[f"amplitude_{label}c_v"] = swing
        figures[f"vct_{label}c_v"] = centre_tap
    figures["step_ps"] = STEP_PS
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in
                           (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    return figures


def temperature_sweep(corner, workdir, coarse, fine, temperatures=DRIFT_TEMPERATURES):
    """(temperature, f_hz, amplitude, V_ct) at one code over the sweep, one process a temperature."""
    rows = []
    for temperature in temperatures:
        at = spice.Corner(corner.name, process=corner.process, vdd=corner.vdd, temp=temperature, res=corner.res,
                          cap=corner.cap, seed=corner.seed)
        name = f"temp_{'m' if temperature < 0 else ''}{abs(temperature):g}"
        f_hz, results = simulate(at, workdir, [coarse], [fine, fine], name, run_in=DRIFT_RUN_IN, order=3)
        rows.append((temperature, float(f_hz[0][-1]), _need(results, "r0_amplitude"), _need(results, "r0_vct")))
    return rows


def _tank_peaks(pairs, results, runs):
    peaks = [_need(results, f"r{run}_hi{index}") for index, (high, low) in enumerate(pairs)
             if low == "0" and high in ("tank_p", "tank_n") for run in range(runs)]
    if not peaks:
        raise BenchError("no tank voltage among the monitored pairs")
    return peaks
