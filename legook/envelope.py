"""Carrier envelope, levels, edges and bit decisions from a transient output."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise MeasureError("time and signal must be equal 1-D arrays of 16 points or more")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise MeasureError("signal holds non-finite values or time does not increase")
    return t, v


def envelope(t, v, carrier_hz, points_per_period=40):
    """Peak amplitude of the carrier, averaged over one carrier period."""
    t, v = _check(t, v)
    step = 1.0 / (carrier_hz * points_per_period)
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2 * points_per_period:
        raise MeasureError("record is shorter than two carrier periods")
    sampled = np.interp(grid, t, v)
    mixed = sampled * np.exp(-2j * np.pi * carrier_hz * grid)
    kernel = np.ones(points_per_period) / points_per_period
    baseband = np.convolve(mixed, kernel, mode="valid")
    centre = grid[: baseband.size] + 0.5 * points_per_period * step
    return centre, 2.0 * np.abs(baseband)


def level(t_env, amplitude, start, stop):
    """Median amplitude over a window."""
    mask = (t_env >= start) & (t_env <= stop)
    if not np.any(mask):
        raise MeasureError(f"no envelope samples between {start:g} and {stop:g} s")
    return float(np.median(amplitude[mask]))


def time_mean(t, y):
    """Mean of y over the time that t spans, for samples at any spacing."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size or t[-1] <= t[0]:
        raise MeasureError("a time average needs two samples or more over a rising time")
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


def power_dbm(amplitude, load_ohm=50.0):
    if amplitude <= 0:
        return -300.0
    return 10.0 * np.log10(amplitude**2 / (2.0 * load_ohm) / 1e-3)


def crossing(t, y, threshold, start, stop, rising):
    """First time in [start, stop] at which y crosses threshold in the given direction."""
    mask = (t >= start) & (t <= stop)
    index = np.nonzero(mask)[0]
    if index.size < 2:
        return None
    seg_t = t[index]
    seg_y = y[index] - threshold
    if rising:
        hits = np.nonzero((seg_y[:-1] < 0) & (seg_y[1:] >= 0))[0]
    else:
        hits = np.nonzero((seg_y[:-1] > 0) & (seg_y[1:] <= 0))[0]
    if hits.size == 0:
        return None
    k = hits[0]
    fraction = seg_y[k] / (seg_y[k] - seg_y[k + 1])
    return float(seg_t[k] + fraction * (seg_t[k + 1] - seg_t[k]))


def transition(t_env, amplitude, low, high, start, stop, rising):
    """10 to 90 % time of an envelope edge between two settled levels."""
    if high <= low:
        raise MeasureError("the ON level is not above the OFF level")
    span = high - low
    first = low + (0.1 if rising else 0.9) * span
    second = low + (0.9 if rising else 0.1) * span
    t_first = crossing(t_env, amplitude, first, start, stop, rising)
    if t_first is None:
        return None
    t_second = crossing(t_env, amplitude, second, t_first, stop, rising)
    if t_second is None:
        return None
    return t_second - t_first


def bit_errors(t_env, amplitude, bits, first_bit_s, bit_s, latency_s, threshold):
    """Count bits whose envelope, sampled mid-bit after the latency, lands on the wrong side."""
    errors = 0
    for number, bit in enumerate(bits):
        when = first_bit_s + (number + 0.5) * bit_s + latency_s
        if when > t_env[-1]:
            raise MeasureError("the record ends before the last bit is sampled")
        value = np.interp(when, t_env, amplitude)
        if (value > threshold) != bool(bit):
            errors += 1
    return errors
