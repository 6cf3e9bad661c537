import os
import subprocess
import sys

import numpy as np
import pytest

import post_scripts
import steps_post
from post_scripts import figures

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "steps_post.py")
CONVERSIONS = [(1, True), (1, False), (0, True), (0, False)]


def side_steps(bit, d9, decision, vref):
    """The switching table's own-side steps, written out apart from the script's table."""
    unit = vref / 256
    same = decision == d9
    if bit == 9:
        high, low = -vref / 4, vref / 4
    elif bit >= 3:
        weight = 2 ** (bit - 3)
        high, low = (-weight * unit, weight * unit) if same else (weight * unit, -weight * unit)
    elif bit == 2:
        high, low = 0.0, unit if same else -unit
    else:
        high, low = -unit / 2 if same else unit / 2, 0.0
    return (high, low) if d9 else (low, high)


def records(alpha=0.98, vref=1.2, errors=None):
    """Plate records of the four conversions, each step alpha times ideal plus an error (V) on P."""
    errors = errors or {}
    rows = []
    for number, (d9, same) in enumerate(CONVERSIONS):
        p, n = vref / 2, vref / 2
        for bit in range(9, 0, -1):
            decision = d9 if bit == 9 or same else 1 - d9
            p_step, n_step = side_steps(bit, d9, decision, vref)
            p_after = p + alpha * p_step + errors.get((number, bit), 0.0)
            n_after = n + alpha * n_step
            rows.append((number, bit, d9, decision, p, n, p_after, n_after))
            # Let both plates droop a little while the comparator evaluates
            p, n = p_after - 20e-6, n_after - 20e-6
    return rows


# Shoot-through windows of every edge, 100 ns from its start, 1 us apart
EDGES = [(number, bit, 10e-6 + (10 * number + index) * 1e-6, 10e-6 + (10 * number + index) * 1e-6 + 100e-9)
         for number in range(4) for index, bit in enumerate((*range(9, 0, -1), 0))]


def write_edges(folder, edges=EDGES):
    lines = [f"{number} {bit} {start:.9e} {end:.9e}" for number, bit, start, end in edges]
    (folder / steps_post.TRANSITIONS).write_text("\n".join(lines) + "\n")


def write_switches(folder, pulses=(), leak=0.0, plate_volts=0.5, drop=None):
    """Channel currents of every switch, zero but for pulses, with every plate at plate_volts.

    pulses holds (edge index, plate, switch, amps): a current from 10 ns to 30 ns after the
    edge's start, ramped over 10 ns each side, so each carries amps times 30 ns. leak flows
    through the REF and GND switches of every plate all the time.
    """
    time = [0.0]
    for _, _, start, end in EDGES:
        time += [start - 50e-9, *(start + 10e-9 * np.arange(11)), end + 50e-9]
    time = np.array(time + [EDGES[-1][3] + 1e-6])
    names = ["time", "v(vref)", "v(vcm)", "v(vaq)"] + [f"v({plate})" for plate in steps_post.PLATES]
    columns = [time, np.full_like(time, 1.2), np.full_like(time, 0.6), np.full_like(time, 0.3)]
    columns += [np.full_like(time, plate_volts) for _ in steps_post.PLATES]
    for plate in steps_post.PLATES:
        for switch in steps_post.plate_switches(plate):
            current = np.full_like(time, leak if switch in ("ref", "gnd") else 0.0)
            for edge, where, which, amps in pulses:
                if (where, which) == (plate, switch):
                    offset = time - EDGES[edge][2]
                    current += amps * ((offset > 5e-9) & (offset < 35e-9))
            name = f"i(sw_{plate}_{switch})"
            if name != drop:
                names.append(name)
                columns.append(current)
    post_scripts.write_raw(folder / steps_post.SWITCHES, names, columns)


def write(folder, rows, **switches):
    lines = [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / steps_post.RECORDS).write_text("\n".join(lines) + "\n")
    write_switches(folder, **switches)
    write_edges(folder)


