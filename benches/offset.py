#!/usr/bin/env python3
"""Comparator offset from the trip search records."""

import os
import sys
from pathlib import Path

RECORDS = "offset_trials.txt"

# Span that every search covers first; it widens to +-50 mV where the trip lies outside
NEAR = 0.003
# Largest bracket left by the bisection
RESOLUTION = 0.1e-3


class OffsetError(Exception):
    pass


def read_trials(path):
    """Return (differential input, OUTP, OUTN) for every trial in the file."""
    trials = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if len(words) != 3:
            raise OffsetError(f"{path}:{number}: expected three numbers, got {line!r}")
        try:
            trials.append(tuple(float(word) for word in words))
        except ValueError:
            raise OffsetError(f"{path}:{number}: not a number in {line!r}") from None
    if not trials:
        raise OffsetError(f"{path}: no trials")
    return trials


def decide(outp, outn, vdd):
    """1 when OUTP is high, 0 when OUTN is high; anything else is not a decision."""
    if outp - outn > 0.8 * vdd:
        return 1
    if outn - outp > 0.8 * vdd:
        return 0
    raise OffsetError(f"no decision: OUTP {outp:.4g} V, OUTN {outn:.4g} V at vdd {vdd:.4g} V")


def trip_point(trials, vdd):
    """Differential input (V) where the decision turns from OUTN to OUTP."""
    decided = sorted((vin, decide(outp, outn, vdd)) for vin, outp, outn in trials)
    if decided[0][0] > -NEAR or decided[-1][0] < NEAR:
        raise OffsetError(f"the trials span {decided[0][0]:.4g} V to {decided[-1][0]:.4g} V, short of +-{NEAR} V")
    lows = [vin for vin, decision in decided if decision == 0]
    highs = [vin for vin, decision in decided if decision == 1]
    if not lows or not highs:
        raise OffsetError("the trip point is outside the search window")
    if max(lows) >= min(highs):
        raise OffsetError(f"OUTP is high at {min(highs):.6g} V but low at {max(lows):.6g} V")
    if min(highs) - max(lows) > RESOLUTION:
        raise OffsetError(f"the search stopped with the trip point between {max(lows):.6g} V and {min(highs):.6g} V")
    return (max(lows) + min(highs)) / 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise OffsetError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    path = Path(folder) / RECORDS
    print(f"reading {path}")
    trials = read_trials(path)
    offset = trip_point(trials, float(vdd))
    print(f"{len(trials)} trials")
    print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
