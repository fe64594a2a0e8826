"""Waveform measurements of the benches: crossing times, frequency, bands, spur, jitter, lock."""
from dataclasses import dataclass, field

import numpy as np

N_MULT = 32
BANDS = 32
FINE_UNITS = 15
FINE_BITS = 5
SPUR_OFFSETS = 8
LOCK_PPM = 20.0
# the FTL tracking gear cycles over three codes, and the DLL fine gear over three at step 1
FTL_SPAN = 2
DLL_SPAN = 2


class MeasurementError(ValueError):
    pass


def _vector(name, data, size=None, min_size=1):
    if data is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be a 1-D sequence")
    if size is not None and array.size != size:
        raise MeasurementError(f"{name} holds {array.size} values, not {size}")
    if array.size < min_size:
        raise MeasurementError(f"{name} holds {array.size} values, fewer than {min_size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _scalar(name, data, positive=False):
    if data is None:
        raise MeasurementError(f"{name} is missing")
    try:
        number = float(data)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {data!r}") from None
    if not np.isfinite(number) or (positive and number <= 0):
        raise MeasurementError(f"{name} must be a finite{' positive' if positive else ''} number, got {number}")
    return number


def _checked(time, value):
    time = _vector("time", time, min_size=2)
    value = _vector("value", value, min_size=2)
    if time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of the same length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level=0.0, direction=1, order=1):
    """Times where value crosses level. direction is +1 for rising, -1 for falling and 0 for both.

    order 1 interpolates linearly between the two samples around a crossing. order 3 fits time
    as a cubic of value through the four samples around it, which takes the error on a sampled
    sine from femtoseconds to a fraction of one. A crossing at either end of the record, or
    with a turn among its four samples, keeps its linear time.
    """
    time, value = _checked(time, value)
    level = _scalar("level", level)
    if order not in (1, 3):
        raise MeasurementError("order must be 1 or 3")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if order == 1:
        return linear

    # inverse Lagrange cubic through samples k-1 .. k+2
    inner = (index >= 1) & (index + 2 < time.size)
    cubic = linear.copy()
    near = index[inner]
    points = near[:, None] + np.arange(-1, 3)
    samples = value[points] - level
    steps = np.diff(samples, axis=1)
    monotonic = np.all(steps > 0, axis=1) | np.all(steps < 0, axis=1)
    offsets = time[points] - time[near][:, None]
    estimate = np.zeros(near.size)
    for j in range(4):
        weight = np.ones(near.size)
        for m in range(4):
            if m != j:
                weight *= samples[:, m] / (samples[:, m] - samples[:, j])
        estimate += weight * offsets[:, j]
    cubic[inner] = np.where(monotonic, time[near] + estimate, linear[inner])
    return cubic


def frequency(time, value, start=None, stop=None, level=0.0, order=1):
    """Mean frequency from the rising crossings inside [start, stop]: whole cycles over their span."""
    edges = crossings(time, value, level, 1, order)
    if start is not None:
        edges = edges[edges >= _scalar("start", start)]
    if stop is not None:
        edges = edges[edges <= _scalar("stop", stop)]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


# DCO bands and fine bank

def band_table(f_fine_min, f_fine_max):
    """Coverage of the coarse bands from the DCO frequency (Hz) at fine code 0 and 511 of every coarse code.

    band_overlap is the worst overlap of two code-adjacent bands as a fraction of the
    narrower of their two fine spans (negative for a gap). The *_band entries give the
    coarse code at which each worst figure was found (the lower code of a pair).
    """
    low = _vector("f_fine_min", f_fine_min, size=BANDS)
    high = _vector("f_fine_max", f_fine_max, size=BANDS)
    if np.any(low <= 0):
        raise MeasurementError("a band frequency is not positive")
    if np.any(high <= low):
        code = int(np.argmax(high <= low))
        raise MeasurementError(f"coarse code {code}: fine code 511 does not raise the frequency above fine code 0")

    span = high - low
    overlap = (np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])) / np.minimum(span[:-1], span[1:])
    fine_range = span / low * 100.0
    worst_pair = int(np.argmin(overlap))
    narrowest = int(np.argmin(fine_range))
    return {
        "f_min_ghz": float(low.min()) / 1e9,
        "f_max_ghz": float(high.max()) / 1e9,
        "band_overlap": float(overlap[worst_pair]),
        "band_overlap_band": worst_pair,
        "fine_range_pct": float(fine_range[narrowest]),
        "fine_range_band": narrowest,
    }


