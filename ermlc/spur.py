"""Supply-ripple spur of the VCO"""

import argparse
import math
import sys

import numpy as np

from ermlc import freq

PERIODS = 4                # modulation periods fitted at the end of the record
MIN_CYCLES = 20            # carrier cycles per modulation period
MIN_AMPLITUDE = 1e-3       # V, peak
RIPPLE_TOLERANCE = 0.2     # supply ripple against the asked amplitude
IRREGULAR = 0.01           # residual period scatter, relative to the carrier
MAX_BETA = 10.0            # the Bessel series stays accurate to about 1e-12 up to here
BESSEL_TERMS = 40


class NoOscillation(freq.NoOscillation):
    """The record holds no clean oscillation to measure."""


def bessel(order, x):
    """Bessel function of the first kind J_order(x), by its power series."""
    if int(order) != order or order < 0:
        raise ValueError(f"order must be a non-negative integer, not {order}")
    order = int(order)
    half = x / 2
    term = half ** order / math.factorial(order)
    total = term
    for k in range(1, BESSEL_TERMS):
        term *= -half * half / (k * (k + order))
        total += term
    return total


def sideband_dbc(beta):
    """Level of each first FM sideband against the carrier for a modulation index
    beta: 20 log10(J1(beta) / J0(beta)), close to 20 log10(beta / 2) for small beta."""
    if not math.isfinite(beta) or beta <= 0:
        raise ValueError(f"modulation index {beta} has no sideband level")
    if beta > MAX_BETA:
        raise ValueError(f"modulation index {beta:.3g} is beyond the series' range ({MAX_BETA})")
    return 20 * math.log10(abs(bessel(1, beta) / bessel(0, beta)))


def deviation(time, v, fm, periods=PERIODS, start=None):
    """(carrier_hz, deviation_hz) of an oscillation frequency-modulated at fm (Hz).

    The instantaneous frequency is taken from the interpolated zero crossings of v, one
    value per carrier period on each edge. A constant, a straight-line drift and a cosine and
    a sine at fm are fitted to it by least squares over the last ``periods`` whole modulation
    periods of the record. The constant is the carrier at the middle of the window and the
    peak of the sinusoid is the deviation.
    Samples before ``start`` (s), the settle time, are never used. Raises ValueError, or
    NoOscillation where v does not oscillate cleanly."""
    if not math.isfinite(fm) or fm <= 0:
        raise ValueError(f"modulation frequency must be positive, not {fm}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods}")
    rising = freq.crossings(time, v, 0.0, "rising")
    falling = freq.crossings(time, v, 0.0, "falling")
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if start is not None and not math.isfinite(start):
        raise ValueError(f"settle time must be finite, not {start}")

    # place the fit window at the end of the record
    begin = time[0] if start is None else max(time[0], start)
    span = periods / fm
    whole = (time[-1] - begin) * fm
    if whole < periods * (1 - 1e-9):
        raise ValueError(f"the record holds {max(whole, 0):.2f} modulation periods after "
                         f"{begin * 1e9:.1f} ns, {periods} are needed")
    low = time[-1] - span
    inside = time >= low
    amplitude = np.ptp(v[inside]) / 2
    if amplitude < MIN_AMPLITUDE:
        raise NoOscillation(f"amplitude {amplitude * 1e3:.3g} mV in the fit window")

    # form one frequency per carrier period
    # Both edges are used because an offset on v turns amplitude ripple into crossing-time
    # ripple of opposite sign on the two edges, which then cancels in the fit.
    midpoints, rates = [], []
    for edges in (rising, falling):
        edges = edges[edges >= low]
        midpoints.append((edges[:-1] + edges[1:]) / 2)
        rates.append(1 / np.diff(edges))
    midpoints = np.concatenate(midpoints)
    rates = np.concatenate(rates)
    cycles = rates.size / 2 / periods
    if rates.size < 6:
        raise NoOscillation(f"{rates.size} carrier periods in the fit window")
    if cycles < MIN_CYCLES:
        raise ValueError(f"{cycles:.1f} carrier cycles per modulation period, "
                         f"at least {MIN_CYCLES} are needed")

    # fit the carrier, a drift and the tone at fm
    # The drift term takes up the bias filter's slow settling (a time constant near 200 ns),
    # which over a window of one or two modulation periods would otherwise leak into the tone.
    phase = 2 * np.pi * fm * (midpoints - low)
    drift = (midpoints - low) / span - 0.5
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase), drift])
    coefficients, *_ = np.linalg.lstsq(basis, rates, rcond=None)
    carrier, cosine, sine, _ = (float(c) for c in coefficients)
    scatter = float(np.sqrt(np.mean((rates - basis @ coefficients) ** 2)))
    if not carrier > 0 or scatter > IRREGULAR * carrier:
        raise NoOscillation(f"irregular zero crossings: {scatter / 1e6:.3g} MHz rms "
                            f"about {carrier / 1e9:.4g} GHz")

    # undo the averaging over one carrier period
    # Each rate is the mean frequency over its own period, which scales a tone at fm by
    # sinc(fm / carrier), about 0.9997 at 30 MHz.
    peak = math.hypot(cosine, sine) / np.sinc(fm / carrier)
    return carrier, float(peak)


