"""Block runs that give the model its parameters at one corner."""

import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comparator  # noqa: E402
import gen_steps  # noqa: E402
import handover  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
import steps_post  # noqa: E402
import wholechip  # noqa: E402
from wholechip import PERIOD, ROOT  # noqa: E402

BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"
KIT_MIM = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib")

# Circuit files of each cell that $SIGNOFF_NETLIST can hold, extracted or as schematics
CELL_FILES_BY_CELL = {
    "frontend": {"frontend.spice", "bootstrap.spice", "cdac.spice"},
    "comparator": {"comparator.spice"},
    "bpdrv": {"bpdrv.spice"},
}
CELL_FILES = set().union(*CELL_FILES_BY_CELL.values())
INCLUDE = re.compile(r"^\.include\s+\.\./circuits/(\S+)\s*$", re.M)
TRAN = re.compile(r"^(\.?tran) (\S+) ", re.M)
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# Step ceilings of each deck, each repeated with the next one after a time-step failure
LADDERS = {
    "steps": ("100n", "20n", "10n"),
    "settle": ("5n", "2n", "1n"),
    "sampler": ("200n", "100n", "20n"),
}

# One conversion, from SMP falling to the D0 registration
CONVERSION = 10 * PERIOD
DROOP_WINDOW = 8 * PERIOD
NOISE_FREQUENCY = 1e6

# Mismatch draws and comparator noise of the model
SEED = 1