def run(folder, vdd="1.2"):
    return post_scripts.run("steps_post.py", folder, vdd)


@pytest.mark.parametrize("bit, d9, decision, differential_lsb", [
    (9, 1, 1, -256), (9, 0, 0, 256),
    (8, 1, 1, -128), (8, 1, 0, 128), (8, 0, 0, 128), (8, 0, 1, -128),
    (3, 1, 1, -4), (3, 0, 1, -4),
    (2, 1, 1, -2), (2, 1, 0, 2), (2, 0, 0, 2), (2, 0, 1, -2),
    (1, 1, 1, -1), (1, 1, 0, 1), (1, 0, 0, 1), (1, 0, 1, -1),
])
def test_ideal_differential_steps(bit, d9, decision, differential_lsb):
    p_step, n_step = steps_post.ideal_steps(bit, d9, decision, 1.2)
    assert (p_step - n_step) / (2.4 / 1024) == pytest.approx(differential_lsb, abs=1e-9)


def test_ideal_side_steps_follow_the_table():
    # D2 moves only the low side, D1 only the high side, and D1 is half of D2
    assert steps_post.ideal_steps(2, 1, 1, 1.2) == pytest.approx((0.0, 1.2 / 256))
    assert steps_post.ideal_steps(2, 0, 1, 1.2) == pytest.approx((-1.2 / 256, 0.0))
    assert steps_post.ideal_steps(1, 1, 1, 1.2) == pytest.approx((-1.2 / 512, 0.0))
    assert steps_post.ideal_steps(1, 0, 1, 1.2) == pytest.approx((0.0, 1.2 / 512))
    assert steps_post.ideal_steps(9, 1, 1, 1.08) == pytest.approx((-0.27, 0.27))
    for bit in range(9, 0, -1):
        for d9 in (0, 1):
            for decision in ((d9,) if bit == 9 else (0, 1)):
                assert steps_post.ideal_steps(bit, d9, decision, 1.2) == pytest.approx(
                    side_steps(bit, d9, decision, 1.2))


def test_a_whole_conversion_sums_to_511_lsb():
    total = sum(np.subtract(*steps_post.ideal_steps(bit, 1, 1, 1.2)) for bit in range(9, 0, -1))
    assert total / (2.4 / 1024) == pytest.approx(-511)


@pytest.mark.parametrize("bit, d9, decision", [(9, 1, 0), (0, 1, 1), (10, 1, 1), (5, 2, 1)])
def test_ideal_steps_refuse_a_move_off_the_table(bit, d9, decision):
    with pytest.raises(ValueError):
        steps_post.ideal_steps(bit, d9, decision, 1.2)


def test_fit_alpha_known_gain():
    ideal = [256, -128, 64, -2, 1]
    assert steps_post.fit_alpha([0.97 * value for value in ideal], ideal) == pytest.approx(0.97)
    with pytest.raises(ValueError):
        steps_post.fit_alpha([1, 2], [0, 0])
    with pytest.raises(ValueError):
        steps_post.fit_alpha([1, 2], [1])


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert steps_post.worst([0.01, -0.2, 0.1]) == (1, pytest.approx(0.2))
    assert steps_post.worst([0.1, -0.2, 0.01][::-1]) == (1, pytest.approx(0.2))
    assert steps_post.worst([-0.05, 0.3]) == (1, pytest.approx(0.3))
    assert steps_post.worst([0.3, -0.05]) == (0, pytest.approx(0.3))


