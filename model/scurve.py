"""Comparator S-curve fit."""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

# two-sided 95% interval of a normal estimate
Z95 = 1.959964


class ScurveError(ValueError):
    pass


@dataclass(frozen=True)
class ScurveFit:
    sigma: float
    offset: float
    memory: float
    sigma_low: float
    sigma_high: float
    strobes: int

    @property
    def half_width(self):
        """Larger side of the 95% interval, relative to sigma."""
        return max(self.sigma - self.sigma_low, self.sigma_high - self.sigma) / self.sigma


def read_decisions(text, source="decisions"):
    """Strobe rows of input level in volts and decision 0 or 1, in strobe order."""
    levels, decisions = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ScurveError(f"{source} line {number}: expected a level and a decision, got {line!r}")
        try:
            level = float(fields[0])
        except ValueError:
            raise ScurveError(f"{source} line {number}: level {fields[0]!r} is not a number") from None
        if not math.isfinite(level):
            raise ScurveError(f"{source} line {number}: level {level} is not finite")
        if fields[1] not in ("0", "1"):
            raise ScurveError(f"{source} line {number}: decision {fields[1]!r} is not 0 or 1")
        levels.append(level)
        decisions.append(int(fields[1]))
    return np.array(levels), np.array(decisions)


def check(levels, decisions):
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise ScurveError(f"{levels.size} levels against {decisions.size} decisions")
    if not np.all(np.isfinite(levels)):
        raise ScurveError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ScurveError("a decision is not 0 or 1")
    distinct = np.unique(levels)
    if distinct.size < 5:
        raise ScurveError(f"{distinct.size} distinct levels, at least 5 needed")
    ones = np.array([decisions[levels == level].mean() for level in distinct])
    if not (np.any((ones > 0) & (ones < 1)) or (ones[0] == 0 and ones[-1] == 1)):
        raise ScurveError("the decisions never change with the level, so the S-curve has no edge")
    if ones[0] > 0.5 or ones[-1] < 0.5:
        raise ScurveError("the fraction of ones does not rise with the level, the polarity is swapped")
    return levels, decisions.astype(float)


def fit_scurve(levels, decisions, memory=True):
    """Maximum-likelihood normal CDF through the decisions, in strobe order.

    A decision is one with probability Phi((level - offset + memory * previous) / sigma), where
    previous is +1 or -1 for the decision before it, so a comparator that keeps a trace of its last
    decision is fitted rather than widened. The interval on sigma comes from the curvature of the
    likelihood in log sigma.
    """
    levels, decisions = check(levels, decisions)
    previous = np.concatenate([[0.0], 2 * decisions[:-1] - 1]) if memory else np.zeros_like(levels)
    scale = float(np.std(levels)) or 1.0

    def cost(p):
        offset, log_sigma, trace = p
        z = (levels / scale - offset + trace * previous) / math.exp(log_sigma)
        return -(np.sum(decisions * norm.logcdf(z)) + np.sum((1 - decisions) * norm.logcdf(-z)))

    start = [float(np.median(levels)) / scale, math.log(0.5), 0.0]
    best = minimize(cost, start, method="Nelder-Mead",
                    options={"xatol": 1e-8, "fatol": 1e-10, "maxiter": 20000})
    if not best.success:
        raise ScurveError(f"the S-curve fit did not converge: {best.message}")
    offset, log_sigma, trace = best.x
    if not memory:
        trace = 0.0

    # curvature in log sigma, with the other two parameters profiled
    step = 1e-3

    def profile(value):
        inner = minimize(lambda q: cost([q[0], value, q[1] if memory else 0.0]), [offset, trace],
                         method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12})
        return inner.fun

    curvature = (profile(log_sigma + step) - 2 * best.fun + profile(log_sigma - step)) / step ** 2
    if not curvature > 0:
        raise ScurveError("the S-curve likelihood has no maximum in sigma; the levels are too far apart")
    spread = Z95 / math.sqrt(curvature)
    if spread > 3:
        raise ScurveError(f"sigma is known only within a factor of {math.exp(spread):.3g}; too few strobes")
    sigma = math.exp(log_sigma) * scale
    return ScurveFit(sigma=sigma, offset=offset * scale, memory=trace * scale,
                     sigma_low=sigma * math.exp(-spread), sigma_high=sigma * math.exp(spread),
                     strobes=int(levels.size))


def ones_by_level(levels, decisions):
    """Each level with its strobe count and fraction of ones."""
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=float)
    return [(level, int(np.sum(levels == level)), float(decisions[levels == level].mean()))
            for level in np.unique(levels)]
