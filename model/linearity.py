"""Static linearity of the CDAC weights."""
from dataclasses import dataclass

import numpy as np

from model.transfer import BITS, CODES


@dataclass(frozen=True)
class Linearity:
    """Plain-SAR transfer of a set of weights, in LSB.

    Every array is indexed by code. transitions[c] is the input level (128 + vd/LSB) at which
    code c begins, dnl[c] is defined for codes 1 to 254 and inl[c] for codes 1 to 255, and the
    rest are NaN. dac[c] is the CDAC level that code c leaves behind, which the noise-shaping loop
    drives towards the input, so code - dac is the error that it cannot shape.
    """
    transitions: np.ndarray
    dac: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: tuple

    @property
    def worst_dnl(self):
        return float(np.nanmax(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.nanmax(np.abs(self.inl)))


def code_bits(code):
    return [(code >> (BITS - 1 - index)) & 1 for index in range(BITS)]


def static_linearity(parameters):
    """Transitions, DNL and INL of the plain SAR against the ideal code floor(128 + vd/LSB)."""
    unit = CODES / (sum(parameters.weights) + parameters.dummy)
    weights = np.array(parameters.weights) * unit

    # DAC level of every code, and the lowest level at which each bit would be cleared
    dac = np.zeros(CODES)
    upper = np.full(CODES, np.inf)
    for code in range(CODES):
        bits = code_bits(code)
        dac[code] = float(np.dot(bits, weights))
        above = 0.0
        for index, bit in enumerate(bits):
            if not bit:
                upper[code] = min(upper[code], above + weights[index])
            above += bit * weights[index]

    # Code c takes the inputs from its DAC level up to its lowest cleared-bit trial, and an empty
    # interval is a missing code. The intervals tile the input range because the search is monotonic.
    widths = np.maximum(upper - dac, 0.0)
    transitions = np.full(CODES, np.nan)
    transitions[1] = upper[0]
    for code in range(2, CODES):
        transitions[code] = transitions[code - 1] + widths[code - 1]
    codes = np.arange(CODES)
    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = widths[1:-1] - 1
    missing = tuple(int(code) for code in codes[1:-1] if widths[code] <= 0)
    return Linearity(transitions=transitions, dac=dac, dnl=dnl, inl=transitions - codes,
                     missing_codes=missing)
