# Helpers for running a bench's post script as signoff does

import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def run(script, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(BENCHES, script)], env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def write_raw(path, names, columns):
    """An ngspice ASCII raw file of one transient plot, time first."""
    columns = [list(column) for column in columns]
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, values in enumerate(zip(*columns)):
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
