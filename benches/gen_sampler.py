#!/usr/bin/env python3
"""Type out benches/sampler.sp."""

import pathlib

from gen_steps import BITS, EDGE, PERIOD, PLATES, RESET, SIDES, PARTS, instances, move, preamble
from gen_steps import select_sources, smp_source, source

FRAME = 16 * PERIOD
FIRST_FRAME = 1e-6
TRACK = 5.5 * PERIOD
# Differential levels in units of VREF, each far from the one before
# Five levels give the cubic one degree of freedom to spare; the held values are smooth in the
# input to a few uV, and each level costs a whole frame of the 28 drivers.
LEVELS = [-1.0, 1.0, -0.5, 0.5, 0.0]

# Times after SMP falls: the held value at the D9 comparison with the plates at reset,
# the plates set to the level's final state when D9 is registered, and the droop from
# the D8 comparison to the D0 comparison of that state
HELD_AT = 0.5 * PERIOD
FINAL_AT = PERIOD
START_AT = 1.5 * PERIOD
END_AT = 9.5 * PERIOD
RESET_AT = 10 * PERIOD
INPUT_AT = 10.5 * PERIOD + 0.2e-6


def code(level):
    """Ideal code of a differential level given in units of VREF."""
    return min(1023, max(0, int((level + 1.0) * 512)))


def final_state(level):
    """Plate levels after the last move of the level's own conversion."""
    levels = {f"{side}{part}{plate}": RESET[part] for side in SIDES for part in PARTS for plate in PLATES}
    bits = code(level)
    d9 = bits >> 9 & 1
    for bit in BITS:
        move(levels, bit, d9, bits >> bit & 1)
    return levels


def schedule():
    """SMP edges, plate states and record times of every level."""
    reset = {f"{side}{part}{plate}": RESET[part] for side in SIDES for part in PARTS for plate in PLATES}
    states = [(0.0, dict(reset))]
    smp = []
    inputs = [(0.0, LEVELS[0])]
    records = []
    for number, level in enumerate(LEVELS):
        rise = FIRST_FRAME + number * FRAME
        fall = rise + TRACK
        smp.append((rise, fall))
        states.append((fall + FINAL_AT, final_state(level)))
        states.append((fall + RESET_AT, dict(reset)))
        if number + 1 < len(LEVELS):
            inputs.append((fall + INPUT_AT, LEVELS[number + 1]))
        records.append((number, fall + HELD_AT, fall + START_AT, fall + END_AT))
    stop = records[-1][3] + 0.2e-6
    return states, smp, inputs, records, stop


def deck():
    states, smp, inputs, records, stop = schedule()
    lines = preamble("BOTAQ sampler polynomial and droop", "gen_sampler.py")
    lines += [
        f"* Nine differential levels, each set {(INPUT_AT - RESET_AT) * 1e6:.2f} us after the plates return to reset",
    ]
    for sign, net in ((1, "inp"), (-1, "inn")):
        pairs = [f"0 {{vdd*{0.5 + sign * inputs[0][1] / 2:.6f}}}"]
        for (moment, level), (_, previous) in zip(inputs[1:], inputs[:-1]):
            pairs.append(f"{moment * 1e6:.6f}u {{vdd*{0.5 + sign * previous / 2:.6f}}} "
                         f"{(moment + EDGE) * 1e6:.6f}u {{vdd*{0.5 + sign * level / 2:.6f}}}")
        lines += source(net, net, pairs)
        lines[-1] = f"R{net} {net}_src {net} 200"
    lines += [
        "",
        "* SMP tracks for 5.5 cycles of each 16-cycle frame",
    ]
    lines += smp_source(smp)
    lines += [
        "",
        "* Comparator held in reset as the plates' load, CLK and EN low",
        "Vclk clk_src 0 0",
        "Rclk clk_src clk 50",
        "Ven en_src 0 0",
        "Ren en_src en 1k",
        "",
        "* Driver selects: reset, then the final state of the level's own conversion from D9 on",
    ]
    lines += select_sources(states)
    lines += instances() + [
        "",
        ".control",
        "save v(inp) v(inn) v(topp) v(topn)",
        "* The sample bench's 200 ns step ceiling",
        f"tran 200n {stop * 1e6:.6f}u",
        "",
        "* Record the input, the held value and the droop window of every level",
        "* A failed measure leaves the 1e30 placeholder.",
        "let input_wave = v(inp) - v(inn)",
        "let held_wave = v(topp) - v(topn)",
    ]
    for number, held, start, end in records:
        for name, moment, wave in (("input", held, "input_wave"), ("held", held, "held_wave"),
                                   ("start", start, "held_wave"), ("end", end, "held_wave")):
            lines += [f"let {name} = 1e30",
                      f"meas tran {name} find {wave} at={moment:.9e} >> measures.log"]
        redirect = ">" if number == 0 else ">>"
        lines.append(f'echo "{number} $&input $&held $&start $&end" {redirect} levels.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    target = pathlib.Path(__file__).with_name("sampler.sp")
    target.write_text(deck())
    print(f"wrote {target} with {len(LEVELS)} levels")


if __name__ == "__main__":
    main()
