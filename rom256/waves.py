"""Waveforms written by ngspice's wrdata (with wr_singlescale and wr_vecnames), and the few
measurements the benches take on them."""

from bisect import bisect_left
from pathlib import Path

# Floating-point slack at the ends of a run: 145 ns plus eight 10 ns reads, in seconds, comes out a
# rounding error past the 225 ns where the power run ends.
ROUNDING_S = 1e-15


class WaveError(ValueError):
    pass


class Waves:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveError(f"no signal {name} in the waveforms ({', '.join(sorted(self.signals))})") from None

    @property
    def end(self):
        return self.time[-1]

    def at(self, name, time):
        """Linear interpolation of a signal at a time inside the run."""
        values, times = self[name], self.time
        if not times[0] - ROUNDING_S <= time <= times[-1] + ROUNDING_S:
            raise WaveError(f"{name} asked at {time * 1e9:.3f} ns, outside the run")
        # a window that ends with the run can land a rounding error past its last point
        time = min(max(time, times[0]), times[-1])
        index = bisect_left(times, time)
        if times[index] == time or index == 0:
            return values[index]
        t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def cross(self, name, level, rising, start, stop=None):
        """The first time after start (and before stop) at which the signal crosses level in the
        given direction, or None."""
        values, times = self[name], self.time
        index = max(1, bisect_left(times, start))
        for index in range(index, len(times)):
            if stop is not None and times[index - 1] > stop:
                return None
            v0, v1 = values[index - 1], values[index]
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                t0, t1 = times[index - 1], times[index]
                when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if when >= start and (stop is None or when <= stop):
                    return when
        return None

    def lowest(self, name, start, stop):
        values, times = self[name], self.time
        inside = [v for t, v in zip(times, values) if start <= t <= stop]
        inside += [self.at(name, start), self.at(name, stop)]
        return min(inside)

    def mean(self, name, start, stop):
        """Time average by the trapezoid rule."""
        times, values = self.time, self[name]
        points = [(start, self.at(name, start))]
        points += [(t, v) for t, v in zip(times, values) if start < t < stop]
        points.append((stop, self.at(name, stop)))
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        return area / (stop - start)


def read_wrdata(path):
    path = Path(path)
    if not path.exists():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path}:1: no header of vector names (set wr_vecnames and wr_singlescale)")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} values, the header names {len(names)}")
        try:
            for column, text in zip(columns, fields):
                column.append(float(text))
        except ValueError:
            raise WaveError(f"{path}:{number}: '{line.strip()[:60]}' is not a line of numbers") from None
    if len(columns[0]) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    signals = {name: column for name, column in zip(names[1:], columns[1:])}
    for name in list(signals):
        if name.startswith("v(") and name.endswith(")"):
            signals[name[2:-1]] = signals.pop(name)
    return Waves(columns[0], signals)
