"""Hann-window spectra and in-band SNDR of a code record."""

import numpy as np

SIGNAL_HALF_WIDTH = 2    # bins each side of the tone counted as signal
FIRST_NOISE_BIN = 2      # the Hann window leaks DC into bins 0 and 1


def power_spectrum(record):
    """One-sided power per bin, scaled so that a coherent tone of amplitude A sums to A^2 / 2
    over its bins and white noise of variance s^2 gives s^2 / (N / 2) a bin."""
    record = np.asarray(record, dtype=float)
    points = record.shape[-1]
    window = np.hanning(points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(record * window, axis=-1)) ** 2
    spectrum *= 2 / (points * np.sum(window ** 2))
    spectrum[..., 0] /= 2
    return spectrum


def band_bin(points, clock_hz, band_hz):
    return int(np.floor(band_hz / clock_hz * points))


def sndr(record, tone_bin, clock_hz, band_hz=1e6, half_width=SIGNAL_HALF_WIDTH):
    """(signal power, noise and distortion power, SNDR in dB) of each record along the last axis.

    A short record, whose tone sits a few bins above DC, can count one bin each side of a
    coherent tone as signal, which is all the Hann window spreads it over.
    """
    spectrum = power_spectrum(record)
    points = np.shape(record)[-1]
    last = band_bin(points, clock_hz, band_hz)
    if not FIRST_NOISE_BIN + half_width <= tone_bin <= last - half_width:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {FIRST_NOISE_BIN} to {last})")
    signal_bins = np.arange(tone_bin - half_width, tone_bin + half_width + 1)
    band = np.arange(FIRST_NOISE_BIN, last + 1)
    noise_bins = np.setdiff1d(band, signal_bins)
    signal = spectrum[..., signal_bins].sum(-1)
    noise = spectrum[..., noise_bins].sum(-1)
    return signal, noise, 10 * np.log10(signal / noise)


def coherent_bin(points, clock_hz, below_hz):
    """Largest odd bin at or below below_hz."""
    candidate = band_bin(points, clock_hz, below_hz)
    return candidate if candidate % 2 else candidate - 1
