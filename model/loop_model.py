"""Per-reference-edge model of the injection-locked DCO, its path and its detector."""
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

N_DIV = 32
FINE_MID = 256
HARMONICS = 2


class ParameterError(ValueError):
    pass


@dataclass
class Injection:
    """g of one pulse code: delay = a0 + sum a_k cos(2 pi k x / P) + b_k sin(...), with P = half_period."""
    coefficients: list
    half_period: float
    width: float = 0.0

    def delay(self, x, half_period):
        # g is measured at one DCO period; it is carried to another by scaling time
        scale = half_period / self.half_period
        a = self.coefficients
        u = 2 * math.pi * x / half_period
        total = a[0]
        for k in range(1, HARMONICS + 1):
            total += a[2 * k - 1] * math.cos(k * u) + a[2 * k] * math.sin(k * u)
        return total * scale

    def slope(self, x, half_period):
        a = self.coefficients
        u = 2 * math.pi * x / half_period
        total = 0.0
        for k in range(1, HARMONICS + 1):
            total += 2 * math.pi * k / half_period * (-a[2 * k - 1] * math.sin(k * u) + a[2 * k] * math.cos(k * u))
        return total * half_period / self.half_period

    def stable_point(self, half_period, walk=0.0):
        """(x, beta) where g equals the walk per injected edge with 0 < g' < 2, nearest x = 0; None if none."""
        grid = np.linspace(-half_period / 2, half_period / 2, 2001)
        values = np.array([self.delay(x, half_period) for x in grid]) - walk
        found = []
        for i in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
            x = grid[i] - values[i] * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i])
            beta = self.slope(x, half_period)
            if 0 < beta < 2:
                found.append((float(x), float(beta)))
        return min(found, key=lambda point: abs(point[0])) if found else None

    def lock_range(self, half_period):
        """Lowest and highest walk per injected edge (s) that still has a stable point."""
        grid = np.linspace(-half_period / 2, half_period / 2, 2001)
        values = [self.delay(x, half_period) for x in grid]
        return min(values), max(values)


