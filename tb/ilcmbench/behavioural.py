"""Behavioural oscillator and divider of the loop's settling run, fitted to the transistor blocks."""
from dataclasses import dataclass

import numpy as np

from . import measure

N_DIV = 32
HARMONICS = 2
# a harmonic of the pulse weight this close to a zero of its spectrum is not divided out
WEIGHT_FLOOR = 0.05
SWITCH_WIDTH = 0.05


@dataclass
class OscillatorFit:
    """What the settling run's oscillator takes from the transistor runs at its corner.

    epsilon is the free-running frequency's fractional offset from f0 = 32 f_ref at fine_code,
    slope the change per fine code. The tank is common_mode +- amplitude / 2 a side. The phase
    response is the Fourier fit of the delay a pulse gives the tank against x, the time from the
    nearest tank zero crossing to the pulse centre, period T_dco / 2; weights are the pulse weight's
    harmonics at 2 f0 and 4 f0, so the kernel that the oscillator integrates over a pulse returns
    the measured response. hold is the time before which the tank does not drift.
    """
    f_ref: float
    coarse: int
    fine_code: int
    epsilon: float
    slope: float
    amplitude: float
    common_mode: float
    delay_fit: tuple
    weights: tuple
    weight_area: float
    vdd: float
    hold: float = 0.0

    @property
    def f0(self):
        return N_DIV * self.f_ref

    def kernel(self):
        """Complex kernel coefficients K_k = G_k / W_k, k = 0 .. HARMONICS, in seconds."""
        a0, *rest = self.delay_fit
        coefficients = [complex(a0, 0.0)]
        for k in range(1, HARMONICS + 1):
            a, b = rest[2 * (k - 1)], rest[2 * (k - 1) + 1]
            weight = self.weights[k - 1]
            if abs(weight) < WEIGHT_FLOOR:
                coefficients.append(complex(a, -b))
            else:
                coefficients.append(complex(a, -b) / weight)
        return coefficients


def switch_weight(v_inj, vdd):
    """Share of the pulse that the oscillator applies at inj_n = v_inj, one while the switch is on."""
    return 0.5 * (1 - np.tanh((np.asarray(v_inj) - vdd / 2) / SWITCH_WIDTH))


def pulse_weights(time, v_inj, centre, f0, vdd):
    """Area (s) and harmonics at 2 k f0 of one pulse's weight, about its centre.

    time and v_inj hold one pulse of inj_n, centre is the midpoint of its vdd/2 crossings.
    """
    time, v_inj = measure._checked(time, v_inj)
    weight = switch_weight(v_inj, vdd)
    area = np.trapezoid(weight, time)
    if area <= 0:
        raise measure.MeasurementError("the pulse has no weight")
    tau = time - centre
    harmonics = tuple(complex(np.trapezoid(weight * np.exp(2j * np.pi * 2 * k * f0 * tau), time) / area)
                      for k in range(1, HARMONICS + 1))
    return area, harmonics


def oscillator_subckt(fit):
    """The fitted oscillator as a subcircuit with the DCO's ports.

    The tank is common_mode +- amplitude/2 sin(2 pi f0 (t - d)). The node dly holds d in ps; it
    integrates the free-running offset at the fine code on the lines and, while inj_n is low, the
    kernel at the tank's present phase. Coarse lines are loaded but not read, because the loop
    never moves the band in TRACK or ALIGN. The free-running term waits until hold, while the logic's
    lines leave the mid-rail that the bridges start from, so the tank's start phase is the one set.
    """
    f0 = fit.f0
    kernel = fit.kernel()
    vdd = fit.vdd
    code = ("(32 * (" + " + ".join(f"v(fine_t{i}, vss)" for i in range(15)) + ") + "
            + " + ".join(f"{2 ** i} * v(fine_b{i}, vss)" for i in range(5)) + f") / {vdd:.6g}")
    phase = f"{2 * np.pi * 2 * f0:.12e} * (time - 1e-12 * v(dly))"
    terms = [f"{kernel[0].real * 1e12:.6e}"]
    for k in range(1, HARMONICS + 1):
        coefficient = kernel[k] * 1e12
        terms.append(f"{coefficient.real:.6e} * cos({k} * {phase})")
        terms.append(f"{-coefficient.imag:.6e} * sin({k} * {phase})")
    weight = f"0.5 * (1 - tanh((v(inj_n, vss) - {vdd / 2:.6g}) / {SWITCH_WIDTH:g}))"
    lines = [
        ".subckt dco_behavioural vdd vss tank_p tank_n vbias inj_n coarse0 coarse1 coarse2 coarse3 coarse4",
        "+ " + " ".join(f"fine_t{i}" for i in range(15)),
        "+ " + " ".join(f"fine_b{i}" for i in range(5)) + " vct inj_well",
        f"* fitted at coarse {fit.coarse}, fine {fit.fine_code}: offset {fit.epsilon * 1e6:.2f} ppm, "
        f"slope {fit.slope * 1e6:.3f} ppm a code",
        f"bcode code vss v = {code}",
        "cdly dly 0 1",
        f"bdly 0 dly i = -1e12 * ({fit.epsilon:.9e} + {fit.slope:.9e} * (v(code, vss) - {fit.fine_code})) * (time > {fit.hold:.4e})"
        f" + ({' + '.join(terms)}) * {weight} / {fit.weight_area:.9e}",
        f"btankp tank_p vss v = {fit.common_mode:.6g} + {fit.amplitude / 2:.6g} * sin({2 * np.pi * f0:.12e} * (time - 1e-12 * v(dly)))",
        f"btankn tank_n vss v = {fit.common_mode:.6g} - {fit.amplitude / 2:.6g} * sin({2 * np.pi * f0:.12e} * (time - 1e-12 * v(dly)))",
        "* the switch's well sits at the tank's peak; the pulse generator takes its high level from it",
        f"bwell inj_well vss v = {fit.common_mode + fit.amplitude / 2:.6g}",
        "* gate loads of the drawn core on its lines",
        "cinj inj_n vss 20f",
    ]
    lines += [f"cline_c{i} coarse{i} vss 5f" for i in range(5)]
    lines += [f"cline_t{i} fine_t{i} vss 2f" for i in range(15)]
    lines += [f"cline_b{i} fine_b{i} vss 1f" for i in range(5)]
    lines.append(".ends dco_behavioural")
    return "\n".join(lines) + "\n"


DIVIDER = """.subckt divider_behavioural vdd vss tank_p tank_n div64
ain [%vd(tank_p tank_n)] [tank_d] divider_adc
ahigh [vdd] [high_d] divider_high
a1 high_d tank_d null null q1 qb1 divider_tff
a2 high_d q1 null null q2 qb2 divider_tff
a3 high_d q2 null null q3 qb3 divider_tff
a4 high_d q3 null null q4 qb4 divider_tff
a5 high_d q4 null null q5 qb5 divider_tff
a6 high_d q5 null null q6 qb6 divider_tff
aout [q6] [div64] divider_dac
.model divider_adc adc_bridge (in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divider_high adc_bridge (in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
.model divider_tff d_tff (clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model divider_dac dac_bridge (out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p)
.ends divider_behavioural
"""


def divider_subckt(vdd):
    """Divide-by-64 of the tank; the loop reads div64 only in BAND, so its delay is not fitted."""
    return DIVIDER.format(vdd=f"{vdd:.4g}", half=f"{vdd / 2:.4g}")
