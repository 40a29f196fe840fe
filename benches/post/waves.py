# ============================================================================
# waves.py: wrdata reader shared by the post scripts
# ============================================================================

import bisect
import math


class WaveError(Exception):
    pass


def read_waves(path, signals, error=WaveError):
    """wrdata columns: time and value for each signal, in the order given."""
    times, columns = [], [[] for _ in signals]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(signals):
                raise error(f"{path}: {len(fields)} columns, expected {2 * len(signals)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}: unreadable line: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise error(f"{path}: value not finite: {line.strip()}")
            times.append(values[0])
            for index in range(len(signals)):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise error(f"{path}: fewer than two points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise error(f"{path}: time does not rise")
    return Waves(times, dict(zip(signals, columns)))


class Waves:
    def __init__(self, times, signals):
        self.times = times
        self.signals = signals

    def at(self, name, time):
        """Linear interpolation, clamped to the run."""
        times, values = self.times, self.signals[name]
        if time <= times[0]:
            return values[0]
        if time >= times[-1]:
            return values[-1]
        high = bisect.bisect_right(times, time)
        low = high - 1
        span = times[high] - times[low]
        if span <= 0:
            return values[high]
        weight = (time - times[low]) / span
        return values[low] + weight * (values[high] - values[low])

    def crossings(self, name, level, rising, start=0.0, stop=math.inf):
        times, values = self.times, self.signals[name]
        found = []
        first = max(1, bisect.bisect_right(times, start))
        last = bisect.bisect_left(times, stop) if stop < math.inf else len(times)
        for index in range(first, min(last + 1, len(times))):
            before, after = values[index - 1], values[index]
            crossed = before < level <= after if rising else before > level >= after
            if crossed:
                weight = (level - before) / (after - before)
                time = times[index - 1] + weight * (times[index] - times[index - 1])
                if start < time <= stop:
                    found.append(time)
        return found

    def extremes(self, name, start, stop):
        times, values = self.times, self.signals[name]
        first = bisect.bisect_left(times, start)
        last = bisect.bisect_right(times, stop)
        inside = values[first:last] + [self.at(name, start), self.at(name, stop)]
        return min(inside), max(inside)

    def minimum(self, name, start, stop):
        return self.extremes(name, start, stop)[0]
