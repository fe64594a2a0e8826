#!/usr/bin/env python3
"""Command benches of the ILCM: dco, divider, loop, model and step."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["dco", "divider", "loop", "loop-full", "model", "step"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--params", default=None, help="model: rerun the model rows from a saved parameter set")
    args = parser.parse_args()
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "runs", f"{args.bench}_{os.environ.get('SIGNOFF_CORNER', 'tt')}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if args.bench == "dco":
        from ilcmbench import dco
        return dco.main(workdir)
    if args.bench == "divider":
        from ilcmbench import divider
        return divider.main(workdir)
    if args.bench == "model":
        from ilcmbench import modelbench
        if args.params:
            return modelbench.replay(args.params)
        return modelbench.main(workdir)
    if args.bench == "step":
        from ilcmbench import step
        return step.main(workdir)
    from ilcmbench import loop
    if args.bench == "loop-full":
        return loop.main_full(workdir)
    return loop.main(workdir, plot=args.plot)


if __name__ == "__main__":
    sys.exit(main())
