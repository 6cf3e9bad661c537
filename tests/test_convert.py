"""Tests of the convert bench's runs and input timing."""

import pytest

import convert
from wholechip import PERIOD


def test_runs_cover_every_input_once_and_start_near_a_rail():
    indices = [index for run in convert.RUNS for index in run]
    assert sorted(indices) == list(range(len(convert.INPUTS)))
    firsts = sorted(convert.INPUTS[run[0]] for run in convert.RUNS)
    assert firsts == [min(convert.INPUTS), max(convert.INPUTS)]


def test_input_moves_between_plate_reset_and_the_next_sample():
    wave = convert.input_wave([0.5, -0.25, 0.75], +1).split("\n+ ")
    assert wave[0] == "0 {vdd*0.750000}"
    for frame, point in enumerate(wave[1:], 1):
        words = point.split()
        moment, end = float(words[0]), float(words[2])
        start = convert.frame_start(frame)
        # After the falling edge that registers D0 and resets the plates, before SMP rises
        assert start - PERIOD / 2 < moment < end < start
    assert wave[1].split()[1] == "{vdd*0.750000}" and wave[1].split()[3] == "{vdd*0.375000}"
    assert wave[2].split()[3] == "{vdd*0.875000}"
    # The other input moves the other way
    assert convert.input_wave([0.5, -0.25], -1).split("\n+ ")[1].split()[3] == "{vdd*0.625000}"


def test_frames_follow_the_reset_one_frame_apart():
    assert convert.frame_start(0) == pytest.approx(18 * PERIOD)
    assert convert.frame_start(3) - convert.frame_start(2) == pytest.approx(16 * PERIOD)
    assert convert.stop_time(4) == pytest.approx(convert.frame_start(4) + convert.TAIL)


def test_bench_run_limit(monkeypatch):
    print("the number of ngspice runs a bench keeps going at once")
    import wholechip
    monkeypatch.delenv("BOTAQ_BENCH_JOBS", raising=False)
    assert wholechip.run_limit() == 64
    monkeypatch.setenv("BOTAQ_BENCH_JOBS", "1")
    assert wholechip.run_limit() == 1
    for value in ("0", "two", "-1"):
        monkeypatch.setenv("BOTAQ_BENCH_JOBS", value)
        with pytest.raises(SystemExit):
            wholechip.run_limit()