def spur_dbc(time, v, fm, periods=PERIODS, start=None):
    """First FM sideband against the carrier (dBc), from the deviation of the
    instantaneous frequency at fm (see deviation)."""
    return sideband_dbc(deviation(time, v, fm, periods, start)[1] / fm)


def read(path):
    """(time, signal) from an ngspice wrdata file that holds the columns time and exactly
    one signal, written with wr_singlescale and wr_vecnames."""
    data = freq.read_wrdata(path)
    with open(path) as handle:
        names = next(line.split() for line in handle if line.strip())
    if len(names) != 2 or names[0] != "time" or names[1] == "time":
        raise ValueError(f"{path}: columns '{' '.join(names)}', expected time and one signal")
    return data["time"], data[names[1]]


def supply_ripple(time, v, fm, periods=PERIODS):
    """Peak of the tone at fm (V) on a supply record, over its last ``periods`` periods."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.size < 3 or not np.all(np.isfinite(v)):
        raise ValueError("supply record is short, ragged or holds NaN")
    if np.any(np.diff(time) <= 0):
        raise ValueError("supply record: time must be strictly increasing")
    low = time[-1] - periods / fm
    if low < time[0]:
        raise ValueError(f"supply record shorter than {periods} periods of {fm / 1e6:g} MHz")
    grid = np.linspace(low, time[-1], periods * 400, endpoint=False)
    samples = np.interp(grid, time, v)
    return float(abs(2 * np.mean(samples * np.exp(-2j * np.pi * fm * grid))))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ermlc.spur", description="FM sideband of a VCO transient with supply ripple")
    parser.add_argument("file")
    parser.add_argument("--fm", type=float, required=True, help="ripple frequency (Hz)")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="modulation periods fitted at the end of the record")
    parser.add_argument("--start", type=float, help="settle time (s)")
    parser.add_argument("--supply", help="record of the supply node, checked for the ripple")
    parser.add_argument("--ripple", type=float, help="ripple asked on the supply (V, peak)")
    arguments = parser.parse_args(argv)
    if (arguments.supply is None) != (arguments.ripple is None):
        parser.error("--supply and --ripple go together")
    try:
        time, v = read(arguments.file)
        carrier, peak = deviation(time, v, arguments.fm, arguments.periods, arguments.start)
        dbc = sideband_dbc(peak / arguments.fm)
        if arguments.supply is not None:
            supply_time, supply = read(arguments.supply)
            ripple = supply_ripple(supply_time, supply, arguments.fm, arguments.periods)
            if not arguments.ripple > 0:
                raise ValueError(f"ripple must be positive, not {arguments.ripple}")
            if abs(ripple - arguments.ripple) > RIPPLE_TOLERANCE * arguments.ripple:
                raise ValueError(f"{ripple * 1e3:.3g} mV of ripple on the supply, "
                                 f"{arguments.ripple * 1e3:g} mV asked")
    except (ValueError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"spur: carrier {carrier / 1e9:.5f} GHz, deviation over the last "
          f"{arguments.periods} periods of {arguments.fm / 1e6:g} MHz")
    print(f"spur_dbc = {dbc:.2f}")
    print(f"dev_khz = {peak / 1e3:.2f}")
    if arguments.supply is not None:
        print(f"ripple_mv = {ripple * 1e3:.3f}")
        print(f"mhz_per_v = {peak / ripple / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
