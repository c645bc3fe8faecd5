"""Spectrum and SNDR."""
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import general_cosine

from model.transfer import CODES, FRAME, FULL_SCALE

SAMPLE_RATE = 1 / FRAME
BAND = 31.25e3
RECORD = 65536
LEVEL_DBFS = -1.0

# 163 is prime and puts the sine at 4.97 kHz, so harmonics up to the sixth fall in band.
SINE_CYCLES = 163

# 7-term Blackman-Harris, sidelobes below -180 dB and a main lobe 7 bins to each side
# The shaped noise above the band lies some 30 dB over the in-band floor, and a sine that is
# not on the bin grid must not leak either, so the window's sidelobes must sit far below the
# -100 dBFS per bin that an SNDR of 70 dB leaves in band.
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE_BINS = len(WINDOW_TERMS)

# a tone must stand this far above the mean noise bin to be taken for the signal
MINIMUM_PEAK_RATIO = 100.0


@dataclass(frozen=True)
class Spectrum:
    """Measured SNDR with the one-sided power per bin in dBFS."""
    sndr_db: float
    signal_bin: int
    band_bins: int
    signal_power: float
    noise_power: float
    frequencies: np.ndarray
    power_dbfs: np.ndarray


def window(length):
    """Periodic 7-term Blackman-Harris window."""
    return general_cosine(length, WINDOW_TERMS, sym=False)


def sine(level_dbfs=LEVEL_DBFS, cycles=SINE_CYCLES, length=RECORD):
    """Differential sine input in V, coherent over the record."""
    amplitude = FULL_SCALE / 2 * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def measure_sndr(codes, sample_rate=SAMPLE_RATE, band=BAND, signal_bin=None):
    """SNDR of a code record over DC to band, windowed, excluding DC and the signal's lobe.

    Bins left out for DC and the signal are counted at the mean density of the other in-band
    bins, so the figure covers the whole band.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError("measure_sndr needs a one-dimensional record")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a value that is not finite")
    length = codes.size
    band_bins = int(round(band * length / sample_rate))
    if band_bins < 8 * LOBE_BINS:
        raise ValueError(f"{length} samples give only {band_bins} bins in band, "
                         f"{8 * LOBE_BINS} are needed")
    if band_bins > length // 2:
        raise ValueError(f"band {band} Hz lies above half the sample rate {sample_rate} Hz")

    # window and transform
    taper = window(length)
    spectrum = np.fft.rfft((codes - codes.mean()) * taper)
    power = 2 * np.abs(spectrum) ** 2 / (length * np.sum(taper ** 2))
    power[0] /= 2

    # find the signal
    lowest = LOBE_BINS + 1
    if signal_bin is None:
        signal_bin = lowest + int(np.argmax(power[lowest:band_bins + 1]))
    signal_bin = int(signal_bin)
    if not lowest + LOBE_BINS <= signal_bin <= band_bins - LOBE_BINS:
        raise ValueError(f"signal bin {signal_bin} is too close to DC or the band edge")
    lobe = np.arange(signal_bin - LOBE_BINS, signal_bin + LOBE_BINS + 1)

    # split the band into signal and noise
    in_band = np.arange(1, band_bins + 1)
    noise_bins = in_band[(in_band > LOBE_BINS) & (np.abs(in_band - signal_bin) > LOBE_BINS)]
    signal_power = float(np.sum(power[lobe]))
    noise_density = float(np.mean(power[noise_bins]))
    if noise_density <= 0:
        raise ValueError("the record holds no noise in band, so its SNDR is unbounded")
    if power[signal_bin] < MINIMUM_PEAK_RATIO * noise_density:
        raise ValueError(f"no sine stands out of the noise in band (bin {signal_bin})")
    noise_power = noise_density * band_bins

    full_scale_power = (CODES / 2) ** 2 / 2
    return Spectrum(sndr_db=float(10 * np.log10(signal_power / noise_power)),
                    signal_bin=signal_bin, band_bins=band_bins,
                    signal_power=signal_power, noise_power=noise_power,
                    frequencies=np.arange(power.size) * sample_rate / length,
                    power_dbfs=10 * np.log10(np.maximum(power, 1e-30) / full_scale_power))
