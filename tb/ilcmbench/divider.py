"""Divider bench: tank periods in each div64 period, with the tank driven at the DCO's own amplitude."""
import os
import sys

import numpy as np

from . import measure, spice

# DCO amplitude a side at ss, -40 C, 1.71 V (dco bench run at that crossing, schematic): the lowest band
# (coarse 31, 3.455 GHz at fine code 0, 0.137 V) and the band that carries 4 GHz (coarse 6, 0.226 V)
CASES = [(3.45e9, 0.135), (4.0e9, 0.23)]
VCT = 1.35
R_TANK = 250.0
STEP = 2e-12
RUN_IN = 10e-9
PERIODS = 5
EXPECTED = 64


def deck(corner, cases):
    lines = [
        "* divider count at the DCO's amplitude",
        corner.header().rstrip(),
        spice.cells().rstrip(),
        f".include {spice.STDCELLS}",
        f".param fin={cases[0][0]:.6g} amp={cases[0][1]:.6g} vct={VCT} rtank={R_TANK:g}",
        "vp source_p 0 dc {vct} sin({vct} {amp} {fin} 0 0 0)",
        "vn source_n 0 dc {vct} sin({vct} {amp} {fin} 0 0 180)",
        "rp source_p tank_p {rtank}",
        "rn source_n tank_n {rtank}",
        "vdiv vdd 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        "xdut vdd 0 tank_p tank_n div64 divider",
        "cwire div64 0 10f",
        "xload div64 0 0 vdd_load vdd_load counter_in sky130_fd_sc_hd__buf_1",
    ]
    body = []
    for run, (f_in, amplitude) in enumerate(cases):
        stop = RUN_IN + (PERIODS + 1.5) * EXPECTED / f_in
        if run:
            body += [f"alterparam fin={f_in:.6g}", f"alterparam amp={amplitude:.6g}", "reset"]
        body += [f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
                 f"wrdata case_{run}.txt v(tank_p)-v(tank_n) v(div64)"]
    return "\n".join(lines) + "\n" + spice.control("\n".join(body)) + ".end\n"


def period_counts(time, tank, div64, vdd, start):
    """Tank periods in each whole div64 period after start, and in the parts before the first and after the last edge."""
    rising = measure.crossings(time, tank, 0.0, 1)
    rising = rising[rising > start]
    edges = measure.crossings(time, div64, vdd / 2, 1)
    edges = edges[edges > start]
    bounds = np.concatenate(([start], edges, [time[-1]]))
    counts = np.diff(np.searchsorted(rising, bounds))
    return counts[1:-1], counts[0], counts[-1]


def count_error(whole, head, tail):
    """Largest miss of 64 over the whole div64 periods; a part period over 64 means div64 stopped."""
    misses = [abs(int(count) - EXPECTED) for count in whole]
    misses += [max(0, int(count) - EXPECTED) for count in (head, tail)]
    return max(misses)


def run_bench(corner, workdir, cases=CASES):
    spice.run(deck(corner, cases), workdir, "divider")
    figures = {}
    errors = []
    for run, (f_in, amplitude) in enumerate(cases):
        time, (tank, div64) = spice.read_wrdata(os.path.join(workdir, f"case_{run}.txt"))
        whole, head, tail = period_counts(time, tank, div64, corner.vdd, RUN_IN)
        error = count_error(whole, head, tail)
        errors.append(error)
        print(f"case {run}: {f_in / 1e9:.3f} GHz, {amplitude:.3f} V a side, counts {list(map(int, whole))}, "
              f"before the first edge {int(head)}, after the last {int(tail)}")
        figures[f"count_error_{run}"] = error
        figures[f"whole_periods_{run}"] = len(whole)
    figures["count_error"] = max(errors)
    return figures


def main(workdir):
    corner = spice.Corner()
    workdir = os.path.abspath(workdir)
    try:
        figures = run_bench(corner, workdir)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = spice.process_cpu_s()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
