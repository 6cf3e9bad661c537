"""Output spectrum of a coherent sine conversion."""

import numpy as np

POINTS = 4096
SIGNAL_BIN = 2039


def read_codes(path, points=POINTS):
    """Codes written one a line by the model."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if not text.isdigit() or int(text) > 1023:
                raise ValueError(f"{path}:{number}: {text!r} is not a 10-bit code")
            codes.append(int(text))
    if len(codes) != points:
        raise ValueError(f"{path}: expected {points} codes, got {len(codes)}")
    return np.asarray(codes, dtype=float)


def power_spectrum(codes):
    """One-sided power of each bin from DC to half the sample rate, with no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or codes.size % 2:
        raise ValueError("the record must be an even number of codes, eight or more")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    return spectrum


def sndr_db(codes, signal_bin=SIGNAL_BIN):
    """Signal to noise and distortion of a coherent record, in dB.

    Coherent sampling puts the whole sine in one bin, so no window is used and
    every other bin except DC counts as noise and distortion.
    """
    spectrum = power_spectrum(codes)
    if not 0 < signal_bin < len(spectrum) - 1:
        raise ValueError(f"signal bin {signal_bin} is outside the spectrum")
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal or no noise")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(codes):
    """Bin powers in dB against a full-scale sine of the 10-bit range."""
    spectrum = power_spectrum(codes)
    full_scale = (512.0 * len(codes) / 2) ** 2 * 2
    return 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
