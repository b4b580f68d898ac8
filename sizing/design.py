import itertools
import math

import numpy as np

from . import sweep
from .fit import fit_monomial
from .robust import RobustConstraint, ellipsoid_radius, solve

# TARGETS
TARGET = 800e6
CODE0_FAST_MAX = 790e6
CODE63_SLOW_MIN = 810e6
CODE32_FAST_MAX = 1.15e9
STEP_MIN = 6.25e6
STEP_MAX = 12e6
IREF = 20e-6
YIELD = 0.997
TOTAL_UNITS = (200, 300)
OVERDRIVE = (0.10, 0.30)
RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)

# LOCAL SPREADS
# Threshold, length and width spreads from the kit's mismatch library (sg13g2_moslv_mismatch.lib):
# sg13g2_lv_nmos_delvto_mm and sg13g2_lv_pmos_delvto_mm (V per sqrt(um2)),
# sg13g2_lv_{nmos,pmos}_dl_mm and _dw_mm (m).
AVT_N = 0.0039e-6
AVT_P = 0.0022e-6
SIGMA_L = 2e-9
SIGMA_W = 4e-9
UNCERTAIN = ("vth", "length", "width", "tox", "cj")

VARIABLES = ("weff", "l", "swn", "ratio", "unit", "base")
BOUNDS = {
    "weff": (sweep.WEFF[0], sweep.WEFF[-1]),
    "l": (sweep.LENGTH[0], sweep.LENGTH[-1]),
    "swn": (sweep.STARVE_WN[0], sweep.STARVE_WN[-1]),
    "ratio": (RATIOS[0], RATIOS[-1]),
    "unit": (IREF / 300, IREF / 50),
    "base": (10.0, 200.0),
}


class RingModel:
    """Monomial fits and perturbation sensitivities of one supply and temperature condition."""

    def __init__(self, data, starver, centre=None):
        self.condition = tuple(data["condition"])
        rows = [(point, value) for point, value in zip(data["points"], data["values"]) if value]
        self.dropped = len(data["points"]) - len(rows)
        inputs = [[p["weff"], p["l"], p["i"], p["swn"]] for p, _ in rows]
        names = ("weff", "l", "i", "swn")
        weights = None if centre is None else local_weights(inputs, centre)
        self.freq, self.freq_error = fit_monomial(inputs, [value[0] for _, value in rows], names, weights)
        self.idd, self.idd_error = fit_monomial(inputs, [value[1] for _, value in rows], names, weights)
        self.starver = starver
        self.coefficient = {}
        for kind, sigma in (("tox", sweep.SIGMA_TOX), ("cj", sweep.SIGMA_CJ)):
            pairs = [(a, b) for a, b in data["sensitivity"][kind] if a and b]
            if not pairs:
                raise RuntimeError(f"no {kind} perturbation result at {self.condition}")
            step = math.log(1 + sweep.PERTURB_SIGMAS * sigma)
            slope = np.mean([math.log(b[0] / a[0]) / step for a, b in pairs])
            self.coefficient[kind] = float(slope * sigma)

    def log_freq(self, weff, length, current, swn):
        return self.freq.log_value(np.log([weff, length, current, swn]))

    def spread(self, weff, length, current, swn):
        """Log-frequency change per sigma of each uncertain parameter."""
        a_length, a_width, a_current = self.freq.exponents[1], self.freq.exponents[0], self.freq.exponents[2]
        return np.array([
            a_current * current_spread(current, swn, self.starver),
            a_length * SIGMA_L / length,
            a_width * SIGMA_W * math.sqrt(2) / weff,
            self.coefficient["tox"],
            self.coefficient["cj"],
        ])


def local_weights(inputs, centre):
    """Gaussian weights in log space, one grid step wide, around the point centre.

    A single monomial misses how the current exponent bends with width, so the second
    pass fits each condition around the first solution.
    """
    steps = np.log([sweep.WEFF[1] / sweep.WEFF[0], sweep.LENGTH[1] / sweep.LENGTH[0],
                    sweep.CURRENT[-1] / sweep.CURRENT[0], sweep.STARVE_WN[1] / sweep.STARVE_WN[0]])
    distance = (np.log(inputs) - np.log(centre)) / steps
    return np.exp(-0.5 * np.sum(distance ** 2, axis=1))


def overdrive(current, swn, starver):
    vn = math.sqrt(current * sweep.STARVE_L / (starver["n"]["k"] * swn))
    vp = math.sqrt(current * sweep.STARVE_L / (starver["p"]["k"] * swn * sweep.STARVE_P_TO_N))
    return vn, vp


def current_spread(current, swn, starver):
    """Relative starving-current sigma from the diode-to-starver threshold mismatch.

    The diode is shared and the five starvers average, hence the factor sqrt(1 + 1/5).
    The ring follows the mean of the NMOS and PMOS currents.
    """
    vn, vp = overdrive(current, swn, starver)
    area_n = swn * sweep.STARVE_L
    area_p = swn * sweep.STARVE_P_TO_N * sweep.STARVE_L
    share = math.sqrt(1 + 1 / 5)
    relative_n = 2 * share * AVT_N / math.sqrt(area_n) / vn
    relative_p = 2 * share * AVT_P / math.sqrt(area_p) / vp
    return 0.5 * math.hypot(relative_n, relative_p)


