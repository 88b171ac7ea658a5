import bisect
import math


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, names, columns):
        self.names = names
        self.columns = dict(zip(names, columns))
        self.time = self.columns[names[0]]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasureError(f"no vector '{name}' in the waveform") from None


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveform(names, columns)


def window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return [k for k, t in enumerate(time) if start <= t <= stop]


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    for k in range(1, len(time)):
        if time[k] >= moment:
            span = time[k] - time[k - 1]
            if span == 0:
                return values[k]
            share = (moment - time[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def crossing(time, values, level, edge, start, stop=None):
    stop = time[-1] if stop is None else stop
    for k in range(1, len(time)):
        if time[k] < start or time[k - 1] > stop:
            continue
        before, after = values[k - 1], values[k]
        rising = before < level <= after
        falling = before > level >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            moment = time[k - 1] + (level - before) / (after - before) * (time[k] - time[k - 1])
            if start <= moment <= stop:
                return moment
    raise MeasureError(f"no {edge} through {level:g} between {start:g} and {stop:g} s")


def delay(time, source, target, source_level, target_level, edge, start, stop):
    begin = crossing(time, source, source_level, edge, start, stop)
    end = crossing(time, target, target_level, edge, begin, stop)
    return end - begin


def samples(time, values, start, stop):
    inside = [values[k] for k in window(time, start, stop)]
    return inside + [value_at(time, values, start), value_at(time, values, stop)]


def maximum(time, values, start, stop):
    return max(samples(time, values, start, stop))


def integral(time, values, start, stop):
    inside = window(time, start, stop)
    points = [(start, value_at(time, values, start))]
    points += [(time[k], values[k]) for k in inside if start < time[k] < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def difference(a, b):
    return [x - y for x, y in zip(a, b)]


def nearest_point(time, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    k = bisect.bisect_left(time, moment)
    if k == 0 or time[k] - moment < moment - time[k - 1]:
        return k
    return k - 1


def step_integral(time, values, start, stop):
    # ngspice's trapezoidal rule leaves a source current ringing from point to point about its true value, which
    # cancels within each computed step but not in a step that the window cuts, so the window ends move to the nearest points
    first, last = nearest_point(time, start), nearest_point(time, stop)
    if last <= first:
        raise MeasureError(f"no computed step between {start:g} and {stop:g} s")
    return sum((time[k + 1] - time[k]) * (values[k] + values[k + 1]) / 2 for k in range(first, last))
