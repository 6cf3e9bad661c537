#!/usr/bin/env python3
"""Hold droop from the held differential top-plate values."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SETTLE = 0.5e-6     # after SMP falls, before the first plate moves
GUARD = 0.3e-6      # before SMP rises again, plates back at reset


def crossings(time, signal, level):
    """Rising and falling crossing times of a level, by linear interpolation."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def hold_window(time, smp, level):
    """Start and end of the hold: after SMP falls, and before it rises again."""
    rising, falling = crossings(time, smp, level)
    if not falling:
        raise ValueError("SMP never falls")
    fall = falling[0]
    later = [moment for moment in rising if moment > fall]
    if not later:
        raise ValueError("SMP never rises again after its fall")
    start, end = fall + SETTLE, later[0] - GUARD
    if end <= start:
        raise ValueError("the hold is shorter than its guard times")
    return start, end


def value_at(time, signal, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    raise ValueError("the record ends before the hold does")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(folder, "hold.txt"), 5)
    time = table[:, 0]
    starts, ends = [], []
    for name, column in (("high", 1), ("low", 3)):
        start, end = hold_window(time, table[:, column], vdd / 2)
        starts.append(value_at(time, table[:, column + 1], start))
        ends.append(value_at(time, table[:, column + 1], end))
        print(f"hold: {name} rail input holds {starts[-1]:+.5f} V at {start * 1e6:.3f} us "
              f"and {ends[-1]:+.5f} V at {end * 1e6:.3f} us")
    worst = measure.droop(starts, ends)
    print(f"droop_signed_lsb = {worst / measure.lsb(vdd):.4f}")
    print(f"droop_lsb = {abs(worst) / measure.lsb(vdd):.4f}")


if __name__ == "__main__":
    main()
