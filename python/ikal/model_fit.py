# ==============================================================================
#  model_fit.py  --  third-order coefficient from a .dc transfer curve
# ==============================================================================

import math
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from ikal import rf

DEGREE     = 5
MIN_POINTS = 11
MIN_SIDE   = 5
MAX_EVALUATIONS = 2000

# A simulated curve leaves a fit residual near 1e-7 of its linear swing. One
# from a noisy or stepped source, or cut by a failed point, leaves far more.
RESIDUAL_LIMIT = 1e-4

# A sweep point counts as the centre within this fraction of the sweep step.
CENTRE_RTOL = 1e-3


class FitError(rf.RfError):
    """A transfer curve from which no a3 can be fitted."""


@dataclass(frozen=True)
class Fit:
    centre:   float
    output:   float
    a1:       float
    a2:       float
    a3:       float
    residual: float


# ------------------------------------------------------------------------------
#  Curve
# ------------------------------------------------------------------------------

def read_curve(path, output):
    """Sweep and output vector of a wrdata file from a .dc run."""
    sweep, vectors = rf.read_wrdata(path, (output,))
    values = vectors[output]
    if np.iscomplexobj(values):
        raise FitError(f"{path}: {output} is complex, not a .dc curve")
    return sweep, values


def _normalised(u, offset, gain, *terms):
    # y = y0 + a1 h (u + c2 u^2 + ... + c5 u^5), with u = (x - x0) / h
    shape = u.copy()
    for power, term in enumerate(terms, start=2):
        shape = shape + term * u ** power
    return offset + gain * shape


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

def fit_a3(sweep, values, centre):
    """Fit y(x) around centre; a2 and a3 are normalised to a1 (1/V, 1/V^2)."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if sweep.ndim != 1 or values.shape != sweep.shape:
        raise FitError("sweep and output must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values)) and math.isfinite(centre)):
        raise FitError("the curve or its centre is not finite")
    if sweep.size < MIN_POINTS:
        raise FitError(f"the curve has {sweep.size} points, fewer than {MIN_POINTS}")
    if np.any(np.diff(sweep) <= 0):
        raise FitError("the sweep is not strictly increasing")

    step = float(np.min(np.diff(sweep)))
    below = int(np.sum(sweep < centre - CENTRE_RTOL * step))
    above = int(np.sum(sweep > centre + CENTRE_RTOL * step))
    if min(below, above) < MIN_SIDE:
        raise FitError(f"the centre {centre:g} V has {below} points below and {above} above, "
                       f"fewer than {MIN_SIDE} on a side")

    half_span = float(min(centre - sweep[0], sweep[-1] - centre))
    u = (sweep - centre) / half_span
    start = np.polynomial.polynomial.polyfit(u, values, DEGREE)
    if start[1] == 0:
        raise FitError("the curve has no linear term")
    guess = [start[0], start[1], *(start[2:] / start[1])]

    # An exact curve leaves no residual to estimate a covariance from, which
    # curve_fit only warns about; the covariance is not used.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        try:
            found, _ = curve_fit(_normalised, u, values, p0=guess, maxfev=MAX_EVALUATIONS)
        except (RuntimeError, ValueError) as error:
            raise FitError(f"the fit did not converge: {' '.join(str(error).split())}") from None
    if not np.all(np.isfinite(found)):
        raise FitError("the fit did not converge: a coefficient is not finite")

    offset, gain, c2, c3, *_ = found
    residual = float(np.sqrt(np.mean((_normalised(u, *found) - values) ** 2)))
    swing = abs(gain)
    if swing == 0 or residual > RESIDUAL_LIMIT * swing:
        raise FitError(f"the fit leaves {residual:.3g} V rms against a linear swing of {swing:.3g} V, "
                       f"above {RESIDUAL_LIMIT:g} of it: the curve is noisy or broken")

    return Fit(centre=float(centre), output=float(offset), a1=float(gain / half_span),
               a2=float(c2 / half_span), a3=float(c3 / half_span ** 2), residual=residual)
