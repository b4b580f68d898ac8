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
STEP_MIN = 4.5e6
STEP_MAX = 12e6
IREF = 20e-6
YIELD = 0.997
RATIO_STEP = 0.01

# DAC headroom at the slow corner: the output node sits at VDD minus the PMOS diode's VSG.
SLOW_SUPPLY = 1.08
DAC_HEADROOM = 0.30

# The DAC array is drawn as 2u/2u units in one common-centroid block with a dummy ring.
# Reference, base and switched units together are capped at 200 (800 um2 of gate), so
# that block stays a compact square that can be matched and tied without long routes.
ARRAY_UNITS = 200

UNCERTAIN = tuple(sweep.PROCESS)
VARIABLES = ("weff", "aspect", "sl", "ratio", "unit", "base")
FIT_INPUTS = ("weff", "aspect", "sl", "i")
ELECTRICAL_BOUNDS = {
    "ratio": (0.25, 2.0),
    "unit": (IREF / 130, IREF / 4),
    "base": (4.0, 130.0),
}


class RingModel:
    """Monomial fits and process sensitivities of one supply and temperature condition."""

    def __init__(self, data):
        self.condition = tuple(data["condition"])
        rows = [(point, value) for point, value in zip(data["points"], data["values"]) if value]
        self.dropped = len(data["points"]) - len(rows)
        self.currents = [point["i"] for point, _ in rows]
        if self.dropped > len(data["points"]) // 4:
            raise RuntimeError(f"{self.dropped} sweep points failed at {self.condition}")
        inputs = [[point[name] for name in FIT_INPUTS] for point, _ in rows]
        self.freq, self.freq_error = fit_monomial(inputs, [value[0] for _, value in rows], FIT_INPUTS)
        self.idd, self.idd_error = fit_monomial(inputs, [value[1] for _, value in rows], FIT_INPUTS)
        probes = sorted((float(current), np.asarray(row)) for current, row in data["sensitivity"].items())
        self.probe_log_current = np.log([current for current, _ in probes])
        self.probe_rows = np.array([row for _, row in probes])

    @property
    def exponent(self):
        return float(self.freq.exponents[FIT_INPUTS.index("i")])

    @property
    def fit_margin(self):
        """The fit's worst relative error over its own points, in log units."""
        return math.log1p(self.freq_error["max"])

    def log_freq(self, x, current):
        return self.freq.log_value(np.log([x["weff"], x["aspect"], x["sl"], current]))

    def supply_current(self, x, current):
        return float(np.exp(self.idd.log_value(np.log([x["weff"], x["aspect"], x["sl"], current]))))

    def spread(self, current):
        """d log f per sigma of each process group, linear in log current between the probes.

        The kit's global multipliers are not geometric deltas of W and L, so OPERA's design
        variable perturbation is replaced by sensitivities measured at the grid centre.
        """
        low, high = self.probe_log_current
        clipped = min(max(math.log(current), low), high)
        weight = (clipped - low) / (high - low)
        return (1 - weight) * self.probe_rows[0] + weight * self.probe_rows[1]


class HeadroomModel:
    """Monomial fit of the PMOS diode's VSG at the slow corner."""

    INPUTS = ("aspect", "sl", "i")

    def __init__(self, data):
        inputs = [[point[name] for name in self.INPUTS] for point in data["points"]]
        self.vsg, self.error = fit_monomial(inputs, data["vsg"], self.INPUTS)

    def log_vsg(self, x, current):
        return self.vsg.log_value(np.log([x["aspect"], x["sl"], current])) + math.log1p(self.error["max"])


