"""S-curve fit of the comparator noise record."""
import numpy as np
import pytest

from model.scurve import ScurveError, fit_scurve, read_decisions


def synthetic(sigma, offset, memory=0.0, strobes=4000, seed=3):
    generator = np.random.default_rng(seed)
    steps = np.array([-2.0, -1.2, -0.6, 0.0, 0.6, 1.2, 2.0]) * sigma + offset
    levels = generator.permutation(np.resize(steps, strobes))
    decisions = np.zeros(strobes, dtype=int)
    previous = 0.0
    for k, level in enumerate(levels):
        decisions[k] = level - offset + memory * previous + sigma * generator.standard_normal() > 0
        previous = 2 * decisions[k] - 1
    return levels, decisions


@pytest.mark.parametrize("sigma, offset", [(5e-3, 1.5e-3), (5e-3, -1.5e-3), (12e-3, 0.0)])
def test_fit_finds_a_known_sigma_and_offset_of_either_sign(sigma, offset):
    fit = fit_scurve(*synthetic(sigma, offset))
    print(f"sigma {fit.sigma:.4g} in {fit.sigma_low:.4g} to {fit.sigma_high:.4g}, offset {fit.offset:.4g}")
    assert fit.sigma == pytest.approx(sigma, rel=0.08)
    assert fit.offset == pytest.approx(offset, abs=0.15 * sigma)
    assert fit.sigma_low < sigma < fit.sigma_high
    assert fit.half_width < 0.08


def test_fit_separates_the_memory_of_the_last_decision():
    sigma, memory = 5e-3, 2e-3
    fit = fit_scurve(*synthetic(sigma, 0.0, memory=memory))
    assert fit.memory == pytest.approx(memory, abs=0.5e-3)
    assert fit.sigma == pytest.approx(sigma, rel=0.08)


def test_a_swapped_polarity_fails():
    levels, decisions = synthetic(5e-3, 0.0)
    with pytest.raises(ScurveError, match="polarity"):
        fit_scurve(levels, 1 - decisions)


def test_decisions_that_never_change_fail():
    levels, _ = synthetic(5e-3, 0.0, strobes=200)
    with pytest.raises(ScurveError):
        fit_scurve(levels, np.ones(levels.size, dtype=int))


def test_too_few_levels_fail():
    with pytest.raises(ScurveError, match="distinct levels"):
        fit_scurve([0.0, 1e-3, 0.0, 1e-3], [0, 1, 1, 0])


def test_unequal_lengths_fail():
    with pytest.raises(ScurveError):
        fit_scurve([0.0, 1e-3, 2e-3], [0, 1])


def test_read_decisions_reads_rows_in_order():
    levels, decisions = read_decisions("# level decision\n-0.002 0\n0.001 1\n\n0.0 1\n")
    assert list(levels) == [-0.002, 0.001, 0.0]
    assert list(decisions) == [0, 1, 1]


@pytest.mark.parametrize("text", ["0.001\n", "0.001 2\n", "abc 1\n", "0.001 1 7\n", "nan 1\n"])
def test_read_decisions_refuses_a_garbled_row(text):
    with pytest.raises(ScurveError):
        read_decisions(text)
