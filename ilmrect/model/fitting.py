"""Shared pieces of the model fits"""

import math

import numpy as np

from ilmrect.model.sim import SimulationError


class FitError(SimulationError):
    """A fit that has no valid answer from its runs."""


def worst(residuals):
    """The residual of largest magnitude, with its sign."""
    values = [float(value) for value in residuals]
    if not values:
        raise FitError("no residuals to judge")
    if not all(math.isfinite(value) for value in values):
        raise FitError("a residual is not finite")
    return max(values, key=abs)


def softplus(z):
    z = np.asarray(z, dtype=float)
    return np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z)))
