"""Codes of consecutive frames and their history figures."""

import numpy as np

import measure

BITS = 10
TOP_CODE = 2 ** BITS - 1


def rising_edges(time, signal, level):
    """Times at which a signal rises through a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal lists of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must rise over the record")

    below = signal < level
    edges = []
    for index in np.flatnonzero(below[:-1] & ~below[1:]):
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        edges.append(float(time[index] + share * (time[index + 1] - time[index])))
    return edges


def frame_codes(table, vdd, count, delay):
    """Codes on DOUT a delay after each rise of DONE.

    The table holds time, DONE and DOUT9 to DOUT0. Exactly count rises of
    DONE must be found, and every bit must be read near a rail.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != BITS + 2:
        raise ValueError(f"expected a table of time, DONE and {BITS} DOUT bits")
    time = table[:, 0]
    edges = rising_edges(time, table[:, 1], vdd / 2)
    if len(edges) != count:
        raise ValueError(f"DONE rose {len(edges)} times in the record, expected {count}")

    codes = []
    for edge in edges:
        moment = edge + delay
        code = 0
        for column in range(2, BITS + 2):
            level = measure.value_at(time, table[:, column], moment)
            if abs(level - vdd / 2) < vdd / 4:
                raise ValueError(f"DOUT{BITS + 1 - column} is at {level:.3f} V at {moment:.6g} s, "
                                 "neither low nor high")
            code = 2 * code + int(level > vdd / 2)
        codes.append(code)
    return codes


def _frame_value(values, frame):
    if not 1 <= frame <= len(values):
        raise ValueError(f"frame {frame} is not among the {len(values)} frames")
    return values[frame - 1]


def history_difference(values, pairs):
    """Largest absolute difference between the frames of each pair, frames counted from 1."""
    values = list(values)
    if not pairs:
        raise ValueError("no pairs of frames to compare")
    if not all(np.isfinite(float(value)) for value in values):
        raise ValueError("a frame's value is not a finite number")
    return max(abs(float(_frame_value(values, later)) - float(_frame_value(values, earlier)))
               for later, earlier in pairs)


def over_range_errors(codes, expected):
    """How many frames miss their expected code, from a map of frame number to code."""
    codes = list(codes)
    if not expected:
        raise ValueError("no over-range frames to judge")
    for code in codes:
        if code != int(code) or not 0 <= code <= TOP_CODE:
            raise ValueError(f"{code} is not a {BITS}-bit code")
    return sum(_frame_value(codes, frame) != code for frame, code in expected.items())
