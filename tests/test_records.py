"""Model record tests."""
import subprocess
import sys
from pathlib import Path

import pytest

from model.linearity import static_linearity
from model.parameters import Parameters
from model.records import (linearity_text, ntf_data, ntf_text, sndr_gain_rows, sndr_gain_text,
                           sndr_level_rows, spectrum_data, spectrum_text)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def records(*arguments):
    print("running python3 -m model.records " + " ".join(str(argument) for argument in arguments))
    return subprocess.run([sys.executable, "-m", "model.records", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_level_rows_follow_the_input():
    rows = sndr_level_rows(Parameters.ideal(), levels=[-40, -1])
    assert rows[0]["sndr"] == pytest.approx(rows[1]["sndr"] - 39, abs=1.5)
    assert rows[1]["sndr_quiet"] > rows[1]["sndr"]


def test_gain_rows_skip_an_unstable_point():
    parameters = Parameters.ideal().replace(a=0.12)
    rows = sndr_gain_rows(parameters, gains=[15.0, 16.0])
    assert rows[0]["zero"] == pytest.approx(0.88, rel=0.01)
    assert rows[0]["inband_gain"] == pytest.approx(1 / 16, rel=0.01)
    assert rows[1]["sndr"] is None
    text = sndr_gain_text(rows, parameters)
    assert "| 16.0 | not run |" in text
    assert "were not run" in text and "15.67" in text


def test_linearity_table_of_the_ideal_design():
    text = linearity_text(static_linearity(Parameters.ideal()), Parameters.ideal())
    assert "| Worst DNL (LSB) | 0.0000 |" in text
    assert "| Missing codes | none |" in text
    assert "| 128 | 128.0000 | +0.0000 | +0.0000 |" in text


def test_bad_parameters_file_stops_before_writing(tmp_path):
    output = tmp_path / "records"
    result = records("linearity", "--output", output, "--parameters", CASES / "garbled_parameters.toml")
    assert result.returncode != 0
    assert "unparsed parameters file" in result.stderr
    assert not output.exists()

    result = records("linearity", "--output", output, "--parameters", CASES / "absent_parameters.toml")
    assert result.returncode != 0 and "no such parameters file" in result.stderr
    assert not output.exists()


def test_bad_command_lines_fail(tmp_path):
    assert records("spectra", "--output", tmp_path).returncode != 0
    assert records("linearity").returncode != 0


def test_ntf_table_puts_the_fit_beside_a_and_g():
    parameters = Parameters.ideal().replace(a=0.12, g=11.0)
    text = ntf_text(ntf_data(parameters))
    assert "| Zero | 0.8800 | 0.8800 |" in text
    assert "| In-band gain | 0.0833 | 0.0833 |" in text


def test_spectrum_table_of_the_ideal_design():
    text = spectrum_text(spectrum_data(Parameters.ideal()))
    assert "| SNDR with noise off (dB) | 86.05 |" in text
    assert "| Fitted NTF zero | 0.9000 |" in text
    assert "| Signal (dBFS) | -1.0" in text

