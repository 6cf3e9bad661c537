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
