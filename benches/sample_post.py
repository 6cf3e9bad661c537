#!/usr/bin/env python3
"""Sample bench figures: held-value line deviation and bootstrap device voltages."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from wholechip import environment, supply  # noqa: E402

LEVELS = 17
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "bootstrap.spice")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Bench nets on the bootstrap ports of each front-end switch; None is ground
INSTANCES = {
    "xfe.xswp": {"vin": "inp", "vout": "topp", "smp": "smp", "vdd": "vdd", "vss": None},
    "xfe.xswn": {"vin": "inn", "vout": "topn", "smp": "smp", "vdd": "vdd", "vss": None},
}


def read_held(path):
    """Frame, input and held differential value of each level, in frame order."""
    table = measure.read_table(path, 3)
    if len(table) != LEVELS:
        raise ValueError(f"{path}: expected {LEVELS} levels, got {len(table)}")
    if not np.array_equal(table[:, 0], np.arange(LEVELS)):
        raise ValueError(f"{path}: frames are not 0 to {LEVELS - 1} in order")
    # A failed measure leaves the 1e30 placeholder, never a plausible voltage
    if np.any(np.abs(table[:, 1:]) > 10.0):
        raise ValueError(f"{path}: a record holds no measured voltage")
    return table[:, 1], table[:, 2]


def line_deviation_lsb(inputs, held, vdd):
    return measure.line_deviation(inputs, held) / measure.lsb(vdd)


def parse_devices(text, subckt="bootstrap"):
    """Ports and MOS devices (name, drain, gate, source) of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports = None
    devices = []
    for line in lines:
        fields = line.lower().split()
        if ports is None:
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == subckt:
                ports = [field for field in fields[2:] if "=" not in field]
            continue
        if fields[0] == ".ends":
            break
        if fields[0].startswith("x") and len(fields) > 5 and fields[5] in MOS_MODELS:
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if ports is None:
        raise ValueError(f"no subcircuit {subckt}")
    if not devices:
        raise ValueError(f"subcircuit {subckt} holds no MOS device")
    return ports, devices


def read_nodes(path):
    """Node waveforms from ngspice wrdata with one time column and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time":
        raise ValueError(f"{path}: no vector names in the first line")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header[1:]]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {len(header)} columns and two rows or more")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    return {name: data[:, column + 1] for column, name in enumerate(names)}


def node_names(instance, node):
    """An inner node's name in a schematic run, then in a run on the flat extracted front end.

    signoff flattens the drawn cell and joins the levels below it with underscores,
    so xfe.xswp.gate becomes xfe.xswp_gate.
    """
    top, _, inner = instance.partition(".")
    names = [f"{instance}.{node}"]
    if inner:
        names.append(f"{top}.{inner.replace('.', '_')}_{node}")
    return names


def node_wave(waves, instance, ports, node):
    if node in ports:
        net = ports[node]
        if net is None:
            return 0.0
        names = [net]
    elif node in ("0", "gnd"):
        return 0.0
    else:
        names = node_names(instance, node)
    for name in names:
        if name in waves:
            return waves[name]
    raise ValueError(f"no waveform for node {' or '.join(names)}")


def device_stress(devices, waves, instances):
    """Largest |Vgs|, |Vgd| and |Vds| over all devices, each with its device."""
    worst = {"vgs": (-1.0, ""), "vgd": (-1.0, ""), "vds": (-1.0, "")}
    for instance, ports in instances.items():
        for name, drain, gate, source in devices:
            voltage = {terminal: node_wave(waves, instance, ports, node)
                       for terminal, node in (("d", drain), ("g", gate), ("s", source))}
            for kind, (first, second) in {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}.items():
                value = float(np.max(np.abs(np.asarray(voltage[first] - voltage[second]))))
                if value > worst[kind][0]:
                    worst[kind] = (value, f"{instance}.{name}")
    return worst


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = supply()

    # Fit the held levels
    inputs, held = read_held(os.path.join(folder, "held.txt"))
    slope, offset = measure.line_fit(inputs, held)
    print(f"sample: {LEVELS} levels, gain {slope:.6f}, offset {offset * 1e3:.4f} mV")
    deviation = line_deviation_lsb(inputs, held, vdd)

    # Check the device voltages
    with open(NETLIST) as handle:
        ports, devices = parse_devices(handle.read())
    instances = {}
    for instance, nets in INSTANCES.items():
        if set(ports) != set(nets):
            raise ValueError(f"bootstrap ports {ports} differ from the bench's {sorted(nets)}")
        instances[instance] = nets
    waves = read_nodes(os.path.join(folder, "nodes.txt"))
    worst = device_stress(devices, waves, instances)
    print(f"sample: {len(devices)} devices in each of {len(instances)} switches checked")
    for kind, (value, device) in worst.items():
        print(f"sample: largest {kind} on {device}")

    print(f"line_dev_lsb = {deviation:.6g}")
    print(f"vgs_max_v = {worst['vgs'][0]:.6g}")
    print(f"vgd_max_v = {worst['vgd'][0]:.6g}")
    print(f"vds_max_v = {worst['vds'][0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sample: {error}", file=sys.stderr)
        sys.exit(1)
