#!/usr/bin/env python3
"""Whole-circuit conversions of eight DC inputs, in two ngspice runs of four frames each."""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import history  # noqa: E402
import measure  # noqa: E402
import model_sim  # noqa: E402
import wholechip  # noqa: E402
from wholechip import PERIOD  # noqa: E402

INPUTS = [-0.95 + 1.9 * index / 7 for index in range(8)]
# Each run converts four of the inputs back to back, by index. Each begins with an input near
# one rail, where a boost capacitor drained in the reset before it would spoil the code first:
# +0.95 FS closes the P switch on a high input, -0.95 FS the N switch. The inputs after it
# alternate far apart, so no frame follows a neighbour.
RUNS = [(7, 1, 5, 3), (0, 6, 2, 4)]

# Reset lasts 17 cycles inside the sequencer, longer than a frame. RST_N rises at a falling
# edge and leaves the sequencer's two release flops at the second rising edge after it.
# The first frame of each run follows this reset, the one that a boost capacitor drained in
# reset would spoil (note on the convert bench's first conversion).
RESET_END = 15.5 * PERIOD
FRAME = 16 * PERIOD
FIRST_START = 18 * PERIOD          # SMP rises at the third rising edge after RST_N
# The next input is set 1 us before SMP rises, after the plates have returned to reset at the
# falling edge that registers D0, so it never moves while a frame converts.
MOVE_BEFORE = 1.0e-6
MOVE_EDGE = 50e-9
TAIL = 0.5e-6
# The top plates follow the input within this time of SMP rising (200 ohm and 3.2 pF are 0.64 ns)
TRACKED = 50e-9
# Each code is read from DOUT this long after DONE rises
READ_DELAY = 0.3e-6
# Power window of a frame: one SMP rise, one conversion and one plate reset
POWER_LEAD = 1.2e-6
# Idle window inside the reset, clear of the start-up
IDLE_FROM = 5 * PERIOD
IDLE_TO = 15 * PERIOD
# Comparator common mode just before the D9, D1 and D0 comparisons
BEFORE_EDGE = 10e-9
SOURCES = ["vdd", "vref", "vcm", "vaq"]
BITS = " ".join(f"v(dout{bit})" for bit in range(9, -1, -1))

BODY = """* Differential input through the source resistance, common mode at VCM, one level a frame
Vinp inp_src 0 pwl({positive})
Rinp inp_src inp 200
Vinn inn_src 0 pwl({negative})
Rinn inn_src inn 200

{clock}
Xadc inp inn vref vcm vaq clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 botaq

.control
save v(vdd) v(vref) v(vcm) v(vaq) i(vvdd) i(vvref) i(vvcm) i(vvaq) v(xadc.topp) v(xadc.topn) v(done) {bits}
tran {step} {stop:.6e}
set wr_singlescale
wrdata power.txt v(vdd) i(vvdd) v(vref) i(vvref) v(vcm) i(vvcm) v(vaq) i(vvaq)
wrdata plates.txt v(xadc.topp) v(xadc.topn)
wrdata codes.txt v(done) {bits}
.endc
"""


def frame_start(frame):
    """Time at which SMP rises for the frame, counted from 0."""
    return FIRST_START + frame * FRAME


def stop_time(count):
    return frame_start(count) + TAIL


def input_wave(fractions, sign):
    """PWL points of one input: each frame's level, set MOVE_BEFORE ahead of its SMP rise."""
    moments = [frame_start(frame) - MOVE_BEFORE for frame in range(1, len(fractions))]
    return wholechip.stepped_input(fractions, sign, moments, MOVE_EDGE)


def frame_figures(power, plates, frame):
    """Power, lowest and highest top plate and common-mode move of one frame."""
    start = frame_start(frame)
    watts = sum(measure.window_powers(power, start - POWER_LEAD, start - POWER_LEAD + FRAME))
    # From just after the frame's SMP rise to just after the next one: the floating top plates
    # hold the level at which the previous frame's plate reset left them until the switch has
    # closed, and that excursion counts in the frame that made it
    window = (plates[:, 0] >= start + TRACKED) & (plates[:, 0] <= start + FRAME + TAIL)
    cm_move = measure.common_mode_move(plates[:, 0], plates[:, 1], plates[:, 2], start + 6 * PERIOD - BEFORE_EDGE,
                                       [start + cycle * PERIOD - BEFORE_EDGE for cycle in (14, 15)])
    return watts, float(plates[window, 1:].min()), float(plates[window, 1:].max()), cm_move


