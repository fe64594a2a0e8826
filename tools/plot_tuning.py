#!/usr/bin/env python3
"""Draw the DCO tuning curves from the tuning.json that the dco bench writes in its run folder."""
import argparse
import json
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BANDS = 32
FINE_CODES = 512
OUTPUT_RANGE_GHZ = (3.90, 4.10)


class TuningError(ValueError):
    pass


def read_tuning(path):
    """(corner, source, bands, fine) from a tuning.json, frequencies in GHz."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        corner = str(record["corner"])
        netlist = str(record["netlist"])
        low = np.asarray(record["bands"]["f_fine_min_hz"], dtype=float) / 1e9
        high = np.asarray(record["bands"]["f_fine_max_hz"], dtype=float) / 1e9
        measured_bands = [int(code) for code in record["bands"]["measured"]]
        fine_coarse = int(record["fine"]["coarse"])
        fine = np.asarray(record["fine"]["f_hz"], dtype=float) / 1e9
        fine_measured = {int(code): float(value) / 1e9 for code, value in record["fine"]["measured"].items()}
    except OSError as error:
        raise TuningError(f"cannot read {path}: {error}") from error
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise TuningError(f"{path} is not a dco bench tuning record ({error!r})") from error

    if low.shape != (BANDS,) or high.shape != (BANDS,):
        raise TuningError(f"{path}: the band table needs {BANDS} codes at each fine end")
    if fine.shape != (FINE_CODES,):
        raise TuningError(f"{path}: the fine curve needs {FINE_CODES} codes")
    values = np.concatenate([low, high, fine, list(fine_measured.values())])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TuningError(f"{path}: a frequency is not finite and positive")
    if not measured_bands or not fine_measured:
        raise TuningError(f"{path}: no measured point")
    codes = measured_bands + list(fine_measured)
    if min(codes) < 0 or max(measured_bands) >= BANDS or max(fine_measured) >= FINE_CODES:
        raise TuningError(f"{path}: a measured code is out of range")

    # The bench writes the default netlist unless signoff hands it an extracted one.
    source = "schematic" if os.path.basename(os.path.dirname(netlist)) == "xschem" else "extracted"
    return corner, source, (low, high, measured_bands), (fine_coarse, fine, fine_measured)


def plot(path, corner, source, bands, fine):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    low, high, measured_bands = bands
    fine_coarse, fine_f, fine_measured = fine
    figure, (band_axis, fine_axis) = plt.subplots(1, 2, figsize=(9, 4))

    # band table
    codes = np.arange(BANDS)
    measured = np.isin(codes, measured_bands)
    band_axis.axhspan(*OUTPUT_RANGE_GHZ, color="0.9", label="output range 3.90 to 4.10 GHz")
    band_axis.vlines(codes, low, high, color="C0", linewidth=2)
    for ends, colour, side in ((low, "C0", "fine 0"), (high, "C1", "fine 511")):
        band_axis.plot(codes[measured], ends[measured], "o", color=colour, label=f"{side}, measured")
        band_axis.plot(codes[~measured], ends[~measured], "o", color=colour, markerfacecolor="white",
                       label=f"{side}, superposition")
    band_axis.set_xlabel("coarse code")
    band_axis.set_ylabel("frequency (GHz)")
    band_axis.set_title("Bands at fine codes 0 and 511", fontsize=10)
    band_axis.legend(fontsize=7)

    # fine curve
    fine_axis.plot(np.arange(FINE_CODES), fine_f, color="C2", label="superposition of units and bits")
    points = sorted(fine_measured)
    fine_axis.plot(points, [fine_measured[code] for code in points], "o", color="C3", markersize=4,
                   label="measured")
    fine_axis.set_xlabel("fine code")
    fine_axis.set_ylabel("frequency (GHz)")
    fine_axis.set_title(f"Fine bank at coarse code {fine_coarse}", fontsize=10)
    fine_axis.legend(fontsize=7)

    for axis in (band_axis, fine_axis):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"DCO tuning, dco bench at {corner}, {source} (tools/plot_tuning.py)", fontsize=11)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tuning", nargs="?", default=os.path.join(ROOT, "build", "runs", "dco_tt", "tuning.json"))
    parser.add_argument("--out", default=None, help="default doc/img/tuning_CORNER.png")
    args = parser.parse_args(argv)
    try:
        corner, source, bands, fine = read_tuning(args.tuning)
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    out = args.out or os.path.join(ROOT, "doc", "img", f"tuning_{corner}.png")
    plot(out, corner, source, bands, fine)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