class Program:
    def __init__(self, models, nominal):
        self.models = models
        self.nominal = nominal
        self.radius = ellipsoid_radius(YIELD, len(UNCERTAIN))

    @staticmethod
    def unpack(y):
        return dict(zip(VARIABLES, np.exp(y)))

    @staticmethod
    def current(x, code):
        return x["ratio"] * (x["base"] + code) * x["unit"]

    def log_edges(self, model, x, code):
        current = self.current(x, code)
        centre = model.log_freq(x["weff"], x["l"], current, x["swn"])
        width = self.radius * np.linalg.norm(model.spread(x["weff"], x["l"], current, x["swn"]))
        return centre - width, centre + width

    def landing_units(self, model, x, side):
        """DAC units where the slow (side 0) or fast (side 1) edge crosses the target."""
        reference = self.current(x, 32)
        edge = self.log_edges(model, x, 32)[side]
        exponent = model.freq.exponents[2]
        current = reference * math.exp((math.log(TARGET) - edge) / exponent)
        return current / (x["ratio"] * x["unit"])

    @staticmethod
    def step(model, units):
        return TARGET * ((1 + 1 / units) ** model.freq.exponents[2] - 1)

    def constraints(self):
        out = []
        for model in self.models:
            def edge(code, side, model=model):
                return lambda y: self.log_edges(model, self.unpack(y), code)[side]
            fast0, slow63, fast32 = edge(0, 1), edge(63, 0), edge(32, 1)
            out.append(lambda y, f=fast0: f(y) - math.log(CODE0_FAST_MAX))
            out.append(lambda y, f=slow63: math.log(CODE63_SLOW_MIN) - f(y))
            out.append(lambda y, f=fast32: f(y) - math.log(CODE32_FAST_MAX))
            for side in (0, 1):
                def step(y, model=model, side=side):
                    return self.step(model, self.landing_units(model, self.unpack(y), side))
                out.append(lambda y, s=step: math.log(STEP_MIN) - math.log(s(y)))
                out.append(lambda y, s=step: math.log(s(y)) - math.log(STEP_MAX))

        def units(y):
            x = self.unpack(y)
            return IREF / x["unit"] + x["base"] + 63

        def drive(y):
            x = self.unpack(y)
            return overdrive(self.current(x, 63), x["swn"], self.nominal.starver)[0]

        out.append(lambda y: TOTAL_UNITS[0] - units(y))
        out.append(lambda y: units(y) - TOTAL_UNITS[1])
        out.append(lambda y: math.log(OVERDRIVE[0]) - math.log(drive(y)))
        out.append(lambda y: math.log(drive(y)) - math.log(OVERDRIVE[1]))
        return out

    def supply_current(self, x):
        ring = self.nominal.idd.value([x["weff"], x["l"], self.current(x, 63), x["swn"]])
        return IREF + 2 * (x["base"] + 63) * x["unit"] + ring

    def objective(self, y):
        return math.log(self.supply_current(self.unpack(y)))

    def solve(self, fixed=None):
        fixed = fixed or {}
        bounds = [(math.log(fixed[name]),) * 2 if name in fixed else tuple(np.log(BOUNDS[name]))
                  for name in VARIABLES]
        starts = [np.mean(bounds, axis=1)]
        starts.append(np.array([b[0] + 0.75 * (b[1] - b[0]) for b in bounds]))
        best = None
        for start in starts:
            y, value, feasible, violation = solve(self.objective, [], bounds, self.radius,
                                                  start=start, plain=self.constraints())
            if feasible and (best is None or value < best[1]):
                best = (y, value)
        return best

    def discrete(self, relaxed):
        x = self.unpack(relaxed)
        best = None
        references = range(max(1, int(IREF / x["unit"]) - 4), int(IREF / x["unit"]) + 5)
        bases = range(max(1, int(x["base"]) - 4), int(x["base"]) + 5)
        nearest = np.argmin(np.abs(np.log(np.array(RATIOS) / x["ratio"])))
        ratios = RATIOS[max(0, nearest - 1):nearest + 2]
        for ratio, reference, base in itertools.product(ratios, references, bases):
            found = self.solve({"ratio": ratio, "unit": IREF / reference, "base": float(base)})
            if found and (best is None or found[1] < best[1]):
                best = (found[0], found[1], reference, base)
        return best

    def margins(self, x):
        violations = [f(np.log([x[name] for name in VARIABLES])) for f in self.constraints()]
        return max(violations)

    def report(self, x):
        lines = {}
        for code in (0, 32, 63):
            current = self.current(x, code)
            nominal = math.exp(self.nominal.log_freq(x["weff"], x["l"], current, x["swn"]))
            slow = min(math.exp(self.log_edges(m, x, code)[0]) for m in self.models)
            fast = max(math.exp(self.log_edges(m, x, code)[1]) for m in self.models)
            lines[f"f_code{code}_nominal_mhz"] = nominal / 1e6
            lines[f"f_code{code}_slowest_mhz"] = slow / 1e6
            lines[f"f_code{code}_fastest_mhz"] = fast / 1e6
        landing = [self.landing_units(m, x, side) for m in self.models for side in (0, 1)]
        steps = [self.step(m, self.landing_units(m, x, side)) for m in self.models for side in (0, 1)]
        lines["landing_units_min"] = min(landing)
        lines["landing_units_max"] = max(landing)
        lines["landing_step_min_mhz"] = min(steps) / 1e6
        lines["landing_step_max_mhz"] = max(steps) / 1e6
        return lines
