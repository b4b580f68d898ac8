import math

import numpy as np

from . import sweep
from .fit import fit_monomial
from .robust import ellipsoid_radius, solve

# TARGETS
TARGET = 800e6
CODE0_FAST_MAX = 790e6
CODE63_SLOW_MIN = 810e6
CODE32_FAST_MAX = 1.15e9
STEP_MIN = 6.25e6
STEP_MAX = 12e6
IREF = 20e-6
YIELD = 0.997
MAX_UNITS = 130  # ref + base + 63, one transistor each in the whole-circuit transient
RATIO_STEP = 0.01

UNCERTAIN = tuple(sweep.PROCESS)
VARIABLES = ("weff", "l", "swn", "ratio", "unit", "base")
BOUNDS = {
    "weff": (sweep.WEFF[0], sweep.WEFF[-1]),
    "l": (sweep.LENGTH[0], sweep.LENGTH[-1]),
    "swn": (sweep.STARVE_WN[0], sweep.STARVE_WN[-1]),
    "ratio": (0.25, 2.0),
    "unit": (IREF / 60, IREF / 4),
    "base": (4.0, 100.0),
}
# The circuits' hand first cut. Its mirror ratio is the starver current over
# IOUT at tt and code 0 from an operating point, 1.19 where the widths say 0.5.
FIRST_CUT = dict(sweep.FIRST_CUT, ratio=1.19, unit=IREF / 32, base=24.0)


class RingModel:
    """Monomial fits and process sensitivities of one supply and temperature condition."""

    def __init__(self, data):
        self.condition = tuple(data["condition"])
        rows = [(point, value) for point, value in zip(data["points"], data["values"]) if value]
        self.dropped = len(data["points"]) - len(rows)
        if self.dropped > len(data["points"]) // 4:
            raise RuntimeError(f"{self.dropped} sweep points failed at {self.condition}")
        inputs = [[p["weff"], p["l"], p["i"], p["swn"]] for p, _ in rows]
        names = ("weff", "l", "i", "swn")
        self.freq, self.freq_error = fit_monomial(inputs, [value[0] for _, value in rows], names)
        self.idd, self.idd_error = fit_monomial(inputs, [value[1] for _, value in rows], names)
        probes = sorted((float(current), np.asarray(row)) for current, row in data["sensitivity"].items())
        self.probe_log_current = np.log([current for current, _ in probes])
        self.probe_rows = np.array([row for _, row in probes])

    @property
    def exponent(self):
        return float(self.freq.exponents[2])

    def log_freq(self, weff, length, current, swn):
        return self.freq.log_value(np.log([weff, length, current, swn]))

    def spread(self, current):
        """d log f per sigma of each process group, linear in log current between the probes.

        The kit's global multipliers are not geometric deltas of W and L, so OPERA's design
        variable perturbation is replaced by measured sensitivities at the first cut.
        """
        low, high = self.probe_log_current
        clipped = min(max(current, sweep.CURRENT[0]), sweep.CURRENT[-1])
        weight = (math.log(clipped) - low) / (high - low)
        return (1 - weight) * self.probe_rows[0] + weight * self.probe_rows[1]


