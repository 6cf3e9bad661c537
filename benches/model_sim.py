"""Runs of the real-number model built by make model."""

import pathlib
import re
import subprocess

from wholechip import ROOT

MODEL = ROOT / "build" / "model" / "botaq_model"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CODE = re.compile(r"^code = (\d+)$", re.M)


class ModelError(Exception):
    pass


def run(mode, parameters, folder, **plusargs):
    """Run one mode of the model in its folder and return what it printed."""
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing; run make model first")
    # The model runs in its own folder, so the parameter file is passed by its full path
    command = [str(MODEL), f"+mode={mode}", f"+params={pathlib.Path(parameters).resolve()}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model's {mode} run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def figures(text):
    """Every `name = number` line that the model printed."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"the model printed {name} = {value}, which is not a number") from None
    return values


def figure(values, name):
    """One printed figure, which must be there."""
    if name not in values:
        raise ModelError(f"the model printed no {name}")
    return values[name]


def convert(parameters, inputs, folder):
    """Codes of the model for differential inputs in volts."""
    path = folder / "inputs.txt"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{value:.9e}\n" for value in inputs))
    codes = [int(code) for code in CODE.findall(run("convert", parameters, folder, inputs=path.name))]
    if len(codes) != len(inputs):
        raise ModelError(f"the model converted {len(codes)} of {len(inputs)} inputs")
    return codes
