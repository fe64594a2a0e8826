#!/usr/bin/env python3
"""Run one block deck at one corner in its own folder under build/runs."""
import argparse
import os
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tb"))
from ilcmbench import spice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tools"))
import terminal_probe  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "ilcm.toml")
STDCELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def signoff_corners(path=CONFIG):
    """The [[corner]] entries of a signoff configuration and the files it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners.update(signoff_corners(os.path.join(ROOT, name)))
    return corners


def corner_environment(name, vdd=None, temp=None, res=None, cap=None, seed=None):
    """SIGNOFF_* variables as signoff sets them for a command bench, with the crossings' overrides."""
    corners = signoff_corners()
    if name not in corners:
        raise SystemExit(f"corner {name} is not in {os.path.relpath(CONFIG, ROOT)} (has {', '.join(corners)})")
    entry = corners[name]
    values = {
        "CORNER": name,
        "PROCESS": entry["process"],
        "VDD": vdd if vdd is not None else entry["vdd"],
        "TEMP": temp if temp is not None else entry["temp"],
        "RES": res or entry.get("res", "typical"),
        "CAP": cap or entry.get("cap", "typical"),
    }
    if seed is not None:
        values["SEED"] = seed
    return {f"SIGNOFF_{key}": str(value) for key, value in values.items()}


def stdcell_include():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")
    path = os.path.join(kit, STDCELLS)
    if not os.path.exists(path):
        raise SystemExit(f"missing standard-cell netlist {path}")
    return f".include {path}\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res")
    parser.add_argument("--cap")
    parser.add_argument("--seed")
    parser.add_argument("--tag", default="")
    args = parser.parse_args()

    # Under signoff the header comes from its environment. Elsewhere the corner is taken from the
    # signoff configuration, so a deck sees the same process, supply and temperature.
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ.update(corner_environment(args.corner, args.vdd, args.temp, args.res, args.cap, args.seed))
    corner = spice.Corner(os.environ["SIGNOFF_CORNER"])

    name = os.path.splitext(os.path.basename(args.deck))[0]
    folder = os.path.join(ROOT, "build", "runs", f"{name}_{args.corner}{args.tag}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(corner.header())
    with open(os.path.join(folder, "stdcells.spice"), "w") as handle:
        handle.write(stdcell_include())
    shutil.copy(args.deck, os.path.join(folder, "deck.sp"))
    terminal_probe.write_probe(args.deck, folder)

    result = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder)
    log = os.path.join(folder, "deck.log")
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    print(text[-6000:])
    failed = result.returncode != 0 or not text or any(
        marker in text for marker in ("simulation(s) aborted", "Timestep too small", "\nError", "\nERROR"))
    if failed:
        print(f"run failed, see {os.path.relpath(log, ROOT)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
