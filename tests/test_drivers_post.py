import os

import numpy as np
import pytest

import drivers_post
import post_scripts
import stress
from post_scripts import figures

CIRCUITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "bpdrv.spice")


def deck_devices():
    with open(drivers_post.DECK) as deck, open(CIRCUITS) as netlist:
        return drivers_post.driver_devices(deck.read(), netlist.read())


@pytest.fixture(autouse=True)
def netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", CIRCUITS)


def terminals(folder, peaks=None, drop=None, points=5):
    """Every driver node at 0 V, except the given {node: (index, volts)} at one time point each."""
    names = ["time"] + [stress.vector(node) for node in stress.nodes(deck_devices()[1])]
    columns = {name: np.zeros(points) for name in names}
    columns["time"] = np.linspace(0, 12e-6, points)
    for node, (index, volts) in (peaks or {}).items():
        columns[stress.vector(node)][index] = volts
    names = [name for name in names if name != drop]
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array([columns[name] for name in names], dtype="<f8").T.tobytes()
    (folder / drivers_post.TERMINALS).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def record(folder, high=None, low=None, vdd=1.2, drop=None, select=None):
    """Reference currents of every driver, at -1 pA unless given, with a 1 mA spike after each edge,
    and every driver node at 0 V.

    high and low map (kind, reference) to the steady current of that phase (A, ngspice sign).
    """
    terminals(folder)
    time = np.concatenate((np.linspace(0, 0.5e-6, 11), np.linspace(0.5e-6 + 1e-9, 3e-6, 501),
                           np.linspace(3e-6 + 1e-9, 5.5e-6, 501)))
    if select is None:
        select = np.where((time > 0.5e-6) & (time <= 3e-6), vdd, 0.0)
    names = ["time", "v(sel)"]
    columns = [time, select]
    for kind, references in drivers_post.REFERENCES.items():
        for reference in references:
            current = np.full_like(time, -1e-12)
            current[(time > 0.5e-6) & (time <= 3e-6)] = (high or {}).get((kind, reference), -1e-12)
            current[time > 3e-6] = (low or {}).get((kind, reference), -1e-12)
            spikes = ((time > 0.5e-6) & (time < 0.51e-6)) | ((time > 3e-6) & (time < 3.01e-6))
            current[spikes] = -1e-3
            name = f"i(v{reference}_{kind})"
            if name != drop:
                names.append(name)
                columns.append(current)
    post_scripts.write_raw(folder / drivers_post.RECORDS, names, columns)


def run(folder, vdd="1.2"):
    return post_scripts.run("drivers_post.py", folder, vdd)


def test_leakage_only_known_answer(tmp_path):
    record(tmp_path, high={("w32", "vref"): -2e-9, ("m0", "vaq"): 0.5e-9}, low={("l0", "vcm"): -0.3e-9})
    done = run(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # The spikes at the edges fall outside the steady halves of the phases
    assert values["allhigh_ref_current_na"] == pytest.approx(2.0, rel=1e-6)
    assert values["alllow_ref_current_na"] == pytest.approx(0.3, rel=1e-6)
    assert "every select high from VREF of bpdrv_rcg_w32" in done.stdout
    assert sum(line.startswith("drivers: bpdrv_") for line in done.stdout.splitlines()) == 16


def test_a_shorting_driver_misses_by_orders_of_magnitude(tmp_path):
    record(tmp_path, high={("w16", "vref"): -300e-6, ("w16", "vcm"): 150e-6})
    values = figures(run(tmp_path).stdout)
    assert values["allhigh_ref_current_na"] == pytest.approx(3e5, rel=1e-6)
    assert values["alllow_ref_current_na"] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-4e-9, 7e-9), (7e-9, -4e-9)])
def test_largest_in_both_orders_and_either_sign(tmp_path, first, second):
    record(tmp_path, high={("w1", "vcm"): first, ("l0", "vaq"): second})
    done = run(tmp_path)
    assert figures(done.stdout)["allhigh_ref_current_na"] == pytest.approx(7.0, rel=1e-6)
    source = "VAQ of bpdrv_l0" if abs(second) > abs(first) else "VCM of bpdrv_rcg_w1"
    assert f"every select high from {source}" in done.stdout


def test_phases_follow_the_supply(tmp_path):
    # At 1.08 V the selects still cross half the supply
    record(tmp_path, high={("w8", "vref"): -5e-9}, vdd=1.08)
    assert figures(run(tmp_path, vdd="1.08").stdout)["allhigh_ref_current_na"] == pytest.approx(5.0, rel=1e-6)


