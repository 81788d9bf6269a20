"""Measurements on sampled waveforms and on sets of corner points."""

import math
from dataclasses import dataclass

import numpy as np

REFERENCE = (27.0, 1.8)


class MeasureError(ValueError):
    """The input cannot give the asked figure."""


def _waveform(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} are not two vectors of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which the waveform crosses level, interpolated linearly between samples."""
    time, values = _waveform(time, values)
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not a number")

    if edge == "rise":
        found = (values[:-1] < level) & (values[1:] >= level)
    elif edge == "fall":
        found = (values[:-1] > level) & (values[1:] <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    index = np.flatnonzero(found)
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (end - start)


def _whole_periods(edges, skip, periods):
    if skip < 0:
        raise MeasureError(f"cannot skip {skip} edges")
    if periods is not None and periods < 1:
        raise MeasureError(f"{periods} periods asked, at least one is needed")
    kept = edges[skip:]
    count = len(kept) - 1 if periods is None else periods
    if count < 1 or len(kept) < count + 1:
        raise MeasureError(f"{len(edges)} rising edges found, {skip + max(count, 1) + 1} needed")
    return kept[: count + 1]


def period(time, values, level, skip=1, periods=None):
    """Mean period between rising edges, over whole periods after the first skip edges.

    With periods left out, every whole period after the skipped edges is used.
    """
    edges = _whole_periods(crossings(time, values, level, "rise"), skip, periods)
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(time, values, level, skip=1, periods=None):
    return 1.0 / period(time, values, level, skip, periods)


def duty_cycle(time, values, level, skip=1, periods=None):
    """High time over the same whole periods as period(), in percent."""
    rises = _whole_periods(crossings(time, values, level, "rise"), skip, periods)
    falls = crossings(time, values, level, "fall")

    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between the rising edges at {start:g} s and {end:g} s")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


@dataclass(frozen=True)
class Drift:
    """Drift of each (temperature, supply) point from the reference frequency, in percent."""

    reference: float
    percent: dict
    highest: float
    highest_at: tuple
    lowest: float
    lowest_at: tuple


def _point(point):
    try:
        temperature, supply, value = (float(number) for number in point)
    except (TypeError, ValueError):
        raise MeasureError(f"{point!r} is not a (temperature, supply, frequency) point") from None
    if not all(map(math.isfinite, (temperature, supply, value))):
        raise MeasureError(f"{point!r} holds NaN or infinity")
    if value <= 0:
        raise MeasureError(f"{point!r} has no positive frequency")
    return temperature, supply, value


def drift(points, reference=REFERENCE):
    """Drift in percent of every (temperature, supply, frequency) point from the reference point."""
    table = {}
    for point in points:
        temperature, supply, value = _point(point)
        if (temperature, supply) in table:
            raise MeasureError(f"two points at {temperature:g} C and {supply:g} V")
        table[temperature, supply] = value

    at_reference = [key for key in table
                    if math.isclose(key[0], reference[0], abs_tol=1e-6) and math.isclose(key[1], reference[1], abs_tol=1e-6)]
    if len(at_reference) != 1:
        raise MeasureError(f"{len(at_reference)} points at the reference {reference[0]:g} C and {reference[1]:g} V, one needed")
    base = table[at_reference[0]]

    percent = {key: 100.0 * (value / base - 1.0) for key, value in table.items()}
    highest = max(percent, key=percent.get)
    lowest = min(percent, key=percent.get)
    return Drift(base, percent, percent[highest], highest, percent[lowest], lowest)


@dataclass(frozen=True)
class SupplySpan:
    """Widest spread of frequency over supply at one temperature, in percent of the nominal-supply value."""

    percent: float
    temperature: float


def supply_span(points, nominal=REFERENCE[1]):
    """The temperature at which the supply moves the frequency most, and by how much."""
    table = {}
    for point in points:
        temperature, supply, value = _point(point)
        if supply in table.setdefault(temperature, {}):
            raise MeasureError(f"two points at {temperature:g} C and {supply:g} V")
        table[temperature][supply] = value
    if not table:
        raise MeasureError("no points")

    spans = {}
    for temperature, row in table.items():
        at_nominal = [supply for supply in row if math.isclose(supply, nominal, abs_tol=1e-6)]
        if len(row) < 2 or not at_nominal:
            raise MeasureError(f"at {temperature:g} C the points need {nominal:g} V and another supply")
        values = list(row.values())
        spans[temperature] = 100.0 * (max(values) - min(values)) / row[at_nominal[0]]
    widest = max(spans, key=spans.get)
    return SupplySpan(spans[widest], widest)
