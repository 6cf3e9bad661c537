#!/usr/bin/env python3
"""Code of the demonstration conversion, read from the log of signoff sim."""

import re
import sys

# signoff sim prints a bench's figures on one line after "BENCH CORNER PARAMETERS:", in any order
CODE = re.compile(r"^convert [^:]+:(?: |.*, )code=(\d+)(?:,|$)", re.M)


def code(text):
    """The code printed by the convert bench, which must appear exactly once."""
    found = CODE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one printed code, found {len(found)}")
    value = int(found[0])
    if not 0 <= value <= 1023:
        raise ValueError(f"code {value} lies outside 0 to 1023")
    return value


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: demo.py LOG")
    with open(sys.argv[1]) as handle:
        print(f"code={code(handle.read())}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"demo: {error}", file=sys.stderr)
        sys.exit(1)