def convert(number, fractions, base, vdd):
    """One run: the long reset, then the fractions converted frame after frame.

    Returns each frame's code, power, lowest and highest top plate and common-mode move, and
    the idle power of each source in the reset.
    """
    folder = base / f"run{number}"
    clock = wholechip.clock_and_reset(RESET_END)
    stop = stop_time(len(fractions))
    wholechip.run(folder, "convert", lambda step: BODY.format(
        positive=input_wave(fractions, +1), negative=input_wave(fractions, -1), clock=clock, stop=stop,
        bits=BITS, step=step))

    codes = history.frame_codes(measure.read_table(folder / "codes.txt", 12), vdd, len(fractions), READ_DELAY)
    power = measure.read_table(folder / "power.txt", 1 + 2 * len(SOURCES))
    plates = measure.read_table(folder / "plates.txt", 3)
    frames = [(code, *frame_figures(power, plates, frame)) for frame, code in enumerate(codes)]
    idle = measure.window_powers(power, IDLE_FROM, IDLE_TO)
    return frames, idle


def main():
    base = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    vdd = wholechip.supply()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    single = os.environ.get("SIGNOFF_INPUT")
    inputs = [float(single)] if single else INPUTS
    runs = [(0,)] if single else RUNS

    # Convert on transistors, and run the model's blocks beside them
    print(f"convert: {len(inputs)} inputs at {corner} in {len(runs)} ngspice runs, "
          f"each a reset of 17 cycles and then its frames back to back", flush=True)
    with ThreadPoolExecutor(len(runs) + 1) as pool:
        jobs = [pool.submit(convert, number, [inputs[index] for index in run], base, vdd)
                for number, run in enumerate(runs)]
        model_job = None if single else pool.submit(blocks.run_blocks, base / "blocks", vdd)
        outcomes = [job.result() for job in jobs]
        model = model_job.result() if model_job else None

    # Each input's frame, in the order of the inputs
    results = [None] * len(inputs)
    for number, (run, (frames, idle)) in enumerate(zip(runs, outcomes)):
        shares = ", ".join(f"{source.upper()} {share * 1e9:.1f} nW" for source, share in zip(SOURCES, idle))
        print(f"convert: run {number} idles in reset at {sum(idle) * 1e6:.4f} uW ({shares})", flush=True)
        for frame, (index, figures) in enumerate(zip(run, frames)):
            results[index] = figures
            after = "reset" if frame == 0 else f"{inputs[run[frame - 1]]:+.4f} FS"
            code, watts, low, high, cm_move = figures
            print(f"convert: input {inputs[index]:+.4f} FS (run {number}, frame {frame + 1}, after {after}) "
                  f"gives {code}, {watts * 1e6:.4f} uW, plates {low:.3f} V to {high:.3f} V, "
                  f"common mode {cm_move * 1e3:+.2f} mV at D1 and D0", flush=True)

    # Idle power in reset, the mean over the runs
    idle_mean = np.mean([idle for _frames, idle in outcomes], axis=0)
    print(f"convert: idle power is the mean over {len(runs)} runs, from cycle 5 to cycle 15 of the reset")
    print(f"idle_power_uw = {idle_mean.sum() * 1e6:.5f}")
    for source, watts in zip(SOURCES, idle_mean):
        print(f"idle_{source}_nw = {watts * 1e9:.3f}")
    if single:
        print("convert: a single input runs no model")
        print(f"code = {results[0][0]}")
        return

    # Convert the same inputs with the model
    # The model's comparator noise is left out here, because ngspice's devices are silent
    # in a transient, so the transistor codes hold no noise either.
    parameters, report = model
    blocks.print_report(parameters, report)
    path = base / "model.params"
    blocks.write_parameters(path, {**parameters, "comp_noise_v": 0.0}, corner)
    print("convert: the model converts without comparator noise, like the transient", flush=True)
    modelled = model_sim.convert(path, [fraction * vdd for fraction in inputs], base / "model")

    codes = [result[0] for result in results]
    for fraction, transistor, code in zip(inputs, codes, modelled):
        print(f"convert: input {fraction:+.4f} FS gives {transistor} on transistors and {code} in the model",
              flush=True)
    print(f"monotonic = {measure.monotonic(codes)}")
    print(f"line_dev_lsb = {measure.line_deviation(inputs, codes):.4f}")
    print(f"power_uw = {sum(result[1] for result in results) / len(results) * 1e6:.5f}")
    print(f"top_min_v = {min(result[2] for result in results):.4f}")
    print(f"top_max_v = {max(result[3] for result in results):.4f}")
    print(f"cm_step_mv = {max(abs(result[4]) for result in results) * 1e3:.3f}")
    print(f"model_dev_lsb = {measure.largest_difference(modelled, codes):g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model_sim.ModelError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
