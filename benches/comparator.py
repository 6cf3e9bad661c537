#!/usr/bin/env python3
"""Comparator trip search of one mismatch sample, with its offset."""

import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import handover  # noqa: E402
import offset  # noqa: E402
import wholechip  # noqa: E402

SEARCH = wholechip.ROOT / "benches" / "comparator_search.sp"
STEP_LINE = re.compile(r"^set tstep = \S+$", re.M)
TIMED_LINE = re.compile(r"^set timed = \S+$", re.M)
DECISION = re.compile(r"^decision_ns = (\S+)$", re.M)


def body(dcm, step, timed=True):
    """The search at a common-mode shift, with or without the timing runs that follow it."""
    text = SEARCH.read_text()
    if len(STEP_LINE.findall(text)) != 1 or len(TIMED_LINE.findall(text)) != 1 or not text.rstrip().endswith(".end"):
        raise SystemExit(f"{SEARCH} lost its step line, its timing line or its .end")
    text = STEP_LINE.sub(f"set tstep = {step}", text)
    text = TIMED_LINE.sub(f"set timed = {int(timed)}", text)
    return f".param dcm={dcm}\n" + text.rstrip()[:-len(".end")]


def timed():
    """Whether the run times its decisions, asked for with the parameter timed=1."""
    value = os.environ.get("SIGNOFF_TIMED", "0")
    if value not in ("0", "1", "0.0", "1.0"):
        raise SystemExit(f"SIGNOFF_TIMED={value} is neither 0 nor 1")
    return float(value) == 1


def main():
    folder = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    dcm = float(wholechip.environment("SIGNOFF_DCM"))

    # Search, repeating a run that the kit's models stop with a smaller step
    # A mismatch sample gives its trip point only. The decision time and the hand-over are
    # timed on the nominal comparator in the model's block run at every corner, and the two
    # timing runs took 1.2 s of each sample's 4 s. The crossings ask for them with timed=1.
    timing = timed()
    step, log = wholechip.run(folder, "comparator", lambda step: body(dcm, step, timed=timing), top=False)
    print(f"comparator: trip search at dcm {dcm:+.5f} finished with a {step} step ceiling", flush=True)
    decisions = DECISION.findall(log)
    if len(decisions) != int(timing):
        raise SystemExit(f"comparator: the search printed {len(decisions)} decision times, {int(timing)} expected")
    offset.main()
    if timing:
        shortest, both = handover.shortest_handover(folder, wholechip.supply())
        print(f"comparator: the latch takes over {both[0] * 1e9:.3f} ns after the clock edge for OUTP and "
              f"{both[1] * 1e9:.3f} ns for OUTN", flush=True)
        print(f"decision_ns = {decisions[0]}")
        print(f"handover_ns = {shortest * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (offset.OffsetError, handover.HandoverError, OSError, RuntimeError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