@dataclass
class Parameters:
    """Figures of the blocks that the model needs, at one corner."""
    source: str
    corner: str
    vdd: float
    temp: float
    band: list                    # free-running frequency (Hz) at fine code 256, coarse 0 to 31
    fine_lsb: float               # fractional frequency step of one fine LSB
    pushing: float                # fractional frequency change per volt of supply
    tempco: float                 # fractional frequency change per kelvin
    injection: dict               # pulse code -> Injection
    amplitude: float              # differential peak of the tank (V)
    bbpd_offset: float            # input-referred offset (V)
    bbpd_noise: float             # input-referred noise and resolution, rms (V)
    aperture: float               # sampling instant after the clk_s edge (s)
    path_delay: float             # pulse centre minus sampling instant at tap 0, DCDL fine 0 (s)
    tap_delay: float              # one DCDL tap (s)
    dcdl_step: float              # one DCDL fine step (s)
    path_vdd: float               # fractional change of the path's delays per volt
    path_temp: float              # fractional change of the path's delays per kelvin
    dco_jitter: float = 0.0       # free-running DCO timing noise per reference period, rms (s)
    # [temperature (C), ratio] pairs at the corner's process and supply; with a table, drift over temperature
    # is interpolated in it and tempco or path_temp is only its chord
    temp_table: list = field(default_factory=list)        # DCO frequency over its value at temp
    path_temp_table: list = field(default_factory=list)   # path delay over its value at temp
    notes: dict = field(default_factory=dict)

    @classmethod
    def nominal(cls):
        """First-cut tt figures typed in from the schematic runs named beside them; no simulation behind this call."""
        # model bench at tt (build/runs/model_tt_sim2): bands 14 to 16 at fine code 256, the others on
        # the measured 0.58 % coarse step; 41.2 ppm a fine LSB, +0.28 %/V, -41 ppm/K
        measured = {14: 4.03162e9, 15: 4.01105e9, 16: 3.98504e9}
        band = [measured.get(code, 4.01105e9 * 1.00581 ** (15 - code)) for code in range(32)]
        half = 1.2502e-10
        injection = {
            7: Injection([1.583e-12, -0.992e-12, 5.730e-12, 0.102e-12, -0.278e-12], half, 54.6e-12),
            15: Injection([2.783e-12, -1.151e-12, 7.492e-12, 0.090e-12, -0.620e-12], half, 74.4e-12),
        }
        return cls(source="nominal tt, typed-in first cut", corner="tt", vdd=1.8, temp=27.0, band=band,
                   fine_lsb=41.16e-6, pushing=2.78e-3, tempco=-41.3e-6, injection=injection, amplitude=0.599,
                   bbpd_offset=0.0, bbpd_noise=7.8e-3, aperture=27.6e-12, path_delay=157.9e-12, tap_delay=57.09e-12,
                   dcdl_step=0.3883e-12, path_vdd=-1.170, path_temp=9.1e-5, dco_jitter=63.2e-15)

    # files

    def to_json(self, path):
        record = asdict(self)
        record["injection"] = {str(code): asdict(value) for code, value in self.injection.items()}
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"cannot read parameters from {path}: {error}") from None
        if not isinstance(record, dict):
            raise ParameterError(f"{path} does not hold a parameter set")
        names = {f for f in cls.__dataclass_fields__}
        required = names - OPTIONAL
        missing = sorted(required - set(record))
        unknown = sorted(set(record) - names)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        try:
            injection = {}
            for code, value in record["injection"].items():
                coefficients = [float(c) for c in value["coefficients"]]
                if len(coefficients) != 2 * HARMONICS + 1:
                    raise ParameterError(f"{path}: g of code {code} needs {2 * HARMONICS + 1} coefficients")
                injection[int(code)] = Injection(coefficients, float(value["half_period"]), float(value.get("width", 0)))
            record["injection"] = injection
            record["band"] = [float(f) for f in record["band"]]
            for name in TABLES:
                if name in record:
                    record[name] = [[float(t), float(r)] for t, r in record[name]]
            for name in names - {"source", "corner", "band", "injection", "notes"} - set(TABLES):
                if name in record:
                    record[name] = float(record[name])
        except (TypeError, ValueError, KeyError, AttributeError) as error:
            raise ParameterError(f"{path}: garbled value: {error}") from None
        for name in TABLES:
            record[name] = record.get(name) or []
        params = cls(**record)
        params.check()
        return params

    def check(self):
        numbers = [self.vdd, self.temp, self.fine_lsb, self.pushing, self.tempco, self.amplitude, self.bbpd_offset,
                   self.bbpd_noise, self.aperture, self.path_delay, self.tap_delay, self.dcdl_step, self.path_vdd,
                   self.path_temp, self.dco_jitter] + list(self.band)
        if not all(math.isfinite(n) for n in numbers):
            raise ParameterError("a parameter is not finite")
        if len(self.band) != 32 or any(f <= 0 for f in self.band):
            raise ParameterError("the band table needs 32 positive frequencies")
        if any(b >= a for a, b in zip(self.band, self.band[1:])):
            raise ParameterError("a higher coarse code must give a lower frequency")
        if not 0 < self.fine_lsb < 1e-3 or self.amplitude <= 0 or self.bbpd_noise < 0 or self.dco_jitter < 0:
            raise ParameterError("fine LSB, amplitude or a noise figure is out of range")
        if self.tap_delay <= 0 or self.dcdl_step <= 0:
            raise ParameterError("the DCDL must add delay with its codes")
        if not self.injection:
            raise ParameterError("no injection response")
        for code, value in self.injection.items():
            if not 0 <= code <= 15 or value.half_period <= 0 or not all(math.isfinite(c) for c in value.coefficients):
                raise ParameterError(f"injection response of code {code} is garbled")
        for name in TABLES:
            table = getattr(self, name)
            if table:
                check_table(name, table, self.temp)

    # derived figures

    def injection_at(self, pw):
        """g of a pulse code, interpolated between the measured codes."""
        codes = sorted(self.injection)
        if pw in self.injection:
            return self.injection[pw]
        if pw <= codes[0]:
            return self.injection[codes[0]]
        if pw >= codes[-1]:
            return self.injection[codes[-1]]
        low = max(c for c in codes if c < pw)
        high = min(c for c in codes if c > pw)
        weight = (pw - low) / (high - low)
        a, b = self.injection[low], self.injection[high]
        coefficients = [(1 - weight) * p + weight * q * a.half_period / b.half_period
                        for p, q in zip(a.coefficients, b.coefficients)]
        return Injection(coefficients, a.half_period, (1 - weight) * a.width + weight * b.width)

    def thermal(self, temp):
        """Fractional change of the DCO frequency from temp to the given temperature."""
        if self.temp_table:
            return self._from_table("temp_table", temp)
        return self.tempco * (temp - self.temp)

    def path_thermal(self, temp):
        """Fractional change of the path delay from temp to the given temperature."""
        if self.path_temp_table:
            return self._from_table("path_temp_table", temp)
        return self.path_temp * (temp - self.temp)

    def _from_table(self, name, temp):
        # the plant asks at every code change, and a ramp holds one temperature for 16 edges
        key = (name, temp)
        cached = self.__dict__.get("_last_" + name)
        if cached is None or cached[0] != key:
            cached = (key, table_ratio(getattr(self, name), temp, self.temp) - 1)
            self.__dict__["_last_" + name] = cached
        return cached[1]

    def frequency(self, coarse, fine, vdd=None, temp=None):
        vdd = self.vdd if vdd is None else vdd
        thermal = 0.0 if temp is None or temp == self.temp else self.thermal(temp)
        drift = 1 + self.pushing * (vdd - self.vdd) + thermal
        return self.band[coarse] * (1 + self.fine_lsb * (fine - FINE_MID)) * drift

    def path(self, tap, dcdl_fine, vdd=None, temp=None):
        """Pulse centre minus sampling instant (s)."""
        vdd = self.vdd if vdd is None else vdd
        thermal = 0.0 if temp is None or temp == self.temp else self.path_thermal(temp)
        drift = 1 + self.path_vdd * (vdd - self.vdd) + thermal
        return (self.path_delay + tap * self.tap_delay + dcdl_fine * self.dcdl_step) * drift


