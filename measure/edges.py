"""Output edge measurement"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Periods:
    start: np.ndarray
    stop: np.ndarray
    high: np.ndarray

    @property
    def period(self):
        return self.stop - self.start

    @property
    def duty(self):
        return self.high / self.period

    @property
    def mid(self):
        return 0.5 * (self.start + self.stop)

    def __len__(self):
        return len(self.start)


@dataclass
class DutySummary:
    count: int
    duty: float
    period: float
    frequency: float
    u: float


def read_values(path, names=None):
    """Read name = number lines; names, when given, are the only ones allowed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # Parse name = number lines
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name.isidentifier() or names is not None and name not in names:
            expected = "name" if names is None else f"one of {', '.join(names)}"
            raise MeasureError(f"{path}:{number}: expected {expected} = number, got {line.strip()!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text.strip()!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    return values


def read_wrdata(path):
    time, values = read_vectors(path)
    return time, values[0]


def read_vectors(path, count=None):
    """Time and every vector of a wrdata file; count, when given, is how many vectors it must hold."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # Parse every row
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) < 2:
            raise MeasureError(f"{path}:{number}: expected time and value columns")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns where earlier rows have {width}")
        if count is not None and len(row) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(row)} columns where {count} vectors need {2 * count}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty file")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a time or value is not finite")
    time, values = distinct_times(table[:, 0], *(table[:, column] for column in range(1, table.shape[1], 2)))
    return time, values


def distinct_times(time, *values):
    """Keep the last of samples written at one time; time that runs backwards is an error."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0)) + 1
        raise MeasureError(f"time runs backwards at sample {index} (t = {time[index]:.9g} s)")

    # ngspice prints times to a fixed number of digits, so its shortest steps repeat a time.
    last = np.append(np.diff(time) > 0, True)
    if np.count_nonzero(last) < 2:
        raise MeasureError("fewer than two distinct sample times")
    return time[last], [np.asarray(value, dtype=float)[last] for value in values]


def edge_times(time, value, threshold):
    """Every threshold crossing, interpolated, and whether each one rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional arrays of equal length")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    time, (value,) = distinct_times(time, value)

    # Locate state changes
    # A sample exactly at the threshold counts as low, so a signal resting on it adds no edges.
    above = value > threshold
    change = np.flatnonzero(above[1:] != above[:-1])

    # Interpolate between neighbouring samples
    before, after = change, change + 1
    slope = (time[after] - time[before]) / (value[after] - value[before])
    return time[before] + (threshold - value[before]) * slope, above[after]


def crossings(time, value, threshold):
    edge, rising = edge_times(time, value, threshold)
    if len(edge) == 0:
        value = np.asarray(value, dtype=float)
        raise MeasureError(
            f"signal never crosses {threshold:g} V (range {value.min():.4g} to {value.max():.4g} V)"
        )
    return edge[rising], edge[~rising]


def count_edges(time, value, threshold, start, stop):
    """Threshold crossings inside a window; a signal that never crosses has none."""
    if start >= stop:
        raise MeasureError(f"empty window: start {start:g} s is not before stop {stop:g} s")
    time = np.asarray(time, dtype=float)
    if len(time) == 0 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    edge, _ = edge_times(time, value, threshold)
    return int(np.count_nonzero((edge >= start) & (edge <= stop)))


def whole_periods(rising, falling):
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if len(rising) < 2:
        return Periods(np.empty(0), np.empty(0), np.empty(0))

    # Pair each period with its falling edge
    start, stop = rising[:-1], rising[1:]
    index = np.searchsorted(falling, start, side="right")
    inside = index < len(falling)
    fall = np.where(inside, falling[np.minimum(index, len(falling) - 1)], np.inf)
    if np.any(fall >= stop):
        bad = int(np.argmax(fall >= stop))
        raise MeasureError(f"no falling edge between rising edges at {start[bad]:.9g} s and {stop[bad]:.9g} s")
    following = np.searchsorted(falling, stop, side="left") - index
    if np.any(following != 1):
        bad = int(np.argmax(following != 1))
        raise MeasureError(f"{following[bad]} falling edges in the period starting at {start[bad]:.9g} s")
    return Periods(start, stop, fall - start)


def select(periods, start=None, stop=None):
    begin = -np.inf if start is None else start
    end = np.inf if stop is None else stop
    if begin >= end:
        raise MeasureError(f"empty window: start {begin:g} s is not before stop {end:g} s")
    keep = (periods.start >= begin) & (periods.stop <= end)
    return Periods(periods.start[keep], periods.stop[keep], periods.high[keep])


def summarize(periods, minimum=1):
    count = len(periods)
    if count < max(minimum, 1):
        raise MeasureError(f"{count} whole periods where at least {max(minimum, 1)} are needed")

    # Weight each period by its length
    total = float(np.sum(periods.period))
    duty = float(np.sum(periods.high)) / total
    period = total / count
    return DutySummary(count=count, duty=duty, period=period, frequency=1.0 / period, u=2.0 * duty - 1.0)


def measure(source, swing=None, threshold=None, start=None, stop=None, minimum=1):
    if threshold is None:
        if swing is None:
            raise MeasureError("give the output swing or a threshold")
        threshold = 0.5 * swing
    if isinstance(source, (str, Path)):
        time, value = read_wrdata(source)
    else:
        time, value = source
    rising, falling = crossings(time, value, threshold)
    periods = select(whole_periods(rising, falling), start, stop)
    return summarize(periods, minimum), periods
