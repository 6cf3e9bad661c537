"""Measurements shared by the BOTAQ benches."""

import math

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not a finite number")
    return array


def line_fit(x, y):
    """Least-squares line through (x, y); returns slope and intercept."""
    x = _vector(x, "x")
    y = _vector(y, "y")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if x.size < 2 or np.ptp(x) == 0:
        raise ValueError("a line needs two distinct x values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def line_deviation(x, y):
    """Largest absolute distance of y from its least-squares line, in y units."""
    slope, intercept = line_fit(x, y)
    residual = _vector(y, "y") - (slope * _vector(x, "x") + intercept)
    return float(np.max(np.abs(residual)))


def monotonic(codes):
    """1 when every code is above the one before, else 0."""
    codes = _vector(codes, "codes")
    if codes.size < 2:
        raise ValueError("monotonicity needs two codes or more")
    return int(bool(np.all(np.diff(codes) > 0)))


def largest_difference(first, second):
    """Largest absolute difference between paired values."""
    first = _vector(first, "first")
    second = _vector(second, "second")
    if first.size != second.size:
        raise ValueError("the two lists differ in length")
    return float(np.max(np.abs(first - second)))


def delivered_power(time, voltage, current):
    """Average power that a source delivers over the record, in W.

    ngspice gives a voltage source's current flowing into its positive node,
    so the source delivers -v*i. A source that absorbs energy on average
    counts as zero, because a reference buffer does not recover it.
    """
    time = _vector(time, "time")
    voltage = _vector(voltage, "voltage")
    current = _vector(current, "current")
    if not time.size == voltage.size == current.size:
        raise ValueError("time, voltage and current differ in length")
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must rise over the record")
    power = -voltage * current
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time)))
    return max(energy, 0.0) / float(time[-1] - time[0])


def window_powers(table, start, stop):
    """Power that each source of a wrdata table delivers between two moments, in W.

    The table holds time and then a voltage and a current column for each
    source. The window must lie inside the record.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[1] % 2 != 1:
        raise ValueError("expected time and a voltage and current pair for each source")
    if not start < stop:
        raise ValueError(f"the window {start:.6g} s to {stop:.6g} s is empty")
    time = table[:, 0]
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{start:.6g} s to {stop:.6g} s lies outside the record, {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time >= start) & (time <= stop)
    return [delivered_power(time[inside], table[inside, column], table[inside, column + 1])
            for column in range(1, table.shape[1], 2)]


def droop(start, end):
    """Worst change of a held value: the entry of largest magnitude, sign kept."""
    start = _vector(start, "start")
    end = _vector(end, "end")
    if start.size != end.size:
        raise ValueError("start and end differ in length")
    change = end - start
    return float(change[np.argmax(np.abs(change))])


def value_at(time, signal, moment):
    """Value of a sampled signal at a moment inside the record, by linear interpolation."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise ValueError("time and signal differ in length")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise over the record")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.6g} s lies outside the record, {time[0]:.6g} s to {time[-1]:.6g} s")
    return float(np.interp(moment, time, signal))


def common_mode_move(time, positive, negative, reference, moments):
    """Largest move of (positive + negative)/2 at the moments from its value at the reference, sign kept."""
    common = (_vector(positive, "positive") + _vector(negative, "negative")) / 2
    start = value_at(time, common, reference)
    moves = [value_at(time, common, moment) - start for moment in moments]
    if not moves:
        raise ValueError("no moments to compare with the reference")
    return max(moves, key=abs)


def lsb(vref):
    """One LSB of the 10-bit converter over a +-VREF differential span."""
    vref = float(vref)
    if not math.isfinite(vref) or vref <= 0:
        raise ValueError("VREF must be a positive number")
    return 2.0 * vref / 1024.0


def read_table(path, columns):
    """Read a whitespace table (ngspice wrdata) with a fixed column count."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: no records")
    return np.array(rows)


def read_raw(path):
    """Names and values of an ngspice ASCII raw file of one real plot, one row a time point."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            start = number + 1
            break
        if colon:
            header[key] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: expected a real plot, got flags {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable variable or point count") from None

    # Read the variable list
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: variable list broken at {line.strip()!r}")
        names.append(fields[1].lower())
    if len(names) != count or len(lines) <= start + count or lines[start + count].strip() != "Values:":
        raise ValueError(f"{path}: expected {count} variables before the values")

    # Read the values, each point led by its index
    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1) or points < 2:
        raise ValueError(f"{path}: expected {points} points of {count} values, got {len(words)} words")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return names, values