def test_phases_are_found_at_the_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    select = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    spans = drivers_post.phases(time, select, 0.6)
    assert spans["high"] == pytest.approx((1.5, 3.5))
    assert spans["low"] == pytest.approx((3.5, 5.0))


@pytest.mark.parametrize("damage", ["source", "select_never_rises", "select_twice", "select_starts_high", "missing"])
def test_fails_on_a_missing_or_garbled_record(tmp_path, damage):
    time_points = 11 + 501 + 501
    if damage == "source":
        record(tmp_path, drop="i(vvaq_m0)")
    elif damage == "select_never_rises":
        record(tmp_path, select=np.zeros(time_points))
    elif damage == "select_twice":
        select = np.zeros(time_points)
        select[20:100] = 1.2
        select[200:300] = 1.2
        record(tmp_path, select=select)
    elif damage == "select_starts_high":
        record(tmp_path, select=np.full(time_points, 1.2))
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "allhigh_ref_current_na" not in done.stdout


def test_deck_writes_every_driver_terminal():
    # Read the nodes that the deck writes for the stress figures
    with open(drivers_post.DECK) as handle:
        lines = stress.logical_lines(handle.read())
    written = [line.split()[2:] for line in lines if line.startswith("write " + drivers_post.TERMINALS)]
    assert len(written) == 1
    drivers, devices = deck_devices()
    assert drivers == 22
    assert sorted(written[0]) == sorted(stress.vector(node) for node in stress.nodes(devices))


def test_stress_known_answer(tmp_path):
    # FOOT of the M plate's CM gate at -0.4 V under GCMP at 1.2 V: 1.6 V across the long NMOS
    record(tmp_path)
    terminals(tmp_path, {"xm_w32.xd.xic.foot": (2, -0.4), "xm_w32.gcmp": (2, 1.2)})
    done = run(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["stress_vds_v"] == pytest.approx(1.6, abs=1e-4)
    assert "largest vds 1.600 V on xm_w32.xd.xic.xmn " in done.stdout
    # GCMP is the CM PMOS switch's gate, whose source VCM stays at 0 V here
    assert values["stress_vgs_v"] == pytest.approx(1.2, abs=1e-4)
    assert values["stress_vgd_v"] == pytest.approx(1.2, abs=1e-4)
    assert "drivers: 418 devices of 22 drivers, 1 terminal pairs above 1.5 V" in done.stdout


def test_stress_either_sign(tmp_path):
    # The REF switch's gate below VSS by as much as its source is above it
    record(tmp_path)
    terminals(tmp_path, {"xl_w8.gref": (3, -0.7), "vref_seq": (3, 0.9)})
    done = run(tmp_path)
    values = figures(done.stdout)
    assert values["stress_vgs_v"] == pytest.approx(1.6, abs=1e-4)
    assert "largest vgs 1.600 V on xl_w8.xr.xmp " in done.stdout
    assert values["stress_vds_v"] == pytest.approx(0.9, abs=1e-4)
    assert values["stress_vgd_v"] == pytest.approx(0.7, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.55, 1.65), (1.65, 1.55)])
def test_stress_worst_in_both_orders(tmp_path, first, second):
    # The GND switch gates of two drivers above VDD, each at its own moment
    record(tmp_path)
    terminals(tmp_path, {"xm_w4.ggnd": (1, first), "xl_w1.ggnd": (3, second)})
    done = run(tmp_path)
    assert figures(done.stdout)["stress_vgs_v"] == pytest.approx(1.65, abs=1e-4)
    device = "xm_w4.xg.xmn" if first > second else "xl_w1.xg.xmn"
    assert f"largest vgs 1.650 V on {device} " in done.stdout


@pytest.mark.parametrize("damage", ["missing", "node", "garbled", "netlist"])
def test_stress_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, damage):
    record(tmp_path)
    if damage == "missing":
        (tmp_path / drivers_post.TERMINALS).unlink()
    elif damage == "node":
        terminals(tmp_path, drop="v(xm_m0.xd.xog.upper)")
    elif damage == "garbled":
        path = tmp_path / drivers_post.TERMINALS
        path.write_bytes(path.read_bytes()[:-16])
    else:
        empty = tmp_path / "cells.spice"
        empty.write_text("* no cells\n")
        monkeypatch.setenv("SIGNOFF_NETLIST", str(empty))
    done = run(tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert "stress_vds_v" not in done.stdout
