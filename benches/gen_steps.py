#!/usr/bin/env python3
"""Type out benches/steps.sp."""

import pathlib

PERIOD = 3.125e-6
# Bench clock edges
EDGE = 2e-9
# The routed sequencer drives every select and SMP from sg13g2_buf_1 into about 30 fF, a
# transition of 0.084 ns rising and 0.068 ns falling between 20 and 80 % at the fast
# Liberty, so the sources ramp over the whole swing as the top level's bridges do
RISE = 0.14e-9
FALL = 0.114e-9
SOURCE_OHMS = 50
FRAME_CYCLES = 16
FIRST_FRAME = 1
# Record each plate value this long before the edge that follows it
GUARD = 20e-9
# Shoot-through is summed over this long after each edge
WINDOW = 100e-9

# D9, and whether every later decision equals D9
CONVERSIONS = [(1, True), (1, False), (0, True), (0, False)]
BITS = range(9, 0, -1)

SIDES = "PN"
PARTS = "ML"
PLATES = range(6, -1, -1)
RESET = {"M": "G", "L": "R"}

# Channel devices of each switch inside a driver, and the reference that it connects
DEVICES = {"R": ("xr.xmp.nsg13_lv_pmos",), "C": ("xc.xmn.nsg13_lv_nmos", "xc.xmp.nsg13_lv_pmos"),
           "A": ("xa.xmn.nsg13_lv_nmos",), "G": ("xg.xmn.nsg13_lv_nmos",)}
REFERENCES = {"R": "ref", "C": "cm", "A": "aq", "G": "gnd"}


def switches(part, plate):
    """Select suffixes of one driver, in the order of its ports."""
    if plate:
        return "RCG"
    return "RCAG" if part == "M" else "RCA"


def select_names():
    return [f"{side}{part}{plate}{switch}" for side in SIDES for part in PARTS for plate in PLATES
            for switch in switches(part, plate)]


def plate_names():
    return [f"B{side}{part}{plate}" for side in SIDES for part in PARTS for plate in PLATES]


def move(levels, bit, d9, decision):
    """Apply the switching table's move after one decision."""
    high, low = ("P", "N") if d9 else ("N", "P")
    same = decision == d9

    # Split both arrays after D9
    if bit == 9:
        for plate in PLATES:
            levels[f"{high}L{plate}"] = "C"
            levels[f"{low}M{plate}"] = "C"

    # Move bit j after D8 to D3
    elif bit >= 3:
        plate = bit - 2
        if same:
            levels[f"{high}L{plate}"] = "G"
            levels[f"{low}M{plate}"] = "R"
        else:
            levels[f"{high}M{plate}"] = "C"
            levels[f"{low}L{plate}"] = "C"

    # Move one low-side dummy after D2
    elif bit == 2:
        levels[f"{low}M0" if same else f"{low}L0"] = "R" if same else "C"

    # Move one high-side dummy to Vaq after D1
    else:
        levels[f"{high}L0" if same else f"{high}M0"] = "A"


def schedule():
    """Plate levels after every edge, and the record rows of every move."""
    reset = {f"{side}{part}{plate}": RESET[part] for side in SIDES for part in PARTS for plate in PLATES}
    states = [(0.0, dict(reset))]
    smp = []
    rows = []
    for number, (d9, same) in enumerate(CONVERSIONS):
        start = (FIRST_FRAME + number * FRAME_CYCLES) * PERIOD
        smp.append((start, start + 5.5 * PERIOD))
        levels = dict(reset)
        for index, bit in enumerate(BITS):
            decision = d9 if bit == 9 or same else 1 - d9
            moment = start + (6.5 + index) * PERIOD
            move(levels, bit, d9, decision)
            states.append((moment, dict(levels)))
            rows.append((number, bit, d9, decision, moment - GUARD, moment + PERIOD / 2 - GUARD))

        # Return every plate to reset with D0
        states.append((start + 15.5 * PERIOD, dict(reset)))
    stop = max(rows[-1][5] + 2 * GUARD, states[-1][0] + WINDOW + GUARD)
    return states, smp, rows, stop


def edges():
    """Conversion, bit, start and end of the shoot-through window of every plate edge.

    Bit 0 is the return to reset at the edge that registers D0.
    """
    states, _, _, _ = schedule()
    labels = [(number, bit) for number in range(len(CONVERSIONS)) for bit in (*BITS, 0)]
    return [(number, bit, moment, moment + WINDOW)
            for (number, bit), (moment, _) in zip(labels, states[1:], strict=True)]


