"""Comparator bias and noise estimate helpers."""
import pytest

from model.comparator import (bias_mismatch, check_bias, devices, gm_window, holds, noise_split, pair_finger,
                              read_columns, read_raw, role, tail_current)
from model.extract import ExtractionError, integrated_noise

EXTRACTED = ("X99 xcomp_tail c3_p xcomp_xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n"
             "X100 xcomp_xp c3_p xcomp_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n"
             "X101 xcomp_tail xcomp_clk_b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 w=2 l=0.15\n"
             "X102 xcomp_xn c3_n xcomp_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n")
SCHEMATIC = "XMTAIL tail clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1\n"

TRANSIENT = {"xp_v": 1.55, "xn_v": 1.55, "lp_v": 1.85, "ln_v": 1.85, "c3p_v": 0.893, "c3n_v": 0.893,
             "tail_v": 0.09, "tail_ua": 210.0, "finger_p_ua": 6.6, "finger_n_ua": 6.6, "finger_p_us": 65.0,
             "finger_n_us": 65.0}

HIERARCHY = """.subckt nscore top_p top_n comp_clk vdda vss
xcomp top_p top_n comp_clk vdda vss comparator
.ends
.subckt comparator top_p top_n comp_clk vdda vss
XMTAIL tail clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMMP xp top_p tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0
+ nf=1
XMRXP xp clk_b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5
XC1 xp vss sky130_fd_pr__cap_mim_m3_1 l=4.95 w=4.95
.ends
"""


def test_tail_current_names_the_extracted_device():
    assert tail_current(EXTRACTED) == "@m.XCORE.X101.msky130_fd_pr__nfet_01v8[id]"


def test_tail_current_names_the_schematic_device():
    assert tail_current(SCHEMATIC) == "@m.XCORE.XCOMP.XMTAIL.msky130_fd_pr__nfet_01v8[id]"


@pytest.mark.parametrize("text", ["", EXTRACTED.splitlines()[0], EXTRACTED + EXTRACTED.replace("X101", "X102")])
def test_tail_current_refuses_a_missing_or_doubled_tail(text):
    with pytest.raises(ExtractionError):
        tail_current(text)


def test_pair_finger_takes_a_finger_drawn_drain_first():
    assert pair_finger(EXTRACTED, "p") == "@m.XCORE.X100.msky130_fd_pr__nfet_01v8"
    assert pair_finger(EXTRACTED, "n") == "@m.XCORE.X102.msky130_fd_pr__nfet_01v8"


def test_pair_finger_names_the_schematic_device():
    assert pair_finger("XMIP1 xp c3_p tail vss sky130_fd_pr__nfet_01v8 L=0.3\n", "p") == \
        "@m.XCORE.XCOMP.XMIP1.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("text, side", [(EXTRACTED.splitlines()[0], "p"), (EXTRACTED, "q")])
def test_pair_finger_refuses_a_missing_finger_or_side(text, side):
    with pytest.raises(ExtractionError):
        pair_finger(text, side)


def test_bias_mismatch_leaves_out_the_held_nodes():
    static = dict(TRANSIENT, xp_v=1.0, tail_ua=231.0, finger_p_us=58.5)
    differences = bias_mismatch(static, TRANSIENT)
    assert "xp_v" not in differences
    assert differences["tail_ua"] == pytest.approx(0.1)
    assert differences["finger_p_us"] == pytest.approx(0.1)
    assert differences["finger_n_ua"] == pytest.approx(0.0)


@pytest.mark.parametrize("name, value", [("tail_ua", 180.0), ("tail_ua", 240.0), ("finger_p_us", 55.0),
                                         ("finger_n_us", 75.0), ("finger_p_ua", 7.5), ("finger_n_ua", 5.8)])
def test_check_bias_fails_on_a_figure_off_by_more_than_ten_percent_either_way(name, value):
    with pytest.raises(ExtractionError, match=name):
        check_bias(dict(TRANSIENT, **{name: value}), TRANSIENT)


def test_check_bias_passes_a_close_bias_whatever_the_held_nodes_show():
    differences = check_bias(dict(TRANSIENT, tail_ua=215.0, xp_v=0.2), TRANSIENT)
    assert max(differences.values()) < 0.03


def test_check_bias_refuses_a_zero_transient_figure():
    with pytest.raises(ExtractionError, match="zero"):
        check_bias(TRANSIENT, dict(TRANSIENT, finger_p_us=0.0))


def test_holds_puts_each_node_on_its_voltage():
    text = holds(TRANSIENT)
    assert "lhold_xp xcore.xcomp.xp hold_xp 1k" in text
    assert "vhold_c3_n hold_c3_n 0 0.893000" in text
    assert "vhold_tail hold_tail 0 0.090000" in text
    assert ".option sparse" in text


def waveform(gm_of_time, split_of_time, stop=1e-9, step=1e-12):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return times, [gm_of_time(t) for t in times], [split_of_time(t) for t in times]


def test_gm_window_of_a_constant_gm_is_its_span_to_the_latch_split():
    times, gm, split = waveform(lambda t: 60e-6 if 200e-12 <= t else 0.0, lambda t: -max(0.0, t - 300e-12) * 5e9)
    window, stop = gm_window(times, gm, split, 100e-12, 250e-12, 1.8)
    assert stop == pytest.approx(480e-12, abs=0.5e-12)
    assert window == pytest.approx(280e-12, rel=0.01)


