#!/usr/bin/env python3
"""Datasheet plots from the model and convert bench runs."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402

RAMP_POINTS = 131072
CONVERTED = re.compile(r"^convert: input ([-+0-9.]+) FS gives (\d+) on transistors and (\d+) in the model$", re.M)
SIZE = (6.4, 3.6)


def spectrum_plot(codes, corner, target):
    """Output spectrum of the model's coherent sine."""
    levels = spectrum.spectrum_dbfs(codes)
    bins = np.arange(len(levels)) / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins[1:], levels[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (fraction of the sample rate)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 0.5)
    axes.set_title(f"Model, {corner} corner: SNDR {spectrum.sndr_db(codes):.2f} dB, "
                   f"{len(codes)} points, -0.5 dBFS")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def linearity(codes):
    """DNL and INL of codes 1 to 1022 from the histogram of a uniform ramp."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=1024)[1:1023].astype(float)
    if np.any(counts == 0):
        raise ValueError("the ramp missed a code")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


def linearity_plot(parameters, corner, folder, target):
    """DNL and INL of the model from a slow ramp."""
    vref = float(re.search(r"^vref (\S+)$", parameters.read_text(), re.M).group(1))
    inputs = np.linspace(-vref, vref, RAMP_POINTS, endpoint=False) + vref / RAMP_POINTS
    print(f"plots: converting a ramp of {RAMP_POINTS} inputs in the model", flush=True)
    codes = model_sim.convert(parameters, list(inputs), folder)
    dnl, inl = linearity(codes)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    steps = np.arange(1, 1023)
    upper.plot(steps, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model, {corner} corner, one mismatch draw, ramp of {RAMP_POINTS} points")
    lower.plot(steps, inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def codes_plot(log, corner, target):
    """The eight transistor codes against their fitted line, and the model's codes."""
    rows = [(float(x), int(transistor), int(model)) for x, transistor, model in CONVERTED.findall(log)]
    if len(rows) != 8:
        raise ValueError(f"the convert log holds {len(rows)} converted inputs, not 8")
    inputs, transistors, models = (np.array(column) for column in zip(*rows))
    slope, intercept = measure.line_fit(inputs, transistors)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(inputs, transistors, "o", label="transistors, extracted front end")
    upper.plot(inputs, models, "x", label="model")
    upper.plot(inputs, slope * inputs + intercept, linewidth=0.6, label="fitted line")
    upper.set_ylabel("Code")
    upper.set_title(f"Convert bench, {corner} corner")
    upper.legend(fontsize=8)
    lower.plot(inputs, transistors - (slope * inputs + intercept), "o")
    lower.plot(inputs, models - (slope * inputs + intercept), "x")
    lower.set_ylabel("From the line (LSB)")
    lower.set_xlabel("Differential input (fraction of full scale)")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, type=pathlib.Path, help="the model bench's run folder")
    parser.add_argument("--model-corner", required=True)
    parser.add_argument("--convert", required=True, type=pathlib.Path, help="the convert bench's run folder")
    parser.add_argument("--convert-corner", required=True)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    codes = spectrum.read_codes(arguments.model / "sndr" / "codes.txt")
    spectrum_plot(codes, arguments.model_corner, arguments.out / "spectrum.png")
    print(f"plots: wrote {arguments.out / 'spectrum.png'}")

    worst_dnl, worst_inl = linearity_plot(arguments.model / "model.params", arguments.model_corner,
                                          arguments.model / "ramp", arguments.out / "linearity.png")
    print(f"plots: wrote {arguments.out / 'linearity.png'}, largest DNL {worst_dnl:.3f} LSB, INL {worst_inl:.3f} LSB")

    log = (arguments.convert / "command.log").read_text()
    codes_plot(log, arguments.convert_corner, arguments.out / "codes.png")
    print(f"plots: wrote {arguments.out / 'codes.png'}")


if __name__ == "__main__":
    main()
