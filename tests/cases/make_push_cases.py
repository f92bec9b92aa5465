"""Generates the push_* case folders (synthetic wrdata files, not simulations).

Run from the project root: python3 tests/cases/make_push_cases.py
Each folder holds push_1.txt (1.71 V) and push_2.txt (1.89 V) in the columns the push deck
writes: time, vtank, vsupplied. Sines of 0.5 V peak, 16 samples a period, 45 periods.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = {
    # name: frequency of run 1 and run 2 in Hz (None: the run does not oscillate; "" : no file)
    "push_ok": (2.440e9, 2.441e9),
    "push_dead": (2.440e9, None),
    "push_same": (2.440e9, 2.440e9),
    "push_missing": (2.440e9, ""),
}


def write(path, f, supply):
    n = 45 * 16
    t = np.arange(1, n + 1) * (1 / 2.44e9 / 16)
    v = np.zeros_like(t) if f is None else 0.5 * np.sin(2 * np.pi * f * t)
    with open(path, "w") as fh:
        fh.write("time vtank vsupplied\n")
        for ti, vi in zip(t, v):
            fh.write(f"{ti:.9e} {vi:.9e} {supply:.4f}\n")


def main():
    for name, (f1, f2) in CASES.items():
        folder = os.path.join(HERE, name)
        os.makedirs(folder, exist_ok=True)
        for index, (f, supply) in enumerate(((f1, 1.71), (f2, 1.89)), start=1):
            if f != "":
                write(os.path.join(folder, f"push_{index}.txt"), f, supply)


if __name__ == "__main__":
    main()
