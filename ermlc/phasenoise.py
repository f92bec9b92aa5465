"""Phase-noise estimate after Hajimiri and Lee"""

import math
import re

import numpy as np

from .freq import NoOscillation, _last_cycles, _tv, amplitude, frequency, read_wrdata  # noqa: F401

# Suffixes ngspice appends to a device's total noise for its parts
# (MOS by '.', resistors by '_').
PART_SUFFIXES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                 "rbps", "rbsb", "rd", "rg", "rs", "thermal")
SPECTRA = ("inoise_spectrum", "onoise_spectrum")
RSS_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23


def _is_part(name, present):
    for suf in PART_SUFFIXES:
        for sep in "._":
            tail = sep + suf
            if name.endswith(tail) and name[: -len(tail)] in present:
                return True
    return False


def _device_totals(names):
    """Columns that are device totals: not a spectrum, and not another
    column extended by '.' or '_' plus a part suffix."""
    present = set(names)
    return [n for n in names if n not in SPECTRA and not _is_part(n, present)]


def _noise_row(path, frequency):
    """Checked columns of a .noise file, its device totals and the row nearest ``frequency``."""
    data = read_wrdata(path)
    names = list(data)
    scale = names[0]
    if scale != "frequency":
        raise ValueError(f"{path}: scale is {scale!r}, not 'frequency'")
    for col in SPECTRA:
        if col not in data:
            raise ValueError(f"{path}: missing column {col}")
    onoise = data["onoise_spectrum"]
    if np.any(onoise <= 0) or np.any(data["inoise_spectrum"] <= 0):
        raise ValueError(f"{path}: non-positive noise spectrum")
    totals = _device_totals(names[1:])
    if not totals:
        raise ValueError(f"{path}: no device noise columns")
    rss = np.sqrt(sum(data[c] ** 2 for c in totals))
    err = np.abs(rss / onoise - 1)
    if err.max() > RSS_TOLERANCE:
        k = int(err.argmax())
        raise ValueError(f"{path}: device totals RSS {rss[k]:.4g} vs onoise_spectrum "
                         f"{onoise[k]:.4g} at {data[scale][k]:.4g} Hz")
    f = data[scale]
    if not f.min() <= frequency <= f.max():
        raise ValueError(f"{path}: {frequency:.4g} Hz outside {f.min():.4g}..{f.max():.4g} Hz")
    return data, totals, int(np.argmin(np.abs(f - frequency)))


def read_noise(path, frequency):
    """{device column: differential current noise density (A^2/Hz)} at the
    row nearest ``frequency`` (Hz): i_n^2 = (onoise_n * inoise / onoise)^2."""
    data, totals, k = _noise_row(path, frequency)
    gain = data["inoise_spectrum"][k] / data["onoise_spectrum"][k]  # A/V
    return {c: float((data[c][k] * gain) ** 2) for c in totals}


def _flicker_column(name, names):
    for column in (name + ".1overf", name + "_1overf"):
        if column in names:
            return column
    return None


def read_supply_noise(path, frequency, resistance, include, exclude=None):
    """Supply current noise at the row nearest ``frequency`` (Hz) from a .noise run whose
    output is the voltage across a series supply resistor of ``resistance`` (ohm).

    Returns ({device: A^2/Hz}, flicker part of their sum in A^2/Hz) for the device totals
    that match the regular expression ``include`` and not ``exclude``."""
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"resistance must be > 0 and finite, got {resistance}")
    data, totals, k = _noise_row(path, frequency)
    chosen = [c for c in totals if re.search(include, c)
              and not (exclude and re.search(exclude, c))]
    if not chosen:
        raise ValueError(f"{path}: no device matches {include!r}")
    densities = {c: float((data[c][k] / resistance) ** 2) for c in chosen}
    flicker = 0.0
    for c in chosen:
        column = _flicker_column(c, data)
        if column is not None:
            flicker += float((data[column][k] / resistance) ** 2)
    return densities, flicker


def fundamental(t, v, cycles=20):
    """Amplitude (V) of the fundamental of v over the last ``cycles`` whole
    periods, by the Fourier integral on the simulator's own time steps."""
    t, v = _tv(t, v)
    tc, _ = _last_cycles(t, v, cycles)
    inside = (t > tc[0]) & (t < tc[-1])
    # the window's ends are zero crossings, where v = 0 by construction
    tw = np.concatenate(([tc[0]], t[inside], [tc[-1]]))
    vw = np.concatenate(([0.0], v[inside], [0.0]))
    span = tc[-1] - tc[0]
    x = 2 * math.pi * cycles * (tw - tc[0]) / span
    a = 2 * np.trapezoid(vw * np.cos(x), tw) / span
    b = 2 * np.trapezoid(vw * np.sin(x), tw) / span
    return float(math.hypot(a, b))


def isf_rms2(t, v, cycles=20):
    """Gamma_rms^2 of charge injected across an LC tank, from its steady
    waveform: 0.5 * (V_peak / V_1)^2, V_1 the fundamental.

    The tank filters the harmonics of the active devices' current, so a kick
    of charge moves the phase by its projection on the fundamental, and the
    ISF is V_peak / V_1 times a sine. The trajectory form f'/(f'^2 + f''^2)
    weights a harmonic n by n^2: on the ermlc tank at tt (third harmonic at
    -32 dB) it read 0.66, this form 0.52, and charge kicks at 12 phases of an
    ngspice transient 0.51."""
    frequency(t, v, cycles)  # raises NoOscillation
    v_peak = amplitude(t, v, cycles)
    return 0.5 * (v_peak / fundamental(t, v, cycles)) ** 2


