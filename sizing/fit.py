import numpy as np


class Monomial:
    """y = exp(constant) * prod(x_i ** exponents_i), fitted by least squares in log space."""

    def __init__(self, constant, exponents, names):
        self.constant = float(constant)
        self.exponents = np.asarray(exponents, dtype=float)
        self.names = tuple(names)

    def log_value(self, log_x):
        return self.constant + self.exponents @ np.asarray(log_x, dtype=float)

    def value(self, x):
        return float(np.exp(self.log_value(np.log(x))))


def fit_monomial(inputs, outputs, names, weights=None):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 2 or len(inputs) != len(outputs):
        raise ValueError("inputs must be a 2-D array with one row per output")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("monomial fit needs positive data")
    if len(outputs) <= inputs.shape[1] + 1:
        raise ValueError("too few points for a monomial fit")
    weights = np.ones(len(outputs)) if weights is None else np.asarray(weights, dtype=float)
    matrix = np.column_stack([np.ones(len(outputs)), np.log(inputs)])
    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(matrix * root[:, None], np.log(outputs) * root, rcond=None)
    model = Monomial(coefficients[0], coefficients[1:], names)
    residual = matrix @ coefficients - np.log(outputs)
    relative = np.abs(np.expm1(residual))
    error = {
        "rms": float(np.sqrt(np.average(residual ** 2, weights=weights))),
        "max": float(np.max(relative[weights >= 0.5 * weights.max()])),
    }
    return model, error

