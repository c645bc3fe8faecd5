"""Noise transfer from a loop run."""
from dataclasses import dataclass

import numpy as np

# skip the start-up of the integrator before fitting
SETTLING_SAMPLES = 64


@dataclass(frozen=True)
class NoiseTransfer:
    zero: float
    pole: float
    inband_gain: float
    fit_residual: float


def measure_ntf(conversion, skip=SETTLING_SAMPLES):
    """First-order NTF fitted from a run's loop error and its quantizer's own error.

    The loop error e = CDAC level - sampled level and the quantizer error q obey
    e[n] - q[n] = pole e[n-1] - zero q[n-1] + constant in a first-order loop, which a least-squares
    fit solves for. The CDAC level is used rather than the code, because the weight error
    reaches the code outside the loop. Noise on C3 is not part of q and shows up in the residual.
    """
    error = np.asarray(conversion.dac_levels, dtype=float) - np.asarray(conversion.sampled_levels)
    quantizer = np.asarray(conversion.quantizer_errors, dtype=float)
    if error.shape != quantizer.shape or error.ndim != 1:
        raise ValueError("the run's CDAC levels, sampled levels and quantizer errors differ in length")
    if error.size < skip + 16:
        raise ValueError(f"{error.size} samples are too few to fit an NTF after {skip} settling samples")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(quantizer))):
        raise ValueError("the run holds a value that is not finite")
    error = error[skip:]
    quantizer = quantizer[skip:]

    # solve for pole, zero and a constant
    basis = np.column_stack([error[:-1], -quantizer[:-1], np.ones(error.size - 1)])
    target = error[1:] - quantizer[1:]
    solution, _, rank, _ = np.linalg.lstsq(basis, target, rcond=None)
    if rank < 3:
        raise ValueError("the run does not excite the loop enough to fit its NTF")
    pole, zero, _ = solution
    residual = float(np.sqrt(np.mean((basis @ solution - target) ** 2)))
    if abs(1 - pole) < 1e-12:
        raise ValueError("the fitted pole sits at DC, so the in-band gain is unbounded")
    return NoiseTransfer(zero=float(zero), pole=float(pole),
                         inband_gain=float((1 - zero) / (1 - pole)), fit_residual=residual)
