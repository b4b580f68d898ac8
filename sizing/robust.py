from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.optimize import minimize
from scipy.stats import chi2


def ellipsoid_radius(yield_bound, dimensions):
    """sqrt(gamma) with F_chi2(gamma; dimensions) = yield_bound."""
    return float(np.sqrt(chi2.ppf(yield_bound, dimensions)))


@dataclass
class RobustConstraint:
    """nominal(y) + radius * ||spread(y)|| <= 0, in log variables.

    For a monomial with log-linear perturbations nominal is affine in y and spread is the
    vector of its perturbation coefficients, one per standard-normal uncertain parameter,
    so the supremum over the ellipsoid is exactly the norm term.
    """

    nominal: Callable
    spread: Callable
    name: str = ""

    def worst(self, y, radius):
        return float(self.nominal(y) + radius * np.linalg.norm(self.spread(y)))


def affine_constraint(a, b, g, h, name=""):
    a, g, h = np.asarray(a, float), np.asarray(g, float), np.asarray(h, float)
    return RobustConstraint(lambda y: a @ y + b, lambda y: g @ y + h, name)


def solve(objective, constraints, bounds, radius, start=None, plain=()):
    """Minimise objective(y) subject to every robust constraint and plain constraints <= 0.

    A plain constraint may return a vector, every element of which must be <= 0.
    """
    bounds = np.asarray(bounds, float)
    if start is None:
        start = bounds.mean(axis=1)
    scipy_constraints = [
        {"type": "ineq", "fun": (lambda y, c=c: -c.worst(y, radius))} for c in constraints
    ] + [{"type": "ineq", "fun": (lambda y, f=f: -np.atleast_1d(f(y)))} for f in plain]
    result = minimize(
        objective, np.asarray(start, float), method="SLSQP", bounds=bounds,
        constraints=scipy_constraints, options={"maxiter": 500, "ftol": 1e-12},
    )
    violation = max([c.worst(result.x, radius) for c in constraints]
                    + [float(np.max(f(result.x))) for f in plain] + [0.0])
    return result.x, float(result.fun), bool(result.success) and violation < 1e-6, violation