def superpose(f_base, unit_deltas, bit_deltas):
    """Frequency (Hz) at each of the 512 fine codes from fine code 0 and the change of each unit and bit.

    Code 32 t + b has thermometer units fine_t0 .. fine_t(t-1) on and the binary bits of b
    on (fine_b0 is the LSB). Each delta is the change from code 0 with that line alone high.
    """
    base = _scalar("f_base", f_base, positive=True)
    units = _vector("unit_deltas", unit_deltas, size=FINE_UNITS)
    bits = _vector("bit_deltas", bit_deltas, size=FINE_BITS)
    thermometer = np.concatenate(([0.0], np.cumsum(units)))
    weights = (np.arange(32)[:, None] >> np.arange(FINE_BITS)) & 1
    binary = weights @ bits
    return base + (thermometer[:, None] + binary[None, :]).ravel()


def fine_step_ppm(f_codes):
    """Largest step between adjacent codes, either sign, in ppm of the lower of the two frequencies."""
    codes = _vector("f_codes", f_codes, min_size=2)
    if np.any(codes <= 0):
        raise MeasurementError("a code frequency is not positive")
    lower = np.minimum(codes[:-1], codes[1:])
    return float(np.max(np.abs(np.diff(codes)) / lower) * 1e6)


# Output spectrum and jitter

