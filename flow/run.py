#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, timed at the slow and fast corners, with its power."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
import reports  # noqa: E402

CONFIG = FLOW / "config.mk"
SDC = FLOW / "botaq_seq.sdc"
TIMING = FLOW / "sta.tcl"
POWER = FLOW / "power.tcl"
ACTIVITY_BENCH = FLOW / "power_tb.sv"
SEQUENCER = ROOT / "rtl" / "botaq_seq.sv"

# The stock stages through detailed routing and the final report. The flow's
# make lvs fails as installed on this platform, so it is not run.
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")

# Activity: whole conversions at the sequencer's clock, dumped from this scope
CLOCK_PERIOD_S = 3125e-9
FRAME_CYCLES = 16
FRAMES = 8
SCOPE = "botaq_power_tb/dut"


class FlowError(RuntimeError):
    pass


def work_folder():
    """$SIGNOFF_DIR/flow under signoff, else build/flow, emptied first."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / "flow" if base else ROOT / "build" / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def flow_environment():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    environment = dict(os.environ)

    # Keep the caller's make options out of the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return home, environment


def make(home, environment, work, targets, log):
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"make {' '.join(targets)} failed with status {result.returncode}; see {log}\n{tail}")


def flow_variables(home, environment, work, names):
    """Values of flow variables as the flow's make resolves them."""
    command = ["make", "-s", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
               *[f"print-{name}" for name in names]]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow's make could not print its variables:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow's make left {', '.join(missing)} empty")
    return values


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def corner_slack(environment, corner, liberty, results, work):
    """Worst slack of one corner with its Liberty alone loaded in OpenSTA."""
    libraries = liberty.split()
    if len(libraries) != 1:
        raise FlowError(f"{corner} corner: expected one Liberty file, got {liberty}")
    log = work / f"sta_{corner}.log"
    settings = {"BOTAQ_LIBERTY": libraries[0], "BOTAQ_ODB": str(results / "6_final.odb"),
                "BOTAQ_SPEF": str(results / "6_final.spef"), "BOTAQ_SDC": str(SDC)}
    for name in ("BOTAQ_ODB", "BOTAQ_SPEF"):
        read(settings[name])
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment | settings)
    text = read(log)
    if result.returncode != 0 or "[ERROR" in text:
        raise FlowError(f"{corner} corner: timing run failed; see {log}")
    return reports.corner_timing(text, corner)


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    folder = pathlib.Path(pdk or "/nonexistent") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not pdk or not folder.is_dir():
        raise FlowError("PDK_ROOT does not hold the IHP SG13G2 standard cells")
    return folder


