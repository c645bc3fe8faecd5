"""S-curve bench decisions and the noise record."""
import subprocess

import pytest

import noise.run as run
from model.extract import ExtractionError
from noise.scurve import decisions_from, noise_pwl


def test_decisions_follow_the_sign_and_count_slow_strobes():
    log = "decision0 = 1.79\ndecision1 = -1.8\ndecision2 = 0.004\n"
    decisions, slow = decisions_from(log, 3, 1.8)
    assert list(decisions) == [1, 0, 1]
    assert slow == [2]


@pytest.mark.parametrize("log", ["decision0 = 1.79\n", "decision0 = 1.79\ndecision1 = abc\n",
                                 "decision0 = 1.79\ndecision1 = 0\n"])
def test_a_missing_garbled_or_empty_decision_fails(log):
    with pytest.raises(ExtractionError):
        decisions_from(log, 2, 1.8)


def test_noise_samples_start_off_the_edge_and_return_to_zero():
    import numpy as np
    points = noise_pwl(np.random.default_rng(1), np.array([2e-9]), 100e-12)
    times = [time for time, _ in points]
    assert len(points) == 12
    assert points[0][1] == 0.0 and points[-1][1] == 0.0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert min(abs(time - 2e-9) for time in times) > 1e-12


def scurve_log(sources=True):
    lines = [f"{name} = 1.5" for name in run.FIGURES]
    lines += [f"scurve bench: check {name} tran 10.000 .noise 10.100 difference 1.00%" for name in run.CHECKS]
    lines += ["scurve bench: level   -8.000 mV: 167 strobes, 0.006 ones",
              "scurve bench: bias       xp, V", "scurve bench: tran       1.5501",
              "scurve bench: .noise     1.5501"]
    if sources:
        lines += ["scurve bench: source integrator pair, p side: 15 devices, 3.100 mV, 45.0%",
                  "scurve bench: source tail: 1 devices, 0.500 mV, 1.2%"]
    return "\n".join(lines) + "\n"


def fake_signoff(monkeypatch, tmp_path, sources=True):
    def fake_run(command, **_):
        corner = command[command.index("--corner") + 1]
        folder = tmp_path / corner / "spec" / run.BENCH / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(scurve_log(sources))
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(run.subprocess, "run", fake_run)


def test_noise_record_holds_the_split_and_the_bias_check(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path)
    results = [run.run_corner(corner, tmp_path) for corner in ["tt", "ff_hot"]]
    record = tmp_path / "record.md"
    run.write_record(record, "abc1234", results)
    text = record.read_text()
    print(text)
    assert "commit abc1234" in text
    assert "| integrator pair, p side | 15 | 3.100 (45.0) | 3.100 (45.0) |" in text
    assert "| ff_hot | Pair finger gm, n side, uS | 10.000 | 10.100 | 1.50 |" in text
    assert "## ff_hot" in text


def test_noise_record_refuses_a_log_without_the_split(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, sources=False)
    with pytest.raises(run.InputError, match="split"):
        run.run_corner("tt", tmp_path)
