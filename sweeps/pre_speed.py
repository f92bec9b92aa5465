"""Toggle limit of the prescaler from the pre_speed sweep's runs"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ermlc import freq  # noqa: E402

SETTLE = 3e-9
# as the deck names its runs
FREQUENCIES = ("2.7e9", "2.8e9", "2.9e9", "3.0e9", "3.1e9", "3.2e9", "3.4e9", "3.6e9")


def count_error(path, vdd):
    """Clock periods less 16 fdiv periods over whole fdiv periods after the settling time."""
    data = freq.read_wrdata(path)
    keep = data["time"] > SETTLE
    t, clock, divided = data["time"][keep], data["v(tp)"][keep], data["v(fdiv)"][keep]
    edges = freq.crossings(t, divided - vdd / 2)
    if len(edges) < 3:
        return None, len(edges)
    clocks = freq.crossings(t, clock - 0.9)
    periods = np.count_nonzero((clocks >= edges[0]) & (clocks < edges[-1]))
    return periods - 16 * (len(edges) - 1), len(edges) - 1


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = sorted(glob.glob(os.path.join(folder, "pre_speed_*.txt")))
    if len(found) != len(FREQUENCIES):
        sys.exit(f"pre_speed: {len(found)} runs, {len(FREQUENCIES)} expected")

    # the highest frequency up to which every point divides exactly
    fmax = 0.0
    for name in FREQUENCIES:
        f = float(name)
        error, periods = count_error(os.path.join(folder, f"pre_speed_{name}.txt"), vdd)
        if error is None:
            print(f"{f / 1e9:.2f} GHz: {periods + 1} fdiv edges, too few")
        else:
            print(f"{f / 1e9:.2f} GHz: error {error} over {periods} fdiv periods")
        if error != 0:
            break
        fmax = f
    print(f"fmax_ghz = {fmax / 1e9:.2f}")


if __name__ == "__main__":
    main()
