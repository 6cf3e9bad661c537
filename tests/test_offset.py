"""Tests of the comparator offset script."""

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

import offset

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "offset.py"
VDD = 1.2


def search(trip, near=offset.NEAR, window=0.05, resolution=0.1e-3, vdd=VDD):
    """Records of the trip search on an ideal comparator that trips at trip volts.

    Both ends of the near window come first, then the whole window's end on the
    side of the trip where both agree, then the bisection.
    """
    def trial(vin):
        high = vin > trip
        return (vin, vdd if high else 1e-7, 1e-7 if high else vdd)

    records = [trial(-near), trial(near)]
    lower, upper = -near, near
    if trip <= -near:
        records.append(trial(-window))
        lower, upper = -window, -near
    elif trip >= near:
        records.append(trial(window))
        lower, upper = near, window
    while upper - lower > resolution:
        middle = (lower + upper) / 2
        records.append(trial(middle))
        if middle > trip:
            upper = middle
        else:
            lower = middle
    return records


def write(folder, records, header=True):
    path = folder / offset.RECORDS
    lines = ["* differential input (V), OUTP (V), OUTN (V) at the end of each trial"] if header else []
    lines += [f"{vin:g} {outp:g} {outn:g}" for vin, outp, outn in records]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_offset(text):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith("offset_mv =")]
    assert len(values) == 1
    return float(values[0])


def run_script(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("trip", [3.21e-3, -7.5e-3, 0.4e-3, 38e-3])
def test_finds_trip_point(trip):
    print(f"trip at {trip * 1e3:g} mV")
    found = offset.trip_point(search(trip), VDD)
    assert found == pytest.approx(trip, abs=0.05e-3)


def test_order_of_records_does_not_matter():
    records = search(-2.6e-3)
    shuffled = records[:]
    random.Random(1).shuffle(shuffled)
    assert offset.trip_point(shuffled, VDD) == offset.trip_point(records, VDD)
    assert offset.trip_point(records[::-1], VDD) == offset.trip_point(records, VDD)


def test_prints_offset_in_millivolts(tmp_path):
    write(tmp_path, search(1.7e-3))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed_offset(done.stdout) == pytest.approx(1.7, abs=0.05)


def test_reads_slow_corner_supply(tmp_path):
    write(tmp_path, search(-1.1e-3, vdd=1.08))
    done = run_script(tmp_path, vdd=1.08)
    assert done.returncode == 0, done.stderr
    assert printed_offset(done.stdout) == pytest.approx(-1.1, abs=0.05)


# Runs that must fail

def test_trip_outside_window_fails():
    records = [(vin, 1e-7, VDD) for vin in (-0.05, 0.05, 0.0, 0.025)]
    with pytest.raises(offset.OffsetError, match="outside the search window"):
        offset.trip_point(records, VDD)


def test_swapped_outputs_fail():
    records = [(vin, outn, outp) for vin, outp, outn in search(2e-3)]
    with pytest.raises(offset.OffsetError, match="high at"):
        offset.trip_point(records, VDD)


def test_window_short_of_span_fails():
    with pytest.raises(offset.OffsetError, match="short of"):
        offset.trip_point(search(1e-3, near=0.002), VDD)


def test_near_trip_takes_eight_trials():
    assert len(search(0.4e-3)) == 8
    assert len(search(-7.5e-3)) == 12


def test_unfinished_search_fails():
    with pytest.raises(offset.OffsetError, match="search stopped"):
        offset.trip_point(search(1e-3)[:5], VDD)


def test_undecided_output_fails():
    records = search(1e-3) + [(0.0011, 0.6, 0.6)]
    with pytest.raises(offset.OffsetError, match="no decision"):
        offset.trip_point(records, VDD)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, search(1e-3))
    path.write_text(path.read_text() + "0.001 1.2\n")
    with pytest.raises(offset.OffsetError, match="three numbers"):
        offset.read_trials(path)
    path.write_text(path.read_text().replace("0.001 1.2\n", "0.001 1.2 nope\n"))
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.read_trials(path)


def test_empty_file_fails(tmp_path):
    path = write(tmp_path, [])
    with pytest.raises(offset.OffsetError, match="no trials"):
        offset.read_trials(path)


def test_missing_records_exit_nonzero(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
    assert "Error" in done.stderr


def test_missing_supply_exits_nonzero(tmp_path):
    write(tmp_path, search(1e-3))
    done = run_script(tmp_path, vdd=None)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_failed_search_exits_nonzero(tmp_path):
    write(tmp_path, [(-0.05, 1e-7, VDD), (0.05, 1e-7, VDD)])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
