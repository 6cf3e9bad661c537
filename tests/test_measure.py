import math

import numpy as np
import pytest

import measure
import post_scripts


def test_line_fit_known_line():
    slope, intercept = measure.line_fit([0, 1, 2, 3], [1, 3, 5, 7])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(1.0)


def test_line_deviation_known_answer():
    # A single bump of 4 on a line of eight points: the fit shifts by 0.5 and tilts a little
    x = list(range(8))
    y = [10.0 * value for value in x]
    y[3] += 4.0
    fitted = np.polyval(np.polyfit(x, y, 1), x)
    assert measure.line_deviation(x, y) == pytest.approx(abs(y[3] - fitted[3]))
    assert 3.0 < measure.line_deviation(x, y) < 4.0


def test_line_deviation_ignores_gain_and_offset():
    assert measure.line_deviation([-1, 0, 1], [-510, 2, 514]) == pytest.approx(0.0, abs=1e-9)


def test_line_deviation_sign_and_order():
    x = [0, 1, 2, 3, 4]
    up = [0, 1, 2, 3, 6]
    down = [0, 1, 2, 3, -2]
    assert measure.line_deviation(x, up) == pytest.approx(measure.line_deviation(x[::-1], up[::-1]))
    assert measure.line_deviation(x, down) > measure.line_deviation(x, [0, 1, 2, 3, 4.5])


@pytest.mark.parametrize("x, y", [([], []), ([1, 2], [1]), ([1, 1, 1], [1, 2, 3]), ([1, 2], [1, float("nan")]),
                                  ([1, "a"], [1, 2])])
def test_line_deviation_bad_input(x, y):
    with pytest.raises(ValueError):
        measure.line_deviation(x, y)


def test_monotonic():
    assert measure.monotonic([1, 5, 9, 700]) == 1
    assert measure.monotonic([1, 5, 5, 700]) == 0
    assert measure.monotonic([700, 9, 5, 1]) == 0
    with pytest.raises(ValueError):
        measure.monotonic([3])


def test_largest_difference_both_orders():
    assert measure.largest_difference([1, 10, 20], [1, 13, 19]) == 3
    assert measure.largest_difference([20, 10, 1], [19, 13, 1]) == 3
    assert measure.largest_difference([1, 13, 19], [1, 10, 20]) == 3
    with pytest.raises(ValueError):
        measure.largest_difference([1, 2], [1])


def test_delivered_power_known_answer():
    # 1.2 V source delivering 2 uA: ngspice reports -2 uA into its positive node
    time = np.linspace(0, 1e-3, 11)
    power = measure.delivered_power(time, np.full(11, 1.2), np.full(11, -2e-6))
    assert power == pytest.approx(2.4e-6)


def test_delivered_power_counts_absorbing_source_as_zero():
    time = np.linspace(0, 1e-3, 11)
    assert measure.delivered_power(time, np.full(11, 0.6), np.full(11, 1e-6)) == 0.0


def test_delivered_power_averages_a_pulse():
    time = np.array([0.0, 1.0, 1.0, 2.0, 4.0])
    current = np.array([-1.0, -1.0, 0.0, 0.0, 0.0])
    assert measure.delivered_power(time, np.ones(5), current) == pytest.approx(0.25)


@pytest.mark.parametrize("time", [[0, 0], [1, 0], [0]])
def test_delivered_power_bad_time(time):
    with pytest.raises(ValueError):
        measure.delivered_power(time, [1] * len(time), [1] * len(time))


def test_window_powers_known_answer_per_source():
    # 1.2 V delivering 2 uA, then 5 uA from 1 us; 0.6 V absorbing 1 uA throughout
    time = np.linspace(0, 2e-6, 201)
    first = np.where(time < 1e-6, -2e-6, -5e-6)
    table = np.column_stack([time, np.full(201, 1.2), first, np.full(201, 0.6), np.full(201, 1e-6)])
    early, absorbing = measure.window_powers(table, 0.2e-6, 0.8e-6)
    assert early == pytest.approx(2.4e-6)
    assert absorbing == 0.0
    late, _ = measure.window_powers(table, 1.2e-6, 1.9e-6)
    assert late == pytest.approx(6.0e-6)
    both = measure.window_powers(table[:, [0, 3, 4, 1, 2]], 1.2e-6, 1.9e-6)
    assert both == pytest.approx([0.0, 6.0e-6])


@pytest.mark.parametrize("start, stop, columns", [(0.5e-6, 3e-6, 5), (-1e-6, 1e-6, 5), (1e-6, 0.5e-6, 5),
                                                  (0.2e-6, 0.8e-6, 4), (0.2e-6, 0.8e-6, 1)])
def test_window_powers_bad_window_or_table(start, stop, columns):
    time = np.linspace(0, 2e-6, 21)
    table = np.column_stack([time] + [np.ones(21)] * (columns - 1))
    with pytest.raises(ValueError):
        measure.window_powers(table, start, stop)


