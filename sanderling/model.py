import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 50e6
WINDOW_CYCLES = 16
WINDOW_S = WINDOW_CYCLES / REFERENCE_HZ      # 320 ns
DIVIDE = 2
TARGET_COUNT = 128
DECISION = TARGET_COUNT + 0.5                 # middle of the count's phase band
TARGET_HZ = DIVIDE * TARGET_COUNT / WINDOW_S  # 800 MHz
BAND_HZ = (0.97 * TARGET_HZ, 1.03 * TARGET_HZ)  # 776 to 824 MHz, the calibrated clock's band
BITS = 6
CODES = range(2 ** BITS)


class ModelError(ValueError):
    """Tables that cannot make a model, or a code outside 0 to 63."""


def _check_code(code):
    if int(code) != code or not 0 <= code < 2 ** BITS:
        raise ModelError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return int(code)


# DAC

class Dac:
    """I(code) = I0 + sum of b_k I_k over the set bits, each I_k taken alone in a DC run."""

    def __init__(self, base, bits):
        bits = [float(current) for current in bits]
        if len(bits) != BITS:
            raise ModelError(f"need {BITS} bit currents, got {len(bits)}")
        if not math.isfinite(base) or base <= 0 or not all(math.isfinite(current) for current in bits):
            raise ModelError(f"base current {base} and bit currents {bits} must be finite, the base positive")
        self.base, self.bits = float(base), bits

    @classmethod
    def from_codes(cls, current):
        """From the DC output current at code 0 and at each single-bit code."""
        base = current[0]
        return cls(base, [current[1 << bit] - base for bit in range(BITS)])

    def current(self, code):
        code = _check_code(code)
        return self.base + sum(self.bits[bit] for bit in range(BITS) if code >> bit & 1)


# RING

class Ring:
    """f(I) through the measured points, monotone cubic in log f against log I."""

    def __init__(self, currents, frequencies):
        currents, frequencies = np.asarray(currents, float), np.asarray(frequencies, float)
        if currents.ndim != 1 or currents.shape != frequencies.shape or currents.size < 2:
            raise ModelError("need at least two points of current and frequency, one each")
        if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(frequencies)):
            raise ModelError("currents and frequencies must be finite")
        if currents.min() <= 0 or frequencies.min() <= 0:
            raise ModelError("currents and frequencies must be positive")
        order = np.argsort(currents)
        currents, frequencies = currents[order], frequencies[order]
        if np.any(np.diff(currents) <= 0):
            raise ModelError("two table points share one current")
        self.currents, self.frequencies = currents, frequencies
        self._curve = PchipInterpolator(np.log(currents), np.log(frequencies), extrapolate=False)

    def frequency(self, current):
        # Slack of 1 ppm for the end codes, whose current comes by superposition
        # and can differ from the table's in the last digit.
        low, high = self.currents[0], self.currents[-1]
        if not low * (1 - 1e-6) <= current <= high * (1 + 1e-6):
            raise ModelError(f"current {current:.4g} A is outside the table, {low:.4g} to {high:.4g} A")
        return float(np.exp(self._curve(np.log(min(max(current, low), high)))))


# JITTER

class Jitter:
    """Period jitter of the ring: white, adding in power from period to period, and slow, adding in amplitude."""

    def __init__(self, white_s=0.0, slow_s=0.0):
        if not (math.isfinite(white_s) and math.isfinite(slow_s)) or white_s < 0 or slow_s < 0:
            raise ModelError(f"jitter must be finite and not negative: {white_s}, {slow_s}")
        self.white, self.slow = float(white_s), float(slow_s)

    def accumulated(self, frequency_hz, duration_s=WINDOW_S):
        """RMS timing error of the ring's edge after duration_s."""
        periods = frequency_hz * duration_s
        return math.sqrt(periods * self.white ** 2 + (periods * self.slow) ** 2)

    def count_sigma(self, frequency_hz):
        """RMS error of one window's count, in divided cycles."""
        return self.accumulated(frequency_hz) * frequency_hz / DIVIDE

    def frequency_sigma(self, frequency_hz, duration_s=WINDOW_S):
        """RMS error of the mean frequency over duration_s."""
        return frequency_hz * self.accumulated(frequency_hz, duration_s) / duration_s


# SEARCH

def count(frequency_hz):
    """Divided cycles in one counting window, unrounded."""
    return frequency_hz / DIVIDE * WINDOW_S


def search(frequency, offset=None):
    """Binary search from bit 5 down, keeping a bit while the count is at most 128.5.

    frequency(code) gives Hz and offset(code), if given, adds to each count
    (noise, in counts). Returns the code and the (trial, count) pairs.
    """
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        counted = count(frequency(trial)) + (offset(trial) if offset else 0.0)
        trials.append((trial, counted))
        if counted <= DECISION:
            code = trial
    return code, trials


def counted(cycles, phase):
    """The logic's whole count of a window holding `cycles` divided periods, at phase in [0, 1)."""
    return math.floor(cycles + phase)


