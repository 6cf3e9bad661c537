import numpy as np
import pytest

import hold


def frame():
    time = np.linspace(0, 60e-6, 6001)
    smp = np.where((time > 6.25e-6) & (time < 23.4375e-6), 1.2, 0.0)
    smp = np.where(time > 56.25e-6, 1.2, smp)
    return time, smp


def test_crossings_find_both_edges():
    time, smp = frame()
    rising, falling = hold.crossings(time, smp, 0.6)
    assert rising[0] == pytest.approx(6.25e-6, abs=1e-8)
    assert falling[0] == pytest.approx(23.4375e-6, abs=1e-8)
    assert rising[1] == pytest.approx(56.25e-6, abs=1e-8)


def test_hold_window():
    time, smp = frame()
    start, end = hold.hold_window(time, smp, 0.6)
    assert start == pytest.approx(23.9375e-6, abs=2e-8)
    assert end == pytest.approx(55.95e-6, abs=2e-8)


def test_hold_window_needs_both_edges():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        hold.hold_window(time, np.zeros(11), 0.6)
    with pytest.raises(ValueError):
        hold.hold_window(time, np.where(time < 0.5e-6, 1.2, 0.0), 0.6)


def test_held_values_known_droop(tmp_path):
    time, smp = frame()
    # The held value loses 3 mV linearly over the hold window
    held = np.where(time > 23.4375e-6, 1.0 - 3e-3 * (time - 23.9375e-6) / 32.0125e-6, 1.0)
    np.savetxt(tmp_path / "hold.txt", np.column_stack([time, smp, held]))
    start, end = hold.held_values(tmp_path / "hold.txt", 1.2)
    assert start == pytest.approx(1.0, abs=1e-6)
    assert end == pytest.approx(0.997, abs=1e-6)
    assert hold.measure.droop([start, -1.0], [end, -0.999]) / hold.measure.lsb(1.2) == pytest.approx(-1.28, abs=1e-3)


def test_held_values_fail_on_missing_or_garbled_record(tmp_path):
    with pytest.raises(OSError):
        hold.held_values(tmp_path / "hold.txt", 1.2)
    (tmp_path / "bad.txt").write_text("0 0 1\n1e-6 nan-ish 1\n")
    with pytest.raises(ValueError):
        hold.held_values(tmp_path / "bad.txt", 1.2)
