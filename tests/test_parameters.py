"""Model parameter tests."""
import math
from pathlib import Path

import pytest

from model.parameters import Parameters, format_parameters, read_parameters, write_parameters

CASES = Path(__file__).parent / "cases"


def test_ideal_design_file_reads_as_the_ideal_design():
    parameters, label = read_parameters(CASES / "ideal_parameters.toml")
    assert parameters == Parameters.ideal()
    assert label == "ideal design at 85 C"


def test_ideal_design_figures():
    ideal = Parameters.ideal()
    assert ideal.c1 == pytest.approx(800e-15)
    assert ideal.c2 == pytest.approx(100e-15)
    assert ideal.c3 == pytest.approx(900e-15)
    assert ideal.c2 / (ideal.c2 + ideal.c3) == pytest.approx(ideal.a)
    assert ideal.share_loss == pytest.approx(8 / 9)
    assert ideal.pair_ratio == pytest.approx(13.3 * 9 / 8)
    assert ideal.stability_limit == pytest.approx(19)
    assert ideal.inband_gain == pytest.approx(1 / 14.3)

    # check the out-of-band peak against 1.9/(1.9 - 0.1 g)
    assert ideal.replace(g=10.0).ntf_peak == pytest.approx(1.9 / 0.9)
    assert ideal.replace(g=16.0).ntf_peak == pytest.approx(1.9 / 0.3)


def test_written_file_reads_back(tmp_path):
    skewed = Parameters.ideal().replace(weights=(128.1, 63.9, 32.0, 16.05, 8.0, 4.0, 2.0, 1.0),
                                        g=12.2, offset=-0.021, top_plate_gain=0.93,
                                        temperature=-40.0)
    path = tmp_path / "skewed.toml"
    write_parameters(skewed, path, source="ss_cold, mismatch sample 2")
    print(path.read_text())
    assert read_parameters(path) == (skewed, "ss_cold, mismatch sample 2")


BAD = [
    ({"g": 19.0}, "stability limit"),
    ({"g": 25.0}, "stability limit"),
    ({"g": -1.0}, "reversed"),
    ({"a": 0.0}, "a must lie"),
    ({"a": 1.0}, "a must lie"),
    ({"c2": -100e-15}, "positive capacitance"),
    ({"c3": 0.0}, "positive capacitance"),
    ({"weights": (128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0)}, "8 values"),
    ({"weights": (256.0, 128.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0)}, "8 values"),
    ({"weights": (128.0, 64.0, 32.0, -16.0, 8.0, 4.0, 2.0, 1.0)}, "positive"),
    ({"weights": (128.0, 64.0, math.nan, 16.0, 8.0, 4.0, 2.0, 1.0)}, "finite"),
    ({"a": math.nan}, "finite"),
    ({"g": math.inf}, "finite"),
    ({"comparator_noise": math.nan}, "finite"),
    ({"comparator_noise": -1e-3}, "negative"),
    ({"dummy": 0.0}, "dummy"),
    ({"top_plate_gain": 0.0}, "top_plate_gain"),
    ({"top_plate_gain": 1.2}, "top_plate_gain"),
    ({"temperature": -300.0}, "absolute zero"),
    ({"offset": "1 mV"}, "number"),
    ({"g": True}, "number"),
]


@pytest.mark.parametrize("change, message", BAD)
def test_bad_parameters_raise(change, message):
    with pytest.raises(ValueError, match=message):
        Parameters.ideal().replace(**change)


def test_gain_just_below_the_limit_is_accepted():
    assert Parameters.ideal().replace(g=18.99).pole > -1
    assert Parameters.ideal().replace(a=0.125, g=14.99).stability_limit == pytest.approx(15)
    with pytest.raises(ValueError):
        Parameters.ideal().replace(a=0.125, g=15.0)


@pytest.mark.parametrize("name, message", [
    ("garbled_parameters.toml", "unparsed"),
    ("unknown_key_parameters.toml", "unknown key gain"),
    ("absent_parameters.toml", "no such parameters file"),
])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_parameters(CASES / name)


def test_missing_key_and_bad_value_name_the_file(tmp_path):
    text = format_parameters(Parameters.ideal())
    missing = tmp_path / "missing.toml"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("dummy")))
    with pytest.raises(ValueError, match="missing.toml: missing key dummy"):
        read_parameters(missing)

    negative = tmp_path / "negative.toml"
    negative.write_text(text.replace("c2_farad = 1e-13", "c2_farad = -1e-13"))
    with pytest.raises(ValueError, match="negative.toml: c2 must be a positive capacitance"):
        read_parameters(negative)

    short = tmp_path / "short.toml"
    short.write_text(text.replace("[128.0, ", "["))
    with pytest.raises(ValueError, match="short.toml: weights must hold 8 values"):
        read_parameters(short)
