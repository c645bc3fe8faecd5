"""Spectrum and SNDR measurement tests."""
import numpy as np
import pytest

from model.spectrum import BAND, RECORD, SAMPLE_RATE, SINE_CYCLES, measure_sndr

NOISE_SEED = 4242
DOUBLED_SEED = 4343
AMPLITUDE = 128 * 10 ** (-1 / 20)
NOISE_RMS = 0.144
BAND_FRACTION = BAND / (SAMPLE_RATE / 2)

# One record's noise estimate spreads by about 0.2 dB rms (the first test prints it), so the
# SNDR is averaged over records.
RECORDS = 16


def tone(cycles, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(RECORD) / RECORD + 0.3)


def record(noise_rms=NOISE_RMS, seed=NOISE_SEED, cycles=SINE_CYCLES):
    noise = noise_rms * np.random.default_rng(seed).standard_normal(RECORD)
    return 128 + tone(cycles) + noise


def mean_sndr(noise_rms=NOISE_RMS, seed=NOISE_SEED, cycles=SINE_CYCLES):
    return float(np.mean([measure_sndr(record(noise_rms, seed + index, cycles)).sndr_db
                          for index in range(RECORDS)]))


def expected_sndr(noise_power):
    return 10 * np.log10((AMPLITUDE ** 2 / 2) / (noise_power * BAND_FRACTION))


def test_sine_with_known_noise():
    each = [measure_sndr(record(seed=NOISE_SEED + index)).sndr_db for index in range(RECORDS)]
    measured = float(np.mean(each))
    print(f"white noise: {measured:.3f} dB against {expected_sndr(NOISE_RMS ** 2):.3f} dB, "
          f"{np.std(each):.3f} dB rms from record to record")
    assert measured == pytest.approx(expected_sndr(NOISE_RMS ** 2), abs=0.3)
    assert np.std(each) < 0.5


def test_doubled_noise_power_costs_3db():
    single = mean_sndr()
    doubled = mean_sndr(NOISE_RMS * np.sqrt(2), seed=DOUBLED_SEED)
    print(f"single {single:.3f} dB, doubled {doubled:.3f} dB")
    assert doubled == pytest.approx(expected_sndr(2 * NOISE_RMS ** 2), abs=0.3)
    assert single - doubled == pytest.approx(10 * np.log10(2), abs=0.3)


def test_sine_off_the_bin_grid_needs_the_window():
    measured = mean_sndr(cycles=SINE_CYCLES + 0.37)
    print(f"non-coherent sine: {measured:.3f} dB")
    assert measured == pytest.approx(expected_sndr(NOISE_RMS ** 2), abs=0.3)
    signal = measure_sndr(record(cycles=SINE_CYCLES + 0.37)).signal_power
    assert signal == pytest.approx(AMPLITUDE ** 2 / 2, rel=0.002)


def test_left_out_bins_count_at_the_mean_density():
    # In a 2 kHz band the DC and signal lobes leave out 22 of 66 bins.
    band = 2e3
    cycles = 37
    measured = np.mean([measure_sndr(record(seed=NOISE_SEED + index, cycles=cycles), band=band).sndr_db
                        for index in range(4 * RECORDS)])
    expected = 10 * np.log10((AMPLITUDE ** 2 / 2) / (NOISE_RMS ** 2 * band / (SAMPLE_RATE / 2)))
    print(f"2 kHz band: {measured:.3f} dB against {expected:.3f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_band_edge_counts_a_spur_inside_and_not_outside():
    base = record()
    clean = measure_sndr(base).sndr_db
    spur_power = 10 ** (-65 / 10) * AMPLITUDE ** 2 / 2
    spur = np.sqrt(2 * spur_power)

    # spur lobe just inside the band edge
    inside = measure_sndr(base + tone(1010, spur), signal_bin=SINE_CYCLES).sndr_db
    noise = AMPLITUDE ** 2 / 2 / 10 ** (clean / 10)
    print(f"spur inside the band: {inside:.3f} dB")
    assert inside == pytest.approx(10 * np.log10(AMPLITUDE ** 2 / 2 / (noise + spur_power)), abs=0.3)

    # large spur just outside
    outside = measure_sndr(base + tone(1040, AMPLITUDE / 10), signal_bin=SINE_CYCLES).sndr_db
    print(f"spur outside the band: {outside:.3f} dB")
    assert outside == pytest.approx(clean, abs=0.01)


def test_signal_is_found_and_scaled_to_full_scale():
    spectrum = measure_sndr(record())
    assert spectrum.signal_bin == SINE_CYCLES
    assert spectrum.band_bins == 1024
    lobe = spectrum.power_dbfs[SINE_CYCLES - 7:SINE_CYCLES + 8]
    assert 10 * np.log10(np.sum(10 ** (lobe / 10))) == pytest.approx(-1.0, abs=0.01)


def test_garbled_records_fail():
    with pytest.raises(ValueError, match="not finite"):
        measure_sndr(np.where(np.arange(RECORD) == 5, np.nan, record()))
    with pytest.raises(ValueError, match="one-dimensional"):
        measure_sndr(record().reshape(2, -1))
    with pytest.raises(ValueError, match="bins in band"):
        measure_sndr(record()[:1000])
    with pytest.raises(ValueError, match="no sine"):
        measure_sndr(128 + np.random.default_rng(NOISE_SEED).standard_normal(RECORD))
    with pytest.raises(ValueError, match="too close"):
        measure_sndr(record(), signal_bin=3)
    with pytest.raises(ValueError, match="no noise"):
        measure_sndr(np.full(RECORD, 128.0) + tone(SINE_CYCLES) * 0, signal_bin=SINE_CYCLES)