def test_script_known_answer(tmp_path):
    write(tmp_path, records(alpha=0.98))
    done = run(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["alpha"] == pytest.approx(0.98, abs=1e-5)
    # The droop falls between the records, so it leaves no error
    assert values["step_err_lsb"] == pytest.approx(0.0, abs=2e-4)
    assert sum(line.startswith("steps: conversion") for line in done.stdout.splitlines()) == 36


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_script_finds_the_worst_step_in_both_orders(tmp_path, first, second):
    lsb = 2.4 / 1024
    # Errors on two D1 steps: too small to move alpha by more than 1e-5
    write(tmp_path, records(errors={(0, 1): first * lsb, (2, 1): second * lsb}))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["step_err_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_script_catches_a_lost_dummy_step(tmp_path):
    # The D1 step after D9 = D1 = 1 is 1 LSB down on P; cancel it
    lsb = 2.4 / 1024
    write(tmp_path, records(errors={(0, 1): 0.98 * lsb}))
    assert figures(run(tmp_path).stdout)["step_err_lsb"] == pytest.approx(0.98, abs=2e-3)


def test_script_catches_a_swapped_sign(tmp_path):
    rows = records()
    number, bit, d9, decision, p_before, n_before, p_after, n_after = rows[12]
    rows[12] = (number, bit, d9, decision, p_before, n_before, 2 * p_before - p_after, 2 * n_before - n_after)
    write(tmp_path, rows)
    assert figures(run(tmp_path).stdout)["step_err_lsb"] > 50


def test_script_scales_the_lsb_with_the_supply(tmp_path):
    lsb = 2.16 / 1024
    write(tmp_path, records(vref=1.08, errors={(1, 2): 0.2 * lsb}))
    values = figures(run(tmp_path, vdd="1.08").stdout)
    assert values["step_err_lsb"] == pytest.approx(0.2, abs=2e-3)
    # Read at 1.2 V, the same error is 0.18 of a larger LSB
    assert figures(run(tmp_path, vdd="1.2").stdout)["step_err_lsb"] == pytest.approx(0.18, abs=2e-3)


def test_script_fails_without_records(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "step_err_lsb" not in done.stdout


@pytest.mark.parametrize("damage", ["placeholder", "word", "columns", "missing_move", "missing_branch",
                                    "order", "d9_decision", "fraction", "empty"])
def test_script_fails_on_garbled_records(tmp_path, damage):
    rows = [list(row) for row in records()]
    if damage == "placeholder":
        rows[5][6] = 1e30
    elif damage == "missing_move":
        del rows[20]
    elif damage == "missing_branch":
        rows = [row for row in rows if row[0] != 3]
    elif damage == "order":
        rows[3], rows[4] = rows[4], rows[3]
    elif damage == "d9_decision":
        rows[0][3] = 0
    elif damage == "fraction":
        rows[7][1] = 2.5
    elif damage == "empty":
        rows = []
    write(tmp_path, rows)
    path = tmp_path / steps_post.RECORDS
    if damage == "word":
        text = path.read_text().splitlines()
        text[2] = text[2].replace(text[2].split()[5], "nan-ish")
        path.write_text("\n".join(text) + "\n")
    elif damage == "columns":
        text = path.read_text().splitlines()
        text[2] = " ".join(text[2].split()[:7])
        path.write_text("\n".join(text) + "\n")
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "step_err_lsb" not in done.stdout


def test_script_needs_the_supply(tmp_path):
    write(tmp_path, records())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "step_err_lsb" not in done.stdout


def test_crossing_current_known_answers():
    # One row a switch, each the current into the plate, at two moments
    currents = [[10e-6, 3e-6], [-4e-6, -5e-6], [-6e-6, 0.0]]
    assert steps_post.crossing_current(currents) == pytest.approx([10e-6, 3e-6])
    assert steps_post.crossing_current([[10e-6], [5e-6]]) == pytest.approx([0.0])
    assert steps_post.crossing_current([[-2e-6], [7e-6]]) == pytest.approx([2e-6])


def test_charge_and_excess_charge_known_answers():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 10e-9])
    current = np.array([0.0, 2e-6, 2e-6, 1e-9, 1e-9])
    assert steps_post.charge(time, current, 0.0, 10e-9) == pytest.approx(4e-15 + 7e-18, rel=1e-6)
    assert steps_post.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1.75e-15)
    # The settled 1 nA is taken off, and the pulse above it stays
    assert steps_post.excess_charge(time, current, 0.0, 10e-9) == pytest.approx(4e-15, rel=1e-3)
    with pytest.raises(ValueError):
        steps_post.charge(time, current, 5e-9, 11e-9)