def switch_currents():
    """Name and expression of the summed channel current of every switch on every plate."""
    currents = []
    for side in SIDES:
        for part in PARTS:
            for plate in PLATES:
                driver = f"xdrv.xd{side}{part}{plate}".lower()
                for switch in switches(part, plate):
                    devices = [f"@n.{driver}.{device}[ids]" for device in DEVICES[switch]]
                    currents.append((f"sw_b{side}{part}{plate}_{REFERENCES[switch]}".lower(), devices))
    return currents


def pwl_points(points):
    """PWL time-value pairs of a logic level with the boundary's edge at each change, or None for
    a constant. A change to "0" falls, any other rises."""
    pairs = [f"0 {points[0][1]}"]
    value = points[0][1]
    for moment, level in points[1:]:
        if level != value:
            edge = FALL if level == "0" else RISE
            pairs.append(f"{moment * 1e6:.6f}u {value} {(moment + edge) * 1e6:.6f}u {level}")
            value = level
    return pairs if len(pairs) > 1 else None


def source(name, net, pairs, width=96, ohms=SOURCE_OHMS):
    """A voltage source through its source resistance, wrapped to a readable width."""
    lines = []
    line = f"V{name} {net}_src 0 pwl("
    for pair in pairs:
        if len(line) + len(pair) > width:
            lines.append(line)
            line = "+"
        line += f" {pair}"
    lines.append(line + " )")
    lines.append(f"R{name} {net}_src {net} {ohms}")
    return lines


def wrap(first, words, width=96):
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) >= width:
            lines.append("+")
        lines[-1] += f" {word}"
    return lines


def preamble(title, generator):
    """Title, the circuit files and the supply and references of a typed-out deck."""
    return [
        f"* {title}",
        f"* Generated by benches/{generator}; edit the script, not this file.",
        ".include ../circuits/frontend.spice",
        ".include ../circuits/bootstrap.spice",
        ".include ../circuits/cdac.spice",
        ".include ../circuits/bpdrv.spice",
        ".include ../circuits/comparator.spice",
        ".include ../circuits/botaq.spice",
        "",
        "* Supply and references through their source resistance",
        "Vvdd vdd_src 0 {vdd}",
        "Rvdd vdd_src vdd 10",
        "Vvref vref_src 0 {vdd}",
        "Rvref vref_src vref 100",
        "Vvcm vcm_src 0 {vdd/2}",
        "Rvcm vcm_src vcm 100",
        "Vvaq vaq_src 0 {vdd/4}",
        "Rvaq vaq_src vaq 100",
        "",
    ]


def smp_source(smp):
    """SMP high over each (rise, fall) pair, with the boundary's edges."""
    return source("smp", "smp", ["0 0"] + [f"{rise * 1e6:.6f}u 0 {(rise + RISE) * 1e6:.6f}u {{vdd}} "
                                           f"{fall * 1e6:.6f}u {{vdd}} {(fall + FALL) * 1e6:.6f}u 0"
                                           for rise, fall in smp])


def select_sources(states):
    """One source a driver select, high wherever its plate is at the switch's level."""
    lines = []
    for select in select_names():
        side, part, plate, switch = select
        key = f"{side}{part}{plate}"
        points = [(moment, "{vdd}" if levels[key] == switch else "0") for moment, levels in states]
        pairs = pwl_points(points)
        net = select.lower()
        if pairs is None:
            lines.append(f"V{net} {net}_src 0 {points[0][1]}")
            lines.append(f"R{net} {net}_src {net} {SOURCE_OHMS}")
        else:
            lines += source(net, net, pairs)
    return lines


def instances(drivers=True):
    """The front end, the comparator as its load and, unless left out, the top level's drivers."""
    plates = [name.lower() for name in plate_names()]
    lines = [
        "",
        "* Front end",
        *wrap("XFE inp inn topp topn", plates[:14]),
        *wrap("+", plates[14:] + ["smp", "vdd", "0", "frontend"]),
        "",
        "* Comparator as the plates' load",
        "XCMP topp topn clk en outp outn vdd 0 comparator",
        "Coutp_est outp 0 3f $ estimate: output routing to the sequencer",
        "Coutn_est outn 0 3f $ estimate: output routing",
    ]
    if drivers:
        lines += [
            "",
            "* Drivers as wired at the top level",
            *wrap("XDRV vref vcm vaq vdd 0", plates + [name.lower() for name in select_names()] + ["botaq_drivers"]),
        ]
    return lines


