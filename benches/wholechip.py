"""Whole-circuit ngspice runs shared by the command benches."""

import math
import os
import pathlib
import re
import subprocess
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 3.125e-6
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                         r"mismatched xspice/co-simulator", re.I | re.M)

# Transient step ceilings to try in turn, see run()
# Whole-circuit runs take 100 ns, under which every residue of a conversion agrees with
# 20 ns to 0.0005 LSB at less than half the CPU time (note on the whole-circuit solver
# settings). Block decks keep 20 ns.
STEPS = ("100n", "20n", "10n")
BLOCK_STEPS = ("20n", "10n", "5n")

# Truncation tolerance of the comparator's own bench, so that its decisions in the whole
# circuit agree with a 1 ns ceiling (see the note on the whole-circuit solver settings)
SOLVER = ".option trtol=1\n"
STEP_FAILURE = re.compile(r"timestep too small", re.I)

SOURCES = """* Supply and references through their source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vvref vref_src 0 {vdd}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vdd/2}
Rvcm vcm_src vcm 100
Vvaq vaq_src 0 {vdd/4}
Rvaq vaq_src vaq 100
"""


def run_limit():
    """How many ngspice runs one bench may have going at once.

    The convert, model and hold benches start their runs side by side. signoff counts each
    bench as one core, so CI sets BOTAQ_BENCH_JOBS=1 and the machine's load stays at its core
    count: oversubscribed two to two and a half times, every run took 7 to 14 % more CPU time.
    """
    value = os.environ.get("BOTAQ_BENCH_JOBS", "")
    if not value:
        return 64
    if not value.isdigit() or int(value) < 1:
        raise SystemExit(f"BOTAQ_BENCH_JOBS={value} is not a positive whole number")
    return int(value)


RUNNING = threading.BoundedSemaphore(run_limit())


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"${name} is not set; run this bench through signoff")
    return value


def supply():
    """The corner's supply voltage, which is also VREF."""
    value = environment("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise SystemExit(f"SIGNOFF_VDD={value} is not a supply voltage")
    return vdd


# A step of up to 100 ns that ends on a clock edge has stopped conversions on a time-step
# failure at that edge, so an unloaded source puts breakpoints 10 ns ahead of every edge
# and the step into each edge stays short (note on the whole-circuit solver settings).
AHEAD = (f"Vahead ahead 0 pulse(0 1m {PERIOD / 2 - 10e-9:.6e} 1n 1n 1n {PERIOD / 2:.6e})\n"
         "Rahead ahead 0 1meg\n")

def clock_and_reset(reset_end):
    """Clock with real edges, and reset released at the time given."""
    return (f"Vclk clk_src 0 pulse(0 {{vdd}} 0 2n 2n {PERIOD / 2 - 2e-9:.6e} {PERIOD:.6e})\n"
            "Rclk clk_src clk 50\n"
            f"Vrst rst_src 0 pwl(0 0 {reset_end:.6e} 0 {reset_end + 2e-9:.6e} {{vdd}})\n"
            "Rrst rst_src rst_n 50\n"
            f"{AHEAD}")



def stepped_input(fractions, sign, moments, edge):
    """PWL points of one input of a run of frames, one level a frame.

    Each fraction of full scale holds until the moment given for the next one, where the
    input moves to it with the given edge; sign is +1 for VINP and -1 for VINN.
    """
    def level(fraction):
        return f"{{vdd*{0.5 + sign * fraction / 2:.6f}}}"

    points = [f"0 {level(fractions[0])}"]
    for previous, fraction, moment in zip(fractions, fractions[1:], moments):
        points.append(f"{moment:.6e} {level(previous)} {moment + edge:.6e} {level(fraction)}")
    return "\n+ ".join(points)


def prepare_top(folder):
    """Copy the top level with the sequencer image linked into the run folder.

    ngspice lowers the case of the path in sim_args, so the image is linked
    under a lower-case name beside the deck.
    """
    image = ROOT / "build" / "botaq_seq.vvp"
    if not image.is_file():
        raise SystemExit(f"{image} is missing; run make first")
    link = folder / "botaq_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "circuits" / "botaq.spice").read_text()
    top = folder / "botaq.spice"
    top.write_text(text.replace("$ROOT/build/botaq_seq.vvp", "./botaq_seq.vvp"))
    return top


def run(folder, name, body, steps=None, top=True):
    """Write a deck around the header, the cells and the top level, and run it in its folder.

    body takes the transient's step and returns the deck's own lines. The
    kit's MOS models now and then return NaN in a Newton step and the run
    stops on a time-step failure, so such a run is repeated with the next
    step of the list; any other failure, or the last step failing, raises.
    top=False leaves the top level and the sequencer out, for a block deck.
    Returns the step that completed and its log.
    """
    if steps is None:
        steps = STEPS if top else BLOCK_STEPS
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    levels = f"{SOLVER}.include {prepare_top(folder)}\n\n{SOURCES}" if top else ""
    for attempt, step in enumerate(steps):
        deck = f"* BOTAQ {name}\n.include {header}\n.include {netlist}\n{levels}\n{body(step)}.end\n"
        (folder / f"{name}.sp").write_text(deck)
        log_path = folder / f"ngspice{attempt}.log"
        with RUNNING, open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = log_path.read_text(errors="replace")
        if done.returncode == 0 and not SPICE_ERROR.search(text):
            return step, text
        if not STEP_FAILURE.search(text) or attempt == len(steps) - 1:
            raise RuntimeError(f"ngspice failed, see {log_path}")
        print(f"{name}: {folder.name} stopped on a time-step failure with a {step} step, repeated with {steps[attempt + 1]}",
              flush=True)