TABLES = ("temp_table", "path_temp_table")
OPTIONAL = {"dco_jitter", "notes", *TABLES}
TABLE_SPAN = (-40.0, 125.0)


def check_table(name, table, own):
    """A temperature table needs three or more rising temperatures across the sweep and positive ratios."""
    try:
        temps = [float(t) for t, _ in table]
        ratios = [float(r) for _, r in table]
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is garbled: {error}") from None
    if len(temps) < 3 or not all(math.isfinite(v) for v in temps + ratios) or min(ratios) <= 0:
        raise ParameterError(f"{name} needs three or more finite points with positive ratios")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise ParameterError(f"{name} temperatures must rise")
    if temps[0] > TABLE_SPAN[0] or temps[-1] < TABLE_SPAN[1] or not temps[0] <= own <= temps[-1]:
        raise ParameterError(f"{name} does not span {TABLE_SPAN[0]:g} to {TABLE_SPAN[1]:g} C and the corner's own")


def table_ratio(table, temp, own):
    """Ratio at temp over that at own, linear between the table's points; refused outside the table."""
    temps = [t for t, _ in table]
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise ParameterError(f"{temp:g} C lies outside the temperature table ({temps[0]:g} to {temps[-1]:g} C)")
    ratios = [r for _, r in table]
    return float(np.interp(temp, temps, ratios) / np.interp(own, temps, ratios))


def pulse_shift(phase, f_dco, delay, g):
    """Cycles by which a pulse delay (s) after the sample delays a tank whose phase at the sample is phase."""
    at_pulse = phase + f_dco * delay
    x = ((at_pulse + 0.25) % 0.5 - 0.25) / f_dco
    return g.delay(x, 0.5 / f_dco) * f_dco


def held_codes_response(g, f_dco, f_ref, delay, theta, injected, shifts):
    """Timing of the sample after the nearest rising crossing at each edge, with every code held (s).

    theta is that timing at the first edge. injected says which edges carry a pulse, and shifts[n]
    is the reference's phase at edge n (s), so a step of the reference moves every later sample
    with it while the tank keeps its own phase until the pulses pull it along.
    """
    phase = theta * f_dco
    result = [theta]
    for n in range(len(injected) - 1):
        if injected[n]:
            phase -= pulse_shift(phase, f_dco, delay, g)
        phase += f_dco / f_ref - N_DIV + (shifts[n + 1] - shifts[n]) * f_dco
        result.append(((phase + 0.5) % 1.0 - 0.5) / f_dco)
    return np.array(result)


@dataclass
class Edge:
    decision: int
    dco_cycles: float
    slipped: bool
    injected: bool


