"""Large-signal fits for the VCO model"""

import numpy as np

SAMPLES_PER_CYCLE = 200
VARACTOR_STEPS = 20
PHASES = 2048


class FitError(ValueError):
    """A waveform or a data set that a fit can't use."""


def resampled(time, x, frequency, periods, least=2, fine=False):
    """Uniform grid over the last PERIODS whole periods of x, the samples on it and its start.
    ngspice's time step is not uniform, so every phasor fit works on this grid. With fine, the
    grid is at least twice as dense as the record's own samples in the window."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    if time.shape != x.shape or time.size < least:
        raise FitError(f"time and signal differ in length or hold under {least} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(x))):
        raise FitError("waveform holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")
    if frequency <= 0 or periods < 1:
        raise FitError("frequency and periods must be positive")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise FitError(f"record shorter than {periods} periods")
    count = periods * SAMPLES_PER_CYCLE
    if fine:
        count = max(count, 2 * int(np.count_nonzero(time >= start)))
    grid = np.linspace(start, time[-1], count, endpoint=False)
    return grid, np.interp(grid, time, x), start


def harmonic(time, x, frequency, cycles, order=1):
    """Phasor of harmonic ORDER of x over the last CYCLES whole periods, and the mean over them."""
    grid, samples, _ = resampled(time, x, frequency, cycles)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * order * frequency * grid))
    return phasor, float(np.mean(samples))


def admittance(time, voltage, current, frequency, cycles):
    """Conductance and capacitance that a port presents at its fundamental: current into the
    port against the voltage across it."""
    v, _ = harmonic(time, voltage, frequency, cycles)
    i, _ = harmonic(time, current, frequency, cycles)
    if abs(v) == 0:
        raise FitError("no fundamental voltage at the port")
    y = i / v
    return float(y.real), float(y.imag / (2 * np.pi * frequency)), float(abs(v))


# core conductance: tanh negative conductance and linear loss

def _theta():
    return (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES


def tanh_current(v, gm, isat):
    return -isat * np.tanh(gm * v / isat)


def tanh_conductance(amplitude, gm, isat):
    """In-phase conductance of -isat tanh(gm v / isat) driven by amplitude sin(theta)."""
    theta = _theta()
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    current = tanh_current(amplitude[:, None] * np.sin(theta)[None, :], gm, isat)
    return 2 * np.mean(current * np.sin(theta)[None, :], axis=1) / amplitude


def fit_tanh(amplitudes, conductances):
    """(gm, isat, gloss) of G(A) = gloss + tanh_conductance(A, gm, isat), least squares over a
    grid in gm and isat that is narrowed about its best point, gloss solved at each point."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if amplitudes.size < 3 or amplitudes.size != conductances.size:
        raise FitError("the conductance fit needs three or more amplitudes")
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(conductances)):
        raise FitError("amplitudes must be positive and conductances finite")
    if np.all(conductances >= 0):
        raise FitError("no negative conductance: the core gives no gain")

    def solve(gm, isat):
        shape = tanh_conductance(amplitudes, gm, isat)
        gloss = float(np.mean(conductances - shape))
        return float(np.sum((conductances - shape - gloss) ** 2)), gloss

    log_gm, log_isat = np.log(1e-3), np.log(1e-4)
    span_gm, span_isat = np.log(1e3), np.log(1e3)
    best = None
    for _ in range(12):
        for a in np.linspace(log_gm, log_gm + span_gm, 25):
            for b in np.linspace(log_isat, log_isat + span_isat, 25):
                error, gloss = solve(np.exp(a), np.exp(b))
                if best is None or error < best[0]:
                    best = (error, a, b, gloss)
        _, a, b, _ = best
        span_gm, span_isat = span_gm / 4, span_isat / 4
        log_gm, log_isat = a - span_gm / 2, b - span_isat / 2
    _, a, b, gloss = best
    return float(np.exp(a)), float(np.exp(b)), gloss


# varactor

def varactor_grid(vgb):
    """Centres, step and width of the tanh steps that span a gate-to-body sweep."""
    vgb = np.asarray(vgb, dtype=float)
    count = VARACTOR_STEPS
    step = (vgb.max() - vgb.min()) / (count - 1)
    return vgb.min() + step * np.arange(count), step, 0.8 * step


def steps(v, centres, width):
    v = np.asarray(v, dtype=float)
    return 0.5 * (1 + np.tanh((v[..., None] - centres) / width))


