#!/usr/bin/env python3
"""Comparator trip search of one mismatch sample, with its offset."""

import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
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


def main():
    folder = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    dcm = float(wholechip.environment("SIGNOFF_DCM"))

    # Search, repeating a run that the kit's models stop with a smaller step
    # A mismatch sample gives its trip point only. The decision time and the hand-over are
    # timed on the nominal comparator in the model's block run at every corner, and the two
    # timing runs took 1.2 s of each sample's 4 s.
    step, log = wholechip.run(folder, "comparator", lambda step: body(dcm, step, timed=False), top=False)
    print(f"comparator: trip search at dcm {dcm:+.5f} finished with a {step} step ceiling", flush=True)
    if DECISION.findall(log):
        raise SystemExit("comparator: the search timed a decision that it was told to leave out")
    offset.main()


if __name__ == "__main__":
    try:
        main()
    except (offset.OffsetError, OSError, RuntimeError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
