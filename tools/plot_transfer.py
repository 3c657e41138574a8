"""Transfer curves for the datasheet from a sign-off run's post logs.

Usage: python3 tools/plot_transfer.py RUN_FOLDER LABEL
RUN_FOLDER is the spec folder of a sign-off run (build/signoff/tdc/spec); LABEL names that run
in the figure. Writes doc/fine_transfer.png and doc/coarse_transfer.png.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from tdc import conversions, stimulus  # noqa: E402
from tdc.mapping import MAP_CONSTANT  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LINE = re.compile(r"sample\s+(\d+): delay ([+-][\d.]+) ps, code (\d+)")


def read_codes(path):
    codes = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                codes[int(match.group(1))] = int(match.group(3))
    return codes


def plot(run_folder, label, range_name):
    bench = stimulus.BENCHES[range_name]
    delays = np.array(stimulus.ramp(range_name))
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        path = os.path.join(run_folder, bench.name, corner, "post.log")
        if not os.path.exists(path):
            print(f"{path}: missing, {corner} left out")
            continue
        codes = read_codes(path)
        if len(codes) != len(delays):
            print(f"{path}: {len(codes)} of {len(delays)} codes, {corner} left out")
            continue
        values = [codes[i] for i in range(len(delays))]
        transfer.plot(delays * 1e9, values, "o-", markersize=3, label=corner)
        lsb_error = conversions.endpoint_errors(values, delays, MAP_CONSTANT[range_name],
                                                stimulus.LSB[range_name])
        error.plot(delays * 1e9, lsb_error, "o-", markersize=3, label=corner)
    transfer.set_xlabel("delay STOP - START (ns)")
    transfer.set_ylabel("code")
    transfer.grid(True, alpha=0.3)
    transfer.legend()
    error.axhline(1.5, color="gray", linestyle="--", linewidth=0.8)
    error.axhline(-1.5, color="gray", linestyle="--", linewidth=0.8)
    error.set_xlabel("delay STOP - START (ns)")
    error.set_ylabel("error after map and endpoint fit (LSB)")
    error.grid(True, alpha=0.3)
    figure.suptitle(f"{range_name} range, schematic with the extracted array, {label}", fontsize=9)
    figure.tight_layout()
    out = os.path.join(os.path.dirname(__file__), "..", "doc", f"{range_name}_transfer.png")
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 tools/plot_transfer.py RUN_FOLDER LABEL")
    for range_name in ("fine", "coarse"):
        plot(argv[1], argv[2], range_name)


if __name__ == "__main__":
    main(sys.argv)