GROUPS = [f"{part}{plate}" for part in "ml" for plate in range(6, -1, -1)]
WEIGHTS = {6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
ARRAY = 2 * sum(WEIGHTS.values())

# First stage of the comparator, for the noise estimate, with its bench nets
FIRST_STAGE = {"XMT1": "tail 0 vdd vdd", "XM1": "dip inp tail vdd", "XM2": "din inn tail vdd"}

NOISE_DECK = """* Input pair and tail at their evaluation bias, DIP and DIN held at a quarter of the supply
* The drain currents are read through current-controlled sources, which add no noise.
* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
vsupply vdd 0 {{vdd}}
vinp inp 0 dc {{vdd/2}} ac 1
vinn inn 0 {{vdd/2}}
{devices}
vdip dip 0 {{vdd/4}}
vdin din 0 {{vdd/4}}
hdip outp 0 vdip 1
hdin outn 0 vdin 1

.control
noise v(outp,outn) vinp dec 20 10k 100meg
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
"""


class BlockError(Exception):
    pass


def deck_body(path, step, ladder, given=CELL_FILES, text=None):
    """A committed deck without the includes of the given cell files and its .end, at the given step ceiling.

    text stands in for the file's text where the deck is typed out at run time.
    """
    if text is None:
        text = pathlib.Path(path).read_text()

    def include(match):
        name = match.group(1)
        return "" if name in given else f".include {CIRCUITS / name}"

    text = INCLUDE.sub(include, text)
    if not text.rstrip().endswith(".end"):
        raise BlockError(f"{path} does not end with .end")
    text = text.rstrip()[:-len(".end")]
    lines = TRAN.findall(text)
    if len(lines) != 1 or lines[0][1] != ladder[0]:
        raise BlockError(f"{path}: expected one transient at a {ladder[0]} ceiling, found {lines}")
    return TRAN.sub(lambda match: f"{match.group(1)} {step} ", text)


def run_deck(folder, name, ladder, text=None):
    path = BENCHES / f"{name}.sp"
    step, log = wholechip.run(folder, name, lambda step: deck_body(path, step, ladder, text=text), steps=ladder,
                              top=False)
    print(f"blocks: {name} finished with a {step} step ceiling", flush=True)
    return log


def measures(log):
    """Values of the .meas lines in an ngspice log."""
    return {name.lower(): float(value) for name, value in MEASURE.findall(log)}


def group_steps(rows, vref):
    """Top-plate step per volt of bottom-plate move of every group of each side.

    rows are those of steps_post.evaluate. Each group's step ratio is its
    capacitance over the side's whole top-plate capacitance. A move of a whole
    part (D9) gives the part's sum, which is returned apart.
    """
    ratios = {(side, group): [] for side in "pn" for group in GROUPS}
    parts = {(side, part): [] for side in "pn" for part in "ml"}
    for _number, bit, d9, decision, p_step, n_step, _p_ideal, _n_ideal in rows:
        high, low = ("p", "n") if d9 else ("n", "p")
        for role, part, plates, start, end in steps_post.table(bit, decision == d9):
            side = high if role == "high" else low
            move = (steps_post.LEVELS[end] - steps_post.LEVELS[start]) * vref
            ratio = (p_step if side == "p" else n_step) / move
            if len(plates) == 1:
                ratios[(side, f"{part.lower()}{plates[0]}")].append(ratio)
            else:
                parts[(side, part.lower())].append(ratio)
    missing = [key for key, values in ratios.items() if not values]
    if missing:
        raise BlockError(f"the steps records hold no move of {missing[0][0]} side group {missing[0][1]}")
    return ({key: float(np.mean(values)) for key, values in ratios.items()},
            {key: float(np.mean(values)) for key, values in parts.items() if values})


def capacitances(ratios):
    """Group capacitances in units and the parasitic of each side, for a nominal array of 128 units.

    A side's top-plate capacitance is 128 units over its alpha, the sum of its
    group ratios, and the parasitic is what the groups leave of it.
    """
    result = {}
    for side in "pn":
        alpha = sum(ratios[(side, group)] for group in GROUPS)
        if not 0.5 < alpha <= 1.0:
            raise BlockError(f"{side} side: the groups give a top-plate ratio of {alpha:.4f}")
        total = ARRAY / alpha
        for group in GROUPS:
            result[f"cap_{side}_{group}"] = ratios[(side, group)] * total
        result[f"cpar_{side}"] = total - ARRAY
    return result


def settle_residual(values, vref, alpha):
    """Share of the D9 step still to settle at the next comparison, positive for a lag."""
    try:
        residual = (values["p_compare"] - values["n_compare"]) - (values["p_settled"] - values["n_settled"])
    except KeyError as error:
        raise BlockError(f"the settle run printed no {error.args[0]}") from None
    # The D9 step with P high moves the differential value down by alpha VREF/2
    step = -alpha * vref / 2
    return -residual / step


def read_levels(path):
    """Input, held value and droop window of each sampler level."""
    table = measure.read_table(path, 5)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise BlockError(f"{path}: levels are not numbered in order")
    if np.any(np.abs(table[:, 1:]) > 10.0):
        raise BlockError(f"{path}: a record holds no measured voltage")
    if len(table) < 5:
        raise BlockError(f"{path}: a cubic and a line need five levels, got {len(table)}")
    return table[:, 1], table[:, 2], table[:, 3], table[:, 4]


def sampler_fit(inputs, held):
    """Cubic a0 + a1 x + a2 x^2 + a3 x^3 of the held value against the input."""
    a3, a2, a1, a0 = np.polyfit(np.asarray(inputs, float), np.asarray(held, float), 3)
    return float(a0), float(a1), float(a2), float(a3)


def droop_fit(held, start, end):
    """Droop d0 + d1 held over one conversion, from the change across the droop window."""
    change = (np.asarray(end, float) - np.asarray(start, float)) * CONVERSION / DROOP_WINDOW
    d1, d0 = np.polyfit(np.asarray(held, float), change, 1)
    return float(d0), float(d1)


def read_noise(path):
    """Input-referred noise density (V per root hertz) nearest the noise frequency."""
    table = measure.read_table(path, 2)
    index = int(np.argmin(np.abs(np.log(table[:, 0] / NOISE_FREQUENCY))))
    if abs(math.log(table[index, 0] / NOISE_FREQUENCY)) > 0.2:
        raise BlockError(f"{path}: no point near {NOISE_FREQUENCY:g} Hz")
    density = float(table[index, 1])
    # A fully-on device can get negative thermal noise from the kit, so check the figure
    if not 1e-10 < density < 1e-6:
        raise BlockError(f"{path}: input noise of {density:.3g} V/rtHz is not plausible")
    return density


def noise_sigma(density, integration):
    """RMS input noise of a first stage that integrates white noise for the given time."""
    if density <= 0 or integration <= 0:
        raise BlockError("noise density and integration time must be positive")
    return density / math.sqrt(2 * integration)


def first_stage(text):
    """The comparator's tail and input pair, on the noise deck's nets."""
    lines = {}
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0] in FIRST_STAGE:
            lines[words[0]] = f"{words[0]} {FIRST_STAGE[words[0]]} {' '.join(words[5:])}"
    if set(lines) != set(FIRST_STAGE):
        raise BlockError(f"the comparator netlist lacks {sorted(set(FIRST_STAGE) - set(lines))}")
    return "\n".join(lines[name] for name in FIRST_STAGE)


def unit_sigma(kit_text, unit_text):
    """Relative sigma of one unit capacitor from the kit's MIM matching and the drawn size.

    The kit scales a unit's capacitance by 1 + (g - 1) / sqrt(area in um2),
    where g = agauss(1, s, 1), so the sigma is s / sqrt(area).
    """
    body = re.search(r"\.subckt cap_cmim\b(.*?)\.ends", kit_text, re.S | re.I)
    if not body:
        raise BlockError("the kit's mismatch library has no cap_cmim")
    draw = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body.group(1))
    if not draw or not scale:
        raise BlockError("the kit's cap_cmim no longer scales its draw by the square root of the area")
    size = re.search(r'UNIT = "w=([0-9.]+)u l=([0-9.]+)u"', unit_text)
    if not size:
        raise BlockError("the array script gives no unit size")
    area = float(size.group(1)) * float(size.group(2))
    return float(draw.group(1)) / math.sqrt(area), area


def kit_mim():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("$PDK_ROOT is not set")
    return pathlib.Path(root) / KIT_MIM


