#!/usr/bin/env python3
"""Steps bench figures: every switching-table move against alpha times its ideal size."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from wholechip import environment, supply  # noqa: E402

RECORDS = "steps.txt"
COLUMNS = 8
BITS = tuple(range(9, 0, -1))
SWITCHES = "switches.raw"
TRANSITIONS = "transitions.txt"
# The last fifth of each edge's window gives the leakage that flows once the plate has settled
TAIL = 0.2

# Unit capacitors of each plate in one part, and of one side's M and L parts together
WEIGHTS = {6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
SIDE = 2 * sum(WEIGHTS.values())
LEVELS = {"REF": 1.0, "CM": 0.5, "AQ": 0.25, "GND": 0.0}

# Switches of every plate, and the node of each reference (None is ground)
PLATES = [f"b{side}{part}{plate}" for side in "pn" for part in "ml" for plate in WEIGHTS]
REFERENCES = {"ref": "v(vref)", "cm": "v(vcm)", "aq": "v(vaq)", "gnd": None}


def plate_switches(plate):
    if plate[-1] != "0":
        return ("ref", "cm", "gnd")
    return ("ref", "cm", "aq", "gnd") if plate[2] == "m" else ("ref", "cm", "aq")


def table(bit, same):
    """Plate moves after one decision: (side, part, plates, from, to), side 'high' or 'low'."""
    if bit == 9:
        return [("high", "L", tuple(WEIGHTS), "REF", "CM"), ("low", "M", tuple(WEIGHTS), "GND", "CM")]
    if 3 <= bit <= 8:
        plate = (bit - 2,)
        if same:
            return [("high", "L", plate, "CM", "GND"), ("low", "M", plate, "CM", "REF")]
        return [("high", "M", plate, "GND", "CM"), ("low", "L", plate, "REF", "CM")]
    if bit == 2:
        return [("low", "M", (0,), "CM", "REF")] if same else [("low", "L", (0,), "REF", "CM")]
    if bit == 1:
        return [("high", "L", (0,), "CM", "AQ")] if same else [("high", "M", (0,), "GND", "AQ")]
    raise ValueError(f"no move follows bit {bit}")


def ideal_steps(bit, d9, decision, vref):
    """Ideal top-plate step of the P and the N side (V), for a top plate with no parasitics."""
    if d9 not in (0, 1) or decision not in (0, 1):
        raise ValueError(f"decisions must be 0 or 1, got D9 {d9} and {decision}")
    if bit == 9 and decision != d9:
        raise ValueError("the D9 move records a decision other than D9")
    high, low = ("P", "N") if d9 else ("N", "P")
    step = {"P": 0.0, "N": 0.0}
    for role, _part, plates, start, end in table(bit, decision == d9):
        side = high if role == "high" else low
        charge = sum(WEIGHTS[plate] for plate in plates) * (LEVELS[end] - LEVELS[start])
        step[side] += charge * vref / SIDE
    return step["P"], step["N"]


def read_moves(path):
    """Records of every move, checked for a whole switching table in each conversion.

    Returns a list of (conversion, bit, D9, decision, P before, N before, P after, N after).
    """
    records = measure.read_table(path, COLUMNS)
    labels = records[:, :4]
    if not np.array_equal(labels, np.round(labels)):
        raise ValueError(f"{path}: conversion, bit and decisions must be whole numbers")
    # A failed measure leaves the 1e30 placeholder, never a plausible voltage
    if np.any(np.abs(records[:, 4:]) > 10.0):
        raise ValueError(f"{path}: a record holds no measured voltage")

    moves = [(int(row[0]), int(row[1]), int(row[2]), int(row[3]), *map(float, row[4:])) for row in records]
    conversions = {}
    for move in moves:
        conversions.setdefault(move[0], []).append(move)
    for number, group in conversions.items():
        if tuple(move[1] for move in group) != BITS:
            raise ValueError(f"{path}: conversion {number} does not hold bits 9 to 1 in order")
        if len({move[2] for move in group}) != 1:
            raise ValueError(f"{path}: conversion {number} changes D9")
        for move in group:
            ideal_steps(move[1], move[2], move[3], 1.0)

    # Check that both D9 values reach every move in both branches
    seen = {(move[2], move[1], move[3] == move[2]) for move in moves}
    missing = [(d9, bit, same) for d9 in (0, 1) for bit in BITS for same in (True, False)
               if (bit != 9 or same) and (d9, bit, same) not in seen]
    if missing:
        d9, bit, same = missing[0]
        branch = "equal to" if same else "other than"
        raise ValueError(f"{path}: no move after bit {bit} with a decision {branch} D9 = {d9}"
                         f" ({len(missing)} moves missing)")
    return moves


def fit_alpha(measured, ideal):
    """Least-squares gain through the origin."""
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if measured.shape != ideal.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError("measured and ideal steps must be lists of equal length")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(ideal)):
        raise ValueError("a step is not a finite number")
    power = float(ideal @ ideal)
    if power == 0:
        raise ValueError("every ideal step is zero")
    return float(measured @ ideal) / power


def step_errors(measured, ideal, alpha):
    return np.asarray(measured, dtype=float) - alpha * np.asarray(ideal, dtype=float)


def worst(errors):
    """Index and size of the error of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no steps")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index]))


