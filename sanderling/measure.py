"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that the waveform cannot support."""


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal, one-dimensional and at least two points long")
    return time, value


def crossings(time, value, level, edge="rise", start=None, stop=None):
    """Times at which value crosses level, interpolated, within [start, stop].

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    low, high = value[index], value[index + 1]
    found = time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def frequency(time, value, level, start=None, stop=None, least_cycles=4):
    """Mean frequency from the first to the last rising crossing in the window."""
    edges = crossings(time, value, level, "rise", start, stop)
    if edges.size < least_cycles + 1:
        raise MeasureError(f"{edges.size} rising edges in the window, fewer than {least_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=None, stop=None, least_cycles=4):
    """Share of whole periods spent above level, from the first to the last rising crossing."""
    rises = crossings(time, value, level, "rise", start, stop)
    if rises.size < least_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges in the window, fewer than {least_cycles + 1}")
    falls = crossings(time, value, level, "fall", rises[0], rises[-1])
    if falls.size != rises.size - 1:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def average(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the simulator's own points."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def level_at(time, value, when):
    """Value at a time, interpolated."""
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} is outside the waveform")
    return float(np.interp(when, time, value))


def code_at(time, bits, when, level):
    """Integer code read from bit waveforms, most significant first."""
    code = 0
    for bit in bits:
        code = 2 * code + int(level_at(time, bit, when) > level)
    return code


def steps(frequencies):
    """Largest and smallest step between adjacent codes."""
    values = np.asarray(frequencies, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least two finite frequencies")
    difference = np.diff(values)
    return float(difference.max()), float(difference.min())
