"""In-band agreement of two code records."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import toeplitz
from scipy.signal.windows import tukey
from scipy.stats import chi2

from model.spectrum import BAND, LOBE_BINS, SAMPLE_RATE, window
from model.transfer import CODES
from model.waveform import conversions, read_table

# one-sided power of a full-scale sine, in squared codes
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2

# powers below this count as -300 dBFS
FLOOR = 1e-30 * FULL_SCALE_POWER

# share of the record in the decimation filter's cosine taper
TAPER = 0.25

# confidence of the upper bound on the pooled in-band difference power
CONFIDENCE = 0.90


@dataclass(frozen=True)
class Inband:
    """Power per bin from DC to the band edge, the signal bin, and noise and distortion in band."""
    signal_bin: int
    power_dbfs: np.ndarray
    noise_dbfs: float
    sndr_db: float


@dataclass(frozen=True)
class Pooled:
    """In-band power of the code difference pooled over runs, with its upper bound."""
    runs: int
    degrees_of_freedom: float
    power: float
    upper: float
    confidence: float

    @property
    def power_dbfs(self):
        return float(dbfs(self.power))

    @property
    def upper_dbfs(self):
        return float(dbfs(self.upper))


def dbfs(power):
    return 10 * np.log10(np.maximum(power, FLOOR) / FULL_SCALE_POWER)


def band_bins(length, sample_rate=SAMPLE_RATE, band=BAND):
    """Bins of a record of length samples from the first above DC to the band edge."""
    return int(round(band * length / sample_rate))


def checked_record(codes, name="record"):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError(f"the {name} must be a non-empty sequence of codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError(f"the {name} holds a code that is not finite")
    return codes


def inband(codes, cycles, sample_rate=SAMPLE_RATE, band=BAND):
    """In-band spectrum of a coherent record of a sine of whole cycles, with no window.

    A coherent sine falls in one bin, so the record is left unwindowed, because a window's
    main lobe would cover the few bins of a short record's band. DC is left out.
    """
    codes = checked_record(codes)
    bins = band_bins(codes.size, sample_rate, band)
    if not 1 <= cycles < bins:
        raise ValueError(f"a sine of {cycles} cycles in {codes.size} samples leaves no bin of noise "
                         f"in the {bins} bins of the band")

    # one-sided power per bin
    spectrum = np.fft.rfft(codes - codes.mean()) / codes.size
    power = 2 * np.abs(spectrum[:bins + 1]) ** 2
    noise = float(np.sum(power[1:]) - power[cycles])
    if noise <= 0:
        raise ValueError("the record holds no noise in band, so its SNDR is unbounded")
    return Inband(signal_bin=cycles, power_dbfs=dbfs(power), noise_dbfs=float(dbfs(noise)),
                  sndr_db=float(10 * np.log10(power[cycles] / noise)))


def taper(length):
    """Tukey window with a quarter of the record in its two cosine ends."""
    return tukey(length, TAPER, sym=False)


def difference_bins(difference, sample_rate=SAMPLE_RATE, band=BAND, tapered=True):
    """One-sided power, in squared codes, of each in-band bin of a code difference, DC left out.

    The decimation filter is a brick wall on the DFT of the record: it keeps bins 1 to the
    band edge, whose widths add up to the band, and drops DC (an offset, which SNDR leaves out)
    and every bin above. The difference of two noise-shaping loops holds some 40 dB more power
    out of band than in it, and an unwindowed record lets that leak into the few in-band bins,
    so the record, less its mean, is tapered by a Tukey window and the bins are scaled by the
    window's power. tapered=False leaves the record unwindowed, for comparison only.
    """
    difference = checked_record(difference, "code difference")
    bins = band_bins(difference.size, sample_rate, band)
    if bins < 1 or 2 * bins >= difference.size:
        raise ValueError(f"{difference.size} samples hold no whole bin inside the band")
    weights = taper(difference.size) if tapered else np.ones(difference.size)
    spectrum = np.fft.rfft((difference - difference.mean()) * weights)
    return 2 * np.abs(spectrum[1:bins + 1]) ** 2 / (difference.size * np.sum(weights ** 2))


def projection(length, removed=None):
    """The projection that takes out a record's mean and, for a bin removed, its coherent tone there."""
    centre = np.eye(length) - 1.0 / length
    if removed is not None:
        if not 0 < removed < length / 2:
            raise ValueError(f"bin {removed} cannot be removed from a record of {length}")
        angle = 2 * np.pi * removed * np.arange(length) / length
        for wave in (np.cos(angle), np.sin(angle)):
            centre -= 2.0 / length * np.outer(wave, wave)
    return centre


def remove_tone(difference, cycles):
    """A record less its coherent tone at cycles (its DFT bin set to zero), and that tone's phasor."""
    difference = checked_record(difference, "code difference")
    spectrum = np.fft.rfft(difference)
    phasor = 2 * spectrum[cycles] / difference.size
    spectrum[cycles] = 0
    return np.fft.irfft(spectrum, difference.size), complex(phasor)


def estimator_form(length, removed=None, sample_rate=SAMPLE_RATE, band=BAND):
    """The matrix Q of the in-band power estimate, which is x' Q x for a record x.

    With removed set, the record's coherent tone at that bin is taken out first (remove_tone).
    """
    weights = taper(length)
    phases = np.exp(-2j * np.pi * np.outer(np.arange(1, band_bins(length, sample_rate, band) + 1),
                                           np.arange(length)) / length)
    rows = (phases * weights) @ projection(length, removed)
    return 2 * (rows.conj().T @ rows).real / (length * np.sum(weights ** 2))


