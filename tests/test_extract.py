"""Block-simulation readings for the model benches."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from model.extract import (INTEGRATOR_DECK, ExtractionError, expand, figures, flattened, integrated_noise, prepare,
                           setting, spectrum, with_zero_frames, Setting)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_figures_takes_the_last_value_of_each_name():
    text = "gain = 1.2\nsearch pass 3\ngain = 1.276e+01\nntf_zero = 9.02e-01\n"
    assert figures(text, ["gain", "ntf_zero"]) == {"gain": 12.76, "ntf_zero": 0.902}


@pytest.mark.parametrize("text", ["", "ntf_zero = 0.9\n", "gain = nan\n", "gain = abc\n", "gain =\n"])
def test_figures_refuse_a_missing_empty_or_garbled_value(text):
    with pytest.raises(ExtractionError):
        figures(text, ["gain"])


def test_spectrum_reads_the_printed_rows():
    rows = spectrum((CASES / "noise_log.txt").read_text())
    assert len(rows) == 12
    assert rows[0] == (1e6, 1e-7)
    assert rows[-1] == (2e10, 1e-7)


@pytest.mark.parametrize("cut", [0, 400, 700])
def test_spectrum_refuses_a_short_or_missing_table(cut):
    text = (CASES / "noise_log.txt").read_text()
    with pytest.raises(ExtractionError):
        spectrum(text[:cut])


def test_spectrum_refuses_a_negative_density():
    text = (CASES / "noise_log.txt").read_text().replace("5\t5.0000000000e+08\t1.0", "5\t5.0000000000e+08\t-1.0")
    with pytest.raises(ExtractionError):
        spectrum(text)


def test_flat_density_integrates_to_its_window_bandwidth():
    # a rectangular window of length T passes white noise over 1/(2T)
    density = 1e-7
    time = 0.3e-9
    frequencies = [1e3 * 1.02 ** step for step in range(1400)]
    rows = [(frequency, density) for frequency in frequencies]
    expected = density * math.sqrt(1 / (2 * time))
    assert integrated_noise(rows, time) == pytest.approx(expected, rel=0.02)
    assert integrated_noise(rows, time / 2) == pytest.approx(expected * math.sqrt(2), rel=0.02)


def test_integration_time_must_be_positive():
    with pytest.raises(ExtractionError):
        integrated_noise([(1e6, 1e-7), (1e7, 1e-7)], 0)


def test_setting_needs_the_signoff_environment(tmp_path):
    with pytest.raises(ExtractionError):
        setting({})
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ExtractionError):
        setting(environ)


def test_prepare_renames_inner_nets_of_an_extracted_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nscore a b\n.ends\n")
    where = Setting(tmp_path, header, netlist, "tt", 27.0)
    text = prepare("Title\nprint v(xcore.xcomp.xp) v(xcore.c3_p)\n", where)
    assert text.splitlines()[:3] == ["Title", f".include {header}", f".include {netlist}"]
    assert "v(xcore.xcomp_xp) v(xcore.c3_p)" in text
    netlist.write_text(".subckt nscore a b\nx1 a b comparator\n.ends\n.subckt comparator a b\n.ends\n")
    assert not flattened(netlist.read_text())
    assert "v(xcore.xcomp.xp)" in prepare("Title\nprint v(xcore.xcomp.xp)\n", where)


@pytest.mark.parametrize("bench", ["model", "agreement"])
def test_bench_outside_signoff_exits_with_an_error(bench, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=tmp_path,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_expand_inlines_the_project_includes():
    text = expand(".include $ROOT/benches/converter.spice\n.include $ROOT/adc/colshape.spice\nv1 a 0 1\n")
    assert "$ROOT" not in text
    assert f'"{ROOT}/build/rtl/sar_control.vvp"' in text
    assert text.rstrip().endswith("v1 a 0 1")


def test_expand_refuses_a_missing_include():
    with pytest.raises(ExtractionError):
        expand(".include $ROOT/benches/nosuch.spice\n")


def test_model_bench_runs_the_zero_frames_with_mismatch():
    text = with_zero_frames(INTEGRATOR_DECK.read_text())
    assert ".param zero_frames = 1\n" in text
    assert "{1 - MC_MM_SWITCH}" not in text


def test_integrator_deck_without_the_zero_frames_switch_fails():
    with pytest.raises(ExtractionError, match="zero_frames"):
        with_zero_frames("Integrator\n.control\n.endc\n.end\n")
