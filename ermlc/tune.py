"""Tuning-range checks: band margin per capacitor-bank code, monotonic
varactor curves, code ranking and worst case over runs."""

import math

import numpy as np

BAND = (2.402e9, 2.483e9)  # Hz


def _finite(*xs):
    for x in xs:
        if x is None or not math.isfinite(float(x)):
            raise ValueError(f"non-finite value: {x!r}")


def margin_mhz(f_a, f_b, band=BAND):
    """Margin (MHz) of the range spanned by f_a and f_b (either order) over
    ``band``: min(f_max - band_high, band_low - f_min); negative if missed."""
    _finite(f_a, f_b, *band)
    f_min, f_max = sorted((float(f_a), float(f_b)))
    return min(f_max - band[1], band[0] - f_min) / 1e6


def check_monotonic(vtune, f):
    """Raise ValueError unless f falls strictly as vtune rises."""
    vtune = np.asarray(vtune, dtype=float)
    f = np.asarray(f, dtype=float)
    if vtune.ndim != 1 or vtune.shape != f.shape:
        raise ValueError("vtune and f must be 1-D and of equal length")
    if vtune.size < 3:
        raise ValueError(f"need at least 3 points, got {vtune.size}")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(f))):
        raise ValueError("NaN or inf in vtune or f")
    order = np.argsort(vtune, kind="stable")
    vtune, f = vtune[order], f[order]
    if np.any(np.diff(vtune) == 0):
        raise ValueError("repeated vtune value")
    bad = np.nonzero(np.diff(f) >= 0)[0]
    if bad.size:
        i = bad[0]
        raise ValueError(f"frequency does not fall from vtune={vtune[i]} "
                         f"({f[i]:.6g} Hz) to {vtune[i + 1]} ({f[i + 1]:.6g} Hz)")


def rank_codes(table, band=BAND):
    """Codes of {code: (f_low_vtune, f_high_vtune)} sorted best margin first
    (ties: lower code first)."""
    margins = {c: margin_mhz(fa, fb, band) for c, (fa, fb) in table.items()}
    return sorted(margins, key=lambda c: (-margins[c], c))


def worst(values):
    """The smallest of several figures; raises on an empty or non-finite list."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    _finite(*values)
    return min(values)


def resonance(f, imag_y):
    """Frequency (Hz) where the susceptance ``imag_y`` of a parallel tank
    rises through zero (inductive below, capacitive above), linearly
    interpolated. ``f`` must rise strictly; no crossing, or more than one,
    raises ValueError."""
    f = np.asarray(f, dtype=float)
    b = np.asarray(imag_y, dtype=float)
    if f.ndim != 1 or f.shape != b.shape or f.size < 3:
        raise ValueError("f and imag_y must be 1-D and of equal length (>= 3)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(b))):
        raise ValueError("NaN or inf in f or imag_y")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must rise strictly")
    up = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    down = np.nonzero((b[:-1] >= 0) & (b[1:] < 0))[0]
    if up.size != 1 or down.size:
        raise ValueError(f"{up.size} rising and {down.size} falling susceptance zeros "
                         f"from {f[0]:.4g} to {f[-1]:.4g} Hz, need exactly one rising")
    i = up[0]
    return float(f[i] + (f[i + 1] - f[i]) * b[i] / (b[i] - b[i + 1]))


def best(values):
    """The largest of several figures; raises on an empty or non-finite list."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    _finite(*values)
    return max(values)


def scale_ends(table, code, measured):
    """Scale every code's (f_low_vtune, f_high_vtune) in ``table`` by the ratio
    of ``measured`` to table[code], each tuning end by its own ratio. Used to
    move small-signal resonances onto the large-signal frequencies that one
    code's transients gave."""
    if code not in table:
        raise ValueError(f"code {code!r} is not in the table")
    if len(measured) != 2:
        raise ValueError("measured needs exactly two frequencies")
    _finite(*measured)
    for pair in table.values():
        _finite(*pair)
    reference = table[code]
    if min(*reference, *measured) <= 0:
        raise ValueError("frequencies must be positive")
    ratios = [float(m) / float(r) for m, r in zip(measured, reference)]
    return {c: (float(a) * ratios[0], float(b) * ratios[1]) for c, (a, b) in table.items()}