def spur_levels(time, value, f_ref, start, stop, points_per_cycle=64):
    """Sidebands at k f_ref/4 (k = 1 .. 8, below and above) of the carrier at 32 f_ref, in dBc.

    Returns (offsets in Hz, levels in dBc), offsets ordered -8 .. -1, 1 .. 8 quarters of f_ref.
    The window must hold a whole number of reference periods, and a multiple of four, so
    every sideband falls on an FFT bin and the rectangular window leaks nothing.
    """
    time, value = _checked(time, value)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    periods_exact = (stop - start) * f_ref
    periods = int(round(periods_exact))
    if periods < 4 or abs(periods_exact - periods) > 1e-3 or periods % 4:
        raise MeasurementError(f"spur window holds {periods_exact:.4f} reference periods, not a multiple of 4")

    samples = periods * N_MULT * int(points_per_cycle)
    step = (stop - start) / samples
    grid = start + step * np.arange(samples)
    if start < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("spur window lies outside the waveform")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))

    carrier_bin = N_MULT * periods
    band = spectrum[carrier_bin // 2: carrier_bin * 3 // 2]
    if np.argmax(band) + carrier_bin // 2 != carrier_bin or spectrum[carrier_bin] == 0:
        raise MeasurementError("no carrier at 32 f_ref in the spur window")

    quarters = np.concatenate((np.arange(-SPUR_OFFSETS, 0), np.arange(1, SPUR_OFFSETS + 1)))
    bins = carrier_bin + quarters * (periods // 4)
    levels = 20 * np.log10(np.maximum(spectrum[bins], 1e-300) / spectrum[carrier_bin])
    return quarters * f_ref / 4, levels


def spur_dbc(time, value, f_ref, start, stop):
    """Worst sideband at a multiple of f_ref/4 around the 32 f_ref carrier, in dBc."""
    return float(np.max(spur_levels(time, value, f_ref, start, stop)[1]))


def dj_pp_ps(time, value, f_ref, start, stop):
    """Peak-to-peak deviation (ps) of the rising zero crossings in [start, stop] from a grid of period 1/(32 f_ref).

    Only the mean offset is removed. A frequency error shows as a ramp, and a missing or
    extra cycle as a jump of one output period.
    """
    f_ref = _scalar("f_ref", f_ref, positive=True)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start:
        raise MeasurementError("jitter window is empty")
    edges = crossings(time, value, 0.0, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising crossings in the jitter window")
    error = edges - np.arange(edges.size) / (N_MULT * f_ref)
    error -= error.mean()
    return float(np.ptp(error) * 1e12)


# Lock judgement

def _reference_edges(ref_edges, f_ref):
    edges = _vector("ref_edges", ref_edges, min_size=1)
    if edges.size > 1:
        periods = np.diff(edges) * f_ref
        if np.any(periods < 0.98) or np.any(np.abs(periods - np.round(periods)) > 0.02):
            raise MeasurementError("reference edges are not whole reference periods apart")
    return edges


def _nearest_crossings(time, value, edges, f_ref, offset):
    output = crossings(time, value, 0.0, 1)
    target = edges + offset
    if output.size < 2 or target[0] <= output[0] or target[-1] >= output[-1]:
        raise MeasurementError("a reference edge lies outside the output's rising crossings")
    after = np.searchsorted(output, target)
    before = after - 1
    index = np.where(target - output[before] <= output[after] - target, before, after)
    if np.any(np.abs(output[index] - target) > 1.0 / (N_MULT * f_ref)):
        raise MeasurementError("no output crossing within one output period of a reference edge")
    return output, index


def phase_errors(time, value, ref_edges, f_ref, offset=0.0):
    """Time error (s) of the output at each reference edge.

    The error is t_out - t_ref - offset, where t_out is the rising zero crossing of the
    output nearest t_ref + offset. Every output cycle gained or lost against 32 a
    reference period adds one output period to the error, so a slipping clock shows as
    a ramp rather than a sawtooth, however fast it slips. The same count makes the
    errors independent of which crossing is picked, so offset only moves them all by a
    constant. Passing the nominal delay from the reference edge to the output edge
    puts them near zero.
    """
    time, value = _checked(time, value)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    offset = _scalar("offset", offset)
    edges = _reference_edges(ref_edges, f_ref)
    output, index = _nearest_crossings(time, value, edges, f_ref, offset)
    periods = np.round((edges - edges[0]) * f_ref)
    extra_cycles = (index - index[0]) - N_MULT * periods
    return output[index] - edges - offset - extra_cycles / (N_MULT * f_ref)


def _code_span(name, history, start, stop):
    """Codes in force over [start, stop] from a history (times, codes) in which codes[i] holds from times[i]."""
    if history is None:
        raise MeasurementError(f"{name} code history is missing")
    try:
        times, codes = history
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} code history must be a pair (times, codes)") from None
    times = _vector(f"{name} code times", times)
    codes = _vector(f"{name} codes", codes, size=times.size)
    if np.any(np.diff(times) < 0):
        raise MeasurementError(f"{name} code times do not increase")
    if np.any(codes != np.round(codes)):
        raise MeasurementError(f"{name} codes are not integers")
    if times[0] > start:
        raise MeasurementError(f"{name} code history starts after the lock window")
    first = np.searchsorted(times, start, side="right") - 1
    last = np.searchsorted(times, stop, side="right")
    return codes[first:last].astype(int)


def edge_decisions(log_times, bb_a, bb_b, ref_edges, latency=2):
    """BBPD decision of every reference edge from the logic's reads, -1 where none was read.

    At the clk_half edge that follows reference edge m the logic reads bb_a, the decision of edge
    m - latency, and bb_b, that of edge m - latency + 1.
    """
    log_times = _vector("log times", log_times)
    bb_a = _vector("bb_a", bb_a, size=log_times.size)
    bb_b = _vector("bb_b", bb_b, size=log_times.size)
    edges = _vector("ref_edges", ref_edges, min_size=2)
    period = float(np.median(np.diff(edges)))
    decisions = np.full(edges.size, -1, dtype=int)
    for time, a, b in zip(log_times, bb_a, bb_b):
        m = int(np.searchsorted(edges, time)) - 1
        if m < 0 or time - edges[m] > period:
            continue
        for index, value in ((m - latency, a), (m - latency + 1, b)):
            if 0 <= index < edges.size:
                if value not in (0, 1):
                    raise MeasurementError(f"decision {value} is not 0 or 1")
                decisions[index] = int(value)
    return decisions


def sample_offsets(time, tank, samples, f_ref):
    """Time from the nearest rising tank crossing to each sample, and that crossing."""
    rising = crossings(time, tank, 0.0, 1)
    samples = _vector("samples", samples)
    if rising.size < 2 or samples[0] <= rising[0] or samples[-1] >= rising[-1]:
        raise MeasurementError("a sample lies outside the tank's rising crossings")
    after = np.searchsorted(rising, samples)
    nearest = np.where(samples - rising[after - 1] <= rising[after] - samples, after - 1, after)
    return samples - rising[nearest], rising[nearest]


@dataclass
class LockJudgement:
    locked: bool
    start: float
    stop: float
    frequency_error_ppm: float
    sample_error_s: tuple
    pulse_lead_s: tuple
    ftl_codes: tuple
    dll_codes: tuple
    ftl_decisions: tuple
    dll_decisions: tuple
    reasons: list = field(default_factory=list)
    gating_drift_s: tuple = ()

    def summary(self):
        return "; ".join(["locked" if self.locked else "not locked"] + self.reasons)


def judge_lock(out_time, out_value, tank_time, tank_value, ref_edges, samples, pulses, f_ref, lag,
               decisions, post_blank, ftl_codes, dll_codes, limit_cycles=True, ppm_limit=LOCK_PPM):
    """Judge lock over a window of whole gating periods.

    ref_edges are the window's consecutive reference edges (the last one closes it), samples the
    sampling instant of each, pulses the centre of each edge's injection pulse (nan where blanked),
    decisions the BBPD decision of each (0, 1, or -1 when unread) and post_blank marks the edges
    whose decision steers the FTL. lag is the phase response's stable point: in lock the tank
    crossing sits lag before the pulse centre. The loop is locked when

    * the output's mean frequency over the window is within 20 ppm of 32 f_ref,
    * every sample lies within T_dco/8 of a rising tank crossing, and that crossing lies one DCO
      period plus lag before the edge's pulse within T_dco/8 (so a lock on a falling crossing or
      at the pulse's own crossing fails),
    * the FTL's and the DLL's decisions in the window take both signs, and
    * the FTL and DLL codes stay within their designed dither.

    Without limit_cycles the last two are left out, for a window too short to hold a limit cycle.
    With ppm_limit None the frequency is measured but not judged.
    """
    f_ref = _scalar("f_ref", f_ref, positive=True)
    lag = _scalar("lag", lag)
    edges = _reference_edges(ref_edges, f_ref)
    samples = _vector("samples", samples, size=edges.size)
    pulses = np.asarray(pulses, dtype=float)
    decisions = np.asarray(decisions)
    post_blank = np.asarray(post_blank, dtype=bool)
    if pulses.shape != edges.shape or decisions.shape != edges.shape or post_blank.shape != edges.shape:
        raise MeasurementError("pulses, decisions and post_blank must hold one value per edge")
    t_dco = 1.0 / (N_MULT * f_ref)
    reasons = []

    out_time, out_value = _checked(out_time, out_value)
    output, index = _nearest_crossings(out_time, out_value, edges[[0, -1]], f_ref, 0.0)
    cycles = index[-1] - index[0]
    ppm = (cycles / (output[index[-1]] - output[index[0]]) / (N_MULT * f_ref) - 1.0) * 1e6
    if ppm_limit is not None and abs(ppm) > ppm_limit:
        reasons.append(f"output frequency {ppm:+.1f} ppm from 32 f_ref (limit {ppm_limit:g})")

    offsets, crossing = sample_offsets(tank_time, tank_value, samples, f_ref)
    worst = int(np.argmax(np.abs(offsets)))
    if abs(offsets[worst]) > t_dco / 8:
        reasons.append(f"a sample lies {offsets[worst] * 1e12:+.1f} ps from the nearest rising tank crossing "
                       f"(limit {t_dco / 8 * 1e12:.1f})")
    injected = np.isfinite(pulses)
    if not injected.any():
        raise MeasurementError("no injection pulse in the lock window")
    lead = pulses[injected] - crossing[injected] - (t_dco + lag)
    worst_lead = int(np.argmax(np.abs(lead)))
    if abs(lead[worst_lead]) > t_dco / 8:
        reasons.append(f"the pulse sits {lead[worst_lead] * 1e12:+.1f} ps from one DCO period plus the lag after the "
                       f"sampled crossing (limit {t_dco / 8 * 1e12:.1f})")

    ftl_decisions = decisions[post_blank & (decisions >= 0)]
    dll_decisions = decisions[~post_blank & (decisions >= 0)]
    for name, values in (("FTL", ftl_decisions), ("DLL", dll_decisions)):
        if not limit_cycles:
            break
        if values.size == 0:
            reasons.append(f"no {name} decision in the window")
        elif values.min() == values.max():
            reasons.append(f"every {name} decision in the window is {values[0]}")

    ftl = _code_span("FTL", ftl_codes, edges[0], edges[-1])
    dll = _code_span("DLL", dll_codes, edges[0], edges[-1])
    for name, codes, limit in (("FTL", ftl, FTL_SPAN), ("DLL", dll, DLL_SPAN)):
        span = int(codes.max() - codes.min())
        if limit_cycles and span > limit:
            reasons.append(f"{name} code spans {span} codes ({codes.min()} to {codes.max()}, limit {limit})")

    return LockJudgement(
        locked=not reasons,
        start=float(edges[0]),
        stop=float(edges[-1]),
        frequency_error_ppm=float(ppm),
        sample_error_s=(float(offsets.min()), float(offsets.max())),
        pulse_lead_s=(float(lead.min()), float(lead.max())),
        ftl_codes=(int(ftl.min()), int(ftl.max())),
        dll_codes=(int(dll.min()), int(dll.max())),
        ftl_decisions=tuple(int(v) for v in ftl_decisions),
        dll_decisions=tuple(int(v) for v in dll_decisions),
        reasons=reasons,
    )


def count_per_period(time, value, ref_edges, f_ref):
    """Rising output crossings between consecutive reference edges, shifted by half an output period.

    The boundaries sit half an output period after each edge, so that a crossing near an edge is not
    counted twice or missed when the output's phase wobbles by less than that.
    """
    f_ref = _scalar("f_ref", f_ref, positive=True)
    edges = _reference_edges(ref_edges, f_ref) + 0.5 / (N_MULT * f_ref)
    rising = crossings(time, value, 0.0, 1)
    if rising.size == 0 or edges[0] < rising[0] or edges[-1] > rising[-1]:
        raise MeasurementError("the count window lies outside the output's crossings")
    return np.diff(np.searchsorted(rising, edges))


def net_vote(decisions):
    """Mean vote of BBPD decisions, +1 for each 1 (crossing before the sample) and -1 for each 0.

    After a forced offset its sign is the way the decisions push the loop. The list may not be empty.
    """
    decisions = _vector("decisions", decisions)
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    return float(np.mean(2 * decisions - 1))


def whole_cycle_window(edge_codes, last, shortest):
    """First and last edge index of the latest whole limit cycle of a code that ends at or before edge last.

    edge_codes holds the code in force at each reference edge. A cycle runs from one change of the
    code to the next change between the same two codes in the same direction, where the loop is at
    the same point of its limit cycle again, and spans at least shortest edges. Returns None when the
    codes hold no such cycle up to last (a code that walks one way, or holds still).
    """
    codes = np.asarray(edge_codes)
    if codes.ndim != 1 or codes.size < 2 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("edge codes must be a list of at least two integers")
    last = int(last)
    if not 0 < last < codes.size or int(shortest) < 1:
        raise MeasurementError("the last edge must lie inside the codes and the shortest cycle be positive")
    changes = [(k, int(codes[k - 1]), int(codes[k])) for k in range(1, last + 1) if codes[k] != codes[k - 1]]
    for end, end_from, end_to in reversed(changes):
        for begin, begin_from, begin_to in reversed(changes):
            if end - begin >= shortest and (begin_from, begin_to) == (end_from, end_to):
                return begin, end
    return None


def window_figures(lock, time, value, f_ref, start, stop):
    """Spur (dBc) and deterministic jitter (ps p-p) over a window, or None when the run did not hold lock."""
    if lock is None or not lock.locked:
        return None
    return spur_dbc(time, value, f_ref, start, stop), dj_pp_ps(time, value, f_ref, start, stop)


def step_errors(timing, first, period, wrap):
    """Error of each edge from first on after a reference phase step, in the unit of timing.

    timing holds the sample's place on the tank at every edge. Each edge is compared with the edge
    at the same place of the gating pattern in the last gating period of period edges before first,
    so the pattern's own excursion cancels. Differences are wrapped into [-wrap/2, wrap/2).
    """
    timing = _vector("timing", timing)
    period = int(period)
    first = int(first)
    wrap = _scalar("wrap", wrap, positive=True)
    if period < 1 or first < period or first >= timing.size:
        raise MeasurementError("the step needs a whole gating period of edges before it and one after")
    edges = np.arange(first, timing.size)
    before = timing[first - period + (edges - first) % period]
    return (timing[first:] - before + wrap / 2) % wrap - wrap / 2


def settling_time(times, errors):
    """Time constant and start value of an exponential a exp(-(t - times[0]) / tau) fitted to errors.

    The fit weights every edge alike. An error that does not shrink over the record, or a fit that
    does not converge, is a MeasurementError.
    """
    from scipy.optimize import curve_fit
    times = _vector("times", times, min_size=4)
    errors = _vector("errors", errors, size=times.size)
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the edge times do not increase")
    span = times - times[0]
    if abs(errors[-1]) >= abs(errors[0]) or errors[0] == 0:
        raise MeasurementError("the error does not settle over the record")
    guess = span[-1] / max(np.log(abs(errors[0] / errors[-1])), 0.1)

    def model(t, a, tau):
        return a * np.exp(-t / tau)

    try:
        (start, tau), _ = curve_fit(model, span, errors, p0=(errors[0], guess), maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"the exponential fit did not converge: {error}") from None
    if not np.isfinite(tau) or tau <= 0:
        raise MeasurementError(f"the fitted time constant {tau} is not positive")
    return float(tau), float(start)


def peak_error(errors, first):
    """Largest magnitude of errors from index first on."""
    errors = _vector("errors", errors)
    first = int(first)
    if not 0 <= first < errors.size:
        raise MeasurementError("the first injected edge lies outside the errors")
    return float(np.max(np.abs(errors[first:])))


def disagreement_pct(transistor, model):
    """Model against transistors, in % of the transistor figure."""
    transistor = _scalar("transistor figure", transistor)
    model = _scalar("model figure", model)
    if transistor == 0:
        raise MeasurementError("the transistor figure is zero")
    return float(100 * abs(model - transistor) / abs(transistor))


def gating_drift(offsets, gating):
    """Move of the sample offset at each gating phase from the window's first whole gating period to its last.

    offsets holds one value per edge of a window of whole gating periods, its closing edge included.
    """
    offsets = _vector("offsets", offsets)
    gating = int(gating)
    periods = (offsets.size - 1) // gating if gating > 0 else 0
    if periods < 2 or offsets.size != periods * gating + 1:
        raise MeasurementError("the window does not hold two or more whole gating periods")
    return offsets[(periods - 1) * gating:periods * gating] - offsets[:gating]


def judge_phase_lock(out_time, out_value, tank_time, tank_value, ref_edges, samples, pulses, f_ref, lag,
                     decisions, post_blank, ftl_codes, dll_codes, gating, drift_limit):
    """Judge a window too short for a frequency bound from phase.

    The loop holds lock when the output gives 32 cycles in every reference period, every sample lies
    within T_dco/8 of the intended rising crossing (k = 1, as judge_lock checks it), and the sample at
    each gating phase moves less than drift_limit from the first gating period to the last. The
    frequency over the window is measured and returned, not judged: over two gating periods 20 ppm is
    a drift of about 1.3 ps, below the loop's own deterministic jitter.
    """
    drift_limit = _scalar("drift_limit", drift_limit, positive=True)
    lock = judge_lock(out_time, out_value, tank_time, tank_value, ref_edges, samples, pulses, f_ref, lag, decisions,
                      post_blank, ftl_codes, dll_codes, limit_cycles=False, ppm_limit=None)
    counts = count_per_period(out_time, out_value, ref_edges, f_ref)
    if np.any(counts != N_MULT):
        lock.reasons.append(f"output cycles per reference period {[int(c) for c in counts]}")
    offsets, _ = sample_offsets(tank_time, tank_value, samples, f_ref)
    drift = gating_drift(offsets, gating)
    worst = int(np.argmax(np.abs(drift)))
    if abs(drift[worst]) >= drift_limit:
        lock.reasons.append(f"the sample at gating phase {worst} moves {drift[worst] * 1e12:+.2f} ps from the first "
                            f"gating period to the last (limit {drift_limit * 1e12:.1f})")
    lock.gating_drift_s = tuple(float(value) for value in drift)
    lock.locked = not lock.reasons
    return lock


def loop_figures(settle, held, time, value, f_ref, start, stop):
    """Spur (dBc) and deterministic jitter (ps p-p) of the in-lock window, or None unless both runs held lock."""
    if settle is None or not settle.locked:
        return None
    return window_figures(held, time, value, f_ref, start, stop)


def pulse_shifts(unstepped, stepped, period, t_ref, first=0):
    """How far each pulse after a reference phase step moved against the same edge without the step.

    unstepped and stepped hold the pulse centres of the same edges from the step's edge (edge first)
    on, without and with the step; nan marks a blanked edge. unstepped covers at least one gating
    period of period edges, and an edge past its end is compared with the one a whole number of
    gating periods before it, carried forward by whole reference periods. Returns the shifts, nan at
    blanked edges. A pulse that the step removed or added is a MeasurementError.
    """
    unstepped = np.asarray(unstepped, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    period, first = int(period), int(first)
    t_ref = _scalar("t_ref", t_ref, positive=True)
    if unstepped.ndim != 1 or stepped.ndim != 1 or stepped.size == 0:
        raise MeasurementError("the pulse centres must be 1-D and the step must be followed by an edge")
    if period < 1 or unstepped.size < period:
        raise MeasurementError("the pulses without the step must cover a whole gating period")
    shifts = np.full(stepped.size, np.nan)
    for offset, centre in enumerate(stepped):
        reference = offset if offset < unstepped.size else offset % period
        expected = unstepped[reference] + (offset - reference) * t_ref
        if np.isnan(expected) != np.isnan(centre):
            change = "lost its pulse" if np.isnan(centre) else "gained a pulse"
            raise MeasurementError(f"edge {first + offset} {change} against edge {first + reference} without the step")
        if not np.isnan(centre):
            shifts[offset] = centre - expected
    if np.all(np.isnan(shifts)):
        raise MeasurementError("no pulse follows the step")
    return shifts


def shift_misses(shifts, step, tolerance, first=0):
    """Edges whose pulse did not move by step within tolerance, as plain sentences; nan edges are blanked."""
    step = _scalar("step", step)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    misses = []
    for offset, shift in enumerate(np.asarray(shifts, dtype=float)):
        if not np.isnan(shift) and abs(shift - step) > tolerance:
            misses.append(f"the pulse of edge {first + offset} moved {shift * 1e12:+.2f} ps, not "
                          f"{step * 1e12:+.1f} within {tolerance * 1e12:g}")
    return misses
