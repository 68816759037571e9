"""Readings from transient waveforms: values at an instant, rail margins, excursions and settling."""

import numpy


def _trace(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, values


def value_at(time, values, instant):
    """Value at an instant, interpolated, which must lie inside the waveform."""
    time, values = _trace(time, values)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:.4g} s is outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(instant, time, values))


def within(time, values, start, stop):
    """Values from start to stop, both ends interpolated in, so a short window is never empty."""
    time, values = _trace(time, values)
    if stop <= start:
        raise ValueError(f"window ends ({stop:.4g} s) before it starts ({start:.4g} s)")
    inside = (time > start) & (time < stop)
    return numpy.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))


def rail_margin(time, traces, windows, low, high):
    """Smallest distance of any trace to either rail inside any window, with the extremes seen.

    Returns (margin, lowest, highest). A negative margin means a trace crossed a rail.
    """
    if not traces or not windows:
        raise ValueError("rail margin needs at least one trace and one window")
    lowest, highest = numpy.inf, -numpy.inf
    for values in traces:
        for start, stop in windows:
            seen = within(time, values, start, stop)
            lowest = min(lowest, float(seen.min()))
            highest = max(highest, float(seen.max()))
    return min(lowest - low, high - highest), lowest, highest


def excursion(time, values, edge, length):
    """How far a waveform leaves the span between its levels before and after a switching edge.

    The level before is read at the edge and the level after at edge + length. A monotonic
    move gives zero, and a dip or a peak gives its depth beyond the nearer level.
    """
    before = value_at(time, values, edge)
    after = value_at(time, values, edge + length)
    seen = within(time, values, edge, edge + length)
    below = min(before, after) - float(seen.min())
    above = float(seen.max()) - max(before, after)
    return max(below, above, 0.0)


def settling_error(time, values, edge, read, settled, steps):
    """Error at edge + read against the level at edge + settled, in units of the step over steps.

    The step is the move from the edge to the settled level, so steps = 256 gives LSB for
    the differential step of the MSB trial (D from 512 to 256).
    """
    if steps <= 0:
        raise ValueError("steps must be positive")
    if not 0 < read < settled:
        raise ValueError("the read must come after the edge and before the settled level")
    start = value_at(time, values, edge)
    final = value_at(time, values, edge + settled)
    step = final - start
    if step == 0:
        raise ValueError("the waveform does not move after the edge")
    unit = abs(step) / steps
    return abs(value_at(time, values, edge + read) - final) / unit, unit