def offset_run(folder, vdd):
    step, log = wholechip.run(folder, "comparator", lambda step: comparator.body(0.0, step), top=False)
    decisions = comparator.DECISION.findall(log)
    if len(decisions) != 1:
        raise BlockError("the trip search printed no decision time")
    trip = offset.trip_point(offset.read_trials(folder / offset.RECORDS), vdd)
    try:
        integration, _both = handover.shortest_handover(folder, vdd)
    except handover.HandoverError as error:
        raise BlockError(f"comparator hand-over: {error}") from None
    print(f"blocks: comparator trip search finished with a {step} step ceiling", flush=True)
    return trip, float(decisions[0]) * 1e-9, integration


def noise_run(folder):
    devices = first_stage((CIRCUITS / "comparator.spice").read_text())
    wholechip.run(folder, "noise", lambda step: NOISE_DECK.format(devices=devices), steps=("none",), top=False)
    return read_noise(folder / "noise.txt")


def run_blocks(base, vdd):
    """Run every block at the corner and return the model's parameters with a report."""
    base = pathlib.Path(base)
    jobs = {
        "offset": lambda: offset_run(base / "offset", vdd),
        "noise": lambda: noise_run(base / "noise"),
        "steps": lambda: run_deck(base / "steps", "steps", LADDERS["steps"], text=gen_steps.deck(currents=False)),
        "settle": lambda: run_deck(base / "settle", "settle", LADDERS["settle"]),
        "sampler": lambda: run_deck(base / "sampler", "sampler", LADDERS["sampler"]),
    }
    print(f"blocks: {len(jobs)} block runs at {os.environ.get('SIGNOFF_CORNER', '?')}, one ngspice each", flush=True)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    trip, decision, integration = results["offset"]
    rows, _measured, _ideal, alpha, _errors = steps_post.evaluate(
        steps_post.read_moves(base / "steps" / steps_post.RECORDS), vdd)
    ratios, parts = group_steps(rows, vdd)
    inputs, held, start, end = read_levels(base / "sampler" / "levels.txt")
    sigma, area = unit_sigma(kit_mim().read_text(), (CIRCUITS / "gen_cdac.py").read_text())

    parameters = {"vref": vdd}
    parameters.update(capacitances(ratios))
    parameters["comp_offset_v"] = trip
    parameters["comp_noise_v"] = noise_sigma(results["noise"], integration)
    for name, value in zip(("sampler_a0", "sampler_a1", "sampler_a2", "sampler_a3"), sampler_fit(inputs, held)):
        parameters[name] = value
    parameters["droop_d0_v"], parameters["droop_d1"] = droop_fit(held, start, end)
    parameters["settle_residual"] = settle_residual(measures(results["settle"]), vdd, alpha)
    parameters["unit_sigma"] = sigma
    parameters["seed"] = SEED

    report = {
        "alpha": alpha,
        "decision_ns": decision * 1e9,
        "handover_ns": integration * 1e9,
        "noise_density_nv": results["noise"] * 1e9,
        "unit_area_um2": area,
        "parts": parts,
        "sampler_dev_lsb": measure.line_deviation(inputs, held) / measure.lsb(vdd),
    }
    return parameters, report


def write_parameters(path, parameters, corner):
    """The model's parameter file, one name and value a line."""
    lines = [f"# BOTAQ model parameters from the block runs at the {corner} corner",
             "# Written by benches/blocks.py"]
    lines += [f"{name} {value}" if isinstance(value, int) else f"{name} {value:.9g}"
              for name, value in parameters.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def print_report(parameters, report):
    lsb = measure.lsb(parameters["vref"])
    print(f"blocks: alpha {report['alpha']:.5f}, parasitic {parameters['cpar_p']:.3f} and "
          f"{parameters['cpar_n']:.3f} units on P and N", flush=True)
    print(f"blocks: comparator offset {parameters['comp_offset_v'] * 1e3:+.4f} mV, decision "
          f"{report['decision_ns']:.2f} ns, hand-over {report['handover_ns']:.2f} ns, input noise "
          f"{report['noise_density_nv']:.2f} nV/rtHz at 1 MHz, {parameters['comp_noise_v'] * 1e3:.4f} mV RMS "
          "(a .noise estimate integrated up to the hand-over)", flush=True)
    print(f"blocks: sampler a0 {parameters['sampler_a0'] * 1e3:+.4f} mV, a1 {parameters['sampler_a1']:.6f}, "
          f"a2 {parameters['sampler_a2']:+.4g} /V, a3 {parameters['sampler_a3']:+.4g} /V2, "
          f"line deviation {report['sampler_dev_lsb']:.4f} LSB", flush=True)
    print(f"blocks: droop {parameters['droop_d0_v'] / lsb:+.4f} LSB plus {parameters['droop_d1']:+.3g} of the held "
          f"value over one conversion, settling residual {parameters['settle_residual']:+.5f} of the D9 step",
          flush=True)
    print(f"blocks: unit sigma {parameters['unit_sigma'] * 100:.4f} % at {report['unit_area_um2']:g} um2", flush=True)
