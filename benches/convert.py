#!/usr/bin/env python3
"""Whole-circuit conversions of eight DC inputs, one ngspice process each."""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import measure  # noqa: E402
import model_sim  # noqa: E402
import wholechip  # noqa: E402
from wholechip import PERIOD  # noqa: E402

INPUTS = [-0.95 + 1.9 * index / 7 for index in range(8)]

# Reset lasts 17 cycles inside the sequencer, longer than a frame. RST_N rises at a falling
# edge and leaves the sequencer's two release flops at the second rising edge after it.
# Every row judges the first conversion after this reset, the one that a boost capacitor
# drained in reset would spoil (note on the convert bench's first conversion).
RESET_END = 15.5 * PERIOD
FRAME = 16 * PERIOD
FIRST_START = 18 * PERIOD          # SMP rises at the third rising edge after RST_N
STOP = FIRST_START + FRAME + 0.5e-6
# Power window: one frame holding exactly one SMP rise, one conversion and one plate reset
POWER_FROM = FIRST_START - 1.2e-6
POWER_TO = POWER_FROM + FRAME
# Idle window inside the reset, clear of the start-up
IDLE_FROM = 5 * PERIOD
IDLE_TO = 15 * PERIOD
# Comparator common mode just before the D9, D1 and D0 comparisons
BEFORE_EDGE = 10e-9
D9_AT = FIRST_START + 6 * PERIOD - BEFORE_EDGE
LAST_TWO_AT = [FIRST_START + cycle * PERIOD - BEFORE_EDGE for cycle in (14, 15)]
SOURCES = ["vdd", "vref", "vcm", "vaq"]
BITS = " ".join(f"v(dout{bit})" for bit in range(9, -1, -1))

BODY = """* Differential input, common mode at VCM
Vinp inp_src 0 {{vdd/2 + {fraction}*vdd/2}}
Rinp inp_src inp 200
Vinn inn_src 0 {{vdd/2 - {fraction}*vdd/2}}
Rinn inn_src inn 200

{clock}
Xadc inp inn vref vcm vaq clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 botaq

.control
save v(vdd) v(vref) v(vcm) v(vaq) i(vvdd) i(vvref) i(vvcm) i(vvaq) v(xadc.topp) v(xadc.topn) {bits}
tran {step} {stop:.6e}
set wr_singlescale
wrdata power.txt v(vdd) i(vvdd) v(vref) i(vvref) v(vcm) i(vvcm) v(vaq) i(vvaq)
wrdata plates.txt v(xadc.topp) v(xadc.topn)
wrdata codes.txt {bits}
.endc
"""


def row_at(table, time):
    return table[abs(table[:, 0] - time).argmin()]


def code_at(table, time, vdd):
    bits = "".join(str(int(value > vdd / 2)) for value in row_at(table, time)[1:11])
    return int(bits, 2)


def convert(index, fraction, base, vdd):
    folder = base / f"input{index}"
    clock = wholechip.clock_and_reset(RESET_END)
    wholechip.run(folder, "convert", lambda step: BODY.format(fraction=f"{fraction:.6f}", clock=clock, stop=STOP,
                                                              bits=BITS, step=step))

    codes = measure.read_table(folder / "codes.txt", 11)
    code = code_at(codes, STOP - 0.2e-6, vdd)

    power = measure.read_table(folder / "power.txt", 1 + 2 * len(SOURCES))
    watts = sum(measure.window_powers(power, POWER_FROM, POWER_TO))
    idle = measure.window_powers(power, IDLE_FROM, IDLE_TO)

    plates = measure.read_table(folder / "plates.txt", 3)
    frame = (plates[:, 0] >= FIRST_START - PERIOD / 2) & (plates[:, 0] <= STOP)
    cm_move = measure.common_mode_move(plates[:, 0], plates[:, 1], plates[:, 2], D9_AT, LAST_TWO_AT)
    return code, watts, float(plates[frame, 1:].min()), float(plates[frame, 1:].max()), cm_move, idle


def main():
    base = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    vdd = wholechip.supply()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    single = os.environ.get("SIGNOFF_INPUT")
    inputs = [float(single)] if single else INPUTS

    # Convert on transistors, and run the model's blocks beside them
    print(f"convert: {len(inputs)} inputs at {corner}, one ngspice each", flush=True)
    with ThreadPoolExecutor(len(inputs) + 1) as pool:
        jobs = [pool.submit(convert, index, fraction, base, vdd) for index, fraction in enumerate(inputs)]
        model_job = None if single else pool.submit(blocks.run_blocks, base / "blocks", vdd)
        results = [job.result() for job in jobs]
        model = model_job.result() if model_job else None

    for fraction, (code, watts, low, high, cm_move, idle) in zip(inputs, results):
        print(f"convert: input {fraction:+.4f} FS gives {code}, "
              f"{watts * 1e6:.4f} uW, plates {low:.3f} V to {high:.3f} V, "
              f"common mode {cm_move * 1e3:+.2f} mV at D1 and D0", flush=True)
        shares = ", ".join(f"{source.upper()} {share * 1e9:.1f} nW" for source, share in zip(SOURCES, idle))
        print(f"convert: input {fraction:+.4f} FS idles in reset at {sum(idle) * 1e6:.4f} uW ({shares})", flush=True)

    # Idle power in reset, the mean over the inputs
    idle_mean = np.mean([result[5] for result in results], axis=0)
    print(f"convert: idle power is the mean over {len(inputs)} inputs, from cycle 5 to cycle 15 of the reset")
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
    except (blocks.BlockError, model_sim.ModelError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
