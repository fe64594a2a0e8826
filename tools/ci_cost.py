#!/usr/bin/env python3
"""CPU seconds that each bench run of a sign-off printed, summed per configuration."""
import argparse
import os
import re
import sys

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$")
LOGS = ("command.log", "run.log")


def printed_cpu(path):
    """The last whole-run cpu_s figure of one bench log, or None when it printed none."""
    value = None
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CPU_LINE.match(line.strip())
            if match:
                value = float(match.group(1))
    return value


def bench_runs(folder):
    """(run folder, cpu_s or None) for every bench log under a sign-off's output folder."""
    runs = []
    for directory, _, files in sorted(os.walk(folder)):
        # a fault's own run.log is signoff's, not a bench's
        if "spec" not in os.path.relpath(directory, folder).split(os.sep):
            continue
        for name in LOGS:
            if name in files:
                path = os.path.join(directory, name)
                runs.append((os.path.relpath(directory, folder), printed_cpu(path)))
                break
    return runs


def report(folder, wall_s=None):
    runs = bench_runs(folder)
    if not runs:
        raise SystemExit(f"no bench log under {folder}")

    groups = {}
    missing = []
    for run, cpu in runs:
        if cpu is None:
            missing.append(run)
            continue
        key = "/".join(run.split(os.sep)[:2])
        groups[key] = groups.get(key, 0.0) + cpu

    name = os.path.basename(os.path.normpath(folder))
    print(f"CPU seconds printed by the benches of {name}:")
    for key in sorted(groups):
        print(f"  {key:40s} {groups[key]:9.0f}")
    spec = sum(value for key, value in groups.items() if key.startswith("spec/"))
    total = sum(groups.values())
    print(f"  {'benches':40s} {spec:9.0f}")
    print(f"  {'fault reruns':40s} {total - spec:9.0f}")
    print(f"  {'total':40s} {total:9.0f} ({total / 60:.0f} CPU minutes)")
    for run in missing:
        print(f"  {run}: no cpu_s line in its log, not counted")
    if wall_s is not None:
        print(f"wall time of the sign-off: {wall_s:.0f} s ({wall_s / 60:.0f} minutes)")
    return total, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off's output folder, e.g. build/signoff/ilcm")
    parser.add_argument("--wall", type=float, help="the sign-off's wall time in seconds")
    args = parser.parse_args(argv)
    report(args.folder, args.wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