def run_logged(command, log, environment=None, what=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = read(log)
    if result.returncode != 0 or "[ERROR" in text:
        raise FlowError(f"{what or command[0]} failed with status {result.returncode}; see {log}")
    return text


def conversion_activity(results, work):
    """VCD of the routed netlist over whole conversions, checked against the RTL.

    The routed netlist is simulated with the kit's cell models, which carry no
    delay, so the activity holds every functional toggle and no glitch.
    """
    models = kit_cells() / "verilog"
    netlist = results / "6_final.v"
    sources = {"rtl": [SEQUENCER], "gate": [netlist, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]}
    for path in (ACTIVITY_BENCH, *sources["gate"]):
        read(path)

    # Simulate the RTL and the routed netlist with the same decisions
    vcd = work / "activity.vcd"
    traces = {}
    for name, files in sources.items():
        image = work / f"activity_{name}.vvp"
        run_logged(["iverilog", "-g2012", "-s", "botaq_power_tb", "-o", str(image), str(ACTIVITY_BENCH),
                    *map(str, files)], work / f"activity_{name}_build.log", what=f"iverilog on the {name} netlist")
        dump = [f"+vcd={vcd}"] if name == "gate" else []
        run_logged(["vvp", "-n", str(image), f"+frames={FRAMES}", f"+trace={work / f'activity_{name}.trace'}",
                    *dump], work / f"activity_{name}.log", what=f"the {name} simulation")
        traces[name] = read(work / f"activity_{name}.trace")

    # Compare every output a quarter period after every edge
    if not traces["rtl"].strip() or traces["gate"] != traces["rtl"]:
        raise FlowError(f"the routed netlist's outputs differ from the RTL's; see {work}/activity_*.trace")
    samples = len(traces["rtl"].splitlines())

    # Check that the dump spans exactly the whole frames
    span = reports.vcd_span(read(vcd))
    expected = FRAMES * FRAME_CYCLES * CLOCK_PERIOD_S
    if abs(span - expected) > 1e-9 * expected:
        raise FlowError(f"the VCD spans {span * 1e6:.3f} us, not {FRAMES} frames ({expected * 1e6:.3f} us)")
    print(f"flow: activity from {vcd.name}, a gate-level simulation of 6_final.v in Icarus with the kit's "
          f"zero-delay cell models, {FRAMES} conversions at 320 kHz with seeded comparator decisions, "
          f"equal to the RTL at {samples} samples of every output", flush=True)
    return vcd


def corner_power(environment, corner, liberty, results, work, vcd):
    """Power in uW at one Liberty corner with the activity of the VCD."""
    log = work / f"power_{corner}.log"
    settings = {"BOTAQ_LIBERTY": str(liberty), "BOTAQ_ODB": str(results / "6_final.odb"),
                "BOTAQ_SPEF": str(results / "6_final.spef"), "BOTAQ_SDC": str(SDC),
                "BOTAQ_VCD": str(vcd), "BOTAQ_SCOPE": SCOPE}
    for name in ("BOTAQ_LIBERTY", "BOTAQ_ODB", "BOTAQ_SPEF"):
        read(settings[name])
    text = run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(POWER)], log,
                      environment | settings, what=f"{corner} power run")
    pins = reports.activity_annotation(text, corner)
    figures = reports.power(text, corner)
    print(f"flow: {corner} power at {liberty} with the activity of {vcd.name} on {pins} pins: "
          f"{figures['total']:.3f} uW", flush=True)
    return figures


def main():
    work = work_folder()
    home, environment = flow_environment()
    started = time.monotonic()

    # Run the stock stages one at a time
    for stage in STAGES:
        began = time.monotonic()
        make(home, environment, work, [stage], work / f"make_{stage}.log")
        print(f"flow: {stage} done in {time.monotonic() - began:.0f} s", flush=True)

    variables = flow_variables(home, environment, work,
                               ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = pathlib.Path(variables["RESULTS_DIR"])
    report_folder = pathlib.Path(variables["REPORTS_DIR"])
    log_folder = pathlib.Path(variables["LOG_DIR"])

    # Count violations: routing DRC and antenna nets after detailed routing, and
    # the setup, hold, slew, capacitance and fanout counts of the final report
    route_log = read(log_folder / "5_2_route.log")
    routing = reports.route_violations(route_log, read(report_folder / "5_route_drc.rpt"))
    antenna = reports.antenna_violations(route_log)
    final = reports.final_counts(read(report_folder / "6_finish.rpt"))
    print(f"flow: {routing} routing, {antenna} antenna, "
          + ", ".join(f"{count} {name}" for name, count in final.items()) + " violations", flush=True)
    violations = routing + antenna + sum(final.values())

    final_log = read(log_folder / "6_report.log")
    cells = reports.cell_count(final_log)
    area = reports.design_area(final_log)

    # Time each corner on its own
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = corner_slack(environment, corner, variables[f"{corner.upper()}_LIB_FILES"], results, work)
        print(f"flow: {corner} corner worst slack {slacks[corner]:.4f} ns", flush=True)

    # Power at the kit's typical Liberty and at the flow's own corners
    vcd = conversion_activity(results, work)
    liberties = {"typical": kit_cells() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"}
    for corner in CORNERS:
        liberties[corner] = variables[f"{corner.upper()}_LIB_FILES"]
    power = {corner: corner_power(environment, corner, liberty, results, work, vcd)
             for corner, liberty in liberties.items()}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    for corner, figures in power.items():
        prefix = "power" if corner == "typical" else f"power_{corner}"
        print(f"{prefix}_uw = {figures['total']:.4f}")
        for part in reports.POWER_PARTS:
            print(f"{prefix}_{part}_uw = {figures[part]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, reports.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