def fit_varactor(vgb, capacitance):
    """(c_low, weights, centres, width) with C(V) = c_low + sum of weights times tanh steps,
    fitted to a C-V sweep (differential capacitance against gate-to-body voltage)."""
    vgb = np.asarray(vgb, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if vgb.size < 20 or vgb.size != capacitance.size:
        raise FitError("the C-V sweep needs twenty or more points")
    if np.any(np.diff(vgb) <= 0):
        raise FitError("the C-V sweep must rise in voltage")
    if not np.all(np.isfinite(capacitance)):
        raise FitError("C-V sweep holds NaN or inf")
    centres, _, width = varactor_grid(vgb)
    basis = np.concatenate([np.ones((vgb.size, 1)), steps(vgb, centres, width)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    return float(coefficients[0]), coefficients[1:], centres, width


def series_resistance(capacitance, conductance, frequency):
    """Series resistance a side of two varactors whose differential capacitance (the tuning
    part) and conductance are swept together: G = g0 + 2 omega^2 r C^2, by least squares."""
    capacitance = np.asarray(capacitance, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if capacitance.size < 3 or capacitance.size != conductance.size:
        raise FitError("the series-resistance fit needs three or more points")
    omega = 2 * np.pi * frequency
    basis = np.stack([np.ones_like(capacitance), 2 * omega ** 2 * capacitance ** 2], axis=1)
    (_, resistance), *_ = np.linalg.lstsq(basis, conductance, rcond=None)
    if not resistance > 0:
        raise FitError(f"varactor loss does not grow with its capacitance ({resistance:.3g} ohm)")
    return float(resistance)


def varactor_capacitance(v, c_low, weights, centres, width):
    return c_low + steps(v, centres, width) @ weights


def _node_charge(v_node, vtune, weights, centres, width):
    """Charge on a tank node from its varactor, single-ended (twice the differential C)."""
    v = vtune - np.asarray(v_node)
    x = (v[..., None] - centres) / width
    logcosh = np.abs(x) + np.log1p(np.exp(-2 * np.abs(x))) - np.log(2)
    gate = 2 * (0.5 * (v[..., None] + width * logcosh)) @ weights
    return -gate


def varactor_describing(vtune, vcm, amplitude, ripple, weights, centres, width):
    """Differential fundamental capacitance of the two varactors (the tanh steps only) with
    the tank nodes at vcm -/+ ripple A^2/2 cos(2 theta) +/- A/2 sin(theta)."""
    theta = _theta()
    common = vcm - ripple * amplitude ** 2 / 2 * np.cos(2 * theta)
    v_p = common + amplitude / 2 * np.sin(theta)
    v_n = common - amplitude / 2 * np.sin(theta)
    q_diff = (_node_charge(v_p, vtune, weights, centres, width)
              - _node_charge(v_n, vtune, weights, centres, width)) / 2
    return float(2 * np.mean(q_diff * np.sin(theta)) / amplitude)


# supply ripple through a first-order path

def high_pass(response, frequency):
    """(gain, corner in Hz) of gain s tau / (1 + s tau) that passes through one complex
    response at frequency: its real to imaginary ratio is the frequency over the corner.
    The response must lie in the first quadrant, or in the third for a negative gain."""
    response = complex(response)
    if not (np.isfinite(response.real) and np.isfinite(response.imag)) or frequency <= 0:
        raise FitError(f"response {response} at {frequency} Hz")
    if response.real * response.imag <= 0:
        raise FitError(f"response at {np.degrees(np.angle(response)):.1f} degrees fits no "
                       "first-order high pass")
    ratio = response.real / response.imag
    gain = response.real * (1 + ratio ** 2) / ratio ** 2
    return float(gain), float(frequency / ratio)


def tone(time, x, frequency, periods):
    """Phasor of the tone at frequency in x over its last whole periods, a constant and a
    straight-line drift fitted with it. Phase is against cos(2 pi frequency time).
    A ripple record also holds the carrier, which a grid of a few hundred points per ripple
    period folds onto the tone, so the grid follows the record's own steps."""
    grid, samples, start = resampled(time, x, frequency, periods, least=3, fine=True)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase),
                             (grid - start) * frequency / periods - 0.5])
    (_, cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, -sine)


def working_amplitude(amplitudes, conductances, tank_conductance):
    """Amplitude at which the core's conductance cancels the tank's, by interpolation over the
    measured amplitudes (the conductance must fall in magnitude as the amplitude grows)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    total = np.asarray(conductances, dtype=float) + tank_conductance
    order = np.argsort(amplitudes)
    amplitudes, total = amplitudes[order], total[order]
    for k in range(amplitudes.size - 1):
        if total[k] <= 0 <= total[k + 1]:
            return float(np.interp(0, total[k:k + 2], amplitudes[k:k + 2]))
    raise FitError("the tank's loss is not cancelled inside the measured amplitudes")


def worst_error(reference, model):
    """Largest |model - reference| / reference in percent over the points that both hold, and
    the point where it falls. Both must hold the same points, every frequency positive."""
    if not reference or set(reference) != set(model):
        raise FitError("the model and the transistors were not run at the same points")
    worst, where = -1.0, None
    for point in sorted(reference):
        f_reference, f_model = reference[point], model[point]
        if not (f_reference > 0 and f_model > 0 and np.isfinite(f_reference)
                and np.isfinite(f_model)):
            raise FitError(f"{point}: frequencies {f_reference} and {f_model}")
        error = abs(f_model - f_reference) / f_reference * 100
        if error > worst:
            worst, where = error, point
    return float(worst), where
