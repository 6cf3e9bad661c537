import numpy as np
import pytest

import frames
import measure

VDD = 1.2
LSB = measure.lsb(VDD)
HELD = [-486.1, 486.2, 486.0, -486.3, 537.3, -537.3]
STEPS = [0.5, -0.25, 2.0, -1.0, 0.75]
RESIDUES = [-0.7, 0.7, 0.6, -0.65, 34.0, -34.0]


def plates():
    """Top plates that hold a value, step at the input move and end each frame on a residue, in LSB."""
    time = np.arange(0, frames.STOP, 10e-9)
    difference = np.zeros_like(time)
    for frame in range(1, 7):
        start = frames.frame_start(frame)
        inside = (time >= start) & (time < start + frames.FRAME)
        difference[inside] = HELD[frame - 1]
        if frame < 6:
            moved = inside & (time >= start + frames.MOVE + frames.EDGE / 2)
            difference[moved] += STEPS[frame - 1]
        difference[inside & (time >= start + 14 * frames.PERIOD)] = RESIDUES[frame - 1]
    difference *= LSB
    return np.column_stack([time, VDD / 2 + difference / 2, VDD / 2 - difference / 2])


def test_plate_figures_known_answer():
    figures = frames.plate_figures(plates(), VDD)
    assert [figure[0] for figure in figures] == pytest.approx(HELD, abs=1e-6)
    assert [figure[1] for figure in figures] == pytest.approx(RESIDUES, abs=1e-6)
    assert [figure[2] for figure in figures[:5]] == pytest.approx(STEPS, abs=1e-6)
    assert figures[5][2] is None


def test_plate_figures_range_of_over_range_frame():
    # The held value and the step at the input move, 537.3 + 0.75 LSB
    low, high = frames.plate_figures(plates(), VDD)[4][3:]
    assert low == pytest.approx(VDD / 2 - 538.05 * LSB / 2, abs=1e-6)
    assert high == pytest.approx(VDD / 2 + 538.05 * LSB / 2, abs=1e-6)


def test_plate_figures_short_record():
    table = plates()
    with pytest.raises(ValueError, match="outside the record"):
        frames.plate_figures(table[table[:, 0] < frames.frame_start(6) + 10 * frames.PERIOD], VDD)


def test_input_waves_move_after_sampling():
    # Each level holds from the previous frame's input move until the next one
    for sign in (+1, -1):
        points = frames.input_wave(sign).replace("+", " ").split()
        times = [float(word) for word in points[::2]]
        levels = [float(word[5:-1]) for word in points[1::2]]
        assert levels[0] == pytest.approx(0.5 + sign * frames.INPUTS[0] / 2)
        for frame in range(1, 6):
            start = frames.frame_start(frame)
            assert times[2 * frame - 1] == pytest.approx(start + frames.MOVE)
            assert times[2 * frame - 1] > start + 5.5 * frames.PERIOD
            assert levels[2 * frame] == pytest.approx(0.5 + sign * frames.INPUTS[frame] / 2)