def test_droop_keeps_sign_and_picks_largest_either_order():
    assert measure.droop([0.5, -0.5], [0.499, -0.497]) == pytest.approx(0.003)
    assert measure.droop([-0.5, 0.5], [-0.497, 0.499]) == pytest.approx(0.003)
    assert measure.droop([0.5, -0.5], [0.496, -0.499]) == pytest.approx(-0.004)
    with pytest.raises(ValueError):
        measure.droop([0.5], [])


def test_lsb():
    assert measure.lsb(1.2) == pytest.approx(2.34375e-3)
    for bad in (0, -1.2, math.nan):
        with pytest.raises(ValueError):
            measure.lsb(bad)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1.5\n 1e-6 -2.5e-3\n")
    assert measure.read_table(good, 2).tolist() == [[0, 1.5], [1e-6, -2.5e-3]]
    for name, text in (("short.txt", "0 1\n1\n"), ("word.txt", "0 x\n"), ("empty.txt", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_table(path, 2)
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "missing.txt", 2)


def test_value_at_interpolates_and_stays_in_the_record():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(time, np.array([0.0, 2.0, 4.0]), 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        measure.value_at(time, np.zeros(3), 3.0)
    with pytest.raises(ValueError):
        measure.value_at(time, np.zeros(2), 1.0)


def test_common_mode_move_known_answer():
    time = np.linspace(0.0, 10.0, 11)
    # Common mode 0.6 V until t = 5, then 0.603 V; the differential part must not count
    positive = np.where(time < 5, 0.7, 0.8)
    negative = np.where(time < 5, 0.5, 0.406)
    assert measure.common_mode_move(time, positive, negative, 2.0, [6.0, 8.0]) == pytest.approx(3e-3)


def test_common_mode_move_picks_largest_either_order():
    time = np.linspace(0.0, 3.0, 4)
    positive = np.array([0.6, 0.598, 0.605, 0.6])
    negative = positive.copy()
    assert measure.common_mode_move(time, positive, negative, 0.0, [1.0, 2.0]) == pytest.approx(5e-3)
    assert measure.common_mode_move(time, positive, negative, 0.0, [2.0, 1.0]) == pytest.approx(5e-3)
    # A fall larger than the rise keeps its sign
    positive = np.array([0.7, 0.688, 0.704, 0.7])
    negative = np.array([0.5, 0.5, 0.5, 0.5])
    assert measure.common_mode_move(time, positive, negative, 0.0, [1.0, 2.0]) == pytest.approx(-6e-3)
    assert measure.common_mode_move(time, positive, negative, 0.0, [2.0, 1.0]) == pytest.approx(-6e-3)


def test_common_mode_move_bad_input():
    time = np.linspace(0.0, 3.0, 4)
    with pytest.raises(ValueError):
        measure.common_mode_move(time, np.zeros(4), np.zeros(4), 0.0, [])
    with pytest.raises(ValueError):
        measure.common_mode_move(time, np.zeros(4), np.zeros(3), 0.0, [1.0])
    with pytest.raises(ValueError):
        measure.common_mode_move(time, np.zeros(4), np.full(4, np.nan), 0.0, [1.0])


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "plot.raw"
    post_scripts.write_raw(path, ["time", "v(A)", "i(sw_x)"], [[0.0, 1e-9, 2e-9], [0.5, 0.6, 0.7], [-1e-6, 0.0, 2e-6]])
    names, values = measure.read_raw(path)
    assert names == ["time", "v(a)", "i(sw_x)"]
    assert values.tolist() == [[0.0, 0.5, -1e-6], [1e-9, 0.6, 0.0], [2e-9, 0.7, 2e-6]]


@pytest.mark.parametrize("damage", ["complex", "points", "index", "word", "nan", "values", "names", "empty"])
def test_read_raw_fails_on_a_garbled_file(tmp_path, damage):
    path = tmp_path / "plot.raw"
    post_scripts.write_raw(path, ["time", "v(a)"], [[0.0, 1e-9, 2e-9], [0.5, 0.6, 0.7]])
    text = path.read_text()
    if damage == "complex":
        text = text.replace("Flags: real", "Flags: complex")
    elif damage == "points":
        text = text.replace("No. Points: 3", "No. Points: 4")
    elif damage == "index":
        text = text.replace(" 2\t", " 5\t")
    elif damage == "word":
        text = text.replace("6.000000000000000e-01", "six")
    elif damage == "nan":
        text = text.replace("6.000000000000000e-01", "nan")
    elif damage == "values":
        text = text.replace("Values:", "Binary:")
    elif damage == "names":
        text = text.replace("\t1\tv(a)", "\t3\tv(a)")
    elif damage == "empty":
        text = ""
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_raw(path)
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "missing.raw")
