"""Measurements on simulated records: each takes times and values as sequences and raises on bad input."""

import math


class MeasureError(ValueError):
    pass


def _record(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"a record needs at least two points and equal lengths, got {len(times)} and {len(values)}")
    for number in (*times, *values):
        if not math.isfinite(number):
            raise MeasureError("the record holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the record's times do not increase")
    return list(times), list(values)


def value_at(times, values, at):
    """The record's value at a time inside it, by linear interpolation."""
    times, values = _record(times, values)
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:g} s lies outside the record ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising=True, after=0.0):
    """The first time after 'after' at which the record crosses level in the given direction."""
    times, values = _record(times, values)
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")


def settle_time(times, values, final, tolerance, start, stop):
    """Time from start until the record enters final +- tolerance for good (up to stop)."""
    times, values = _record(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the settling window lies outside the record")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if abs(window[-1][1] - final) > tolerance:
        raise MeasureError(f"the record has not settled within {tolerance:g} of {final:g} by {stop:g} s")
    last_out = start
    for (time, value), (next_time, next_value) in zip(window, window[1:]):
        if abs(value - final) > tolerance >= abs(next_value - final):
            # enters the band between these points
            edge = final + math.copysign(tolerance, value - final)
            last_out = time + (edge - value) / (next_value - value) * (next_time - time)
        elif abs(next_value - final) > tolerance:
            last_out = next_time
    return last_out - start


def worst_error(times, values, reference, start, stop):
    """The signed deviation from reference of largest magnitude between start and stop."""
    times, values = _record(times, values)
    if not times[0] <= start <= stop <= times[-1]:
        raise MeasureError("the error window lies outside the record")
    inside = [value - reference for time, value in zip(times, values) if start <= time <= stop]
    inside += [value_at(times, values, start) - reference, value_at(times, values, stop) - reference]
    return max(inside, key=abs)


def wake_kicks(times, values, windows, lead):
    """Largest departure from the held value in each (edge, stop) window, magnitudes.

    The held value is the record's value 'lead' before the edge.
    """
    if not windows:
        raise MeasureError("no wake window to measure")
    if lead <= 0:
        raise MeasureError("the held value must be read before the edge")
    return [abs(worst_error(times, values, value_at(times, values, edge - lead), edge, stop)) for edge, stop in windows]


def mean(times, values, start, stop):
    """Time average of the record between start and stop (trapezoids)."""
    times, values = _record(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the averaging window lies outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def slope(times, values, start, stop):
    """Least-squares slope of the record between start and stop, in units per second.

    The record is sampled on an even grid first, so the dense points around an edge weigh no more than the rest.
    """
    times, values = _record(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the slope window lies outside the record")
    count = 1001
    grid = [start + (stop - start) * index / (count - 1) for index in range(count)]
    levels, position = [], 1
    for at in grid:
        while position < len(times) - 1 and times[position] < at:
            position += 1
        share = (at - times[position - 1]) / (times[position] - times[position - 1])
        levels.append(values[position - 1] + share * (values[position] - values[position - 1]))
    middle, average = (start + stop) / 2, sum(levels) / count
    return (sum((at - middle) * (level - average) for at, level in zip(grid, levels))
            / sum((at - middle) ** 2 for at in grid))


def droop_per_ms(shift_short, shift_long, extra_sleep_s):
    """Output drift per ms of sleep (mV/ms) from the shifts of the settled output over a short and a longer sleep.

    What both shifts share, the steps of going to sleep and waking, cancels in the difference.
    """
    for number in (shift_short, shift_long, extra_sleep_s):
        if not math.isfinite(number):
            raise MeasureError("droop needs finite readings")
    if extra_sleep_s <= 0:
        raise MeasureError("the long sleep must be longer than the short one")
    return (shift_long - shift_short) * 1e3 / (extra_sleep_s * 1e3)


def read_table(path, names):
    """Columns of an ngspice wrdata file: one time column before each vector, in the order given."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise MeasureError(f"{path}: line {number} has {len(words)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no record")
    times = [row[0] for row in rows]
    # ngspice repeats a time point at breakpoints; keep the last value of each time
    kept = {}
    for row in rows:
        kept[row[0]] = row
    times = sorted(kept)
    return times, {name: [kept[time][2 * index + 1] for time in times] for index, name in enumerate(names)}
