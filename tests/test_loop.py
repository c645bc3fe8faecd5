"""Noise-shaping loop tests."""
from pathlib import Path

import numpy as np
import pytest

from model.converter import sine_run, sndr_db
from model.linearity import static_linearity
from model.loop import noise_sources, run, sharing_variances
from model.ntf import measure_ntf
from model.parameters import Parameters
from model.spectrum import BAND, SAMPLE_RATE, sine
from model.transfer import LSB, ideal_code, ideal_level

CASES = Path(__file__).parent / "cases"
IDEAL = Parameters.ideal()

# unequal values everywhere, to catch a swapped or rescaled term
SKEWED = Parameters.ideal().replace(a=0.08, g=11.0, c1=700e-15, c2=120e-15, c3=1.1e-12,
                                    top_plate_gain=0.8, comparator_noise=3e-3, temperature=-40.0)


def band_integral(response):
    """Fraction of a white source's power that a response passes into the band."""
    frequency = np.linspace(0, 2 * np.pi * BAND / SAMPLE_RATE, 4001)
    return np.trapezoid(np.abs(response(np.exp(1j * frequency))) ** 2, frequency) / np.pi


def inband_noise(parameters, source):
    """In-band noise power, V^2 at the input, worked out from the NTF and the kT/C terms."""
    zero, pole, top = parameters.zero, parameters.pole, parameters.top_plate_gain
    shaped = band_integral(lambda z: (1 - zero / z) / (1 - pole / z))
    variances = sharing_variances(parameters)
    if source == "quantization":
        return LSB ** 2 / 12 * shaped
    if source == "sampling":
        return variances["sampling"] / top ** 2 * BAND / (SAMPLE_RATE / 2)
    if source == "comparator":
        return (parameters.comparator_noise / top) ** 2 * shaped
    per_frame = (parameters.a ** 2 * (variances["reset"] * (1 - parameters.share_loss) ** 2
                                      + variances["share_top"]) + variances["share_c3"])
    return per_frame * band_integral(lambda z: parameters.pair_ratio / top / z / (1 - pole / z))


def predicted_sndr(parameters, sources):
    noise = sum(inband_noise(parameters, source) for source in ["quantization"] + list(sources))
    return 10 * np.log10(np.mean(sine() ** 2) / noise)


def test_plain_sar_follows_the_ideal_code():
    plain = IDEAL.replace(g=0.0)
    table = np.loadtxt(CASES / "transfer.csv", delimiter=",", comments="#", ndmin=2)
    assert list(run(plain, table[:, 0], noise=False).codes) == [int(code) for code in table[:, 1]]

    # sweep every code, both edges included
    inputs = np.concatenate([np.linspace(-0.95, 0.95, 20001), [0.0, -1e-9, 1e-9, -0.9, 0.9]])
    codes = run(plain, inputs, noise=False).codes
    assert np.array_equal(codes, ideal_code(inputs))
    assert list(codes[-5:]) == [128, 127, 128, 0, 255]

    # the offset is the input at which the comparator balances
    balanced = run(plain.replace(offset=3.3 * LSB), inputs, noise=False).codes
    assert np.array_equal(balanced, ideal_code(inputs - 3.3 * LSB))


@pytest.mark.parametrize("a, g", [(0.1, 13.3), (0.08, 11.0), (0.12, 9.0), (0.15, 2.0)])
def test_ntf_of_a_known_loop(a, g):
    conversion = run(IDEAL.replace(a=a, g=g), sine(), noise=False)
    transfer = measure_ntf(conversion)
    print(f"a = {a}, g = {g}: zero {transfer.zero:.5f}, in-band gain {transfer.inband_gain:.5f}")
    assert transfer.zero == pytest.approx(1 - a, rel=0.01)
    assert transfer.inband_gain == pytest.approx(1 / (1 + g), rel=0.01)
    assert transfer.pole == pytest.approx(1 - a - a * g, abs=0.01)


def test_ntf_fit_ignores_weight_error():
    weights = (128.3, 63.8, 32.1, 15.9, 8.24, 4.12, 2.06, 1.03)
    transfer = measure_ntf(run(SKEWED.replace(weights=weights, dummy=1.03), sine(), noise=False))
    print(f"skewed weights: zero {transfer.zero:.5f}, in-band gain {transfer.inband_gain:.5f}")
    assert transfer.zero == pytest.approx(1 - SKEWED.a, rel=0.01)
    assert transfer.inband_gain == pytest.approx(1 / (1 + SKEWED.g), rel=0.01)


