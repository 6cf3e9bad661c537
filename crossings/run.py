#!/usr/bin/env python3
"""Run the sign-off's benches at the crossings of the ranges."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = pathlib.Path("crossings/crossings.toml")

# Benches in the order they run, each with its signoff sim jobs on eight cores and its extra
# options. model runs five ngspice processes a corner, and convert two long ones beside the
# model's five short block runs, so they take fewer jobs.
BENCHES = (
    ("comparator", 8, ["--at", "dcm=0.0", "--at", "timed=1"]),
    ("drivers", 8, []),
    ("settle", 8, []),
    ("steps", 8, []),
    ("sample", 8, []),
    ("hold", 4, []),
    ("frames", 8, []),
    ("model", 2, []),
    ("convert", 4, []),
)


def corners(config):
    """The corner names that the crossings configuration adds."""
    with open(ROOT / config, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise SystemExit(f"{config} adds no corner")
    return names


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit("git describe failed, so the run could not be tied to a commit")
    return result.stdout.strip()


def main():
    out = ROOT / "build" / "crossings"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    names = corners(CONFIG)
    signoff = os.environ.get("SIGNOFF", "signoff")
    cores = os.cpu_count() or 1
    (out / "commit.txt").write_text(commit() + "\n")
    print(f"crossings: {len(names)} corners: {', '.join(names)}", flush=True)

    # Run each bench at every crossing
    started = time.monotonic()
    for bench, jobs, extra in BENCHES:
        began = time.monotonic()
        command = [signoff, "sim", str(CONFIG), bench, "--corner", ",".join(names), "--samples", "0",
                   "-j", str(max(1, jobs * cores // 8)), "--out", f"build/crossings/{bench}", *extra]
        with open(out / f"{bench}.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        print(f"crossings: {bench} done in {time.monotonic() - began:.0f} s, signoff sim exit {result.returncode}",
              flush=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    (out / "time.txt").write_text(f"wall_s {time.monotonic() - started:.0f}\ncpu_s {cpu:.0f}\n")
    print(f"crossings: {time.monotonic() - started:.0f} s wall, {cpu / 60:.1f} CPU-minutes", flush=True)


if __name__ == "__main__":
    sys.exit(main())
