#!/usr/bin/env python3
"""Drivers bench figures: reference currents and device stress."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stress  # noqa: E402
from wholechip import environment, supply  # noqa: E402

RECORDS = "drivers.raw"
TERMINALS = "stress.raw"
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "drivers.sp")
SELECT = "v(sel)"
# Each phase settles within a few ns, so its second half gives the steady current
STEADY = 0.5

# Driver kinds of the deck and the references that each one draws from
KINDS = {"w32": "rcg_w32", "w16": "rcg_w16", "w8": "rcg_w8", "w4": "rcg_w4", "w2": "rcg_w2",
         "w1": "rcg_w1", "m0": "m0", "l0": "l0"}
REFERENCES = {kind: ("vref", "vcm", "vaq") if kind in ("m0", "l0") else ("vref", "vcm") for kind in KINDS}


def phases(time, select, threshold):
    """Start and end of the phase with every select high, and of the one after it with every select low."""
    high = np.asarray(select) > threshold
    changes = np.flatnonzero(high[1:] != high[:-1]) + 1
    if high[0] or len(changes) != 2:
        raise ValueError(f"the selects must start low, rise once and fall once, but they change {len(changes)} times")

    # Place each edge where the select crosses the threshold
    edges = []
    for index in changes:
        before, after = select[index - 1], select[index]
        edges.append(float(time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1])))
    return {"high": (edges[0], edges[1]), "low": (edges[1], float(time[-1]))}


def steady_current(time, current, start, end, steady=STEADY):
    """Average of a current over the last part of a phase (A)."""
    settled = end - steady * (end - start)
    inside = (time >= settled) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {settled:.6g} s and {end:.6g} s")
    window = time[inside]
    return float(np.sum(0.5 * (current[inside][1:] + current[inside][:-1]) * np.diff(window))
                 / (window[-1] - window[0]))


def reference_currents(names, values, threshold):
    """Steady magnitude of every reference current of every driver kind (A), by phase, kind and reference."""
    columns = dict(zip(names, values.T))
    for name in ("time", SELECT):
        if name not in columns:
            raise ValueError(f"no record of {name}")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise over the record")
    spans = phases(time, columns[SELECT], threshold)
    currents = {}
    for phase, (start, end) in spans.items():
        currents[phase] = {}
        for kind, references in REFERENCES.items():
            currents[phase][kind] = {}
            for reference in references:
                name = f"i(v{reference}_{kind})"
                if name not in columns:
                    raise ValueError(f"no record of {name}")
                currents[phase][kind][reference] = abs(steady_current(time, columns[name], start, end))
    return spans, currents


def largest(currents):
    """Kind, reference and size of the largest current of one phase."""
    pairs = [(kind, reference, value) for kind, references in currents.items()
             for reference, value in references.items()]
    if not pairs:
        raise ValueError("no currents")
    return max(pairs, key=lambda pair: pair[2])


def driver_devices(deck, netlist):
    """Every MOS of every driver that the deck instantiates, with ngspice's node names."""
    found = stress.subcircuits([netlist])
    devices = []
    drivers = 0
    for line in stress.logical_lines(deck.split(".control", 1)[0]):
        if line.startswith("x") and stress.instance(line)[2].startswith("bpdrv_"):
            devices += stress.flatten(found, line)
            drivers += 1
    if not devices:
        raise stress.StressError("the deck holds no driver with a MOS in it")
    return drivers, devices


def report_stress(drivers, devices, names, values, limit=1.5):
    """Print the worst device of each terminal pair and return the three figures (V)."""
    results = stress.device_stress(devices, names, values)
    print(f"drivers: {len(results)} devices of {drivers} drivers, {stress.over(results, limit)} terminal pairs"
          f" above {limit:g} V")
    figures = {}
    for figure in stress.PAIRS:
        top = stress.worst(results, figure)
        print(f"drivers: largest {figure} {stress.describe(top, figure)}")
        figures[figure] = top[3][figure]
    return figures


def main():
    folder = environment("SIGNOFF_DIR")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = supply()

    # Read the phases and the reference currents
    spans, currents = reference_currents(*measure.read_raw(os.path.join(folder, RECORDS)), vdd / 2)
    print(f"drivers: {len(KINDS)} drivers at VDD {vdd:g} V, every select high from {spans['high'][0] * 1e6:.3f} us"
          f" and low from {spans['low'][0] * 1e6:.3f} us")

    # List every driver and reference
    words = {"high": "every select high", "low": "every select low"}
    for phase, kinds in currents.items():
        for kind, references in kinds.items():
            listed = ", ".join(f"{reference.upper()} {value * 1e9:.4f} nA" for reference, value in references.items())
            print(f"drivers: bpdrv_{KINDS[kind]} with {words[phase]}: {listed}")

    high = largest(currents["high"])
    low = largest(currents["low"])
    print(f"drivers: largest with every select high from {high[1].upper()} of bpdrv_{KINDS[high[0]]},"
          f" with every select low from {low[1].upper()} of bpdrv_{KINDS[low[0]]}")
    print(f"allhigh_ref_current_na = {high[2] * 1e9:.4f}")
    print(f"alllow_ref_current_na = {low[2] * 1e9:.4f}")

    # Judge every driver MOS over the whole run
    with open(DECK) as handle:
        deck = handle.read()
    with open(netlist) as handle:
        drivers, devices = driver_devices(deck, handle.read())
    names, values = stress.read_binary_raw(os.path.join(folder, TERMINALS))
    figures = report_stress(drivers, devices, names, values)
    for figure, value in figures.items():
        print(f"stress_{figure}_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        sys.exit(1)
