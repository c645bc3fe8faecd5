"""Weight spread tests."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.parameters import read_parameters
from model.weight_spread import (MATCH, MIM_MISMATCH, draw_weights, match_rows, nominal_weights,
                                 read_array, share_below, side_weights, summary)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def spread(*arguments):
    print("running python3 -m model.weight_spread " + " ".join(str(argument) for argument in arguments))
    return subprocess.run([sys.executable, "-m", "model.weight_spread", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_share_below_counts_strictly_lower_values_in_either_order():
    values = [61.0, 62.0, 67.9, 68.0, 70.0]
    assert share_below(values, 62.0) == pytest.approx(0.2)
    assert share_below(values[::-1], 62.0) == pytest.approx(0.2)
    assert share_below(values, 68.0) == pytest.approx(0.6)
    assert share_below(values[::-1], 68.0) == pytest.approx(0.6)


def test_share_below_refuses_empty_or_bad_lists():
    with pytest.raises(ValueError, match="non-empty"):
        share_below([], 62.0)
    with pytest.raises(ValueError, match="not finite"):
        share_below([70.0, float("nan")], 62.0)


def test_summary_of_a_known_list_in_either_order():
    values = np.arange(1.0, 102.0)
    for ordered in (values, values[::-1]):
        result = summary(ordered)
        assert result["count"] == 101
        assert result["median"] == pytest.approx(51.0)
        assert result["percentile_1"] == pytest.approx(2.0)
        assert result["minimum"] == pytest.approx(1.0)
        assert result["below"][62.0] == pytest.approx(61 / 101)


def test_drawn_array_matches_the_schematic():
    array = read_array()
    assert [len(bit) for bit in array.units] == [8, 4, 2, 1, 8, 4, 2, 1]
    assert array.units[0][0] == (4.85, 4.85)
    assert array.dummy == (4.85, 4.85)
    assert array.bridge == (5.07, 5.07)
    assert array.lsb_load == pytest.approx(17e-15)


def test_lsb_bits_weigh_through_the_bridge():
    array = read_array()

    # a bridge of one unit into an LSB node of 16 units and no load passes 1/17
    capacitances = np.ones(30 + 2)
    bits, dummy = side_weights(array.__class__(array.units, array.dummy, array.bridge, 0.0), capacitances)
    assert bits[0, :4] == pytest.approx([8, 4, 2, 1])
    assert bits[0, 4:] == pytest.approx(np.array([8, 4, 2, 1]) / 17)
    assert dummy[0] == pytest.approx(1 / 17)


def test_nominal_weights_match_the_cdac_bench_at_tt():
    drawn, dummy = nominal_weights(read_array())
    reference, _ = read_parameters(ROOT / "doc" / "records" / "parameters_tt.toml")
    rows, matched = match_rows(drawn, dummy, reference)
    assert matched, rows

    # twice the LSB node load must fail the match
    doubled = read_array()
    doubled = doubled.__class__(doubled.units, doubled.dummy, doubled.bridge, 2 * doubled.lsb_load)
    assert not match_rows(*nominal_weights(doubled), reference)[1]
    assert MATCH < 0.01


def test_drawn_unit_spread_follows_the_mismatch():
    array = read_array()
    weights, dummies = draw_weights(array, 4000, 7)

    # bit 4 is one unit on the top plate, bit 0 one unit behind the bridge, both averaged over two sides
    unit = MIM_MISMATCH / 5.0
    bridge = MIM_MISMATCH / 5.22
    assert np.std(weights[:, 3]) == pytest.approx(16 * unit / np.sqrt(2), rel=0.1)
    assert np.std(weights[:, 7]) == pytest.approx(np.hypot(unit, bridge) / np.sqrt(2), rel=0.1)
    assert np.mean(weights.sum(axis=1) + dummies) == pytest.approx(256)

    # the same seed draws the same sets
    again, _ = draw_weights(array, 4000, 7)
    assert np.array_equal(weights, again)


def test_bad_schematic_fails(tmp_path):
    with pytest.raises(ValueError, match="no such schematic"):
        read_array(tmp_path / "absent.sch")
    text = (ROOT / "cells" / "cdac.sch").read_text().replace("name=CBridge", "name=CBridgeX")
    (tmp_path / "cdac.sch").write_text(text)
    with pytest.raises(ValueError, match="unknown MIM capacitor CBridgeX"):
        read_array(tmp_path / "cdac.sch")
    text = (ROOT / "cells" / "cdac.sch").read_text().replace("name=C0u0 ", "name=C9u0 ")
    (tmp_path / "cdac.sch").write_text(text)
    with pytest.raises(ValueError, match="names bit 9"):
        read_array(tmp_path / "cdac.sch")
    lines = (ROOT / "cells" / "cdac.sch").read_text().splitlines()
    (tmp_path / "cdac.sch").write_text("\n".join(line for line in lines if "name=C0u0 " not in line))
    with pytest.raises(ValueError, match="no capacitor drawn for bit 0"):
        read_array(tmp_path / "cdac.sch")


def test_garbled_parameters_file_stops_before_writing(tmp_path):
    output = tmp_path / "records"
    result = spread("--parameters", CASES / "garbled_parameters.toml",
                    "--reference", ROOT / "doc" / "records" / "parameters_tt.toml", "--output", output)
    assert result.returncode != 0
    assert "unparsed parameters file" in result.stderr
    assert not output.exists()

    result = spread("--parameters", CASES / "ideal_parameters.toml",
                    "--reference", CASES / "absent_parameters.toml", "--output", output)
    assert result.returncode != 0 and "no such parameters file" in result.stderr
    assert not output.exists()