def test_swapped_a_misses_the_zero():
    # g must stay below 2/a - 1 for the swapped loop to run at all
    swapped = run(IDEAL.replace(a=0.9, g=1.0), sine(), noise=False)
    transfer = measure_ntf(swapped)
    print(f"a = 0.9 instead of 0.1: zero {transfer.zero:.4f}")
    assert abs(transfer.zero - 0.9) > 0.05 * 0.9
    assert transfer.zero == pytest.approx(0.1, abs=0.01)


def test_ntf_fit_survives_the_noise():
    transfer = measure_ntf(run(IDEAL, sine(), noise=True))
    assert transfer.zero == pytest.approx(0.9, rel=0.01)
    assert transfer.inband_gain == pytest.approx(1 / 14.3, rel=0.03)


def shaping_bound(parameters, block=8):
    """Largest 8-sample average error of the loop for a quantizer error in [-1, 0]."""
    impulse = np.zeros(400)
    impulse[0] = 1.0
    impulse[1:] = (parameters.pole - parameters.zero) * parameters.pole ** np.arange(399)
    averaged = np.convolve(impulse, np.ones(block) / block)
    return 0.5 * np.sum(np.abs(averaged)) + 0.5 * abs(np.sum(impulse))


def test_dc_block_averages_match_the_ideal_transfer():
    levels = np.linspace(-0.85, 0.85, 97)
    bound = shaping_bound(IDEAL)
    worst = {}
    for name, parameters in [("shaped", IDEAL), ("plain", IDEAL.replace(g=0.0))]:
        errors = []
        for level in levels:
            conversion = run(parameters, np.full(48, level), noise=False)
            averages = conversion.codes[16:].reshape(-1, 8).mean(axis=1)
            errors.append(np.max(np.abs(averages - ideal_level(level))))
        worst[name] = max(errors)
        print(f"{name} loop: worst 8-sample error {worst[name]:.3f} LSB against a bound of {bound:.3f}")
    assert worst["shaped"] <= bound
    assert bound < 0.3
    assert worst["plain"] > 0.9


def test_offset_is_divided_by_one_plus_g():
    # A sine spreads the quantizer error evenly, so its mean does not move with the offset.
    inputs = sine()
    for parameters in [IDEAL, SKEWED]:
        offset = 0.03
        quiet = run(parameters, inputs, noise=False).codes.mean()
        shifted = run(parameters.replace(offset=offset), inputs, noise=False).codes.mean()
        expected = -offset / parameters.top_plate_gain / LSB / (1 + parameters.g)
        print(f"g = {parameters.g}: offset moves the mean code by {shifted - quiet:.4f}, "
              f"expected {expected:.4f}")
        assert shifted - quiet == pytest.approx(expected, abs=0.01)

    # test mode shows the whole offset
    plain = IDEAL.replace(g=0.0)
    moved = (run(plain.replace(offset=-0.03), inputs, noise=False).codes.mean()
             - run(plain, inputs, noise=False).codes.mean())
    print(f"test mode: offset moves the mean code by {moved:.4f}")
    assert moved == pytest.approx(0.03 / LSB, abs=0.05)


def test_output_is_binary_while_the_residue_uses_the_cdac():
    # LSB array 5% heavy, far beyond the specification, to make the split obvious
    weights = IDEAL.weights[:4] + tuple(1.05 * weight for weight in IDEAL.weights[4:])
    heavy = IDEAL.replace(weights=weights, dummy=1.05)
    dac = static_linearity(heavy).dac
    level = 0.0321
    codes = run(heavy, np.full(8192, level), noise=False).codes[64:]
    print(f"mean code {codes.mean() - ideal_level(level):+.4f}, "
          f"mean CDAC level {dac[codes].mean() - ideal_level(level):+.4f} LSB from the input")
    # the loop holds the CDAC level on the input within its quantizer error over 1 + g
    tolerance = 1.1 / (1 + heavy.g)
    assert dac[codes].mean() == pytest.approx(ideal_level(level), abs=tolerance)
    assert codes.mean() - ideal_level(level) == pytest.approx(np.mean(codes - dac[codes]), abs=tolerance)
    assert np.mean(codes - dac[codes]) > 2 * tolerance


def test_top_plate_gain_leaves_a_quiet_loop_alone():
    inputs = sine()[:4096]
    reference = run(IDEAL, inputs, noise=False).codes
    assert np.array_equal(run(IDEAL.replace(top_plate_gain=0.7), inputs, noise=False).codes, reference)


