"""Gain and offset spread record."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spread"))
import run as spread  # noqa: E402

FIGURES = {"gain": 12.5, "pair_ratio": 14.2, "share_loss": 0.88, "offset_mv": 0.0, "kickback_mv": 17.5,
           "kick_read_cm_mv": 7.0, "kick_read_diff_mv": -0.05, "search_passes": 3}


def write_runs(folder, corner, gains, offsets, skip=()):
    """Run folders as signoff sim leaves them, one log a seed."""
    for seed, (gain, offset) in enumerate(zip(gains, offsets), start=1):
        run = folder / corner / "spec" / "integrator" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        if seed in skip:
            (run / "run.log").write_text("integrator bench: the search did not settle in ten passes\n")
            continue
        values = dict(FIGURES, gain=gain, offset_mv=offset, pair_ratio=gain / 0.88)
        (run / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def test_record_gives_the_spread_and_the_shares_outside(tmp_path):
    gains = [12.0, 13.0, 10.0, 12.5]
    offsets = [-10.0, 10.0, 100.0, 0.0]
    write_runs(tmp_path / "runs", "tt", gains, offsets)
    record = tmp_path / "spread.md"
    code = spread.main(["--reuse", "--corners", "tt", "--samples", "4", "--out", str(tmp_path / "runs"),
                        "--record", str(record), "--section", "trial"])
    text = record.read_text()
    assert code == 0
    assert "| 1.31 | 10 | 13 |" in text
    assert "1 of 4 seeds outside it (25.0%)" in text
    assert "1 of 4 seeds beyond the test-mode margin of 86.8 mV (25.0%)" in text


def test_seed_without_figures_is_listed_and_fails(tmp_path):
    write_runs(tmp_path / "runs", "tt", [12.0, 13.0, 12.5], [0.0, 5.0, -5.0], skip=(2,))
    record = tmp_path / "spread.md"
    code = spread.main(["--reuse", "--corners", "tt", "--samples", "3", "--out", str(tmp_path / "runs"),
                        "--record", str(record)])
    assert code == 1
    assert "seed 2: integrator bench: the search did not settle in ten passes" in record.read_text()


def test_new_section_keeps_the_others(tmp_path):
    record = tmp_path / "spread.md"
    for section, gain in [("first", 12.0), ("second", 13.0), ("first", 11.0)]:
        runs = tmp_path / f"runs_{section}_{gain}"
        write_runs(runs, "tt", [gain, gain + 0.2, gain - 0.2], [1.0, -1.0, 0.0])
        assert spread.main(["--reuse", "--corners", "tt", "--samples", "3", "--out", str(runs),
                            "--record", str(record), "--section", section]) == 0
    text = record.read_text()
    assert text.count("<!-- section first -->") == 1
    assert text.count("<!-- section second -->") == 1
    assert "| g | 11 |" in text and "| g | 13 |" in text and "| g | 12 |" not in text


def test_compare_finds_no_correlation_between_reordered_draws(tmp_path):
    record = tmp_path / "spread.md"
    gains = [12.0, 12.4, 12.8, 13.2, 13.6]
    offsets = [-40.0, -20.0, 0.0, 20.0, 40.0]
    for section, order in [("one", [0, 1, 2, 3, 4]), ("two", [2, 4, 0, 1, 3])]:
        runs = tmp_path / section
        write_runs(runs, "tt", [gains[i] for i in order], [offsets[i] for i in order])
        assert spread.main(["--reuse", "--corners", "tt", "--samples", "5", "--out", str(runs),
                            "--record", str(record), "--section", section]) == 0
    assert spread.main(["--compare", "one", "two", "--corners", "tt", "--record", str(record),
                        "--section", "both"]) == 0
    text = record.read_text()
    assert "| Offset, mV | 31.6 | 31.6 | 1.00 | 1.000 | -0.10 |" in text


@pytest.mark.parametrize("arguments, message", [
    (["--samples", "1"], "--samples must be at least 2"),
    (["--corners", "nokit"], "unknown corner 'nokit'"),
    (["--section", "two words"], "may hold letters"),
    (["--reuse", "--out", "no_such_folder"], "does not exist"),
])
def test_bad_input_is_refused(tmp_path, capsys, arguments, message):
    code = spread.main(arguments + ["--record", str(tmp_path / "spread.md")])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "spread.md").exists()


def test_compare_of_a_missing_section_is_refused(tmp_path, capsys):
    record = tmp_path / "spread.md"
    write_runs(tmp_path / "runs", "tt", [12.0, 13.0, 12.5], [0.0, 5.0, -5.0])
    spread.main(["--reuse", "--corners", "tt", "--samples", "3", "--out", str(tmp_path / "runs"),
                 "--record", str(record), "--section", "one"])
    before = record.read_text()
    assert spread.main(["--compare", "one", "nokit", "--corners", "tt", "--record", str(record)]) == 2
    assert "no section nokit" in capsys.readouterr().err
    assert record.read_text() == before