def logic_search(frequency, phases, noise=None):
    """The logic's search: whole counts at the given reference phases, a bit cleared above 128."""
    code = 0
    for index, bit in enumerate(reversed(range(BITS))):
        trial = code | 1 << bit
        cycles = count(frequency(trial)) + (noise[index] if noise is not None else 0.0)
        if counted(cycles, phases[index]) <= TARGET_COUNT:
            code = trial
    return code


# TRACKER
# With TRACK high after DONE, the divided ring is counted over two periods of
# the reference oscillator, and the code moves by one while the count lies H
# or more from N0, the count of the first window after TRACK is first high
# with DONE. N0 is kept while TRACK is low, so every later rise of TRACK
# tracks against it, and only EN or RST_N low clears it. H follows N0.

TRACK_WINDOW_PERIODS = 2
COUNT_BITS = 11                 # ripple stages after the counter's divider
COUNT_SPAN = 2 ** COUNT_BITS    # the counter reads the whole count modulo 2048
HYSTERESIS_SHIFT = 7            # H = (N0 >> 7) + 2
HYSTERESIS_BASE = 2

# The shortest TRACK pulse that learns N0 or decides a window, in RCCLK
# periods, read from the tracker's RTL. RC_ON rises with TRACK, and the
# oscillator's first rising edge comes about one period later, while its local
# bias line settles (0.85 to 1.03 periods in the oscillator bench's start
# figure at tt, slow and fast, with and without mismatch). Edges 1 and 2 pass
# the release synchroniser, CLR_N rises at edge 3, edges 3 and 4 settle, the
# gate opens at edge 5 and closes at edge 7, the count is read at the falling
# edge after it, and edge 8 decides the window or learns N0: 1 + 7 = 8
# periods. A pulse of 8.5 periods leaves TRACK high for half a period after
# that edge. Each further window in the pulse adds three periods and one more
# decision.
TRACK_FIRST_EDGE_PERIODS = 1.0
TRACK_DECIDING_EDGE = 8
TRACK_PULSE_PERIODS = 8.5
TRACK_WINDOW_EDGES = 3          # two periods open, one closed

# The shortest pulse is taken at the slowest oscillator draw found: 730.7 kHz,
# sample 4 of ten mismatch draws of the drawn oscillator at slow (signoff sim
# signoff/sanderling.toml rcosc --corner slow, 10 samples).
SLOWEST_OSCILLATOR_HZ = 730.7e3


def track_count(frequency_hz, oscillator_hz):
    """Divided cycles in one tracking window, unrounded."""
    return frequency_hz / DIVIDE * TRACK_WINDOW_PERIODS / oscillator_hz


def _check_learned(learned):
    if isinstance(learned, bool) or int(learned) != learned or not 0 <= learned < COUNT_SPAN:
        raise ModelError(f"N0 {learned} is not a whole count from 0 to {COUNT_SPAN - 1}")
    return int(learned)


def hysteresis(learned):
    """H of the tracker logic for the learned whole count N0: (N0 >> 7) + 2."""
    return (_check_learned(learned) >> HYSTERESIS_SHIFT) + HYSTERESIS_BASE


def window_count(previous, reading):
    """A window's count as the logic takes it: the difference of two counter readings modulo 2048."""
    for value in (previous, reading):
        if isinstance(value, bool) or int(value) != value or not 0 <= value < COUNT_SPAN:
            raise ModelError(f"counter reading {value} is not a whole count from 0 to {COUNT_SPAN - 1}")
    return (int(reading) - int(previous)) % COUNT_SPAN


def hysteresis_for(step_hz, oscillator_hz):
    """Smallest H that keeps the code off a limit cycle: ceil(s / 2) + 1 for a count step s."""
    if not step_hz > 0 or not oscillator_hz > 0:
        raise ModelError(f"step {step_hz} Hz and oscillator {oscillator_hz} Hz must be positive")
    return math.ceil(track_count(step_hz, oscillator_hz) / 2) + 1


def track_step(counted, code, learned):
    """The tracker's move at one code, -1, 0 or +1, from the unrounded count.

    A reading is the floor or the ceiling of the true count, so the code moves
    down once the count exceeds N0 + H - 1 and up once it is below N0 - H + 1,
    with H = hysteresis(N0), and stops at 0 and 63. N - N0 is compared
    unwrapped, as the logic does, so the count itself must stay below the
    counter's 2,048.
    """
    code, band = _check_code(code), hysteresis(learned)
    if not 0 <= counted < COUNT_SPAN - 1:
        raise ModelError(f"a window of {counted:.1f} counts is outside the counter's 0 to {COUNT_SPAN - 1}")
    if counted > learned + band - 1 and code > 0:
        return -1
    if counted < learned - band + 1 and code < 2 ** BITS - 1:
        return 1
    return 0


def track(frequency, code, learned, oscillator_hz):
    """The code at which the tracker comes to rest, starting from code.

    frequency(code) gives the ring's Hz, learned is the whole count N0.
    Returns the code and the codes it passed through. A walk that turns back
    is a limit cycle and raises ModelError.
    """
    code, path, direction = _check_code(code), [], 0
    while True:
        counted = track_count(frequency(code), oscillator_hz)
        step = track_step(counted, code, learned)
        if step == 0:
            return code, path
        if direction and step != direction:
            raise ModelError(f"the code limit-cycles at {code}: count {counted:.2f} against N0 {learned}")
        direction = step
        path.append(code)
        code += step


