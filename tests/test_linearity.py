"""CDAC linearity tests."""
import numpy as np
import pytest

from model.linearity import static_linearity
from model.loop import run
from model.parameters import Parameters
from model.transfer import LSB, ideal_level

IDEAL = Parameters.ideal()
BINARY = IDEAL.weights


def with_weights(msb=None, lsb_array=None):
    weights = list(BINARY)
    dummy = IDEAL.dummy
    if msb is not None:
        weights[0] = msb
    if lsb_array is not None:
        weights[4:] = [weight * lsb_array for weight in weights[4:]]
        dummy *= lsb_array
    return IDEAL.replace(weights=tuple(weights), dummy=dummy)


def ramp_transitions(parameters, points=400001):
    """Transitions of the plain-SAR loop found on a dense ramp."""
    inputs = np.linspace(-0.95, 0.95, points)
    codes = run(parameters.replace(g=0.0), inputs, noise=False).codes
    levels = ideal_level(inputs)
    return np.array([levels[np.argmax(codes >= code)] for code in range(1, 256)])


def test_binary_weights_are_ideal():
    result = static_linearity(IDEAL)
    assert np.array_equal(result.transitions[1:], np.arange(1, 256))
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[255]) and np.isnan(result.inl[0])
    assert result.worst_dnl == 0 and result.worst_inl == 0
    assert result.missing_codes == ()


def test_heavy_msb_widens_code_127():
    # 130 + 127 + 1 units span full scale, so one unit is 256/258 LSB
    result = static_linearity(with_weights(msb=130.0))
    unit = 256 / 258
    assert result.transitions[128] == pytest.approx(130 * unit)
    assert result.inl[128] == pytest.approx(130 * unit - 128)
    assert result.dnl[127] == pytest.approx(3 * unit - 1)
    assert result.worst_dnl == pytest.approx(3 * unit - 1)
    assert result.missing_codes == ()


def test_light_msb_loses_codes_126_and_127():
    result = static_linearity(with_weights(msb=126.0))
    assert result.missing_codes == (126, 127)
    assert result.dnl[126] == pytest.approx(-1) and result.dnl[127] == pytest.approx(-1)
    assert result.transitions[126] == result.transitions[127] == result.transitions[128]


@pytest.mark.parametrize("parameters", [with_weights(msb=130.0), with_weights(msb=126.0),
                                        with_weights(lsb_array=1.003), with_weights(lsb_array=0.97)],
                         ids=["heavy msb", "light msb", "lsb array +0.3%", "lsb array -3%"])
def test_transitions_match_the_loop(parameters):
    step = 1.9 / 400000 / LSB
    measured = ramp_transitions(parameters)
    worst = np.max(np.abs(measured - static_linearity(parameters).transitions[1:]))
    print(f"worst transition difference {worst:.5f} LSB against a ramp step of {step:.5f}")
    assert worst <= step


def test_lsb_array_error_shows_in_the_inl():
    result = static_linearity(with_weights(lsb_array=1.003))
    print(f"0.3% heavy LSB array: DNL {result.worst_dnl:.4f}, INL {result.worst_inl:.4f} LSB")
    assert 0.035 < result.worst_inl < 0.05
    assert 0.035 < result.worst_dnl < 0.05