def test_gm_window_weighs_a_rising_gm_against_its_value_at_mid_integration():
    times, gm, split = waveform(lambda t: 1e5 * t, lambda t: 0.9 if t > 400e-12 else 0.0)
    window, stop = gm_window(times, gm, split, 0.0, 100e-12, 1.8)
    assert stop == pytest.approx(400e-12, abs=1.5e-12)
    assert window == pytest.approx(0.5 * 400e-12 ** 2 / 100e-12, rel=0.01)


def test_gm_window_fails_when_the_latch_never_splits():
    times, gm, split = waveform(lambda t: 60e-6, lambda t: 0.1)
    with pytest.raises(ExtractionError, match="never split"):
        gm_window(times, gm, split, 0.0, 100e-12, 1.8)


def test_gm_window_fails_on_no_gm_at_mid_integration():
    times, gm, split = waveform(lambda t: 0.0, lambda t: 0.9 if t > 400e-12 else 0.0)
    with pytest.raises(ExtractionError, match="gm at mid-integration"):
        gm_window(times, gm, split, 0.0, 100e-12, 1.8)


def test_read_columns_reads_a_single_scale_table():
    text = "time finger_p_gm latch_split\n" + "".join(f"{k}e-12 {k}e-6 0.0\n" for k in range(12))
    columns = read_columns(text, ["time", "finger_p_gm"], "table")
    assert columns["time"][3] == pytest.approx(3e-12)
    assert columns["finger_p_gm"][11] == pytest.approx(11e-6)


@pytest.mark.parametrize("text", ["", "time gm\n" + "1 2\n" * 12, "time finger_p_gm\n" + "1 2\n" * 3,
                                  "time finger_p_gm\n" + "1 2\n" * 11 + "1 abc\n",
                                  "time finger_p_gm\n" + "1 2\n" * 11 + "1\n"])
def test_read_columns_refuses_a_missing_short_or_garbled_table(text):
    with pytest.raises(ExtractionError):
        read_columns(text, ["time", "finger_p_gm"], "table")


def test_devices_walk_the_schematic_hierarchy_with_extracted_net_names():
    found = devices(HIERARCHY)
    assert ("xcore.xcomp.xmtail", "nfet_01v8", "xcomp_tail", "xcomp_clk_b", "vss") in found
    assert ("xcore.xcomp.xmmp", "nfet_01v8", "xcomp_xp", "top_p", "xcomp_tail") in found
    assert len(found) == 3


def test_devices_read_the_extracted_core_flat():
    found = devices(".subckt nscore top_p vss\n" + EXTRACTED + ".ends\n")
    assert ("xcore.x101", "nfet_01v8", "xcomp_tail", "xcomp_clk_b", "vss") in found


def test_devices_refuse_a_netlist_without_the_core():
    with pytest.raises(ExtractionError):
        devices(EXTRACTED)


def test_roles_name_the_pairs_either_way_round_and_group_the_rest():
    assert role("nfet_01v8", "xcomp_tail", "c3_p", "xcomp_xp") == "integrator pair, p side"
    assert role("nfet_01v8", "xcomp_xn", "top_n", "xcomp_tail") == "main pair, n side"
    assert role("nfet_01v8_lvt", "c3_p", "xint_r3", "vcm") == "integrator switches and logic"
    assert role("pfet_01v8", "xcomp_clk_n", "comp_clk", "vdda") == "clock buffers"


RAW = """Title: split
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency\tgrid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xcore.xcomp.xmtail.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xcore.xcomp.xmmp.msky130_fd_pr__nfet_01v8\tvoltage-density
\t4\tonoise_m.xcore.xcomp.xmrxp.msky130_fd_pr__pfet_01v8\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e6
\t2.0e-7
\t3.0e-8
\t4.0e-8
\t0.0
\t5.0e-8
 1\t1.0e10
\t2.0e-7
\t3.0e-8
\t4.0e-8
\t0.0
\t5.0e-8
"""


def test_read_raw_reads_every_vector():
    raw = read_raw(RAW, "raw")
    assert raw["frequency"] == [1e6, 1e10]
    assert raw["onoise_spectrum"] == [5e-8, 5e-8]


@pytest.mark.parametrize("cut", [100, len(RAW) - 20])
def test_read_raw_refuses_a_cut_file(cut):
    with pytest.raises(ExtractionError):
        read_raw(RAW[:cut], "raw")


def test_noise_split_refers_each_device_to_the_input_and_adds_up():
    split = noise_split(read_raw(RAW, "raw"), HIERARCHY, 100e-12)
    shares = {name: share for name, _, share, _ in split}
    assert split[0][0] == "main pair, p side"
    assert shares["main pair, p side"] == pytest.approx(0.64)
    assert shares["tail"] == pytest.approx(0.36)
    total = integrated_noise([(1e6, 2e-7), (1e10, 2e-7)], 100e-12)
    assert sum(rms ** 2 for _, _, _, rms in split) == pytest.approx(total ** 2)


def test_noise_split_fails_when_a_device_is_missing():
    with pytest.raises(ExtractionError, match="xmrxp"):
        noise_split(read_raw(RAW.replace("xmrxp", "xmrxn"), "raw"), HIERARCHY, 100e-12)


def test_noise_split_fails_when_the_devices_miss_part_of_the_total():
    with pytest.raises(ExtractionError, match="sums to"):
        noise_split(read_raw(RAW.replace("5.0e-8", "6.0e-8"), "raw"), HIERARCHY, 100e-12)
