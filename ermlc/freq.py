"""Waveform measurements on ngspice ``wrdata`` output: frequency, amplitude,
start-up time (t90) and supply pushing.

All waveform functions take the differential signal ``v`` (centred on 0 V)
sampled at strictly increasing times ``t`` (seconds)."""

import math

import numpy as np


class NoOscillation(ValueError):
    """The waveform does not oscillate (too few cycles or too small)."""


def read_wrdata(path):
    """Read an ngspice ``wrdata`` file written with ``wr_singlescale`` and
    ``wr_vecnames``. Returns {name: array}; the first key is the scale.
    A repeated name (the noise plot lists ``frequency`` twice) keeps its
    first column. Raises FileNotFoundError or ValueError."""
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names, rows = lines[0], lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    for k, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{k}: {len(row)} values for {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise ValueError(f"{path}: non-numeric value ({exc})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in data")
    out = {}
    for i, name in enumerate(names):
        out.setdefault(name, data[:, i])
    return out


def _tv(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("t and v must be 1-D arrays of equal length (>= 3)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    return t, v


def crossings(t, v, level=0.0, edge="rising"):
    """Times where v crosses ``level`` ("rising" or "falling"), linearly
    interpolated between samples."""
    t, v = _tv(t, v)
    d = v - level
    if edge == "rising":
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "falling":
        i = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


def _last_cycles(t, v, cycles):
    """Rising crossings bounding the last ``cycles`` periods, and the
    per-period (max - min) / 2."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    cycles = int(cycles)
    tc = crossings(t, v, 0.0, "rising")
    if len(tc) < cycles + 1:
        raise NoOscillation(f"{len(tc)} rising crossings, need {cycles + 1}")
    tc = tc[-cycles - 1:]
    t, v = _tv(t, v)
    k = np.searchsorted(tc, t, side="right") - 1  # period index of each sample
    peaks = np.empty(cycles)
    for n in range(cycles):
        seg = v[k == n]
        if seg.size == 0:
            raise NoOscillation("a period holds no samples")
        peaks[n] = (seg.max() - seg.min()) / 2
    return tc, peaks


def frequency(t, v, cycles=20, min_amplitude=1e-3):
    """Frequency (Hz) over the last ``cycles`` whole periods."""
    tc, peaks = _last_cycles(t, v, cycles)
    if peaks.mean() < min_amplitude:
        raise NoOscillation(f"amplitude {peaks.mean():.3g} V < {min_amplitude} V")
    return len(peaks) / (tc[-1] - tc[0])


# Largest frequency change allowed between the last two windows of a run whose frequency is
# judged: 0.5 MHz is a tenth of what the pushing limit (30 MHz/V) allows over 1.71 to 1.89 V.
SETTLED_HZ = 0.5e6


def settled_frequency(t, v, cycles=20, tolerance=SETTLED_HZ):
    """Frequency over the last ``cycles`` periods; ValueError if the ``cycles`` periods
    before them give a frequency more than ``tolerance`` (Hz) away: the run is still
    settling and the figure would depend on its length."""
    last = frequency(t, v, cycles)
    edges = crossings(t, v, 0.0, "rising")
    if len(edges) < 2 * cycles + 1:
        raise NoOscillation(f"{len(edges)} rising crossings, need {2 * cycles + 1}")
    before = cycles / (edges[-cycles - 1] - edges[-2 * cycles - 1])
    if abs(last - before) > tolerance:
        raise ValueError(f"not settled: {before / 1e9:.5f} then {last / 1e9:.5f} GHz")
    return last


def amplitude(t, v, cycles=20):
    """Peak amplitude (V): mean of (max - min) / 2 over the last periods."""
    return float(_last_cycles(t, v, cycles)[1].mean())


def steady_amplitude(t, v, cycles=20, flatness=0.01, min_amplitude=0.3):
    """Amplitude of a settled oscillation; ValueError if the per-period peaks
    vary by more than ``flatness`` (relative), NoOscillation if too small."""
    peaks = _last_cycles(t, v, cycles)[1]
    amp = peaks.mean()
    if amp < min_amplitude:
        raise NoOscillation(f"amplitude {amp:.3g} V < {min_amplitude} V")
    spread = (peaks.max() - peaks.min()) / amp
    if spread > flatness:
        raise ValueError(f"not settled: peaks vary by {spread:.2%} > {flatness:.2%}")
    return float(amp)


def envelope(t, v):
    """(times, peaks): the largest |v| in each half cycle between crossings."""
    t, v = _tv(t, v)
    tc = np.sort(np.concatenate([crossings(t, v, 0.0, "rising"),
                                 crossings(t, v, 0.0, "falling")]))
    times, peaks = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        idx = np.nonzero((t > a) & (t < b))[0]
        if idx.size:
            j = idx[np.argmax(np.abs(v[idx]))]
            times.append(t[j])
            peaks.append(abs(v[j]))
    return np.array(times), np.array(peaks)


def t90(t, v, t_enable, final):
    """Time from ``t_enable`` to the last upward crossing of 0.9 * final by
    the envelope (linear between envelope points)."""
    if not final > 0:
        raise ValueError(f"final amplitude must be > 0, got {final}")
    te, pk = envelope(t, v)
    level = 0.9 * final
    if pk.size == 0 or pk.max() < level:
        raise NoOscillation(f"envelope never reaches {level:.3g} V")
    up = np.nonzero((pk[:-1] < level) & (pk[1:] >= level))[0]
    if up.size == 0:
        raise ValueError("envelope already above 90 % at its first point")
    i = up[-1]
    tx = te[i] + (te[i + 1] - te[i]) * (level - pk[i]) / (pk[i + 1] - pk[i])
    if tx < t_enable:
        raise ValueError(f"90 % reached at {tx:.4g} s, before enable at {t_enable:.4g} s")
    return float(tx - t_enable)


def pushing(f_low, f_high, v_low, v_high):
    """Supply pushing |df| / |dV| in MHz/V (frequencies in Hz)."""
    vals = (f_low, f_high, v_low, v_high)
    if any(x is None for x in vals):
        raise ValueError(f"missing value in {vals}")
    try:
        f_low, f_high, v_low, v_high = (float(x) for x in vals)
    except (TypeError, ValueError):
        raise ValueError(f"non-numeric value in {vals}") from None
    if not all(math.isfinite(x) for x in (f_low, f_high, v_low, v_high)):
        raise ValueError(f"non-finite value in {vals}")
    if f_low == f_high:
        raise ValueError("identical frequencies: the second measure probably failed")
    if v_low == v_high:
        raise ValueError("identical voltages")
    return abs(f_high - f_low) / abs(v_high - v_low) / 1e6
