#!/usr/bin/env python3
"""Injection phase response g at chosen pulse codes, transistor pulse generator into the transistor DCO."""
import argparse
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from ilcmbench import inject, modelbench, spice  # noqa: E402
from rundeck import corner_environment  # noqa: E402

F_REF_HIGH = 128.125e6


def describe(response):
    half = response.period
    point = inject.stable_point(response.coefficients(), half)
    low, high = inject.lock_range(response.coefficients(), half)
    if point is None:
        stable = "no stable point"
    else:
        # the model's injection bandwidth, every edge injecting, at the highest reference
        bandwidth = -math.log(1 - point[1]) * F_REF_HIGH / (2 * math.pi) if point[1] < 1 else math.inf
        stable = f"x {point[0] * 1e12:.2f} ps, beta {point[1]:.4f}, f_inj {bandwidth / 1e6:.2f} MHz"
    return (f"g at pulse code {response.pw} ({response.width * 1e12:.1f} ps): {stable}; "
            f"pull {low * 1e12:.2f} to {high * 1e12:.2f} ps an edge; amplitude {response.amplitude:.3f} V, "
            f"common mode {response.common_mode:.3f} V; {response.cpu_s:.0f} CPU s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--coarse", type=int, required=True, help="preset coarse code, as the model bench prints it")
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--codes", default="0,7", help="two pulse codes, measured in one run")
    parser.add_argument("--settle-ns", type=float, default=inject.SETTLE * 1e9,
                        help="run-in before the free window; the V_ct regulator needs about 28 ns")
    args = parser.parse_args()

    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ.update(corner_environment(args.corner))
    corner = spice.Corner(os.environ["SIGNOFF_CORNER"])
    codes = tuple(int(code) for code in args.codes.split(","))
    if len(codes) != 2:
        raise SystemExit("give exactly two pulse codes")
    workdir = os.path.join(ROOT, "build", "runs", f"inject_codes_{args.corner}_{codes[0]}_{codes[1]}")
    os.makedirs(workdir, exist_ok=True)

    inject.SETTLE = args.settle_ns * 1e-9

    # the model bench's pulse counts and its unloaded deck, with the free-running reference from its own run
    pulses = (modelbench.G_PULSES - 1, modelbench.G_PULSES)
    responses = inject.phase_responses(corner, workdir, args.coarse, args.fine, codes, pulses, name="inject",
                                       readers=False)
    for code in codes:
        print(f"# {corner.name}: " + describe(responses[code]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
