import numpy as np
import pytest

import handover

VDD = 1.2
EDGE = 4.6875e-6


def wave(taken=20e-9, gain=10e-3, points=4001):
    """A clock edge at EDGE, a first stage that ramps and a latch that overtakes it at EDGE + taken."""
    time = np.linspace(3.0e-6, 5.0e-6, points)
    clk = np.where(time < EDGE - 1e-9, 0.0, np.where(time > EDGE + 1e-9, VDD, (time - EDGE + 1e-9) / 2e-9 * VDD))
    after = np.clip(time - EDGE, 0.0, None)
    first = gain * after / taken
    latch = np.where(after > 0, gain * np.exp((after - taken) / 2e-9), 0.0)
    return time, {"clk": clk, "xdut.dip": 0.3 + first / 2, "xdut.din": 0.3 - first / 2,
                  "xdut.lp": 1.1 - latch / 2, "xdut.ln": 1.1 + latch / 2}


def write(path, time, columns, names=None):
    names = names or ["time"] + [f"v({name})" for name in handover.COLUMNS]
    rows = np.column_stack([time] + [columns[name] for name in handover.COLUMNS])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))


@pytest.mark.parametrize("taken", [10e-9, 20e-9])
def test_known_handover(taken):
    time, columns = wave(taken)
    assert handover.handover_time(time, columns, VDD) == pytest.approx(taken, abs=0.3e-9)


def test_edge_before_the_search_window_is_skipped():
    time, columns = wave()
    with pytest.raises(handover.HandoverError):
        handover.handover_time(time, columns, VDD, start=4.8e-6)


def test_latch_that_never_takes_over_fails():
    time, columns = wave()
    columns["xdut.lp"] = np.full_like(time, 1.1)
    columns["xdut.ln"] = np.full_like(time, 1.1)
    with pytest.raises(handover.HandoverError):
        handover.handover_time(time, columns, VDD)


@pytest.mark.parametrize("order", [(12e-9, 18e-9), (18e-9, 12e-9)])
def test_shortest_of_both_runs(tmp_path, order):
    for name, taken in zip(handover.RECORDS, order):
        write(tmp_path / name, *wave(taken))
    shortest, both = handover.shortest_handover(tmp_path, VDD)
    assert shortest == pytest.approx(12e-9, abs=0.3e-9)
    assert both[0] == pytest.approx(order[0], abs=0.3e-9)


def test_missing_record_fails(tmp_path):
    write(tmp_path / handover.RECORDS[0], *wave())
    with pytest.raises(handover.HandoverError):
        handover.shortest_handover(tmp_path, VDD)


def test_wrong_columns_fail(tmp_path):
    time, columns = wave()
    path = tmp_path / "record.txt"
    write(path, time, columns, ["time", "v(clk)", "v(xdut.din)", "v(xdut.dip)", "v(xdut.lp)", "v(xdut.ln)"])
    with pytest.raises(handover.HandoverError):
        handover.read_wave(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(clk) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)\n0 1 2 x 4 5\n1 1 2 3 4 5\n")
    with pytest.raises(handover.HandoverError):
        handover.read_wave(path)


def test_early_zero_of_the_first_stage_is_skipped():
    time, columns = wave(taken=20e-9)
    after = np.clip(time - EDGE, 0.0, None)
    # First stage that starts against the input and passes through zero at 5 ns
    first = 10e-3 * (after - 5e-9) / 15e-9
    latch = np.where(after > 0, 2e-3 + 10e-3 * np.exp((after - 20e-9) / 2e-9), 0.0)
    columns.update({"xdut.dip": 0.3 + first / 2, "xdut.din": 0.3 - first / 2,
                    "xdut.lp": 1.1 - latch / 2, "xdut.ln": 1.1 + latch / 2})
    # The latch's 2 mV lead over the first stage near its zero at 5 ns is no hand-over
    assert handover.handover_time(time, columns, VDD) == pytest.approx(19.46e-9, abs=0.2e-9)


def test_latch_that_never_regenerates_fails():
    time, columns = wave()
    after = np.clip(time - EDGE, 0.0, None)
    columns["xdut.lp"] = 1.1 - np.minimum(after * 1e6, 0.2)
    columns["xdut.ln"] = np.full_like(time, 1.1)
    with pytest.raises(handover.HandoverError):
        handover.handover_time(time, columns, VDD)
