"""Edge, attenuation, IM3, gain and noise figures from what ngspice wrote."""

import math

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure."""


# READING
def read_table(path, columns, min_rows=2):
    """Rows of floats from an ngspice wrdata file, exactly `columns` per row.

    A short, ragged, empty or non-numeric file raises MeasureError.
    """
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError("%s:%d: %d fields, expected %d" % (path, number, len(fields), columns))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError("%s:%d: not a number: %r" % (path, number, line.strip())) from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError("%s:%d: non-finite value" % (path, number))
            rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError("%s: %d rows, expected at least %d" % (path, len(rows), min_rows))
    return np.array(rows)


def _checked(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("axis and values must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("non-finite point")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("axis is not strictly increasing")
    return x, y


# FREQUENCY RESPONSE
def magnitude_db(h):
    h = np.abs(np.asarray(h))
    if np.any(h <= 0):
        raise MeasureError("zero or negative magnitude")
    return 20 * np.log10(h)


def gain_at(freq, h, f):
    """|H| in dB at f, interpolated in log frequency."""
    freq, h = _checked(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError("%.4g Hz lies outside the sweep %.4g to %.4g Hz" % (f, freq[0], freq[-1]))
    return float(np.interp(math.log10(f), np.log10(freq), magnitude_db(h)))


def edge_hz(freq, h, reference_hz=None, drop_db=3.0):
    """First frequency above the reference where |H| falls drop_db below it.

    The reference is the lowest swept frequency unless given.
    """
    freq, h = _checked(freq, h)
    db = magnitude_db(h)
    reference = db[0] if reference_hz is None else gain_at(freq, h, reference_hz)
    start = 0 if reference_hz is None else int(np.searchsorted(freq, reference_hz))
    target = reference - drop_db
    for index in range(max(start, 1), freq.size):
        if db[index] <= target < db[index - 1]:
            low, high = math.log10(freq[index - 1]), math.log10(freq[index])
            fraction = (db[index - 1] - target) / (db[index - 1] - db[index])
            return 10 ** (low + fraction * (high - low))
    raise MeasureError("|H| never falls %.1f dB below the reference within the sweep" % drop_db)


def attenuation_db(freq, h, pass_hz=1e6, stop_hz=8e6):
    """How far |H| at stop_hz lies below |H| at pass_hz, in dB."""
    return gain_at(freq, h, pass_hz) - gain_at(freq, h, stop_hz)


# TRANSIENT TONES
def _uniform(t, v, start, points_per_period, top_hz):
    t, v = _checked(t, v)
    if start is not None:
        keep = t >= start
        t, v = t[keep], v[keep]
        if t.size < 2:
            raise MeasureError("no samples after %.4g s" % start)
    step = 1 / (points_per_period * top_hz)
    count = int((t[-1] - t[0]) / step)
    if count < 16:
        raise MeasureError("record too short")
    grid = t[0] + step * np.arange(count)
    return grid, np.interp(grid, t, v)


def tone_amplitudes(t, v, freqs, start=None, min_periods=1.0, resolution_hz=None):
    """Peak amplitudes of the given tones by a least-squares fit with a DC term.

    The record after `start` must span min_periods of the slowest beat between
    the tones (1/resolution_hz), or the fit cannot separate them.
    """
    freqs = [float(f) for f in freqs]
    if resolution_hz is None:
        spacing = [abs(a - b) for i, a in enumerate(freqs) for b in freqs[i + 1:]]
        resolution_hz = min(spacing + freqs)
    grid, samples = _uniform(t, v, start, 16, max(freqs))
    span = grid[-1] - grid[0]
    if span * resolution_hz < min_periods:
        raise MeasureError("record of %.3g s is shorter than %.2g beat periods (%.3g s)"
                           % (span, min_periods, min_periods / resolution_hz))
    columns = [np.ones_like(grid)]
    for f in freqs:
        columns += [np.cos(2 * math.pi * f * grid), np.sin(2 * math.pi * f * grid)]
    basis = np.stack(columns, axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return [math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k]) for k in range(len(freqs))]


def im3_dbc(t, v, f1, f2, start=None):
    """Larger third-order product relative to the smaller tone, in dBc.

    Returns (dBc, tone amplitudes, product amplitudes).
    """
    if not 0 < f1 < f2:
        raise MeasureError("tones must satisfy 0 < f1 < f2")
    products = (2 * f1 - f2, 2 * f2 - f1)
    if products[0] <= 0:
        raise MeasureError("lower product at or below DC")
    amplitudes = tone_amplitudes(t, v, (f1, f2) + products, start=start, resolution_hz=f2 - f1)
    tones, third = amplitudes[:2], amplitudes[2:]
    if min(tones) <= 0:
        raise MeasureError("no tone at the output")
    worst = max(third)
    if worst <= 0:
        raise MeasureError("third-order products are exactly zero")
    return 20 * math.log10(worst / min(tones)), tones, third


# NOISE
def input_noise_nv(output_density, gain, source_density=0.0):
    """Input-referred noise sqrt(S_out - S_source)/|H| in nV/rtHz.

    Densities are in V/rtHz at the output; gain is |H| from the source EMF.
    """
    if not (math.isfinite(output_density) and math.isfinite(gain) and math.isfinite(source_density)):
        raise MeasureError("non-finite noise input")
    if gain <= 0 or output_density <= 0 or source_density < 0:
        raise MeasureError("gain and output density must be positive")
    excess = output_density ** 2 - source_density ** 2
    if excess <= 0:
        raise MeasureError("output noise is not above the source's own")
    return math.sqrt(excess) / gain * 1e9


def noise_contributors(listing, gain):
    """Input-referred density of each device in nV/rtHz, largest first, from an ngspice noise listing.

    The listing is the text of `print all` in the noise1 plot of a one-point .noise run with one
    point per summary. A MOSFET gives onoise.m.PATH.MODEL, a res_high_po gives onoise_r.PATH.rbody
    and .rhead; both parts of a resistor are added in power. Returns [(path, nV/rtHz), ...].
    """
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError("gain must be positive")
    power = {}
    for line in listing.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith(("onoise.m.", "onoise_r.")):
            continue
        try:
            density = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError("unreadable noise line %r" % line.strip()) from None
        if not math.isfinite(density) or density < 0:
            raise MeasureError("bad noise density in %r" % line.strip())
        parts = name.split(".")
        if name.startswith("onoise.m."):
            if not parts[-1].endswith(("fet_01v8", "fet_01v8_lvt")):
                continue
            device = ".".join(parts[2:-1])
        else:
            if parts[-1] not in ("rbody", "rhead"):
                continue
            device = ".".join(parts[1:-1])
        power[device] = power.get(device, 0.0) + density ** 2
    if not power:
        raise MeasureError("no device noise in the listing")
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    return [(device, math.sqrt(value) / gain * 1e9) for device, value in ranked]


# DYNAMIC RANGE
def sfdr_db(levels, tones, products, noise_power):
    """Peak SFDR: the tone over the third-order product where the product's power equals the noise's.

    levels are the input levels of a two-tone sweep, rising; tones and products are the output
    peak amplitudes at each, and noise_power is the output noise in the band (V^2). Both curves
    are interpolated on log axes between the two levels that bracket the crossing.
    """
    levels, tones = _checked(levels, tones)
    _, products = _checked(levels, products)
    if not (math.isfinite(noise_power) and noise_power > 0):
        raise MeasureError("noise power must be positive")
    if np.any(levels <= 0) or np.any(tones <= 0) or np.any(products <= 0):
        raise MeasureError("levels, tones and products must be positive")
    excess = 10 * np.log10(products ** 2 / 2 / noise_power)
    above = np.nonzero(excess >= 0)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the sweep does not bracket the level where the products reach the noise")
    high = above[0]
    low = high - 1
    x = np.log10(levels)
    fraction = -excess[low] / (excess[high] - excess[low])
    crossing = x[low] + fraction * (x[high] - x[low])
    tone = np.interp(crossing, x, np.log10(tones))
    product = np.interp(crossing, x, np.log10(products))
    return 20 * (tone - product)
