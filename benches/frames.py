#!/usr/bin/env python3
"""Six consecutive whole-circuit conversions in one ngspice process."""

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import history  # noqa: E402
import measure  # noqa: E402
import stress  # noqa: E402
import wholechip  # noqa: E402
from gen_steps import wrap  # noqa: E402
from wholechip import PERIOD  # noqa: E402

INPUTS = [-0.95, 0.95, 0.95, -0.95, 1.05, -1.05]
SAME_INPUT = [(3, 2), (4, 1)]
OVER_RANGE = {5: history.TOP_CODE, 6: 0}

# A short reset, as in the hold bench: RST_N rises at a falling edge and SMP first rises
# at the third rising edge. Convert keeps its long reset for the first-code case.
RESET_END = 0.5 * PERIOD
FIRST_START = 3 * PERIOD
FRAME = 16 * PERIOD

# The next input moves in the high half of the D5 comparison, long after the comparator
# has decided and before the falling edge moves a plate, so the step through the open
# switch's capacitance lands on quiet plates and can be read on its own.
MOVE = 10.25 * PERIOD
EDGE = 50e-9
MOVE_SETTLED = 0.5e-6
BEFORE_EDGE = 10e-9
D9_AT = 6 * PERIOD - BEFORE_EDGE
D0_AT = 15 * PERIOD - BEFORE_EDGE
DONE_AT = 15.5 * PERIOD
READ_DELAY = 0.3e-6
STOP = FIRST_START + (len(INPUTS) - 1) * FRAME + DONE_AT + 0.5e-6
BITS = " ".join(f"v(dout{bit})" for bit in range(9, -1, -1))
CONVERTER = "Xadc inp inn vref vcm vaq clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 botaq"
# Blocks whose devices are judged for stress, by instance path
BLOCKS = {"bootstraps": "xadc.xfe.", "drivers": "xadc.xdrv.", "comparator": "xadc.xcmp."}
STRESS_LIMIT = 1.5

BODY = """* Differential input through the source resistance, one level a frame
Vinp inp_src 0 pwl({positive})
Rinp inp_src inp 200
Vinn inn_src 0 pwl({negative})
Rinn inn_src inn 200

{clock}
{converter}

.control
save v(done) {bits} v(xadc.topp) v(xadc.topn)
{saves}
tran {step} {stop:.6e}
set wr_singlescale
wrdata codes.txt v(done) {bits}
wrdata plates.txt v(xadc.topp) v(xadc.topn)
* Every terminal node of the judged devices, in binary
{writes}
.endc
"""


def frame_start(frame):
    return FIRST_START + (frame - 1) * FRAME


def input_wave(sign):
    """PWL points of one input: each frame's level until the frame before it converts."""
    moments = [frame_start(frame) + MOVE for frame in range(1, len(INPUTS))]
    return wholechip.stepped_input(INPUTS, sign, moments, EDGE)


def stress_devices(folder):
    """Every MOS of the converter, from the cells' netlists and the top level in the run folder."""
    texts = [pathlib.Path(wholechip.environment("SIGNOFF_NETLIST")).read_text(),
             (folder / "botaq.spice").read_text()]
    devices = stress.flatten(stress.subcircuits(texts), CONVERTER)
    judged = [device for device in devices if device[0].startswith(tuple(BLOCKS.values()))]
    for block, prefix in BLOCKS.items():
        if not any(device[0].startswith(prefix) for device in judged):
            raise ValueError(f"no MOS found in the {block}")
    return judged


def stress_lines(devices):
    """The save and write lines of every node that the devices need."""
    vectors = [stress.vector(node) for node in stress.nodes(devices)]
    saves = "\n".join(wrap("save", vectors))
    writes = "\n".join(wrap("write stress.raw", vectors))
    return saves, writes


def stress_figures(results):
    """Print the worst device of each block and figure, and return the largest of each figure."""
    for block, prefix in BLOCKS.items():
        for figure in stress.PAIRS:
            print(f"frames: {block}, largest {figure}: {stress.describe(stress.worst(results, figure, prefix), figure)}",
                  flush=True)
    return {figure: stress.worst(results, figure)[3][figure] for figure in stress.PAIRS}


