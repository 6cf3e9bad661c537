import numpy as np
import pytest

import history
import measure

VDD = 1.2
PERIOD = 3.125e-6
DONE_AT = [(16 * frame + 18.5) * PERIOD for frame in range(6)]
CODES = [18, 1005, 1006, 20, 1023, 0]


def record(codes=CODES, done_at=DONE_AT, stop=None, lag=2e-9):
    """DONE high for one cycle at each time, and DOUT changing to each code a little after DONE rises."""
    stop = stop or done_at[-1] + 2 * PERIOD
    time = np.arange(0, stop, 10e-9)
    done = np.zeros_like(time)
    bits = np.zeros((time.size, 10))
    for moment, code in zip(done_at, codes):
        done[(time >= moment) & (time < moment + PERIOD)] = VDD
        after = time >= moment + lag
        for bit in range(10):
            bits[after, bit] = VDD * ((code >> (9 - bit)) & 1)
    return np.column_stack([time, done, bits])


def test_rising_edges_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert history.rising_edges(time, signal, 0.6) == pytest.approx([0.5, 4.5])
    assert history.rising_edges(time, VDD - signal, 0.6) == pytest.approx([2.5])


def test_frame_codes_known_answer():
    assert history.frame_codes(record(), VDD, 6, 0.3e-6) == CODES


def test_frame_codes_read_after_done_not_before():
    # DOUT still holds the previous code just before DONE rises
    assert history.frame_codes(record(), VDD, 6, -20e-9) == [0] + CODES[:-1]


def test_frame_codes_bit_order():
    assert history.frame_codes(record(codes=[512, 1] * 3), VDD, 6, 0.3e-6) == [512, 1] * 3


def test_frame_codes_missing_done():
    with pytest.raises(ValueError, match="DONE rose 5 times"):
        history.frame_codes(record(codes=CODES[:5], done_at=DONE_AT[:5]), VDD, 6, 0.3e-6)


def test_frame_codes_short_record():
    # The last DONE rises just before the record stops, so its code can't be read
    with pytest.raises(ValueError, match="outside the record"):
        history.frame_codes(record(stop=DONE_AT[-1] + 0.1e-6), VDD, 6, 0.3e-6)


def test_frame_codes_undecided_bit():
    table = record()
    table[:, 5] = np.where(table[:, 0] > DONE_AT[2], VDD / 2, table[:, 5])
    with pytest.raises(ValueError, match="DOUT6 .* neither low nor high"):
        history.frame_codes(table, VDD, 6, 0.3e-6)


def test_frame_codes_wrong_columns():
    with pytest.raises(ValueError, match="DOUT bits"):
        history.frame_codes(record()[:, :11], VDD, 6, 0.3e-6)


def test_frame_codes_from_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "codes.txt", 12)
    (tmp_path / "codes.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n1e-8 0 0 0 0 0 0 x 0 0 0 0\n")
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "codes.txt", 12)
    (tmp_path / "codes.txt").write_text("0 0 0 0\n")
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "codes.txt", 12)


def test_frame_codes_nan_in_record():
    table = record()
    table[100, 1] = np.nan
    with pytest.raises(ValueError, match="finite"):
        history.frame_codes(table, VDD, 6, 0.3e-6)


def test_history_difference_both_orders():
    # Frames 3 and 2 differ by 1, frames 4 and 1 by 2
    assert history.history_difference(CODES, [(3, 2), (4, 1)]) == 2
    assert history.history_difference(CODES, [(4, 1), (3, 2)]) == 2
    assert history.history_difference(CODES, [(2, 3), (1, 4)]) == 2
    swapped = [20, 1005, 1009, 18, 1023, 0]
    assert history.history_difference(swapped, [(3, 2), (4, 1)]) == 4


def test_history_difference_of_held_values():
    held = [-486.4, 486.1, 486.35, -486.0, 537.6, -537.6]
    assert history.history_difference(held, [(3, 2), (4, 1)]) == pytest.approx(0.4)


def test_history_difference_bad_input():
    with pytest.raises(ValueError):
        history.history_difference(CODES[:3], [(3, 2), (4, 1)])
    with pytest.raises(ValueError):
        history.history_difference(CODES, [])
    with pytest.raises(ValueError):
        history.history_difference([1, float("nan"), 3, 4], [(3, 2)])


def test_over_range_errors():
    expected = {5: 1023, 6: 0}
    assert history.over_range_errors(CODES, expected) == 0
    assert history.over_range_errors(CODES[:4] + [1022, 0], expected) == 1
    assert history.over_range_errors(CODES[:4] + [1023, 1], expected) == 1
    assert history.over_range_errors(CODES[:4] + [0, 1023], expected) == 2


def test_over_range_errors_bad_input():
    with pytest.raises(ValueError):
        history.over_range_errors(CODES[:5], {5: 1023, 6: 0})
    with pytest.raises(ValueError):
        history.over_range_errors(CODES[:4] + [1024, 0], {5: 1023, 6: 0})
    with pytest.raises(ValueError):
        history.over_range_errors(CODES, {})
