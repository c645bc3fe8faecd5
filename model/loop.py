"""Noise-shaping SAR loop."""
from dataclasses import dataclass

import numpy as np

from model.transfer import BITS, CODES, LSB, ideal_level

NOISE_SOURCES = ("sampling", "sharing", "comparator")
SAMPLING_SEED = 2101
SHARING_SEED = 2102
COMPARATOR_SEED = 2103


@dataclass(frozen=True)
class Conversion:
    """One run of the loop.

    Levels are in code units (128 + vd/LSB): of the input as given, as sampled with its kT/C
    noise, and of the CDAC after the search. A quantizer error is the CDAC level less the level
    that the search was asked to resolve, input plus integrator less offset. The integrator
    holds v3 (V) at the start of each frame.
    """
    codes: np.ndarray
    levels: np.ndarray
    sampled_levels: np.ndarray
    dac_levels: np.ndarray
    quantizer_errors: np.ndarray
    integrator: np.ndarray


def noise_sources(noise):
    """The set of noise sources that a run draws: True for all, False for none, or names."""
    if noise is True:
        return frozenset(NOISE_SOURCES)
    if noise is False or noise is None:
        return frozenset()
    if isinstance(noise, str):
        noise = [noise]
    chosen = frozenset(noise)
    unknown = sorted(chosen - set(NOISE_SOURCES))
    if unknown:
        raise ValueError(f"unknown noise source {', '.join(unknown)}; known are {', '.join(NOISE_SOURCES)}")
    return chosen


def sharing_variances(parameters):
    """Differential kT/C variances, V^2, of each frame's sampling and charge sharing.

    A switch between two floating capacitors conserves their total charge, so it leaves kT times
    their series capacitance as charge noise. Per side, C3 therefore takes a kT/C3 from ns2 and
    C2 takes kT C1/(C2 (C1 + C2)) from ns1, not kT over the sum of the two.
    """
    kt, c1, c2, c3 = parameters.kt, parameters.c1, parameters.c2, parameters.c3
    return {
        "sampling": 2 * kt / c1,
        "reset": 2 * kt / c2,
        "share_top": 2 * kt * c1 / (c2 * (c1 + c2)),
        "share_c3": 2 * kt * c2 / (c3 * (c2 + c3)),
    }


def draw(seed, rms, shape):
    return rms * np.random.default_rng(seed).standard_normal(shape)


def run(parameters, inputs, noise=True):
    """Convert a differential input sequence (V), starting with C3 at vcm.

    The search resolves the sampled input plus pair_ratio * v3, which is g times the
    integrator voltage referred back through the first sharing. The residue on the top plate
    is then shared onto C2 (v2 = loss * residue) and C2 onto C3 (v3 = (1 - a) v3 + a v2).
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ValueError("the loop needs a non-empty sequence of inputs")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not finite")
    sources = noise_sources(noise)
    count = inputs.size
    variances = sharing_variances(parameters)
    top = parameters.top_plate_gain

    # draw the noise, one named stream per source
    sampled = inputs.copy()
    if "sampling" in sources:
        sampled += draw(SAMPLING_SEED, np.sqrt(variances["sampling"]), count) / top
    c2_noise = np.zeros(count)
    c3_noise = np.zeros(count)
    if "sharing" in sources:
        reset, share_top, share_c3 = draw(SHARING_SEED, 1.0, (3, count))
        c2_noise = (reset * np.sqrt(variances["reset"]) * (1 - parameters.share_loss)
                    + share_top * np.sqrt(variances["share_top"]))
        c3_noise = share_c3 * np.sqrt(variances["share_c3"])
    if "comparator" in sources:
        decision_noise = draw(COMPARATOR_SEED, parameters.comparator_noise / (top * LSB),
                              (count, BITS)).tolist()
    else:
        decision_noise = [[0.0] * BITS] * count

    # scale the CDAC to code units
    # The references set full scale and every unit samples the input, so the weights count
    # only as fractions of their sum.
    unit = CODES / (sum(parameters.weights) + parameters.dummy)
    weights = [unit * weight for weight in parameters.weights]
    bits = [1 << (BITS - 1 - index) for index in range(BITS)]

    # refer the top plate to code units
    levels = ideal_level(sampled)
    top_per_code = top * LSB
    integrator_weight = parameters.pair_ratio / top_per_code
    offset = parameters.offset / top_per_code
    residue_to_c2 = parameters.share_loss * top_per_code
    a = parameters.a
    keep = 1 - a

    codes = np.empty(count, dtype=int)
    dac_levels = np.empty(count)
    errors = np.empty(count)
    integrator = np.empty(count)
    v3 = 0.0
    level_list = levels.tolist()
    c2_list = c2_noise.tolist()
    c3_list = c3_noise.tolist()
    for n in range(count):
        level = level_list[n]
        noise_row = decision_noise[n]
        integrator[n] = v3

        # successive approximation on the sum of input and integrator
        target = level + integrator_weight * v3 - offset
        dac = 0.0
        code = 0
        for index in range(BITS):
            trial = dac + weights[index]
            if target - trial + noise_row[index] >= 0.0:
                dac = trial
                code |= bits[index]
        codes[n] = code
        dac_levels[n] = dac
        errors[n] = dac - target

        # share the residue onto C2, then C2 onto C3
        v2 = residue_to_c2 * (level - dac) + c2_list[n]
        v3 = keep * v3 + a * v2 + c3_list[n]

    return Conversion(codes=codes, levels=ideal_level(inputs), sampled_levels=levels,
                      dac_levels=dac_levels, quantizer_errors=errors, integrator=integrator)