class Plant:
    """The DCO's phase at each sampling instant, moved by the free-running frequency and by each pulse.

    phase is the DCO's phase at the sampling instant in cycles, less 32 cycles a reference period, so a
    phase of 0 puts the sample on a rising crossing. The BBPD reads sin(2 pi phase), which wraps the
    timing error modulo T_dco. Every injected pulse delays the tank by g(x), where x is the pulse centre
    less the nearest tank crossing of either sign, so g repeats every T_dco/2.
    """

    def __init__(self, params, f_ref=125e6, seed=1, phase=0.0):
        self.params = params
        self.f_ref = f_ref
        self.t_ref = 1 / f_ref
        self.rng = np.random.default_rng(seed)
        self.phase = phase
        self.anchor = round(phase)
        self.slips = 0
        self.vdd = params.vdd
        self.temp = params.temp
        self.codes = dict(coarse=16, fine=FINE_MID, tap=8, dcdl_fine=128, pw=7, inj_en=False)
        self.edges = 0
        self.disturbance = 0.0
        self._noise = np.empty(0)
        self._update()
        self._cycles = N_DIV * (1 + self.epsilon)

    def set_environment(self, vdd=None, temp=None):
        if vdd is not None:
            self.vdd = vdd
        if temp is not None:
            self.temp = temp
        self._update()

    def disturb(self, fraction):
        """Moves the free-running frequency by a fraction on top of codes and environment."""
        self.disturbance = fraction
        self._update()

    def set_codes(self, coarse=None, fine=None, tap=None, dcdl_fine=None, pw=None, inj_en=None):
        for name, value in (("coarse", coarse), ("fine", fine), ("tap", tap), ("dcdl_fine", dcdl_fine), ("pw", pw)):
            if value is not None:
                self.codes[name] = int(value)
        if inj_en is not None:
            self.codes["inj_en"] = bool(inj_en)
        limits = dict(coarse=31, fine=511, tap=15, dcdl_fine=255, pw=15)
        for name, top in limits.items():
            if not 0 <= self.codes[name] <= top:
                raise ValueError(f"{name} code {self.codes[name]} is outside 0 to {top}")
        self._update()

    def _update(self):
        p, c = self.params, self.codes
        self.f_dco = p.frequency(c["coarse"], c["fine"], self.vdd, self.temp) * (1 + self.disturbance)
        self.half_period = 0.5 / self.f_dco
        self.delay = p.path(c["tap"], c["dcdl_fine"], self.vdd, self.temp)
        self.g = p.injection_at(c["pw"])

    @property
    def epsilon(self):
        """Fractional offset of the free-running DCO from 32 f_ref."""
        return self.f_dco / (N_DIV * self.f_ref) - 1

    @property
    def theta(self):
        """Timing of the sample after the nearest rising tank crossing, wrapped to [-T_dco/2, T_dco/2) (s)."""
        return ((self.phase + 0.5) % 1.0 - 0.5) / self.f_dco

    def _normal(self):
        if self._noise.size == 0:
            self._noise = self.rng.standard_normal(4096)
        value, self._noise = self._noise[0], self._noise[1:]
        return value

    def edge(self, blank=False):
        """One reference edge: the sample, then this edge's pulse unless blank or injection is off.

        The decision is that of this edge's sample, taken before its pulse. dco_cycles counts the DCO's
        cycles from the previous edge's sample to this one's.
        """
        p = self.params

        # decision at the sampling instant
        level = p.amplitude * math.sin(2 * math.pi * self.phase) + p.bbpd_offset
        if p.bbpd_noise:
            level += p.bbpd_noise * self._normal()
        decision = int(level > 0)

        # pulse of this edge
        before = self.phase
        injected = self.codes["inj_en"] and not blank
        if injected:
            self.phase -= pulse_shift(self.phase, self.f_dco, self.delay, self.g)

        # free run to the next sampling instant
        self.phase += N_DIV * self.epsilon
        if p.dco_jitter:
            self.phase += p.dco_jitter * self.f_dco * self._normal()
        cycles, self._cycles = self._cycles, N_DIV + self.phase - before

        # whole-cycle slips, with half a cycle of hysteresis so a lock on the other crossing is not counted
        slipped = False
        while self.phase - self.anchor > 0.75:
            self.anchor += 1
            self.slips += 1
            slipped = True
        while self.phase - self.anchor < -0.75:
            self.anchor -= 1
            self.slips += 1
            slipped = True
        self.edges += 1
        return Edge(decision, cycles, slipped, injected)