class Program:
    def __init__(self, models, nominal, geometry_bounds, headroom):
        self.models = models
        self.nominal = nominal
        self.headroom = headroom
        self.limits = dict(ELECTRICAL_BOUNDS, **{name: tuple(geometry_bounds[name]) for name in sweep.GEOMETRY})
        self.radius = ellipsoid_radius(YIELD, len(UNCERTAIN))
        self.current_range = (max(min(model.currents) for model in models),
                              min(max(model.currents) for model in models))

    @classmethod
    def from_data(cls, data):
        models = [RingModel(item) for item in data["conditions"]]
        nominal = next(model for model in models if model.condition == sweep.NOMINAL)
        return cls(models, nominal, data["bounds"], HeadroomModel(data["headroom"]))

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
        """Slowest and fastest log frequency over the ellipsoid, each widened by the fit error."""
        centre = model.log_freq(x, current)
        width = self.radius * np.linalg.norm(model.spread(current)) + model.fit_margin
        return centre - width, centre + width

    def landing_units(self, model, x, side):
        """Starving current, in units, at which the slow (0) or fast (1) edge crosses the target."""
        current = self.current(x, 32)
        for _ in range(6):
            edge = self.log_edges(model, x, current)[side]
            current *= math.exp((math.log(TARGET) - edge) / model.exponent)
        return current / (x["ratio"] * x["unit"])

    @staticmethod
    def step(model, units):
        """f ~ I^a, so one unit moves f by a f / units at the target."""
        return model.exponent * TARGET / units

    def nominal_step(self, x, code):
        """Step from code to code + 1 on the nominal fit, at tt and no process spread."""
        low = math.exp(self.nominal.log_freq(x, self.current(x, code)))
        high = math.exp(self.nominal.log_freq(x, self.current(x, code + 1)))
        return high - low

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
        # With an exponent below 1 the largest step is at code 0, above 1 at code 62.
        largest = max(self.nominal_step(x, 0), self.nominal_step(x, 62))
        out.append(("step_max_tt_all_codes", math.log(largest) - math.log(STEP_MAX)))
        out.append(("dac_headroom_ss_1p08V_-20C",
                    self.headroom.log_vsg(x, self.current(x, 63)) - math.log(SLOW_SUPPLY - DAC_HEADROOM)))
        return out + self.hard_constraints(x)

    def hard_constraints(self, x):
        """Limits that the least-violating design must still meet."""
        units = IREF / x["unit"] + x["base"] + 63
        # The fits hold only over the swept currents, so every code stays inside them.
        return [
            ("dac_units", math.log(units) - math.log(ARRAY_UNITS)),
            ("fit_range_code0", math.log(self.current_range[0]) - math.log(self.current(x, 0))),
            ("fit_range_code63", math.log(self.current(x, 63)) - math.log(self.current_range[1])),
        ]

    def constraint_vector(self, y):
        return np.array([value for _, value in self.named_constraints(self.unpack(y))])

    def supply_current(self, x):
        """Reference, DAC output and its copy into the NMOS diode, and the ring at code 63."""
        output = (x["base"] + 63) * x["unit"]
        ring = self.nominal.supply_current(x, self.current(x, 63))
        return IREF + (1 + x["ratio"]) * output + ring

    def objective(self, y):
        return math.log(self.supply_current(self.unpack(y)))

    def bounds(self):
        return [tuple(np.log(self.limits[name])) for name in VARIABLES]

    def starts(self, hint=None):
        bounds = self.bounds()
        if hint is not None:
            yield np.clip(self.pack(hint), [low for low, _ in bounds], [high for _, high in bounds])
        for fraction in (0.5, 0.25, 0.75):
            yield np.array([low + fraction * (high - low) for low, high in bounds])

    def solve(self, hint=None):
        """Cheapest point that meets every constraint, or None."""
        best = None
        for start in self.starts(hint):
            y, value, feasible, _ = solve(self.objective, [], self.bounds(), self.radius,
                                          start=start, plain=[self.constraint_vector])
            if feasible and (best is None or value < best[1]):
                best = (y, value)
        return best

    def solve_elastic(self, hint=None):
        """Point of least worst violation (log units), with supply current as a small tie-break."""
        bounds = self.bounds() + [(-2.0, 2.0)]
        hard = len(self.hard_constraints(self.unpack(next(self.starts()))))

        def relaxed(z):
            vector = self.constraint_vector(z[:-1])
            vector[:-hard] -= z[-1]
            return vector

        best = None
        for start in self.starts(hint):
            z0 = np.append(start, max(self.constraint_vector(start)))
            z, _, _, _ = solve(lambda z: z[-1] + 1e-3 * self.objective(z[:-1]), [], bounds,
                               self.radius, start=z0, plain=[relaxed])
            worst = max(self.constraint_vector(z[:-1]))
            if best is None or worst < best[1]:
                best = (z[:-1], worst)
        return best

    def margin(self, x):
        return max(value for _, value in self.named_constraints(x))

    def discrete(self, relaxed):
        """Drawable geometry, integer unit counts and a mirror ratio on a 0.01 grid.

        Feasible candidates are ranked by supply current, otherwise by worst violation.
        """
        x = self.unpack(relaxed)
        wn = round(x["weff"] / (1 + sweep.P_TO_N) / 0.01e-6) * 0.01e-6
        sl = round(x["sl"] / 0.01e-6) * 0.01e-6
        swn = round(x["aspect"] * x["sl"] / 0.05e-6) * 0.05e-6
        geometry = {"weff": wn * (1 + sweep.P_TO_N), "sl": sl, "aspect": swn / sl}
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
                    if not self.limits["ratio"][0] <= ratio <= self.limits["ratio"][1]:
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
            nominal = math.exp(self.nominal.log_freq(x, current))
            slow = min(math.exp(self.log_edges(m, x, current)[0]) for m in self.models)
            fast = max(math.exp(self.log_edges(m, x, current)[1]) for m in self.models)
            lines[f"f_code{code}_nominal_mhz"] = nominal / 1e6
            lines[f"f_code{code}_slowest_mhz"] = slow / 1e6
            lines[f"f_code{code}_fastest_mhz"] = fast / 1e6
        pairs = [(m, self.landing_units(m, x, side)) for m in self.models for side in (0, 1)]
        landing = [units for _, units in pairs]
        steps = [self.step(m, units) for m, units in pairs]
        lines["landing_code_min"] = min(landing) - x["base"]
        lines["landing_code_max"] = max(landing) - x["base"]
        lines["landing_step_min_mhz"] = min(steps) / 1e6
        lines["landing_step_max_mhz"] = max(steps) / 1e6
        lines["step_code0_tt_mhz"] = self.nominal_step(x, 0) / 1e6
        lines["step_code62_tt_mhz"] = self.nominal_step(x, 62) / 1e6
        lines["pmos_diode_vsg_code63_ss_1p08V_-20C_v"] = math.exp(self.headroom.log_vsg(x, self.current(x, 63)))
        return lines