def deciding_edges(periods):
    """Times of the deciding edges within a TRACK pulse of `periods` RCCLK periods, in periods from its rise.

    The first edge that decides (or learns N0) comes at 8 periods and each
    later one three periods after the one before. An edge that comes as TRACK
    falls is not counted.
    """
    if not periods > 0:
        raise ModelError(f"a pulse of {periods} periods must be positive")
    first = TRACK_FIRST_EDGE_PERIODS + TRACK_DECIDING_EDGE - 1
    if periods <= first:
        return []
    return [first + TRACK_WINDOW_EDGES * index for index in range(math.ceil((periods - first) / TRACK_WINDOW_EDGES))]


def shortest_pulse_s(oscillator_hz):
    """The shortest TRACK pulse that learns N0 or decides a window, in seconds, at the oscillator's Hz."""
    if not oscillator_hz > 0:
        raise ModelError(f"oscillator {oscillator_hz} Hz must be positive")
    return TRACK_PULSE_PERIODS / oscillator_hz


# MODEL

class Model:
    """f(code) = f_ring(I_dac(code)) at one corner, with the corner's coefficients and jitter."""

    def __init__(self, dac, ring, jitter=None, supply_per_v=0.0, temperature_per_c=0.0, corner=""):
        self.dac, self.ring = dac, ring
        self.jitter = jitter or Jitter()
        self.supply_per_v = float(supply_per_v)             # (df/f) / dV at the corner
        self.temperature_per_c = float(temperature_per_c)   # (df/f) / dT at the corner
        self.corner = corner

    def frequency(self, code):
        return self.ring.frequency(self.dac.current(code))

    def table(self):
        return [self.frequency(code) for code in CODES]

    def steps(self):
        table = self.table()
        return [high - low for low, high in zip(table, table[1:])]

    def frequency_at(self, code, trim_code, frozen_hz):
        """f(code) at a supply and temperature where the chain runs frozen_hz at the trim code.

        f(code) = frozen_hz * f_model(code) / f_model(trim_code), so the
        model's own steps carry the ring from the frequency measured there.
        """
        return frozen_hz * self.frequency(code) / self.frequency(trim_code)

    def tracked(self, code, frozen_hz, learned, oscillator_hz):
        """The tracker's resting code from the trim code, with frequency_at; the code and its walk, as track gives.

        The dead band is the logic's, H = hysteresis(N0) for the learned count.
        """
        def frequency(trial):
            return self.frequency_at(trial, code, frozen_hz)

        return track(frequency, code, learned, oscillator_hz)

    def calibrate(self):
        """The code that the search lands on, its frequency and that frequency's RMS jitter over a window."""
        code, trials = search(self.frequency)
        landed = self.frequency(code)
        return {"code": code, "frequency_hz": landed, "trials": trials,
                "count_sigma": self.jitter.count_sigma(landed),
                "frequency_sigma_hz": self.jitter.frequency_sigma(landed)}

    def phase_sweep(self, runs=10000, seed=1):
        """Final codes of the logic's search over random reference phases, with the count noise drawn too."""
        generator = np.random.default_rng(seed)
        codes = np.empty(runs, int)
        for run in range(runs):
            phases = generator.random(BITS)
            noise = generator.standard_normal(BITS) * self.jitter.count_sigma(TARGET_HZ)
            codes[run] = logic_search(self.frequency, phases, noise)
        return codes

    def supply_span(self, low=1.14, high=1.26):
        """Supply span over low to high volts at the held code, linear in supply, in percent."""
        return 100 * abs(self.supply_per_v) * (high - low)

    def temperature_drift(self, reference=27.0, cold=-20.0, hot=85.0):
        """Largest departure from the reference temperature's frequency, linear in temperature, in percent."""
        return 100 * abs(self.temperature_per_c) * max(reference - cold, hot - reference)

    # RECORDS

    def to_dict(self):
        return {"corner": self.corner,
                "dac": {"base": self.dac.base, "bits": self.dac.bits},
                "ring": {"currents": self.ring.currents.tolist(), "frequencies": self.ring.frequencies.tolist()},
                "jitter": {"white_s": self.jitter.white, "slow_s": self.jitter.slow},
                "supply_per_v": self.supply_per_v, "temperature_per_c": self.temperature_per_c}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(Dac(data["dac"]["base"], data["dac"]["bits"]),
                       Ring(data["ring"]["currents"], data["ring"]["frequencies"]),
                       Jitter(data["jitter"]["white_s"], data["jitter"]["slow_s"]),
                       data["supply_per_v"], data["temperature_per_c"], data.get("corner", ""))
        except (KeyError, TypeError) as error:
            raise ModelError(f"model record lacks {error}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such model record")
        try:
            return cls.from_dict(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