def deck(currents=True):
    """The steps deck; without currents it leaves out the switch currents that only the
    shoot-through figure reads, for the model's block run."""
    states, smp, rows, stop = schedule()
    lines = preamble("BOTAQ switching-table steps through the top level's drivers", "gen_steps.py")
    lines += [
        "* Zero differential input at the common mode",
        "Vin in_src 0 {vdd/2}",
        "Rinp in_src inp 200",
        "Rinn in_src inn 200",
        "",
        "* Four frames: D9 = 1 twice and D9 = 0 twice, once with every later decision equal to D9",
        "* and once with every one different. SMP tracks for 5.5 cycles, each falling clock edge",
        "* from cycle 6 to 14 makes one move, and the plates return to reset after cycle 15.",
    ]
    lines += smp_source(smp)
    lines += [
        "",
        "* Comparator clock runs; EN stays low, so the comparator loads the plates in its reset state",
        f"Vclk clk_src 0 pulse(0 {{vdd}} 0 2n 2n {(PERIOD / 2 - EDGE) * 1e6:.4f}u {PERIOD * 1e6:.4f}u)",
        "Rclk clk_src clk 50",
        "Ven en_src 0 0",
        "Ren en_src en 1k",
        "",
        "* Driver selects, one source each",
    ]
    lines += select_sources(states)
    lines += instances() + [""]
    plates = [name.lower() for name in plate_names()]

    # Record the plates around every move
    labels = {"number": [], "bit": [], "d9": [], "decision": []}
    times = {"before": [], "after": []}
    for number, bit, d9, decision, before, after in rows:
        for key, value in zip(labels, (number, bit, d9, decision)):
            labels[key].append(str(value))
        times["before"].append(f"{before:.9e}")
        times["after"].append(f"{after:.9e}")
    count = len(rows)
    currents = switch_currents() if currents else []
    records = ["v(vref)", "v(vcm)", "v(vaq)"] + [f"v({plate})" for plate in plates]
    lines += [
        ".control",
        *wrap("save v(topp) v(topn)", records + [device for _, devices in currents for device in devices]),
        "* A 100 ns step ceiling moved no step by more than 0.0012 LSB against 20 ns",
        "* (typical corner, extracted front end) at 56 s of CPU time against 98 s",
        f"tran 100n {stop * 1e6:.6f}u",
        "",
        "* Measure both plates before each move and before the comparison that follows it",
        "* A failed measure leaves the 1e30 placeholder.",
        *wrap("compose time_before values", times["before"]),
        *wrap("compose time_after values", times["after"]),
        *[f"let {name} = vector({count})" for name in ("p_before", "n_before", "p_after", "n_after")],
        "let row = 0",
        f"while row < {count}",
    ]
    for name, node, moment in (("p_before", "topp", "before"), ("n_before", "topn", "before"),
                               ("p_after", "topp", "after"), ("n_after", "topn", "after")):
        lines += [
            f"  let moment = time_{moment}[row]",
            "  let value = 1e30",
            f"  meas tran value find v({node}) at=$&moment >> measures.log",
            f"  let {name}[row] = value",
        ]
    lines += [
        "  let row = row + 1",
        "end",
        "",
    ]
    if currents:
        lines += [
            "* Sum the channel currents of each switch and record them with the plates and references",
            "* ids is a magnitude, so the post script takes each direction from the voltages.",
            *[f"let {name} = {' + '.join(devices)}" for name, devices in currents],
            *wrap("settype current", [name for name, _ in currents]),
            "set filetype=ascii",
            *wrap("write switches.raw", records + [name for name, _ in currents]),
            "",
        ]
    lines += [
        "* Write one row a move, with the conversion number as the scale",
        "* wrdata keeps every digit that a measure holds, where echo keeps six.",
        "setplot new",
        *[f"compose {key} values {' '.join(values)}" for key, values in labels.items()],
        *[f"let {name} = tran1.{name}" for name in ("p_before", "n_before", "p_after", "n_after")],
        "setscale number",
        "set wr_singlescale",
        "wrdata steps.txt bit d9 decision p_before n_before p_after n_after",
        "",
        "* Write the shoot-through window of every plate edge",
        "setplot new",
        *wrap("compose edge_number values", [str(edge[0]) for edge in edges()]),
        *wrap("compose edge_bit values", [str(edge[1]) for edge in edges()]),
        *wrap("compose edge_start values", [f"{edge[2]:.9e}" for edge in edges()]),
        *wrap("compose edge_end values", [f"{edge[3]:.9e}" for edge in edges()]),
        "setscale edge_number",
        "wrdata transitions.txt edge_bit edge_start edge_end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_name("steps.sp")
    target.write_text(deck())
    print(f"wrote {target} with {len(CONVERSIONS) * len(BITS)} moves")


if __name__ == "__main__":
    main()