def evaluate(moves, vref):
    """Measured and ideal steps of every move, alpha and the error of each move, in volts."""
    rows = []
    for number, bit, d9, decision, p_before, n_before, p_after, n_after in moves:
        p_ideal, n_ideal = ideal_steps(bit, d9, decision, vref)
        rows.append((number, bit, d9, decision, p_after - p_before, n_after - n_before, p_ideal, n_ideal))
    measured = [row[4] - row[5] for row in rows]
    ideal = [row[6] - row[7] for row in rows]
    alpha = fit_alpha(measured, ideal)
    return rows, measured, ideal, alpha, step_errors(measured, ideal, alpha)


def plate_currents(names, values):
    """Time and the current that each switch drives into its plate (A), by plate and switch.

    The recorded channel currents are magnitudes. A channel conducts from the higher to the
    lower of its two nodes, so the sign comes from the reference against the plate.
    """
    columns = {}
    for index, name in enumerate(names):
        if name.startswith("i(") and name.endswith(")"):
            name = name[2:-1]
        if name in columns:
            raise ValueError(f"{name} is recorded twice")
        columns[name] = values[:, index]
    if names[0] != "time":
        raise ValueError("the record does not start with time")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise over the record")

    currents = {}
    for plate in PLATES:
        currents[plate] = {}
        for switch in plate_switches(plate):
            wanted = [f"v({plate})", f"sw_{plate}_{switch}", REFERENCES[switch]]
            missing = [name for name in wanted if name is not None and name not in columns]
            if missing:
                raise ValueError(f"no record of {', '.join(missing)}")
            reference = columns[REFERENCES[switch]] if REFERENCES[switch] else 0.0
            direction = np.sign(reference - columns[f"v({plate})"])
            currents[plate][switch] = direction * np.abs(columns[f"sw_{plate}_{switch}"])
    return time, currents


def crossing_current(currents):
    """Current that flows from one reference to another through a plate.

    currents holds one row a switch, each the current into the plate. What enters through
    some switches and leaves through others passes from reference to reference; the rest
    charges the plate.
    """
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    entering = np.sum(np.clip(currents, 0.0, None), axis=0)
    leaving = np.sum(np.clip(-currents, 0.0, None), axis=0)
    return np.minimum(entering, leaving)


def charge(time, current, start, stop):
    """Integral of a sampled current from start to stop (C), linear between the samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s lies outside the record,"
                         f" {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, current)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(moments)))


def excess_charge(time, current, start, stop, tail=TAIL):
    """Charge above the current's settled level at the end of the window (C), never negative."""
    settled = stop - tail * (stop - start)
    level = charge(time, current, settled, stop) / (stop - settled)
    return charge(time, np.clip(np.asarray(current, dtype=float) - level, 0.0, None), start, stop)


