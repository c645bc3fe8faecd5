"""Agreement record tests."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import chi2

from model.agreement import (FULL_SCALE_POWER, band_bins, dbfs, difference_bins, inband, long_record_power,
                             noise_for_sndr, pooled_bound, read_record, remove_tone, shaped_dof, tone_response,
                             white_response)
from model.extract import ExtractionError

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


def test_difference_of_known_inband_power():
    # 0.3 codes at 23.4 kHz in band, 0.3 codes at 62.5 kHz out of it, a large offset and a large
    # tone between bins far out of band
    time = np.arange(SAMPLES)
    difference = (0.3 * np.sin(3 * PHASE + 1.0) + 0.3 * np.sin(8 * PHASE) + 5.0
                  + 40.0 * np.sin(2 * np.pi * 60.37 * time / SAMPLES))
    inband_power = 0.3 ** 2 / 2
    measured = np.sum(difference_bins(difference))
    # the taper keeps 0.95 to 0.98 of a tone at 23.4 kHz, whatever its phase; a factor of 2, a band
    # edge at 2 or at 8 bins, DC kept, or no taper would fail
    assert -0.3 < 10 * np.log10(measured / inband_power) < -0.05
    assert difference_bins(difference).size == 4 == band_bins(SAMPLES)
    assert float(dbfs(inband_power)) == pytest.approx(10 * np.log10(inband_power / FULL_SCALE_POWER))


def test_filter_edge_and_taper():
    # tones inside the band count nearly whole, those above it hardly at all
    inside = [tone_response(SAMPLES, cycles) for cycles in (1, 2, 3, 4)]
    outside = [tone_response(SAMPLES, cycles) for cycles in (6, 8, 20)]
    assert all(0.9 < share < 1.12 for share in inside)
    assert all(share < 0.035 for share in outside)
    # white noise: near the band's power, with fewer than two degrees of freedom a bin
    mean, dof = white_response(SAMPLES)
    assert 0.97 < mean < 1.0 and 6.5 < dof < 8.0
    # a long white record gives the same degrees of freedom as the white form
    white = np.random.default_rng(7).standard_normal(65536)
    assert shaped_dof(white, SAMPLES) == pytest.approx(dof, rel=0.03)
    with pytest.raises(ValueError, match="too short"):
        shaped_dof(white[:1024], SAMPLES)
    with pytest.raises(ValueError, match="no whole bin"):
        white_response(16)
    with pytest.raises(ValueError, match="no whole bin"):
        difference_bins(np.zeros(16))
    with pytest.raises(ValueError, match="not finite"):
        difference_bins(np.append(np.zeros(255), np.inf))


def test_bound_has_its_nominal_coverage_on_white_noise():
    # 2000 pools of four white records of 256 samples; the band holds 8/256 of the variance
    generator = np.random.default_rng(11)
    _, dof = white_response(SAMPLES)
    true_power = 0.5 ** 2 * 2 * band_bins(SAMPLES) / SAMPLES
    trials = 2000
    covered = 0
    estimates = []
    for _ in range(trials):
        records = 0.5 * generator.standard_normal((4, SAMPLES))
        pooled = pooled_bound([np.sum(difference_bins(row)) for row in records], [dof] * 4)
        covered += pooled.upper >= true_power
        estimates.append(pooled.power)
    assert pooled.degrees_of_freedom == pytest.approx(4 * dof)
    assert pooled.upper / pooled.power == pytest.approx(4 * dof / chi2.ppf(0.1, 4 * dof))
    # binomial standard error 0.0067 at 2000 trials
    assert covered / trials == pytest.approx(0.90, abs=0.025)
    assert np.mean(estimates) / true_power == pytest.approx(white_response(SAMPLES)[0], abs=0.02)


def test_bound_rejects_bad_input():
    with pytest.raises(ValueError, match="no run"):
        pooled_bound([], [])
    with pytest.raises(ValueError, match="one power and its degrees"):
        pooled_bound([1.0, 1.0], [7.0])
    with pytest.raises(ValueError, match="negative or not finite"):
        pooled_bound([1.0, np.nan], [7.0, 7.0])
    with pytest.raises(ValueError, match="degrees of freedom"):
        pooled_bound([1.0], [0.0])
    # runs of unequal degrees of freedom pool to runs squared over the sum of their inverses
    assert pooled_bound([1.0, 1.0], [4.0, 12.0]).degrees_of_freedom == pytest.approx(4 / (1 / 4 + 1 / 12))


def test_tone_at_the_sine_bin_is_removed_and_the_residual_kept():
    # a gain error's tone at bin 2 over white noise: the residual estimate recovers the noise alone
    generator = np.random.default_rng(13)
    mean, dof = white_response(SAMPLES, 2)
    assert 0.7 < mean < 0.8 and 4.5 < dof < 6.5
    true_power = 0.3 ** 2 * 2 * band_bins(SAMPLES) / SAMPLES
    estimates = []
    for _ in range(400):
        noise = 0.3 * generator.standard_normal(SAMPLES)
        residual, phasor = remove_tone(noise + 0.2 * np.sin(2 * PHASE + 0.7), 2)
        estimates.append(np.sum(difference_bins(residual)) / mean)
    assert abs(phasor) == pytest.approx(0.2, abs=0.06)
    assert np.mean(estimates) / true_power == pytest.approx(1.0, abs=0.05)
    tone_only, phasor = remove_tone(0.2 * np.sin(2 * PHASE + 0.7), 2)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-9) and np.max(np.abs(tone_only)) < 1e-12


def test_noise_cap_and_long_record_power():
    assert noise_for_sndr(62.0, -1.0) == -63.0
    generator = np.random.default_rng(3)
    noise = generator.standard_normal(65536)
    # white noise of unit variance holds 2 x 1024 / 65536 of it in 1024 in-band bins
    assert long_record_power(noise) == pytest.approx(2 * 1024 / 65536, rel=0.1)
    with pytest.raises(ValueError, match="bins in band"):
        long_record_power(noise[:256])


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
    text = record.deck(16, 2, 90.0)
    reference = (ROOT / "benches" / "ns_sine.sp").read_text()
    options, (start, _, rest) = record.simulator_settings(reference)
    for line in options:
        assert line in text
    assert f"{start}10.2u{rest}" in text
    assert f"{start}130.2u{rest}" in record.deck(256)
    assert ".param sine_bin = 2" in text and ".param sine_phase = 90" in text
    assert text.index(".param sine_bin") < text.index("vsinp")
    with pytest.raises(ExtractionError, match="bin"):
        record.deck(16, 4, 0.0)
    with pytest.raises(ExtractionError, match="phase"):
        record.deck(16, 1, 360.0)


def test_record_configuration_follows_signoff():
    record.check_config()


# a run folder as signoff sim leaves it, made from a short waveform of the sine in bin 2 at 90 degrees
RUN_DATA = {"samples": 4, "sine_bin": 2, "phase_degrees": 90.0, "corner": "tt", "temperature": 27.0,
            "seed": "1", "mismatch": False,
            "commit": "abc1234", "changed": [], "digest": "0", "view": "every block from its schematic",
            "extracted_core": False, "settings": [".option reltol=1e-4 klu", ".tran 1n 4.2u"],
            "conversions": 8, "sine_cpu_s": 60.0, "blocks_cpu_s": 30.0,
            "loop": {"gain": 12.76, "ntf_zero": 0.9023, "offset_mv": -0.09},
            "cdac": {"dummy_units": 1.0, "lsb_step_mv": 3.34, **{f"d{bit}_units": float(2 ** bit) for bit in range(8)}}}


def waveform(count, sine_bin, phase):
    """A codes file of count conversions, one a frame, whose inputs follow the named sine."""
    from model.transfer import CLOCK_PERIOD, SAMPLE_TO_VALID

    amplitude = record.FULL_SCALE / 2 * 10 ** (record.LEVEL_DBFS / 20)
    frequency = sine_bin / (record.PERIOD_SAMPLES * record.FRAME)
    rises = 1e-6 + record.FRAME * np.arange(count) + SAMPLE_TO_VALID
    rows = []
    for time in np.arange(0, rises[-1] + 2 * CLOCK_PERIOD, CLOCK_PERIOD / 10):
        index = int(np.searchsorted(rises, time + 1e-12, side="right")) - 1
        valid = 1.8 if index >= 0 and time - rises[index] < 2 * CLOCK_PERIOD - 1e-12 else 0.0
        code = 128 + 7 * max(index, 0) % 40
        level = amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
        rows.append([time, *[1.8 * ((code >> bit) & 1) for bit in range(7, -1, -1)], valid,
                     0.9 + level / 2, 0.9 - level / 2])
    names = "time v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(sinp) v(sinn)"
    return names + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def make_run(out, data=RUN_DATA, corner="tt", codes=None):
    folder = out / "spec" / "record" / corner
    folder.mkdir(parents=True)
    record.write_run(folder / record.RUN_FILE, data)
    (folder / record.CODES_FILE).write_text(
        codes if codes is not None else waveform(data["conversions"], data["sine_bin"], data["phase_degrees"]))
    return out


def test_run_folder_is_read_back(tmp_path):
    run = record.read_run(make_run(tmp_path / "one"), 4)
    assert run.codes.size == 8 and run.model_codes.size == 8
    assert run.figures.samples == 4 and run.figures.bin_powers.size == 0
    assert run.data["loop"]["gain"] == 12.76


def test_bad_run_folders_fail_and_write_nothing(tmp_path):
    good = make_run(tmp_path / "good")
    other = make_run(tmp_path / "other", {**RUN_DATA, "sine_bin": 1, "phase_degrees": 0.0})
    target = tmp_path / "record.md"

    def pool(*folders, samples=4):
        with pytest.raises(ExtractionError) as error:
            record.pool_main(record_options(samples, target, folders))
        assert not target.exists()
        return str(error.value)

    assert "no such run folder" in pool(good, tmp_path / "missing")
    unfinished = tmp_path / "unfinished"
    (unfinished / "spec" / "record" / "tt").mkdir(parents=True)
    assert "0 files" in pool(good, unfinished)
    assert "holds no data" in pool(good, make_run(tmp_path / "empty", codes=""))
    assert "a run of 4 samples, 5 expected" in pool(good, other, samples=5)
    garbled = make_run(tmp_path / "garbled", codes=(CASES / "garbled_codes.txt").read_text())
    assert "unparsed line" in pool(good, garbled)
    short = make_run(tmp_path / "short", {**RUN_DATA, "conversions": 7})
    assert "conversions" in pool(good, short)
    mixed = make_run(tmp_path / "mixed", {**RUN_DATA, "corner": "ss_cold", "sine_bin": 3}, corner="ss_cold")
    assert "different corners" in pool(good, mixed)
    assert "same sine" in pool(good, make_run(tmp_path / "again"))
    drawn = make_run(tmp_path / "drawn", {**RUN_DATA, "mismatch": True, "sine_bin": 3})
    assert "different device draws" in pool(good, drawn)
    wrong_sine = make_run(tmp_path / "wrong", {**RUN_DATA, "phase_degrees": 0.0},
                          codes=waveform(8, 2, 90.0))
    assert "off a sine in bin 2 at 0 degrees" in pool(good, wrong_sine)
    broken = make_run(tmp_path / "broken")
    (broken / "spec" / "record" / "tt" / record.RUN_FILE).write_text("samples = [")
    assert "unreadable" in pool(good, broken)
    (broken / "spec" / "record" / "tt" / record.RUN_FILE).write_text("samples = 4\n")
    assert "sine_bin is missing" in pool(good, broken)
    assert "tooling check" in str(pytest.raises(ExtractionError, record.pool_main,
                                                record_options(4, ROOT / "doc" / "x.md", [good, other])).value)


def test_short_pool_writes_a_tooling_check(tmp_path):
    good = make_run(tmp_path / "good")
    other = make_run(tmp_path / "other", {**RUN_DATA, "sine_bin": 1, "phase_degrees": 0.0})
    target = tmp_path / "check.md"
    record.pool_main(record_options(4, target, [good, other]))
    text = target.read_text()
    assert text.startswith("# Agreement of the whole converter with the model\n\nGenerated by agreement/record.py")
    assert "check the tooling only" in text and "not measured" in text
    assert "commit abc1234" in text


def record_options(samples, target, folders):
    import argparse

    return argparse.Namespace(samples=samples, record=Path(target), runs=[Path(folder) for folder in folders])


def test_full_pool_writes_the_record(tmp_path):
    sines = [(1, 0.0), (2, 0.0), (3, 0.0), (1, 90.0)]
    folders = [make_run(tmp_path / f"run{index}", {**RUN_DATA, "samples": 256, "conversions": 260,
                                                   "sine_bin": sine_bin, "phase_degrees": phase},
                        codes=waveform(260, sine_bin, phase))
               for index, (sine_bin, phase) in enumerate(sines)]
    target = tmp_path / "agreement.md"
    record.pool_main(record_options(256, target, folders))
    text = target.read_text()
    assert "| 28.8 |" in text and "| Residual: the difference less its tone" in text
    assert "| Noise that holds a -1 dBFS sine to the sndr row's 62 dB | -63.00 | | |" in text
    assert "## Runs" in text and text.count("| bin ") == 4
    with pytest.raises(ExtractionError, match="a run of 256 samples, 512 expected"):
        record.pool_main(record_options(512, tmp_path / "other.md", folders))
