"""In-band agreement of two code records."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.spectrum import BAND, SAMPLE_RATE
from model.transfer import CODES
from model.waveform import conversions, read_table

# transistor bins this far above the model's are named as an excess
EXCESS_DB = 3.0

# one-sided power of a full-scale sine, in squared codes
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2

# powers below this count as -300 dBFS
FLOOR = 1e-30 * FULL_SCALE_POWER


@dataclass(frozen=True)
class Inband:
    """Power per bin from DC to the band edge, the signal bin, and noise and distortion in band."""
    signal_bin: int
    power_dbfs: np.ndarray
    noise_dbfs: float
    sndr_db: float


def dbfs(power):
    return 10 * np.log10(np.maximum(power, FLOOR) / FULL_SCALE_POWER)


def inband(codes, cycles, sample_rate=SAMPLE_RATE, band=BAND):
    """In-band spectrum of a coherent record of a sine of whole cycles, with no window.

    A coherent sine falls in one bin, so the record is left unwindowed, because a window's
    main lobe would cover the few bins of a short record's band. DC is left out.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the in-band spectrum needs a non-empty record of codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a code that is not finite")
    band_bins = int(round(band * codes.size / sample_rate))
    if not 1 <= cycles < band_bins:
        raise ValueError(f"a sine of {cycles} cycles in {codes.size} samples leaves no bin of noise "
                         f"in the {band_bins} bins of the band")

    # one-sided power per bin
    spectrum = np.fft.rfft(codes - codes.mean()) / codes.size
    power = 2 * np.abs(spectrum[:band_bins + 1]) ** 2
    noise = float(np.sum(power[1:]) - power[cycles])
    if noise <= 0:
        raise ValueError("the record holds no noise in band, so its SNDR is unbounded")
    return Inband(signal_bin=cycles, power_dbfs=dbfs(power), noise_dbfs=float(dbfs(noise)),
                  sndr_db=float(10 * np.log10(power[cycles] / noise)))


def excesses(transistor, model, limit=EXCESS_DB):
    """Bins and the in-band total where the transistors lie more than limit dB above the model."""
    if transistor.power_dbfs.size != model.power_dbfs.size or transistor.signal_bin != model.signal_bin:
        raise ValueError("the two records have different bins")
    named = []
    for index in range(1, transistor.power_dbfs.size):
        if index == transistor.signal_bin:
            continue
        above = transistor.power_dbfs[index] - model.power_dbfs[index]
        if above > limit:
            named.append((f"bin {index}", float(above)))
    above = transistor.noise_dbfs - model.noise_dbfs
    if above > limit:
        named.append(("noise and distortion in band", float(above)))
    return named


def table(transistor, model, samples, sample_rate=SAMPLE_RATE):
    """Markdown rows of the two in-band spectra side by side."""
    lines = ["| Bin | Frequency (kHz) | Transistors (dBFS) | Model (dBFS) | Transistors above model (dB) |",
             "|---|---:|---:|---:|---:|"]
    for index in range(1, transistor.power_dbfs.size):
        name = f"{index} (signal)" if index == transistor.signal_bin else f"{index}"
        lines.append(f"| {name} | {index * sample_rate / samples / 1e3:.3f} | {transistor.power_dbfs[index]:.2f} "
                     f"| {model.power_dbfs[index]:.2f} "
                     f"| {transistor.power_dbfs[index] - model.power_dbfs[index]:+.2f} |")
    lines.append(f"| Noise and distortion in band | | {transistor.noise_dbfs:.2f} | {model.noise_dbfs:.2f} "
                 f"| {transistor.noise_dbfs - model.noise_dbfs:+.2f} |")
    lines.append(f"| SNDR (dB) | | {transistor.sndr_db:.2f} | {model.sndr_db:.2f} "
                 f"| {transistor.sndr_db - model.sndr_db:+.2f} |")
    return lines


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
