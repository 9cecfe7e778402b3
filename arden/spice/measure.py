import math
from pathlib import Path


class MeasureError(Exception):
    pass


# WRDATA FILES
def read_table(path, wanted):
    """Columns of an ngspice wrdata file (one scale, vector names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulation output {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in wanted if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path.name} line {number}: {len(row)} values for {len(header)} names")
        try:
            values = [float(item) for item in row]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: columns[name.lower()] for name in wanted}


# CROSSINGS
def crossing(time, value, level, edge, start=0.0, stop=math.inf):
    """Time of the first crossing of level in the direction of edge, inside start..stop."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two points or more")
    for i in range(len(time) - 1):
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        if t1 < start:
            continue
        hit = v0 < level <= v1 if edge == "rise" else v0 > level >= v1
        if not hit:
            continue
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at < start:
            continue
        if at > stop:
            break
        return at
    raise MeasureError(f"no {edge} through {level:.4g} between {start:.4g} and {min(stop, time[-1]):.4g} s")


def transition(time, value, vdd, edge, start=0.0, stop=math.inf, low=0.2, high=0.8):
    """Time from the low to the high threshold (or back), on the first such edge after start."""
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(time, value, first * vdd, edge, start, stop)
    end = crossing(time, value, second * vdd, edge, begin, stop)
    return end - begin


def integral(time, value, start=-math.inf, stop=math.inf):
    total = 0.0
    for i in range(len(time) - 1):
        t0, t1 = max(time[i], start), min(time[i + 1], stop)
        if t1 <= t0:
            continue
        v0 = value[i] + (value[i + 1] - value[i]) * (t0 - time[i]) / (time[i + 1] - time[i])
        v1 = value[i] + (value[i + 1] - value[i]) * (t1 - time[i]) / (time[i + 1] - time[i])
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


def settled(time, value, target, tolerance, name):
    if abs(value[-1] - target) > tolerance:
        raise MeasureError(f"{name} ends at {value[-1]:.4g} V, not within {tolerance:.3g} V of {target:.4g} V "
                           f"at {time[-1]:.4g} s")


def grid(rows, columns):
    return [[None] * columns for _ in range(rows)]
