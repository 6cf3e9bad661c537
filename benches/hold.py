#!/usr/bin/env python3
"""Hold droop of whole rail-input conversions, one ngspice process a polarity."""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import wholechip  # noqa: E402
from wholechip import PERIOD  # noqa: E402

RESET_END = 0.5 * PERIOD           # SMP rises at 3 cycles, after the sequencer's two release flops
STOP = 19 * PERIOD + 0.2e-6        # just past the next SMP rise, after one whole conversion
SETTLE = 0.5e-6                    # after SMP falls, before the first plate moves
GUARD = 0.3e-6                     # before SMP rises again, plates back at reset

BODY = """* Rail input through the source resistance
Vinp inp_src 0 {positive}
Rinp inp_src inp 200
Vinn inn_src 0 {negative}
Rinn inn_src inn 200

{clock}
Xadc inp inn vref vcm vaq clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd 0 botaq

.control
save v(xadc.topp) v(xadc.topn) v(xadc.smp)
tran {step} {stop:.6e}
let held = v(xadc.topp) - v(xadc.topn)
set wr_singlescale
wrdata hold.txt v(xadc.smp) held
.endc
"""


def crossings(time, signal, level):
    """Rising and falling crossing times of a level, by linear interpolation."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def hold_window(time, smp, level):
    """Start and end of the hold: after SMP falls, and before it rises again."""
    rising, falling = crossings(time, smp, level)
    if not falling:
        raise ValueError("SMP never falls")
    fall = falling[0]
    later = [moment for moment in rising if moment > fall]
    if not later:
        raise ValueError("SMP never rises again after its fall")
    start, end = fall + SETTLE, later[0] - GUARD
    if end <= start:
        raise ValueError("the hold is shorter than its guard times")
    return start, end


def held_values(path, vdd):
    """The held differential value at the start and at the end of the hold."""
    table = measure.read_table(path, 3)
    time = table[:, 0]
    start, end = hold_window(time, table[:, 1], vdd / 2)
    return measure.value_at(time, table[:, 2], start), measure.value_at(time, table[:, 2], end)


def polarity(name, base, vdd):
    folder = base / name
    positive, negative = ("{vdd}", "0") if name == "high" else ("0", "{vdd}")
    clock = wholechip.clock_and_reset(RESET_END)
    wholechip.run(folder, "hold", lambda step: BODY.format(positive=positive, negative=negative, clock=clock,
                                                           stop=STOP, step=step))
    return held_values(folder / "hold.txt", vdd)


def main():
    base = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    vdd = wholechip.supply()
    names = ["high", "low"]
    with ThreadPoolExecutor(len(names)) as pool:
        results = list(pool.map(lambda name: polarity(name, base, vdd), names))
    for name, (start, end) in zip(names, results):
        print(f"hold: {name} rail input holds {start:+.5f} V after SMP falls and {end:+.5f} V before it rises")
    worst = measure.droop([start for start, _ in results], [end for _, end in results])
    print(f"droop_signed_lsb = {worst / measure.lsb(vdd):.4f}")
    print(f"droop_lsb = {abs(worst) / measure.lsb(vdd):.4f}")


if __name__ == "__main__":
    main()