def white_response(length, removed=None, sample_rate=SAMPLE_RATE, band=BAND):
    """For white Gaussian noise: the estimate's mean over the band's power, and its degrees of freedom.

    The estimate is a quadratic form x' Q x of the record. For white noise of variance s^2 its
    mean is s^2 tr(Q) and its variance 2 s^4 tr(Q^2), so it is taken as a scaled chi-square of
    tr(Q)^2 / tr(Q^2) degrees of freedom (Satterthwaite's equivalent degrees of freedom); the
    taper makes neighbouring bins share their noise, so this is below two a bin.
    """
    if band_bins(length, sample_rate, band) < 1:
        raise ValueError(f"{length} samples hold no whole bin inside the band")
    form = estimator_form(length, removed, sample_rate, band)
    band_power = 2 * band_bins(length, sample_rate, band) / length
    return float(np.trace(form) / band_power), float(np.trace(form) ** 2 / np.sum(form * form))


def shaped_dof(long_record, length, removed=None, sample_rate=SAMPLE_RATE, band=BAND):
    """Equivalent degrees of freedom of the estimate on records of length samples of a noise
    shaped like long_record, from that record's autocovariance: tr(Q S)^2 / tr((Q S)^2)."""
    record = checked_record(long_record, "long record")
    if record.size < 16 * length:
        raise ValueError(f"a long record of {record.size} samples is too short for records of {length}")
    record = record - record.mean()
    spectrum = np.fft.rfft(record, 2 * record.size)
    covariance = np.fft.irfft(np.abs(spectrum) ** 2)[:length] / record.size
    product = estimator_form(length, removed, sample_rate, band) @ toeplitz(covariance)
    return float(np.trace(product) ** 2 / np.sum(product * product.T))


def tone_response(length, cycles, phase=0.4, sample_rate=SAMPLE_RATE, band=BAND):
    """The share of a coherent tone's power that the in-band estimate counts, for a phase in rad.

    The taper spreads a tone over its neighbouring bins, and a tone near DC meets its own image,
    so the share moves with the phase.
    """
    angle = 2 * np.pi * cycles * np.arange(length) / length + phase
    return float(np.sum(difference_bins(np.sqrt(2) * np.sin(angle), sample_rate, band)))


def pooled_bound(run_powers, run_dofs, confidence=CONFIDENCE):
    """Mean of several runs' in-band powers, with its one-sided upper bound.

    Each run's power is a scaled chi-square of its own degrees of freedom about the true power
    (white_response), so their mean has the variance 2 P^2 sum(1 / dof) / runs^2 and is taken
    as a scaled chi-square of runs^2 / sum(1 / dof) degrees of freedom; the true power lies below
    mean x dof / chi2.ppf(1 - confidence, dof) with the given confidence.
    """
    powers = np.asarray(run_powers, dtype=float)
    dofs = np.asarray(run_dofs, dtype=float)
    if powers.ndim != 1 or powers.size == 0:
        raise ValueError("no run to pool")
    if dofs.shape != powers.shape:
        raise ValueError("every run needs one power and its degrees of freedom")
    if not np.all(np.isfinite(powers)) or np.any(powers < 0):
        raise ValueError("a run's power is negative or not finite")
    if not np.all(np.isfinite(dofs)) or np.any(dofs <= 0):
        raise ValueError("every run's degrees of freedom must be positive")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} must lie between 0 and 1")
    runs = powers.size
    dof = float(runs ** 2 / np.sum(1 / dofs))
    power = float(np.mean(powers))
    upper = power * dof / float(chi2.ppf(1 - confidence, dof))
    return Pooled(runs=runs, degrees_of_freedom=dof, power=power, upper=upper,
                  confidence=confidence)


def long_record_power(codes, sample_rate=SAMPLE_RATE, band=BAND):
    """In-band power, squared codes, of a long record with no signal, as the SNDR measure takes noise.

    The record is windowed by the 7-term Blackman-Harris window, and the bins of DC's lobe are
    counted at the mean of the other in-band bins.
    """
    codes = checked_record(codes)
    bins = band_bins(codes.size, sample_rate, band)
    if bins < 8 * LOBE_BINS:
        raise ValueError(f"{codes.size} samples give only {bins} bins in band, {8 * LOBE_BINS} are needed")
    blackman_harris = window(codes.size)
    spectrum = np.fft.rfft((codes - codes.mean()) * blackman_harris)
    power = 2 * np.abs(spectrum) ** 2 / (codes.size * np.sum(blackman_harris ** 2))
    return float(np.mean(power[LOBE_BINS + 1:bins + 1]) * bins)


def noise_for_sndr(sndr_db, level_dbfs=-1.0):
    """In-band noise, dBFS, that holds a sine at level_dbfs to sndr_db."""
    return level_dbfs - sndr_db


def read_record(path, samples, warm_up):
    """Codes and sampled inputs of every conversion in a codes file, with room for the record."""
    path = Path(path)
    waveform = read_table(path)
    try:
        codes, inputs = conversions(waveform)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if codes.size < samples + warm_up:
        raise ValueError(f"{path}: {codes.size} conversions, {samples} and {warm_up} of warm-up needed")
    return codes, inputs
