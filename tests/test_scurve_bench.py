"""Decision reading of the S-curve bench."""
import pytest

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
