"""Tests of the coherent-sine spectrum."""

import numpy as np
import pytest

import spectrum

AMPLITUDE = 10 ** (-0.5 / 20) * 512


def sine_codes(bits=10, noise=0.0, seed=1):
    phase = 2 * np.pi * spectrum.SIGNAL_BIN * np.arange(spectrum.POINTS) / spectrum.POINTS
    scale = 2 ** (bits - 10)
    rng = np.random.default_rng(seed)
    analog = (512 + AMPLITUDE * np.sin(phase)) * scale + noise * rng.standard_normal(phase.size)
    return np.clip(np.floor(analog), 0, 1024 * scale - 1) / scale


def test_ideal_quantiser_gives_its_textbook_figure():
    print("ideal 10-bit quantiser at -0.5 dBFS")
    assert spectrum.sndr_db(sine_codes()) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_one_bit_less_costs_six_decibels():
    print("9-bit against 10-bit quantiser")
    assert spectrum.sndr_db(sine_codes()) - spectrum.sndr_db(sine_codes(bits=9)) == pytest.approx(6.0, abs=0.5)


def test_added_noise_of_one_lsb_rms():
    print("one LSB RMS of noise added to the quantiser")
    # Quantisation adds 1/12 LSB^2 to the 1 LSB^2 of noise
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / (1 + 1 / 12))
    assert spectrum.sndr_db(sine_codes(noise=1.0)) == pytest.approx(expected, abs=0.3)


def test_wrong_bin_gives_no_signal():
    print("signal looked for in the wrong bin")
    assert spectrum.sndr_db(sine_codes(), signal_bin=2040) < 0


def test_full_scale_sine_sits_at_zero_dbfs():
    print("spectrum of a full-scale sine")
    codes = 512 + 512 * np.sin(2 * np.pi * spectrum.SIGNAL_BIN * np.arange(spectrum.POINTS) / spectrum.POINTS)
    assert spectrum.spectrum_dbfs(codes)[spectrum.SIGNAL_BIN] == pytest.approx(0.0, abs=0.01)


def test_codes_file(tmp_path):
    print("codes read from a file, then short and garbled files")
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(int(code)) for code in sine_codes()) + "\n")
    assert len(spectrum.read_codes(path)) == spectrum.POINTS
    path.write_text("1\n2\n")
    with pytest.raises(ValueError, match="expected 4096"):
        spectrum.read_codes(path)
    path.write_text("1\nx\n")
    with pytest.raises(ValueError, match="not a 10-bit code"):
        spectrum.read_codes(path)
    with pytest.raises(OSError):
        spectrum.read_codes(tmp_path / "missing.txt")
