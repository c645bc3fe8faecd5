"""Flow report reading tests."""
import json

import pytest

from flow.run import STEPS, FlowError, read_figures

REPORT_LOG = """\
read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db {work}/results/{steps}/6_1_fill.odb
read_sdc {work}/results/{steps}/6_1_fill.sdc
[INFO RCX-0045] Extract 177 nets, 816 rsegs, 816 caps, 1240 ccs
"""

SDC = """\
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = {errors}.
"""


def make_run(work, setup=1.25, hold=0.11, errors=0, antenna=0, printed=None, log=REPORT_LOG, sdc=SDC):
    """Write the files that the flow leaves behind, with chosen values."""
    for folder in ("logs", "reports", "results"):
        (work / folder / STEPS).mkdir(parents=True, exist_ok=True)
    logs, reports, results = (work / folder / STEPS for folder in ("logs", "reports", "results"))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "6_report.log").write_text(log.format(work=work, steps=STEPS))
    (results / "6_1_fill.sdc").write_text(sdc)
    printed = f"{setup:.2f}" if printed is None else printed
    (reports / "6_finish.rpt").write_text(f"finish report_worst_slack\n---\nworst slack max {printed}\n")
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": errors,
        "detailedroute__antenna__violating__nets": antenna}))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(errors=errors))
    (reports / "5_route_drc.rpt").write_text("violation\n" * errors)
    return work


def test_figures_are_read_as_written(tmp_path):
    figures = read_figures(make_run(tmp_path, setup=1.25, hold=0.11))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.11)
    assert figures["route_violations"] == 0


def test_negative_slacks_keep_their_sign(tmp_path):
    figures = read_figures(make_run(tmp_path, setup=-0.42, hold=-0.03))
    assert figures["setup_slack_ns"] == pytest.approx(-0.42)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)


def test_route_violations_add_drc_errors_and_antenna_nets(tmp_path):
    figures = read_figures(make_run(tmp_path, errors=3, antenna=2))
    assert figures["route_violations"] == 5
    assert (figures["drc_errors"], figures["antenna_nets"]) == (3, 2)


@pytest.mark.parametrize("name", [
    "logs/{steps}/6_report.json", "logs/{steps}/6_report.log", "results/{steps}/6_1_fill.sdc",
    "reports/{steps}/6_finish.rpt", "logs/{steps}/5_2_route.json", "logs/{steps}/5_2_route.log",
    "reports/{steps}/5_route_drc.rpt"])
def test_a_missing_file_fails(tmp_path, name):
    work = make_run(tmp_path)
    (work / name.format(steps=STEPS)).unlink()
    with pytest.raises(FlowError, match="missing"):
        read_figures(work)


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), 1e30, True])
def test_a_garbled_or_unconstrained_slack_fails(tmp_path, value):
    work = make_run(tmp_path)
    path = work / "logs" / STEPS / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": 1.25, "finish__timing__hold__ws": value}))
    with pytest.raises(FlowError):
        read_figures(work)


def test_a_report_that_disagrees_with_the_metric_fails(tmp_path):
    with pytest.raises(FlowError, match="prints a worst setup slack"):
        read_figures(make_run(tmp_path, setup=1.25, printed="0.25"))
    with pytest.raises(FlowError, match="worst setup slack as"):
        read_figures(make_run(tmp_path, setup=1.25, printed="1.2x"))


def test_a_single_corner_fails(tmp_path):
    log = "\n".join(line for line in REPORT_LOG.splitlines() if "corner fast" not in line)
    with pytest.raises(FlowError, match="fast corner"):
        read_figures(make_run(tmp_path, log=log))


def test_estimated_parasitics_fail(tmp_path):
    log = REPORT_LOG.replace("[INFO RCX-0045] Extract 177 nets", "Falling back to global route-based estimates.")
    with pytest.raises(FlowError, match="extracted parasitics"):
        read_figures(make_run(tmp_path, log=log))


@pytest.mark.parametrize("sdc", [
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC.replace("-early 0.9500", "-early 0.9000"),
    SDC + "set_timing_derate -late 1.1000\n"])
def test_a_wrong_derate_fails(tmp_path, sdc):
    with pytest.raises(FlowError, match="derate"):
        read_figures(make_run(tmp_path, sdc=sdc))


def test_a_violation_count_that_disagrees_fails(tmp_path):
    work = make_run(tmp_path, errors=2)
    (work / "logs" / STEPS / "5_2_route.log").write_text(ROUTE_LOG.format(errors=0))
    with pytest.raises(FlowError, match="violations"):
        read_figures(work)
    work = make_run(tmp_path, errors=0)
    (work / "reports" / STEPS / "5_route_drc.rpt").write_text("violation\n")
    with pytest.raises(FlowError, match="does not agree"):
        read_figures(work)


def test_a_rounding_residue_reads_as_zero_and_a_real_miss_does_not(tmp_path):
    assert read_figures(make_run(tmp_path, setup=-3e-14))["setup_slack_ns"] == 0.0
    assert read_figures(make_run(tmp_path, setup=-0.0012))["setup_slack_ns"] == pytest.approx(-0.0012)
