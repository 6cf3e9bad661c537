"""Device stress: the largest voltage between two terminals of every MOS of a run."""

import re

import numpy as np

# The kit's MOS subcircuits, terminals in the order drain, gate, source, body
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}
PAIRS = {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d")}


class StressError(ValueError):
    pass


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw or "\t$" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"a continuation line with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(texts):
    """Ports and instance lines of every subcircuit defined in the texts."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise StressError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise StressError(".ends with no open subcircuit")
                current = None
            elif current is not None and words[0].startswith("x"):
                found[current][1].append(line)
        if current is not None:
            raise StressError(f"subcircuit {current} is never closed")
    return found


def instance(line):
    """Name, nodes and subcircuit of an instance line."""
    words = line.lower().replace("{", " {").split()
    plain = []
    for word in words:
        if "=" in word or word.startswith("{"):
            break
        plain.append(word)
    if len(plain) < 3:
        raise StressError(f"an instance needs nodes and a subcircuit: {line!r}")
    return plain[0], plain[1:-1], plain[-1]


def flatten(found, line, prefix="", nets=None):
    """Every MOS under an instance line, as (path, kind, {terminal: node}) with ngspice's node names.

    An internal net of an instance takes the instance's path as its prefix, and a port
    takes the name of the net that it joins above, as ngspice names them.
    """
    name, nodes, cell = instance(line)
    nets = nets or {}
    outer = [nets.get(node, node) for node in nodes]
    path = f"{prefix}{name}"
    if MOS.match(cell):
        if len(outer) != 4:
            raise StressError(f"{path}: a MOS needs four terminals, got {len(outer)}")
        return [(path, cell, dict(zip("dgsb", outer)))]
    if cell not in found:
        return []
    ports, lines = found[cell]
    if len(ports) != len(outer):
        raise StressError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(outer)}")
    inner = dict(zip(ports, outer))
    devices = []
    for child in lines:
        child_nodes = instance(child)[1]
        mapping = {node: inner.get(node, node if node in GROUND else f"{path}.{node}") for node in child_nodes}
        devices += flatten(found, child, f"{path}.", mapping)
    return devices


def nodes(devices):
    """The nodes that the devices' gate, drain and source terminals need saved, ground left out."""
    return sorted({device[2][terminal] for device in devices for terminal in "dgs"} - GROUND)


def vector(node):
    return f"v({node})"


def read_binary_raw(path):
    """Names and values of an ngspice binary raw file of one real plot, one row a time point."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise StressError(f"{path}: variable list broken at {line.strip()!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if key == "Variables":
            listing = True
        elif colon:
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise StressError(f"{path}: expected a real plot, got flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no readable variable or point count") from None
    if len(names) != count:
        raise StressError(f"{path}: {count} variables announced, {len(names)} listed")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise StressError(f"{path}: expected {points} points of {count} values, got {len(body)} bytes")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: a value is not finite")
    return names, values


def device_stress(devices, names, values, start=None):
    """The largest of each terminal pair's voltage, either sign, for every device, from the moment given on."""
    columns = {name: index for index, name in enumerate(names)}
    if "time" not in columns:
        raise StressError("no record of time")
    rows = slice(None) if start is None else values[:, columns["time"]] >= start
    if not np.any(values[rows, columns["time"]] >= (start or 0)):
        raise StressError("the record ends before the stress window starts")

    def wave(node):
        if node in GROUND:
            return 0.0
        if vector(node) not in columns:
            raise StressError(f"no record of {vector(node)}")
        return values[rows, columns[vector(node)]]

    results = []
    for path, cell, terminals in devices:
        figures = {}
        for figure, (first, second) in PAIRS.items():
            difference = np.asarray(wave(terminals[first]) - wave(terminals[second]))
            figures[figure] = float(np.max(np.abs(difference)))
        results.append((path, cell, terminals, figures))
    if not results:
        raise StressError("no MOS devices to judge")
    return results


def worst(results, figure, within=""):
    """The device with the largest of one figure, among the paths that start with the prefix given."""
    chosen = [result for result in results if result[0].startswith(within)]
    if not chosen:
        raise StressError(f"no device under {within!r}")
    return max(chosen, key=lambda result: result[3][figure])


def over(results, limit):
    """Number of device terminal pairs above the limit."""
    return sum(value > limit for result in results for value in result[3].values())


def describe(result, figure):
    path, cell, terminals, figures = result
    joined = " ".join(f"{terminal}={terminals[terminal]}" for terminal in "dgs")
    return f"{figures[figure]:.3f} V on {path} ({cell}, {joined})"
