import numpy as np
import pytest

import hold_post


def frame():
    time = np.linspace(0, 60e-6, 6001)
    smp = np.where((time > 6.25e-6) & (time < 23.4375e-6), 1.2, 0.0)
    smp = np.where(time > 56.25e-6, 1.2, smp)
    return time, smp


def test_crossings_find_both_edges():
    time, smp = frame()
    rising, falling = hold_post.crossings(time, smp, 0.6)
    assert rising[0] == pytest.approx(6.25e-6, abs=1e-8)
    assert falling[0] == pytest.approx(23.4375e-6, abs=1e-8)
    assert rising[1] == pytest.approx(56.25e-6, abs=1e-8)


def test_hold_window():
    time, smp = frame()
    start, end = hold_post.hold_window(time, smp, 0.6)
    assert start == pytest.approx(23.9375e-6, abs=2e-8)
    assert end == pytest.approx(55.95e-6, abs=2e-8)


def test_hold_window_needs_both_edges():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        hold_post.hold_window(time, np.zeros(11), 0.6)
    with pytest.raises(ValueError):
        hold_post.hold_window(time, np.where(time < 0.5e-6, 1.2, 0.0), 0.6)


def test_value_at_interpolates_and_stops_at_record_end():
    time = np.array([0.0, 1.0, 2.0])
    assert hold_post.value_at(time, np.array([0.0, 2.0, 4.0]), 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        hold_post.value_at(time, np.zeros(3), 3.0)


def test_main_reports_droop(tmp_path, monkeypatch, capsys):
    time, smp = frame()
    # High side loses 3 mV linearly over the hold, low side gains 1 mV
    high = np.where(time > 23.4375e-6, 1.0 - 3e-3 * (time - 23.9375e-6) / 32.0125e-6, 1.0)
    low = np.where(time > 23.4375e-6, -1.0 + 1e-3 * (time - 23.9375e-6) / 32.0125e-6, -1.0)
    table = np.column_stack([time, smp, high, smp, low])
    np.savetxt(tmp_path / "hold.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    hold_post.main()
    out = capsys.readouterr().out
    assert "droop_lsb = 1.28" in out
    assert "droop_signed_lsb = -1.28" in out


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(OSError):
        hold_post.main()
