#!/usr/bin/env python3
"""Draw the output's phase noise by source from the params.json that the model bench writes in its run folder."""
import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
from ilcmbench.modelbench import BUDGET_JITTER, F_REF, INJECTED_SHARE, N_DIV, PULSE_DEFAULT  # noqa: E402
from model import closed_loop  # noqa: E402
from model.loop_model import ParameterError, Parameters  # noqa: E402

F_OUT = N_DIV * F_REF
BAND = (10e3, 40e6)
OFFSETS = (10e3, 1e9)
AGREEMENT = 0.01

# The DCO follows the reference path's edges only below the injection bandwidth.
FOLLOWED = "path edges"
NAMES = {"path edges": "reference path edges", "cml buffer": "CML buffer", "bias and supply": "bias and supply"}


class PhaseNoiseError(ValueError):
    pass


def read_params(path):
    try:
        params = Parameters.from_json(path)
    except (ParameterError, TypeError) as error:
        raise PhaseNoiseError(str(error)) from error
    if params.dco_jitter <= 0:
        raise PhaseNoiseError(f"{path}: no DCO jitter figure")
    half = params.notes.get("half_period") if isinstance(params.notes, dict) else None
    if not isinstance(half, (int, float)) or not 0 < half < 1e-9:
        raise PhaseNoiseError(f"{path}: no half period of the preset DCO in its notes")
    return params


def injection_bandwidth(params):
    """(f_inj, beta) at the default pulse code, as the model bench takes them for rj_dco."""
    f_inj, beta = closed_loop.injection_bandwidth(params, PULSE_DEFAULT, F_REF, params.notes["half_period"],
                                                  INJECTED_SHARE)
    if beta is None or not 0 < beta < 1:
        raise PhaseNoiseError(f"g at pulse code {PULSE_DEFAULT} gives no injection bandwidth (beta {beta})")
    return f_inj, beta


def dco_psd(f, sigma, f_inj):
    """One-sided timing PSD (s^2/Hz) of the free-running random walk, high-passed by injection."""
    f = np.asarray(f, dtype=float)
    return sigma ** 2 * F_REF / (2 * math.pi ** 2) / (f ** 2 + f_inj ** 2)


def white_psd(f, rms, corner=None, band=BAND):
    """Flat timing noise that integrates to rms over band, optionally low-passed at corner.

    The low-passed shape is scaled up so that the band still holds the whole rms, to keep the
    sum equal to the model bench's rj_added.
    """
    f = np.asarray(f, dtype=float)
    low, high = band
    if corner is None:
        return np.full_like(f, rms ** 2 / (high - low))
    weight = corner * (math.atan(high / corner) - math.atan(low / corner))
    return rms ** 2 / weight * corner ** 2 / (f ** 2 + corner ** 2)


def phase_noise_dbc(timing_psd, f_out=F_OUT):
    """Single-sideband L(f) in dBc/Hz of a carrier at f_out from a one-sided timing PSD."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


def integrated_rms(psd, band=BAND, points=4001):
    f = np.geomspace(band[0], band[1], points)
    return math.sqrt(float(np.trapezoid(psd(f), f)))


def sources(params):
    """(f_inj, beta, {label: timing PSD}) with the DCO first."""
    f_inj, beta = injection_bandwidth(params)
    unmatched = set(NAMES) ^ set(BUDGET_JITTER)
    if unmatched:
        raise PhaseNoiseError(f"the budget terms {sorted(unmatched)} are not those of the model bench")
    terms = {"DCO, free-running walk above f_inj": lambda f: dco_psd(f, params.dco_jitter, f_inj)}
    for name, rms in BUDGET_JITTER.items():
        corner = f_inj if name == FOLLOWED else None
        label = f"{NAMES[name]} (budget figure" + (", below f_inj)" if corner else ")")
        terms[label] = lambda f, rms=rms, corner=corner: white_psd(f, rms, corner)
    return f_inj, beta, terms


def summarize(params):
    """Integrated jitter of every source and the sum; fails when the DCO term leaves rj_from_dco."""
    f_inj, beta, terms = sources(params)
    rms = {label: integrated_rms(psd) for label, psd in terms.items()}
    rms["sum"] = integrated_rms(lambda f: sum(psd(f) for psd in terms.values()))

    expected = closed_loop.rj_from_dco(params.dco_jitter, F_REF, f_inj)
    dco = next(iter(rms.values()))
    if not abs(dco / expected - 1) <= AGREEMENT:
        raise PhaseNoiseError(f"the DCO term integrates to {dco * 1e12:.4f} ps, rj_from_dco gives "
                              f"{expected * 1e12:.4f} ps")
    return f_inj, beta, terms, rms


def plot(path, params, f_inj, terms, rms):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(OFFSETS[0], OFFSETS[1], 400)
    figure, axis = plt.subplots(figsize=(7.5, 4.6))
    axis.axvspan(*BAND, color="0.93", label="integration band 10 kHz to 40 MHz")
    styles = ["-", "--", "-.", ":"]
    for (label, psd), style in zip(terms.items(), styles):
        axis.semilogx(f, phase_noise_dbc(psd(f)), style, label=f"{label}, {rms[label] * 1e12:.3f} ps rms")
    total = sum(psd(f) for psd in terms.values())
    axis.semilogx(f, phase_noise_dbc(total), color="k", linewidth=2, label=f"sum, {rms['sum'] * 1e12:.3f} ps rms")
    axis.axvline(f_inj, color="0.5", linewidth=0.8)
    axis.annotate(f"f_inj {f_inj / 1e6:.2f} MHz", (f_inj, 0.97), xycoords=("data", "axes fraction"),
                  fontsize=7, ha="left", va="top", xytext=(3, 0), textcoords="offset points")

    axis.set_xlim(*OFFSETS)
    axis.set_xlabel("offset from the 4 GHz carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Estimate from the impulse sensitivity and .noise of the {params.source}, plus budget "
                   "figures\nthat are not simulated noise; not from a noisy transient", fontsize=8)
    figure.suptitle(f"Output phase noise by source at {params.corner} (tools/plot_phase_noise.py)", fontsize=11)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="?", default=os.path.join(ROOT, "build", "runs", "model_tt", "params.json"))
    parser.add_argument("--out", default=None, help="default doc/img/phase_noise_CORNER.png")
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
        f_inj, beta, terms, rms = summarize(params)
    except PhaseNoiseError as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1

    print(f"# {params.source}: dco_jitter {params.dco_jitter * 1e15:.2f} fs, beta {beta:.4f} at pulse code "
          f"{PULSE_DEFAULT}, f_inj {f_inj / 1e6:.3f} MHz")
    print("# estimate from .noise and the impulse sensitivity, not from a noisy transient; the path, CML buffer "
          "and bias terms are budget figures")
    for label, value in rms.items():
        print(f"{label}: {value * 1e12:.4f} ps rms, 10 kHz to 40 MHz")
    out = args.out or os.path.join(ROOT, "doc", "img", f"phase_noise_{params.corner}.png")
    plot(out, params, f_inj, terms, rms)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
