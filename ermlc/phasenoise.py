"""Phase noise in the 1/f^2 region by Hajimiri and Lee's theory:

    L(f_off) = 10 log10( sum_n(i_n^2/df * Gamma_rms^2) / (8 pi^2 f_off^2 q_max^2) ),
    q_max = C_tank * V_peak

(A. Hajimiri, T. H. Lee, "A general theory of phase noise in electrical
oscillators", IEEE JSSC 33(2), 1998). Device current noise comes from an
ngspice noise analysis whose input is a differential AC current source across
the tank; Gamma_rms^2 from the tank waveform's fundamental (see isf_rms2)."""

import math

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


def read_noise(path, frequency):
    """{device column: differential current noise density (A^2/Hz)} at the
    row nearest ``frequency`` (Hz): i_n^2 = (onoise_n * inoise / onoise)^2."""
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
    k = int(np.argmin(np.abs(f - frequency)))
    gain = data["inoise_spectrum"][k] / onoise[k]  # A/V
    return {c: float((data[c][k] * gain) ** 2) for c in totals}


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


def tank_capacitance(f0, inductance):
    """C = 1 / ((2 pi f0)^2 L)."""
    if not (f0 > 0 and inductance > 0):
        raise ValueError("f0 and inductance must be > 0")
    return 1.0 / ((2 * math.pi * f0) ** 2 * inductance)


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
