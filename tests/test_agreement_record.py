"""Agreement record tests."""
import sys
from pathlib import Path

import numpy as np
import pytest

from model.agreement import excesses, inband, read_record, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "agreement"))

import record  # noqa: E402

SAMPLES = 256
PHASE = 2 * np.pi * np.arange(SAMPLES) / SAMPLES


def tones(*pairs):
    """A record of 128 plus sines of (bin, amplitude in codes)."""
    return 128 + sum(amplitude * np.sin(index * PHASE + 0.3 * index) for index, amplitude in pairs)


def test_sine_with_known_harmonics():
    # 114 codes at bin 1, 0.2 at bin 2, 0.1 at bin 4 and a large tone out of band at bin 40
    codes = tones((1, 114.0), (2, 0.2), (4, 0.1), (40, 30.0))
    result = inband(codes, 1)
    assert result.signal_bin == 1 and result.power_dbfs.size == 5
    assert result.power_dbfs[1] == pytest.approx(20 * np.log10(114 / 128), abs=1e-6)
    assert result.power_dbfs[2] == pytest.approx(20 * np.log10(0.2 / 128), abs=1e-6)
    assert result.power_dbfs[3] < -250
    assert result.noise_dbfs == pytest.approx(10 * np.log10((0.2 ** 2 + 0.1 ** 2) / 128 ** 2), abs=1e-6)
    assert result.sndr_db == pytest.approx(10 * np.log10(114 ** 2 / (0.2 ** 2 + 0.1 ** 2)), abs=1e-6)


def test_quantized_sine_has_its_known_sndr():
    # a sine sampled with uniform white noise of 1 code rms over all 128 bins keeps 3/128 in band
    generator = np.random.default_rng(5)
    noise = generator.standard_normal(SAMPLES * 64)
    codes = np.concatenate([tones((1, 100.0)) for _ in range(64)]) + noise
    result = inband(codes, 64)
    expected = 10 * np.log10(100 ** 2 / 2 / (1.0 * (4 * 64 - 1) / (SAMPLES * 64 / 2)))
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_short_or_bad_records_fail():
    with pytest.raises(ValueError, match="no bin of noise"):
        inband(tones((1, 100.0))[:16], 1)
    with pytest.raises(ValueError, match="no bin of noise"):
        inband(tones((1, 100.0)), 4)
    with pytest.raises(ValueError, match="not finite"):
        inband(np.append(tones((1, 100.0))[:-1], np.nan), 1)
    with pytest.raises(ValueError, match="no noise in band"):
        inband(tones((1, 100.0)), 1)


def test_excess_is_named_one_way_only():
    quiet = inband(tones((1, 114.0), (3, 0.05), (2, 0.05), (4, 0.05)), 1)
    loud = inband(tones((1, 114.0), (3, 0.5), (2, 0.05), (4, 0.05)), 1)
    named = excesses(loud, quiet)
    assert [name for name, _ in named] == ["bin 3", "noise and distortion in band"]
    assert named[0][1] == pytest.approx(20.0, abs=1e-6)
    assert excesses(quiet, loud) == []
    rows = table(loud, quiet, SAMPLES)
    assert any(row.startswith("| 3 | 23.438 |") and row.endswith("| +20.00 |") for row in rows)


def test_garbled_or_short_codes_file_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        read_record(CASES / "garbled_codes.txt", 16, 3)
    with pytest.raises(ValueError, match="was not written"):
        read_record(CASES / "absent_codes.txt", 16, 3)
    with pytest.raises(ValueError, match="3 conversions, 16 and 3 of warm-up needed"):
        read_record(CASES / "waveform_three.txt", 16, 3)
    codes, inputs = read_record(CASES / "waveform_three.txt", 1, 2)
    assert list(codes) == [200, 17, 128]


def test_deck_takes_the_options_and_step_of_ns_sine():
    text = record.deck(16)
    reference = (ROOT / "benches" / "ns_sine.sp").read_text()
    options, (start, _, rest) = record.simulator_settings(reference)
    for line in options:
        assert line in text
    assert f"{start}10.2u{rest}" in text
    assert f"{start}130.2u{rest}" in record.deck(256)
    assert "7.8125k" in text


def test_record_configuration_follows_signoff():
    record.check_config()
