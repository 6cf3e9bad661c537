#!/usr/bin/env python3
"""Comparator trip search of one mismatch sample, with the offset and decision time."""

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
DECISION = re.compile(r"^decision_ns = (\S+)$", re.M)


def body(dcm, step):
    text = SEARCH.read_text()
    if len(STEP_LINE.findall(text)) != 1 or not text.rstrip().endswith(".end"):
        raise SystemExit(f"{SEARCH} lost its step line or its .end")
    text = STEP_LINE.sub(f"set tstep = {step}", text)
    return f".param dcm={dcm}\n" + text.rstrip()[:-len(".end")]


def main():
    folder = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    dcm = float(wholechip.environment("SIGNOFF_DCM"))

    # Search, repeating a run that the kit's models stop with a smaller step
    step, log = wholechip.run(folder, "comparator", lambda step: body(dcm, step), top=False)
    print(f"comparator: trip search at dcm {dcm:+.5f} finished with a {step} step ceiling", flush=True)
    decisions = DECISION.findall(log)
    if len(decisions) != 1:
        raise SystemExit("comparator: the search printed no decision time")

    offset.main()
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
