"""The settling run's fitted oscillator: Fourier fit, pulse weights, kernel and stable point."""
import numpy as np
import pytest

from ilcmbench import behavioural, inject

F0 = 4e9
HALF = 0.5 / F0
VDD = 1.8


def rectangle(width):
    time = np.linspace(-200e-12, 200e-12, 4001)
    return time, np.where(np.abs(time) < width / 2, 0.0, VDD)


def test_pulse_weights_of_a_rectangle_are_its_width_and_sinc():
    width = 55e-12
    area, weights = behavioural.pulse_weights(*rectangle(width), 0.0, F0, VDD)
    assert area == pytest.approx(width, rel=0.01)
    for k, weight in enumerate(weights, start=1):
        argument = np.pi * 2 * k * F0 * width
        assert weight.real == pytest.approx(np.sin(argument) / argument, abs=0.01)
        assert abs(weight.imag) < 1e-3


def test_pulse_weights_see_an_offset_centre():
    time, value = rectangle(55e-12)
    _, centred = behavioural.pulse_weights(time, value, 0.0, F0, VDD)
    _, shifted = behavioural.pulse_weights(time, value, 10e-12, F0, VDD)
    assert np.angle(shifted[0]) == pytest.approx(np.angle(centred[0]) - 2 * np.pi * 2 * F0 * 10e-12, abs=1e-3)


def test_kernel_over_the_pulse_returns_the_measured_response():
    time, value = rectangle(55e-12)
    area, weights = behavioural.pulse_weights(time, value, 0.0, F0, VDD)
    measured = (-1e-12, 0.5e-12, 6e-12, 0.2e-12, -0.3e-12)
    fit = behavioural.OscillatorFit(f_ref=125e6, coarse=15, fine_code=200, epsilon=0.0, slope=45e-6, amplitude=0.6,
                                    common_mode=1.8, delay_fit=measured, weights=weights, weight_area=area, vdd=VDD)
    kernel = fit.kernel()
    weight = behavioural.switch_weight(value, VDD) / area
    for x_centre in np.linspace(-HALF / 2, HALF / 2, 7):
        x = x_centre + time
        applied = np.real(sum(kernel[k] * np.exp(2j * np.pi * 2 * k * F0 * x) for k in range(3)))
        assert np.trapezoid(applied * weight, time) == pytest.approx(
            float(inject.evaluate(measured, HALF, x_centre)[0]), abs=0.02e-12)


def test_oscillator_subcircuit_has_the_cores_ports_and_holds_its_start():
    time, value = rectangle(55e-12)
    area, weights = behavioural.pulse_weights(time, value, 0.0, F0, VDD)
    fit = behavioural.OscillatorFit(f_ref=125e6, coarse=15, fine_code=200, epsilon=1e-3, slope=45e-6, amplitude=0.6,
                                    common_mode=1.8, delay_fit=(0.0, 0.0, 6e-12, 0.0, 0.0), weights=weights,
                                    weight_area=area, vdd=VDD, hold=2e-9)
    text = behavioural.oscillator_subckt(fit)
    head = " ".join(line.lstrip("+ ") for line in text.splitlines()[:3])
    ports = ["vdd", "vss", "tank_p", "tank_n", "vbias", "inj_n"] + [f"coarse{i}" for i in range(5)] \
        + [f"fine_t{i}" for i in range(15)] + [f"fine_b{i}" for i in range(5)] + ["vct", "inj_well"]
    assert head.split()[2:] == ports
    assert "bwell inj_well vss v = 2.1\n" in text
    assert "(time > 2.0000e-09)" in text
    assert text.rstrip().endswith(".ends dco_behavioural")
