"""Comparator bias and noise estimate helpers."""
import pytest

from model.comparator import bias_mismatch, check_bias, holds, tail_current
from model.extract import ExtractionError

EXTRACTED = ("X100 xcomp_xp c3_p xcomp_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n"
             "X101 xcomp_tail xcomp_clk_b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=0.15\n")
SCHEMATIC = "XMTAIL tail clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1\n"

TRANSIENT = {"xp_v": 1.55, "xn_v": 1.55, "lp_v": 1.85, "ln_v": 1.85, "c3p_v": 0.893, "c3n_v": 0.893,
             "tail_v": 0.09, "tail_ua": 210.0}


def test_tail_current_names_the_extracted_device():
    assert tail_current(EXTRACTED) == "@m.XCORE.X101.msky130_fd_pr__nfet_01v8[id]"


def test_tail_current_names_the_schematic_device():
    assert tail_current(SCHEMATIC) == "@m.XCORE.XCOMP.XMTAIL.msky130_fd_pr__nfet_01v8[id]"


@pytest.mark.parametrize("text", ["", EXTRACTED.splitlines()[0], EXTRACTED + EXTRACTED.replace("X101", "X102")])
def test_tail_current_refuses_a_missing_or_doubled_tail(text):
    with pytest.raises(ExtractionError):
        tail_current(text)


def test_bias_mismatch_compares_drops_below_the_supply():
    static = dict(TRANSIENT, xp_v=1.525, tail_ua=231.0)
    differences = bias_mismatch(static, TRANSIENT, 1.8)
    assert differences["xp_v"] == pytest.approx(0.1)
    assert differences["xn_v"] == pytest.approx(0.0)
    assert differences["tail_ua"] == pytest.approx(0.1)


@pytest.mark.parametrize("tail", [180.0, 240.0])
def test_check_bias_fails_on_a_tail_off_by_more_than_ten_percent_either_way(tail):
    with pytest.raises(ExtractionError, match="tail_ua"):
        check_bias(dict(TRANSIENT, tail_ua=tail), TRANSIENT, 1.8)


def test_check_bias_passes_a_close_bias():
    differences = check_bias(dict(TRANSIENT, tail_ua=215.0), TRANSIENT, 1.8)
    assert max(differences.values()) < 0.03


def test_holds_puts_each_node_on_its_voltage():
    text = holds(TRANSIENT)
    assert "lhold_xp xcore.xcomp.xp hold_xp 1k" in text
    assert "vhold_c3_n hold_c3_n 0 0.893000" in text
    assert "vhold_tail hold_tail 0 0.090000" in text
    assert ".option sparse" in text
