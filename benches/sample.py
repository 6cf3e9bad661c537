#!/usr/bin/env python3
"""Sample bench: the committed deck at the corner, repeated at a smaller step after a time-step failure."""

import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import sample_post  # noqa: E402
import wholechip  # noqa: E402

DECK = blocks.BENCHES / "sample.sp"
# The kit's models have stopped runs of this deck on a time-step failure, so a failed run is
# repeated at 200 ns and then 100 ns
LADDER = ("500n", "200n", "100n")

# Inner bootstrap nodes that the deck saves, named through the front end's hierarchy
INNER = re.compile(r"\bxfe\.(xsw[pn])\.(\w+)")


def flat_names(text, netlist):
    """The deck with its inner bootstrap nodes given their flat names (sample_post.node_names)
    when the netlist holds the front end flat, with no bootstrap subcircuit."""
    if re.search(r"^\.subckt\s+bootstrap\b", netlist, re.I | re.M):
        return text
    return INNER.sub(lambda match: sample_post.node_names(f"xfe.{match.group(1)}", match.group(2))[-1], text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", choices=sorted(blocks.CELL_FILES_BY_CELL), required=True,
                        help="the blocks whose netlists signoff gives in $SIGNOFF_NETLIST")
    arguments = parser.parse_args()
    given = set().union(*(blocks.CELL_FILES_BY_CELL[cell] for cell in arguments.cells))

    folder = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    netlist = pathlib.Path(wholechip.environment("SIGNOFF_NETLIST")).read_text()
    step, _log = wholechip.run(folder, "sample",
                               lambda step: flat_names(blocks.deck_body(DECK, step, LADDER, given), netlist),
                               steps=LADDER, top=False)
    print(f"sample: the deck finished with a {step} step ceiling", flush=True)
    sample_post.main()


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, OSError, RuntimeError, ValueError) as error:
        print(f"sample: {error}", file=sys.stderr)
        sys.exit(1)