def read_transitions(path):
    """Shoot-through windows of every plate edge: (conversion, bit, start, end), bit 0 the reset."""
    records = measure.read_table(path, 4)
    edges = [(int(row[0]), int(row[1]), float(row[2]), float(row[3])) for row in records]
    if not np.array_equal(records[:, :2], np.round(records[:, :2])):
        raise ValueError(f"{path}: conversion and bit must be whole numbers")
    if any(end <= start for _, _, start, end in edges):
        raise ValueError(f"{path}: a window ends before it starts")
    if any(later[2] < earlier[3] for earlier, later in zip(edges, edges[1:])):
        raise ValueError(f"{path}: windows overlap or are out of order")
    conversions = {}
    for edge in edges:
        conversions.setdefault(edge[0], []).append(edge[1])
    for number, bits in conversions.items():
        if tuple(bits) != (*BITS, 0):
            raise ValueError(f"{path}: conversion {number} does not hold the edges after bits 9 to 0 in order")
    return edges


def shoot_through(time, currents, edges):
    """Charge from reference to reference in each edge's window: (edge, total, worst plate, its charge).

    Leakage through the switches that are off keeps flowing after the edge, so each plate's
    settled level is taken off and only the excess counts.
    """
    crossing = {plate: crossing_current(list(switches.values())) for plate, switches in currents.items()}
    results = []
    for edge in edges:
        charges = {plate: excess_charge(time, current, edge[2], edge[3]) for plate, current in crossing.items()}
        plate = max(charges, key=charges.get)
        results.append((edge, sum(charges.values()), plate, charges[plate]))
    return results


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = supply()
    lsb = measure.lsb(vdd)

    # Read the moves, the switch currents and the edges
    moves = read_moves(os.path.join(folder, RECORDS))
    time, currents = plate_currents(*measure.read_raw(os.path.join(folder, SWITCHES)))
    edges = read_transitions(os.path.join(folder, TRANSITIONS))
    print(f"steps: {len(moves)} moves in {len({move[0] for move in moves})} conversions, VREF {vdd:g} V,"
          f" 1 LSB {lsb * 1e3:.4f} mV")

    # Fit alpha and list every move
    rows, measured, ideal, alpha, errors = evaluate(moves, vdd)
    for row, step, target, error in zip(rows, measured, ideal, errors):
        number, bit, d9, decision, p_step, n_step, p_ideal, n_ideal = row
        print(f"steps: conversion {number} D9 {d9} bit {bit} decision {decision}:"
              f" differential {step / lsb:+10.4f} LSB of {target / lsb:+5.0f},"
              f" P {p_step * 1e3:+9.4f} mV of {p_ideal * 1e3:+9.4f}, N {n_step * 1e3:+9.4f} mV of {n_ideal * 1e3:+9.4f},"
              f" error {error / lsb:+.4f} LSB")
    index, largest = worst(errors)
    print(f"steps: largest error after bit {rows[index][1]} of conversion {rows[index][0]}")

    # Sum the shoot-through of every edge
    results = shoot_through(time, currents, edges)
    moments = {bit: f"bit {bit}" for bit in BITS} | {0: "the reset"}
    for (number, bit, start, end), total, plate, most in results:
        print(f"steps: shoot-through after {moments[bit]} of conversion {number}, {start * 1e6:.4f} us:"
              f" {total * 1e15:.4f} fC, most on {plate.upper()} ({most * 1e15:.4f} fC)")
    worst_edge = max(results, key=lambda result: result[1])
    print(f"steps: largest shoot-through after {moments[worst_edge[0][1]]} of conversion {worst_edge[0][0]}")

    print(f"alpha = {alpha:.6f}")
    print(f"step_err_lsb = {largest / lsb:.4f}")
    print(f"shoot_through_fc = {worst_edge[1] * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