def shoot_lines(output):
    return [line for line in output.splitlines() if line.startswith("steps: shoot-through after")]


def test_script_shoot_through_known_answer(tmp_path):
    # 10 uA from VREF through BPL6 to VSS for 30 ns at the reset after conversion 0
    write(tmp_path, records(), pulses=[(9, "bpl6", "ref", 10e-6), (9, "bpl6", "gnd", 10e-6)])
    done = run(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["shoot_through_fc"] == pytest.approx(300.0, abs=0.1)
    assert values["step_err_lsb"] == pytest.approx(0.0, abs=2e-4)
    lines = shoot_lines(done.stdout)
    assert len(lines) == 40
    assert "after the reset of conversion 0" in lines[9] and "most on BPL6 (300.0000 fC)" in lines[9]
    assert "largest shoot-through after the reset of conversion 0" in done.stdout


def test_script_takes_each_direction_from_the_voltages(tmp_path):
    # REF and CM both feed a plate at 0.5 V: the plate charges, nothing crosses
    pulses = [(4, "bnm5", "ref", 10e-6), (4, "bnm5", "cm", 10e-6)]
    write(tmp_path, records(), pulses=pulses)
    assert figures(run(tmp_path).stdout)["shoot_through_fc"] == pytest.approx(0.0, abs=1e-6)
    # With the plate at 0.7 V the CM current leaves it, so it crosses from VREF to VCM
    write(tmp_path, records(), pulses=pulses, plate_volts=0.7)
    assert figures(run(tmp_path).stdout)["shoot_through_fc"] == pytest.approx(300.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_script_finds_the_worst_edge_in_both_orders(tmp_path, first, second):
    pulses = [(3, "bpm3", "cm", first), (3, "bpm3", "gnd", first),
              (25, "bnl0", "aq", second), (25, "bnl0", "ref", second)]
    write(tmp_path, records(), pulses=pulses)
    done = run(tmp_path)
    assert figures(done.stdout)["shoot_through_fc"] == pytest.approx(600.0, abs=0.2)
    worst = "bit 6 of conversion 0" if first > second else "bit 4 of conversion 2"
    assert f"largest shoot-through after {worst}" in done.stdout


def test_script_sums_the_plates_of_one_edge_and_leaves_leakage_out(tmp_path):
    pulses = [(20, "bpl6", "ref", 4e-6), (20, "bpl6", "gnd", 4e-6),
              (20, "bnm6", "ref", 6e-6), (20, "bnm6", "cm", 6e-6)]
    write(tmp_path, records(), pulses=pulses, plate_volts=0.7, leak=2e-9)
    done = run(tmp_path)
    assert figures(done.stdout)["shoot_through_fc"] == pytest.approx(300.0, abs=0.5)
    assert "most on BNM6 (180.0" in shoot_lines(done.stdout)[20]


@pytest.mark.parametrize("damage", ["switch", "no_switches", "no_edges", "order", "reset", "outside", "overlap"])
def test_script_fails_without_every_switch_and_edge(tmp_path, damage):
    write(tmp_path, records(), drop="i(sw_bnm0_aq)" if damage == "switch" else None)
    edges = list(EDGES)
    if damage == "no_switches":
        (tmp_path / steps_post.SWITCHES).unlink()
    elif damage == "no_edges":
        (tmp_path / steps_post.TRANSITIONS).unlink()
    elif damage == "order":
        edges[3], edges[4] = edges[4], edges[3]
    elif damage == "reset":
        del edges[19]
    elif damage == "outside":
        edges[-1] = (*edges[-1][:3], edges[-1][2] + 1e-3)
    elif damage == "overlap":
        edges[5] = (*edges[5][:3], edges[6][2] + 1e-9)
    if damage in ("order", "reset", "outside", "overlap"):
        write_edges(tmp_path, edges)
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "shoot_through_fc" not in done.stdout