def test_noise_switch():
    inputs = sine()[:2048]
    quiet = run(IDEAL, inputs, noise=False)
    assert np.array_equal(quiet.sampled_levels, quiet.levels)
    assert np.array_equal(run(IDEAL, inputs, noise=()).codes, quiet.codes)
    assert np.array_equal(run(IDEAL, inputs).codes, run(IDEAL, inputs, noise=True).codes)
    assert not np.array_equal(run(IDEAL, inputs).codes, quiet.codes)
    assert noise_sources("sharing") == {"sharing"}
    with pytest.raises(ValueError, match="unknown noise source"):
        run(IDEAL, inputs, noise=["sampling", "thermal"])


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        run(IDEAL, [])
    with pytest.raises(ValueError):
        run(IDEAL, [0.1, np.nan])
    with pytest.raises(ValueError):
        run(IDEAL, np.zeros((4, 4)))


def test_sampling_noise_is_kt_over_c1_per_side():
    for parameters in [IDEAL, SKEWED]:
        conversion = run(parameters, sine(), noise=["sampling"])
        noise = (conversion.sampled_levels - conversion.levels) * LSB
        kt = 1.380649e-23 * (parameters.temperature + 273.15)
        expected = 2 * kt / parameters.c1 / parameters.top_plate_gain ** 2
        print(f"sampling noise {np.var(noise):.4g} V^2 against {expected:.4g} V^2")
        assert np.var(noise) == pytest.approx(expected, rel=0.03)


def test_integrator_noise_of_both_sharings():
    # In test mode the codes ignore C3, so its noise is the only difference between two runs.
    for parameters in [IDEAL, SKEWED]:
        plain = parameters.replace(g=0.0)
        inputs = sine()
        difference = (run(plain, inputs, noise=["sharing"]).integrator
                      - run(plain, inputs, noise=False).integrator)[100:]
        kt = 1.380649e-23 * (parameters.temperature + 273.15)
        c1, c2, c3, a = parameters.c1, parameters.c2, parameters.c3, parameters.a
        on_c2 = kt * c1 / (c2 * (c1 + c2)) + kt / c2 * (c2 / (c1 + c2)) ** 2
        on_c3 = kt * c2 / (c3 * (c2 + c3))
        expected = 2 * (a ** 2 * on_c2 + on_c3) / (1 - (1 - a) ** 2)
        print(f"integrator noise {np.var(difference):.4g} V^2 against {expected:.4g} V^2")
        assert np.var(difference) == pytest.approx(expected, rel=0.05)


def test_sharing_noise_matches_the_budget():
    # the budget's integrator line, 6.8e-9 V^2 in band at ff_hot
    assert inband_noise(IDEAL, "sharing") == pytest.approx(6.8e-9, rel=0.02)
    assert inband_noise(IDEAL, "sampling") == pytest.approx(3.9e-10, rel=0.02)
    assert inband_noise(IDEAL, "comparator") == pytest.approx(4.2e-9, rel=0.02)
    assert inband_noise(IDEAL, "quantization") == pytest.approx(8.1e-10, rel=0.02)


@pytest.mark.parametrize("parameters", [IDEAL, SKEWED], ids=["ideal", "skewed"])
@pytest.mark.parametrize("source", ["sampling", "sharing", "comparator"])
def test_each_noise_source_against_its_prediction(parameters, source):
    measured = sndr_db(parameters, noise=[source])
    predicted = predicted_sndr(parameters, [source])
    print(f"{source}: {measured:.2f} dB, predicted {predicted:.2f} dB")
    assert measured == pytest.approx(predicted, abs=0.5)


def test_ideal_design_reaches_the_budget():
    quiet = sndr_db(IDEAL, noise=False)
    full = sndr_db(IDEAL)
    print(f"ideal design at 85 C: {full:.2f} dB, {quiet:.2f} dB with noise off")
    assert quiet == pytest.approx(86.0, abs=0.5)
    assert full == pytest.approx(predicted_sndr(IDEAL, ["sampling", "sharing", "comparator"]), abs=0.75)
    assert full == pytest.approx(74.0, abs=1.0)


def test_sndr_run_is_repeatable():
    first, spectrum = sine_run(IDEAL)
    second = sine_run(IDEAL)[0]
    assert np.array_equal(first.codes, second.codes)
    assert spectrum.signal_bin == 163