class Program:
    def __init__(self, models, nominal):
        self.models = models
        self.nominal = nominal
        self.radius = ellipsoid_radius(YIELD, len(UNCERTAIN))

    @staticmethod
    def unpack(y):
        return dict(zip(VARIABLES, np.exp(y)))

    @staticmethod
    def pack(x):
        return np.log([x[name] for name in VARIABLES])

    @staticmethod
    def current(x, code):
        return x["ratio"] * (x["base"] + code) * x["unit"]

    def log_edges(self, model, x, current):
        centre = model.log_freq(x["weff"], x["l"], current, x["swn"])
        width = self.radius * np.linalg.norm(model.spread(current))
        return centre - width, centre + width

    def landing_units(self, model, x, side):
        """Starving current, in units, at which the slow (0) or fast (1) edge crosses the target."""
        current = self.current(x, 32)
        for _ in range(4):
            edge = self.log_edges(model, x, current)[side]
            current *= math.exp((math.log(TARGET) - edge) / model.exponent)
        return current / (x["ratio"] * x["unit"])

    @staticmethod
    def step(model, units):
        """f ~ I^a, so one unit moves f by a f / units at the target."""
        return model.exponent * TARGET / units

    def named_constraints(self, x):
        """Every constraint as log(value / limit), feasible when <= 0."""
        out = []
        for model in self.models:
            name = sweep.condition_name(model.condition)
            out.append((f"code0_fastest_{name}",
                        self.log_edges(model, x, self.current(x, 0))[1] - math.log(CODE0_FAST_MAX)))
            out.append((f"code63_slowest_{name}",
                        math.log(CODE63_SLOW_MIN) - self.log_edges(model, x, self.current(x, 63))[0]))
            out.append((f"code32_fastest_{name}",
                        self.log_edges(model, x, self.current(x, 32))[1] - math.log(CODE32_FAST_MAX)))
            for side, label in ((0, "slow"), (1, "fast")):
                step = self.step(model, self.landing_units(model, x, side))
                out.append((f"step_min_{label}_{name}", math.log(STEP_MIN) - math.log(step)))
                out.append((f"step_max_{label}_{name}", math.log(step) - math.log(STEP_MAX)))
        return out + self.hard_constraints(x)

    def hard_constraints(self, x):
        """Limits that the least-violating design must still meet."""
        units = IREF / x["unit"] + x["base"] + 63
        # The fits hold only over the swept currents, so every code stays inside them.
        return [
            ("dac_units", math.log(units) - math.log(MAX_UNITS)),
            ("fit_range_code0", math.log(sweep.CURRENT[0]) - math.log(self.current(x, 0))),
            ("fit_range_code63", math.log(self.current(x, 63)) - math.log(sweep.CURRENT[-1])),
        ]

    def constraint_vector(self, y):
        return np.array([value for _, value in self.named_constraints(self.unpack(y))])

    def supply_current(self, x):
        """Reference, DAC output and its copy into the NMOS diode, and the ring at code 63."""
        output = (x["base"] + 63) * x["unit"]
        ring = self.nominal.idd.value([x["weff"], x["l"], self.current(x, 63), x["swn"]])
        return IREF + (1 + x["ratio"]) * output + ring

    def objective(self, y):
        return math.log(self.supply_current(self.unpack(y)))

    def bounds(self):
        return [tuple(np.log(BOUNDS[name])) for name in VARIABLES]

    def starts(self):
        bounds = self.bounds()
        yield self.pack(FIRST_CUT)
        for fraction in (0.5, 0.25, 0.75):
            yield np.array([low + fraction * (high - low) for low, high in bounds])

    def solve(self):
        """Cheapest point that meets every constraint, or None."""
        best = None
        for start in self.starts():
            y, value, feasible, _ = solve(self.objective, [], self.bounds(), self.radius,
                                          start=start, plain=[self.constraint_vector])
            if feasible and (best is None or value < best[1]):
                best = (y, value)
        return best

    def solve_elastic(self):
        """Point of least worst violation (log units), with supply current as a small tie-break."""
        bounds = self.bounds() + [(-2.0, 2.0)]
        hard = len(self.hard_constraints(FIRST_CUT))

        def relaxed(z):
            vector = self.constraint_vector(z[:-1])
            vector[:-hard] -= z[-1]
            return vector

        plain = [relaxed]
        best = None
        for start in self.starts():
            z0 = np.append(start, max(self.constraint_vector(start)))
            z, _, _, _ = solve(lambda z: z[-1] + 1e-3 * self.objective(z[:-1]), [], bounds,
                               self.radius, start=z0, plain=plain)
            worst = max(self.constraint_vector(z[:-1]))
            if best is None or worst < best[1]:
                best = (z[:-1], worst)
        return best

    def margin(self, x):
        return max(value for _, value in self.named_constraints(x))

    def discrete(self, relaxed):
        """Rounded geometry, integer unit counts and a mirror ratio on a 0.01 grid.

        Feasible candidates are ranked by supply current, otherwise by worst violation.
        """
        x = self.unpack(relaxed)
        wn = round(x["weff"] / (1 + sweep.P_TO_N) / 0.01e-6) * 0.01e-6
        geometry = {
            "weff": wn * (1 + sweep.P_TO_N),
            "l": round(x["l"] / 0.01e-6) * 0.01e-6,
            "swn": round(x["swn"] / 0.05e-6) * 0.05e-6,
        }
        starve_unit = x["ratio"] * x["unit"]
        centre_reference = round(IREF / x["unit"])
        centre_base = round(x["base"])
        best = None
        for reference in range(max(1, centre_reference - 6), centre_reference + 7):
            for base in range(max(1, centre_base - 6), centre_base + 7):
                unit = IREF / reference
                middle = round(starve_unit / unit / RATIO_STEP)
                for tick in range(middle - 4, middle + 5):
                    ratio = tick * RATIO_STEP
                    if not BOUNDS["ratio"][0] <= ratio <= BOUNDS["ratio"][1]:
                        continue
                    trial = dict(geometry, ratio=ratio, unit=unit, base=float(base))
                    hard = max(value for _, value in self.hard_constraints(trial))
                    key = (max(hard, 0.0), max(self.margin(trial), 0.0), self.supply_current(trial))
                    if best is None or key < best[0]:
                        best = (key, trial, reference, base)
        if best[0][0] > 0:
            raise RuntimeError("no integer unit counts meet the DAC unit budget and the fit range")
        return best[1:]

    def report(self, x):
        lines = {}
        for code in (0, 32, 63):
            current = self.current(x, code)
            nominal = math.exp(self.nominal.log_freq(x["weff"], x["l"], current, x["swn"]))
            slow = min(math.exp(self.log_edges(m, x, current)[0]) for m in self.models)
            fast = max(math.exp(self.log_edges(m, x, current)[1]) for m in self.models)
            lines[f"f_code{code}_nominal_mhz"] = nominal / 1e6
            lines[f"f_code{code}_slowest_mhz"] = slow / 1e6
            lines[f"f_code{code}_fastest_mhz"] = fast / 1e6
        landing = [self.landing_units(m, x, side) for m in self.models for side in (0, 1)]
        steps = [self.step(m, self.landing_units(m, x, side)) for m in self.models for side in (0, 1)]
        lines["landing_code_min"] = min(landing) - x["base"]
        lines["landing_code_max"] = max(landing) - x["base"]
        lines["landing_step_min_mhz"] = min(steps) / 1e6
        lines["landing_step_max_mhz"] = max(steps) / 1e6
        return lines
