"""Comparator hand-over time from the trip search's timing runs."""

import numpy as np

RECORDS = ("handover_rise.txt", "handover_fall.txt")
COLUMNS = ("clk", "xdut.dip", "xdut.din", "xdut.lp", "xdut.ln")

# The timing runs decide at the second rising clock edge, after this time
SEARCH_FROM = 3.2e-6
# Latch differential below which the latch has not started, far under the first stage's
# gain times the timing runs' overdrive
FLOOR = 1e-3


class HandoverError(Exception):
    pass


def read_wave(path):
    """Time and the five named columns of one wrdata record with vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise HandoverError(f"{path}: {error.strerror}") from None
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header[1:]]
    if not header or header[0] != "time" or names != list(COLUMNS):
        raise HandoverError(f"{path}: expected the columns time {' '.join(COLUMNS)}, got {' '.join(header)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise HandoverError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise HandoverError(f"{path}: expected {len(header)} finite columns and two rows or more")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise HandoverError(f"{path}: time does not rise")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(COLUMNS)}


def rising_crossings(time, values, level, start, stop=np.inf):
    """Times between start and stop at which values rise through level, interpolated."""
    above = values >= level
    crossings = []
    for index in range(1, len(time)):
        if start < time[index] <= stop and above[index] and not above[index - 1]:
            if not np.isfinite(values[index - 1]):
                crossings.append(float(time[index]))
                continue
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            crossings.append(float(time[index - 1] + share * (time[index] - time[index - 1])))
    return crossings


def first_crossing(time, values, level, start):
    """First time after start at which values rise through level, or None."""
    crossings = rising_crossings(time, values, level, start)
    return crossings[0] if crossings else None


def handover_time(time, wave, vdd, start=SEARCH_FROM):
    """Time from the clock's rising mid-point to the latch's hand-over.

    The latch takes over once its differential output exceeds the first stage's
    for good, and the first stage integrates the input until then. With
    mismatch the first stage's output can pass through zero early, so the last
    such crossing before the latch has regenerated to half the supply counts.
    """
    edge = first_crossing(time, wave["clk"], vdd / 2, start)
    if edge is None:
        raise HandoverError(f"the clock does not rise after {start * 1e6:g} us")
    first = np.abs(wave["xdut.dip"] - wave["xdut.din"])
    latch = np.abs(wave["xdut.lp"] - wave["xdut.ln"])
    decided = first_crossing(time, latch, vdd / 2, edge)
    if decided is None:
        raise HandoverError("the latch does not regenerate after the clock edge")
    lead = np.where(latch > FLOOR, latch - first, -np.inf)
    taken = rising_crossings(time, lead, 0.0, edge, decided)
    if not taken:
        raise HandoverError("the latch never takes over from the first stage after the clock edge")
    return taken[-1] - edge


def shortest_handover(folder, vdd):
    """The shorter hand-over of the two timing runs, in seconds, and both."""
    times = []
    for name in RECORDS:
        time, wave = read_wave(f"{folder}/{name}")
        times.append(handover_time(time, wave, vdd))
    return min(times), times