def plate_figures(plates, vdd):
    """Held value before D9, residue before D0 and the step at the input move of every frame, in LSB."""
    time = plates[:, 0]
    difference = plates[:, 1] - plates[:, 2]
    lsb = measure.lsb(vdd)
    figures = []
    for frame in range(1, len(INPUTS) + 1):
        start = frame_start(frame)
        held = measure.value_at(time, difference, start + D9_AT) / lsb
        residue = measure.value_at(time, difference, start + D0_AT) / lsb
        step = None
        if frame < len(INPUTS):
            before = measure.value_at(time, difference, start + MOVE - BEFORE_EDGE)
            after = measure.value_at(time, difference, start + MOVE + EDGE + MOVE_SETTLED)
            step = (after - before) / lsb
        window = (time >= start - PERIOD / 2) & (time <= start + FRAME - PERIOD / 2)
        low, high = float(plates[window, 1:].min()), float(plates[window, 1:].max())
        figures.append((held, residue, step, low, high))
    return figures


def main():
    base = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    vdd = wholechip.supply()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Convert every frame in one run
    print(f"frames: {len(INPUTS)} frames at {corner} in one ngspice run", flush=True)
    clock = wholechip.clock_and_reset(RESET_END)
    wholechip.prepare_top(base)
    devices = stress_devices(base)
    saves, writes = stress_lines(devices)
    print(f"frames: judging {len(devices)} MOS devices for stress over {len(stress.nodes(devices))} nodes", flush=True)
    step, _ = wholechip.run(base, "frames", lambda step: BODY.format(
        positive=input_wave(+1), negative=input_wave(-1), clock=clock, converter=CONVERTER, bits=BITS,
        saves=saves, writes=writes, step=step, stop=STOP))
    print(f"frames: completed with a {step} step ceiling", flush=True)

    # Read the codes and the plates
    codes = history.frame_codes(measure.read_table(base / "codes.txt", 12), vdd, len(INPUTS), READ_DELAY)
    plates = measure.read_table(base / "plates.txt", 3)
    figures = plate_figures(plates, vdd)
    for frame, (fraction, code, (held, residue, move, low, high)) in enumerate(zip(INPUTS, codes, figures), 1):
        after = "reset" if frame == 1 else f"{INPUTS[frame - 2]:+.2f} FS"
        moved = "no input move" if move is None else f"input move {move:+.3f} LSB"
        print(f"frames: frame {frame}, input {fraction:+.2f} FS after {after}, code {code}, "
              f"held {held:+.3f} LSB before D9, residue {residue:+.3f} LSB before D0, {moved}, "
              f"plates {low:.3f} V to {high:.3f} V", flush=True)

    # Compare equal inputs and judge the over-range frames
    helds = [figure[0] for figure in figures]
    residues = [figure[1] for figure in figures]
    moves = [abs(figure[2]) for figure in figures if figure[2] is not None]
    running = plates[:, 0] >= FIRST_START - PERIOD / 2
    for frame, code in enumerate(codes, 1):
        print(f"code{frame} = {code}")
    print(f"history_lsb = {history.history_difference(codes, SAME_INPUT):g}")
    print(f"held_history_lsb = {history.history_difference(helds, SAME_INPUT):.4f}")
    print(f"residue_history_lsb = {history.history_difference(residues, SAME_INPUT):.4f}")
    print(f"input_move_lsb = {max(moves):.4f}")
    print(f"over_range_errors = {history.over_range_errors(codes, OVER_RANGE)}")
    print(f"top_min_v = {float(plates[running, 1:].min()):.4f}")
    print(f"top_max_v = {float(plates[running, 1:].max()):.4f}")

    # Judge every device's terminal voltages over the whole run
    results = stress.device_stress(devices, *stress.read_binary_raw(base / "stress.raw"))
    largest = stress_figures(results)
    print(f"frames: {stress.over(results, STRESS_LIMIT)} device terminal pairs above {STRESS_LIMIT} V", flush=True)
    for figure, value in largest.items():
        print(f"stress_{figure}_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"frames: {error}", file=sys.stderr)
        sys.exit(1)
