"""Integrator bench search on a circuit with a known balance."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "integrator.sp"
RESIDUE = 10 * 1.8 / 256
V3 = 6e-3

# Stand-in with the bench's node names. The top plates follow the sampled input by a factor
# of 0.93, and the comparator's integration nodes fall at rates that differ by the input error
# e = (top_n - top_p) - pair_ratio * (c3_p - c3_n) - offset, so each balance is
# pair_ratio * v3 + offset in top-plate volts. The first sharing keeps 8/9 of the residue, each
# frame keeps 0.9 of C3, and a firing kicks C3's common mode down by 10 mV.
STAND_IN = """Integrator search stand-in
.param res={residue}
.param xa=0
.param xb=0
.param pair={pair_ratio}
.param voff={offset}
.param level={v3}
.param follow=0.93
.csparam full_first_pass = {full}

vdda vdda 0 1.8
vcm vcm 0 0.9
vd d 0 pwl(0 {{-follow*res}} 150n {{-follow*res}} 150.1n {{follow*xa}} 300n {{follow*xa}} 300.1n {{follow*res}}
+ 500n {{follow*res}} 500.1n {{follow*xb}} 580n {{follow*xb}} 580.1n 0 1150n 0 1150.1n {{-follow*res}} 1300n {{-follow*res}}
+ 1300.1n 0)
btp top_p 0 v=0.9 - v(d)/2
btn top_n 0 v=0.9 + v(d)/2
vclk clk 0 {clock}
xcore d clk vdda core

.subckt core d clk vdda
vc3 v3 0 pwl(0 0 110n 0 110.1n {{level}} 250n {{level}} 250.1n 0 460n 0 460.1n {{-level}} 1000n {{-level}}
+ 1000.1n {{-0.9*level}} 1050n {{-0.9*level}} 1050.1n 0 1260n 0 1260.1n {{level}} 1780n {{level}} 1780.1n {{0.9*level}})
vcm cm 0 pwl(0 0.9 200n 0.9 200.1n 0.89)
bc3p c3_p 0 v=v(cm) + v(v3)/2
bc3n c3_n 0 v=v(cm) - v(v3)/2
xint int
xcomp d v3 clk vdda comp
.ends

.subckt int
vc2 c2 0 pwl(0 0 80n 0 80.1n {{8/9*0.93*res}} 125n {{8/9*0.93*res}} 125.1n 0 430n 0 430.1n {{-8/9*0.93*res}}
+ 475n {{-8/9*0.93*res}} 475.1n 0)
bc2p c2_p 0 v=0.9 + v(c2)/2
bc2n c2_n 0 v=0.9 - v(c2)/2
.ends

.subckt comp d v3 clk vdda
cxp xp 0 1p
cxn xn 0 1p
bxp xp 0 i=v(clk) > 0.9 ? 100u * (1 - 2 * (v(d) - pair * v(v3) - voff)) : -1m * (v(vdda) - v(xp))
bxn xn 0 i=v(clk) > 0.9 ? 100u * (1 + 2 * (v(d) - pair * v(v3) - voff)) : -1m * (v(vdda) - v(xn))
.ends

{control}
.end
"""


def control_block():
    """The bench's own .control section, unchanged."""
    text = BENCH.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not match:
        raise ValueError(f"{BENCH} has no .control section")
    return match.group(0)


FIRING = "pwl(0 0 200n 0 200.1n 1.8 225n 1.8 225.1n 0 550n 0 550.1n 1.8 575n 1.8 575.1n 0)"


def run_search(tmp_path, pair_ratio=14.0, offset=0.02, clock=FIRING, full=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "search.sp"
    deck.write_text(STAND_IN.format(residue=RESIDUE, pair_ratio=pair_ratio, offset=offset, v3=V3,
                                    clock=clock, full=full,
                                    control=control_block()))
    print(f"running the integrator search on a stand-in, pair ratio {pair_ratio}, offset {offset} V")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


# the last three balances lie outside the start brackets, and the last pair is reversed
@pytest.mark.parametrize("pair_ratio, offset", [(14.0, 0.02), (10.0, -0.04), (16.5, 0.09), (14.0, -0.2),
                                                (14.0, 0.25), (-14.0, 0.05)])
def test_search_finds_a_known_balance(tmp_path, pair_ratio, offset):
    code, figures, log = run_search(tmp_path, pair_ratio, offset)
    assert code == 0, log[-2000:]
    assert figures["pair_ratio"] == pytest.approx(pair_ratio, rel=2e-3)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert figures["share_loss"] == pytest.approx(8 / 9, rel=1e-3)
    assert figures["gain"] == pytest.approx(pair_ratio * 8 / 9, rel=3e-3)
    assert figures["ntf_zero"] == pytest.approx(0.9, rel=1e-3)
    assert figures["kickback_mv"] == pytest.approx(10, rel=1e-2)
    assert figures["search_step_uv"] < 1000
    assert figures["search_step_uv"] * figures["search_distance_mv"] < 25e3


def test_mismatch_run_skips_the_zero_frames(tmp_path):
    code, figures, log = run_search(tmp_path, full=0)
    assert code == 0, log[-2000:]
    assert figures["pair_ratio"] == pytest.approx(14.0, rel=2e-3)
    assert figures["offset_mv"] == pytest.approx(20, abs=0.1)
    assert "ntf_zero" not in figures
    assert figures["kick_read_cm_mv"] == pytest.approx(10, rel=1e-2)
    assert abs(figures["kick_read_diff_mv"]) < 0.01


def test_balance_outside_the_bracket_fails(tmp_path):
    code, figures, log = run_search(tmp_path, offset=0.5)
    assert code != 0
    assert "gain" not in figures
    assert "outside its bracket" in log


def test_comparator_that_never_fires_fails(tmp_path):
    code, figures, log = run_search(tmp_path, clock="0")
    assert code != 0
    assert "gain" not in figures
    assert "did not fire" in log