def cycle_mean(t, v, x, cycles=20):
    """Mean of x over the last ``cycles`` whole periods of v (trapezoidal in time)."""
    t, v = _tv(t, v)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise ValueError("x must be finite and as long as t")
    tc, _ = _last_cycles(t, v, cycles)
    inside = (t > tc[0]) & (t < tc[-1])
    tw = np.concatenate(([tc[0]], t[inside], [tc[-1]]))
    xw = np.concatenate(([np.interp(tc[0], t, x)], x[inside], [np.interp(tc[-1], t, x)]))
    return float(np.trapezoid(xw, tw) / (tc[-1] - tc[0]))


def tank_capacitance(f0, inductance):
    """C = 1 / ((2 pi f0)^2 L)."""
    if not (f0 > 0 and inductance > 0):
        raise ValueError("f0 and inductance must be > 0")
    return 1.0 / ((2 * math.pi * f0) ** 2 * inductance)


# L(f_off) = 10 log10( sum_n(i_n^2/df) Gamma_rms^2 / (8 pi^2 f_off^2 q_max^2) ),
# q_max = C_tank V_peak (A. Hajimiri, T. H. Lee, "A general theory of phase noise in
# electrical oscillators", IEEE JSSC 33(2), 1998). The densities are referred to a
# differential current across the tank.
def phase_noise_dbc(densities, gamma_rms2, f_offset, v_peak, c_tank):
    """L(f_offset) in dBc/Hz; densities: dict or float in A^2/Hz."""
    vals = list(densities.values()) if isinstance(densities, dict) else [densities]
    if any(not (d >= 0 and math.isfinite(d)) for d in vals):
        raise ValueError(f"bad noise density in {vals}")
    total = float(sum(vals))
    for name, x in (("total density", total), ("gamma_rms2", gamma_rms2),
                    ("f_offset", f_offset), ("v_peak", v_peak), ("c_tank", c_tank)):
        if not (x > 0 and math.isfinite(x)):
            raise ValueError(f"{name} must be > 0 and finite, got {x}")
    q_max = c_tank * v_peak
    return 10 * math.log10(total * gamma_rms2 / (8 * math.pi ** 2 * f_offset ** 2 * q_max ** 2))


def leeson_dbc(f0, f_offset, q, p_signal, noise_factor, temp_k):
    """Leeson's L(f_offset) in dBc/Hz: 2FkT/P_s * (f0 / (2 Q f_offset))^2."""
    for name, x in (("f0", f0), ("f_offset", f_offset), ("q", q), ("p_signal", p_signal),
                    ("noise_factor", noise_factor), ("temp_k", temp_k)):
        if not (x > 0 and math.isfinite(x)):
            raise ValueError(f"{name} must be > 0 and finite, got {x}")
    if noise_factor < 1:
        raise ValueError(f"noise factor {noise_factor} < 1")
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temp_k / p_signal
                           * (f0 / (2 * q * f_offset)) ** 2)


def _finite(name, value):
    if isinstance(value, (str, bytes, bool)):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def tail_gain(f_plus, f_minus, i_plus, i_minus):
    """Kit = df/dItail (Hz/A) from two runs with the tail current moved."""
    f_plus, f_minus = _finite("f_plus", f_plus), _finite("f_minus", f_minus)
    i_plus, i_minus = _finite("i_plus", i_plus), _finite("i_minus", i_minus)
    if not (f_plus > 0 and f_minus > 0):
        raise ValueError(f"frequencies must be > 0, got {f_plus} and {f_minus}")
    # An equal pair means that one measure failed or the step never reached the tail.
    if f_plus == f_minus:
        raise ValueError(f"both runs at {f_plus:.6g} Hz: the step did not move the frequency")
    if i_plus == i_minus:
        raise ValueError(f"both runs at {i_plus:.6g} A: the step did not move the current")
    return (f_plus - f_minus) / (i_plus - i_minus)


def tail_fm_dbc(kit, density, f_offset):
    """Tail current noise turned into FM: 10 log10(Kit^2 S_i / (2 f_off^2)) in dBc/Hz,
    with S_i the one-sided density (A^2/Hz) at the offset."""
    kit = _finite("kit", kit)
    density = _finite("tail current density", density)
    f_offset = _finite("f_offset", f_offset)
    if kit == 0:
        raise ValueError("kit is zero")
    if not density > 0:
        raise ValueError(f"tail current density must be > 0, got {density}")
    if not f_offset > 0:
        raise ValueError(f"f_offset must be > 0, got {f_offset}")
    return 10 * math.log10(kit ** 2 * density / (2 * f_offset ** 2))


def power_sum_dbc(*terms):
    """Sum of phase-noise terms in dBc/Hz as powers."""
    if not terms:
        raise ValueError("no terms to add")
    values = [_finite("term", term) for term in terms]
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def estimate(noise_path, t, v, f0, inductance, f_offset=3e6):
    """Phase noise estimate from a noise file and a steady waveform."""
    densities = read_noise(noise_path, f0)
    gamma = isf_rms2(t, v)
    v_peak = amplitude(t, v)
    c_tank = tank_capacitance(f0, inductance)
    top = sorted(densities.items(), key=lambda kv: -kv[1])[:3]
    return {
        "l_dbc": phase_noise_dbc(densities, gamma, f_offset, v_peak, c_tank),
        "f0": f0, "f_offset": f_offset, "v_peak": v_peak, "v_fund": fundamental(t, v),
        "c_tank": c_tank, "gamma_rms2": gamma, "density": sum(densities.values()),
        "densities": densities, "top": top,
    }
