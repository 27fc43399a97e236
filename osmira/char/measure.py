import math
from dataclasses import dataclass

from . import DELAY_LEVEL, DIP, SETTLED, SLEW_HIGH, SLEW_LOW

# share of an edge's window at its end that gives the standing current
TAIL = 0.1


class MeasureError(Exception):
    pass


@dataclass
class Waves:
    time: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_wrdata(text, names, label):
    """Waves from ngspice wrdata output with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{label}: no data")
    header, rows = lines[0], lines[1:]
    if header[0] != "time" or header[1:] != list(names):
        raise MeasureError(f"{label}: columns {header} are not time {' '.join(names)}")
    if len(rows) < 3:
        raise MeasureError(f"{label}: {len(rows)} rows")
    time, columns = [], {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{label}: line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{label}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{label}: line {number} is not finite")
        if time and values[0] < time[-1]:
            raise MeasureError(f"{label}: time runs back at line {number}")
        time.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return Waves(time, columns)


def crossing(time, volts, level, rising, after, before=math.inf):
    """First time in [after, before) at which volts crosses level in the given sense, or None."""
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        if time[k - 1] >= before:
            break
        low, high = volts[k - 1], volts[k]
        crossed = low < level <= high if rising else low > level >= high
        if crossed:
            return time[k - 1] + (time[k] - time[k - 1]) * (level - low) / (high - low)
    return None


def last_crossing(time, volts, level, rising, after, before):
    """Last time in [after, before] at which volts crosses level in the given sense, or None."""
    for k in range(len(time) - 1, 0, -1):
        if time[k - 1] > before:
            continue
        if time[k] < after:
            break
        low, high = volts[k - 1], volts[k]
        crossed = low < level <= high if rising else low > level >= high
        if crossed:
            at = time[k - 1] + (time[k] - time[k - 1]) * (level - low) / (high - low)
            if after <= at <= before:
                return at
    return None


def crossings(time, volts, level, after, before):
    """Count of crossings of level in either sense within [after, before)."""
    count = 0
    for k in range(1, len(time)):
        if after <= time[k] and time[k - 1] < before:
            low, high = volts[k - 1], volts[k]
            if (low < level) != (high < level):
                count += 1
    return count


def value_at(time, volts, at):
    for k in range(1, len(time)):
        if time[k] >= at:
            span = time[k] - time[k - 1]
            share = 0.0 if span == 0 else (at - time[k - 1]) / span
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    raise MeasureError(f"no sample at {at:.4g} s")


def integral(time, values, start, stop):
    """Trapezoid integral of values over [start, stop], the ends interpolated."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"integral over {start:.4g} to {stop:.4g} s is outside the run")
    total = 0.0
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (t1 - t0) * (v0 + v1) / 2
    return total


def edge(waves, pin, vdd, rising, start, stop, reference, label):
    """(delay, slew) of one output edge in [start, stop), delay from reference.

    The output must cross 50% exactly once in the window and end within
    SETTLED of its rail, so a glitch or an edge that never finishes stops
    the run instead of giving a figure.
    """
    time, volts = waves.time, waves[pin]
    middle = crossing(time, volts, DELAY_LEVEL * vdd, rising, start, stop)
    if middle is None:
        raise MeasureError(f"{label}: {pin} never {'rises' if rising else 'falls'} through {DELAY_LEVEL:.0%}")
    count = crossings(time, volts, DELAY_LEVEL * vdd, start, stop)
    if count != 1:
        raise MeasureError(f"{label}: {pin} crosses {DELAY_LEVEL:.0%} {count} times")
    end = value_at(time, volts, stop)
    target = vdd if rising else 0.0
    if abs(end - target) > SETTLED * vdd:
        raise MeasureError(f"{label}: {pin} ends at {end:.4g} V, not settled at {target:g} V")
    # the slew thresholds next to the 50% crossing, so a bump earlier in the
    # window that passes one threshold does not stretch the slew
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    low = last_crossing(time, volts, first * vdd, rising, start, middle)
    high = crossing(time, volts, second * vdd, rising, middle, stop)
    if low is None or high is None:
        raise MeasureError(f"{label}: {pin} slew thresholds not crossed")
    return middle - reference, high - low


def mean(time, values, start, stop):
    """Time average of values over [start, stop]."""
    return integral(time, values, start, stop) / (stop - start)


def standing(time, values, start, stop):
    """Mean over the last TAIL of [start, stop]. ngspice's current alternates
    from one time point to the next in a settled tail, so one sample is not
    the standing current."""
    return mean(time, values, stop - TAIL * (stop - start), stop)


def dip(waves, pin, vdd, start, stop, label):
    """Largest move, as a share of the supply, of an output that should stand in [start, stop].

    It must start and end at a rail and never move by DIP or more, which would
    be a glitch that a following cell takes for an edge.
    """
    time, volts = waves.time, waves[pin]
    first, last = value_at(time, volts, start), value_at(time, volts, stop)
    level = vdd if first > vdd / 2 else 0.0
    if abs(first - level) > SETTLED * vdd or abs(last - level) > SETTLED * vdd:
        raise MeasureError(f"{label}: {pin} should stand at {level:g} V but goes from {first:.4g} to {last:.4g} V")
    moved = max(abs(v - level) for t, v in zip(time, volts) if start <= t <= stop) / vdd
    if moved >= DIP:
        raise MeasureError(f"{label}: {pin} should stand at {level:g} V but moves by {moved:.0%} of the supply")
    return moved


def energy(waves, supply, vdd, start, stop):
    """Energy the supply delivers over [start, stop], less its standing current at the end.

    i(v) in ngspice is the current into the source's positive node, so a
    supply that delivers shows negative current.
    """
    delivered = [-value for value in waves[supply]]
    rest = standing(waves.time, delivered, start, stop)
    return vdd * (integral(waves.time, delivered, start, stop) - rest * (stop - start))


def charge(waves, source, start, stop):
    """Charge that an input source delivers over [start, stop], less its standing current at the end."""
    delivered = [-value for value in waves[source]]
    rest = standing(waves.time, delivered, start, stop)
    return integral(waves.time, delivered, start, stop) - rest * (stop - start)


def slowest(candidates):
    """The (delay, slew) pair with the largest delay; ties keep the first."""
    if not candidates:
        raise MeasureError("no side state measured")
    best = candidates[0]
    for pair in candidates[1:]:
        if pair[0] > best[0]:
            best = pair
    return best
