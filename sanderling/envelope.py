import math
import re
import resource
import sys
from pathlib import Path

from . import blocks, model, post, rcosc, trim
from .model import TARGET_HZ, ModelError
from .trim import Chain, SimulationError, environment

TRIM_POINT = (1.20, 27.0)
POINTS = ((1.08, 27.0), (1.32, 27.0), (1.20, -20.0), (1.20, 85.0),
          (1.08, -20.0), (1.08, 85.0), (1.32, -20.0), (1.32, 85.0))


class EnvelopeError(RuntimeError):
    """A walk that the bench cannot judge: a limit cycle, a chain that does not rise with the code, no step read."""


# CHAIN AT ONE POINT

class Point:
    """The chain at one supply and temperature, each code run at most once."""

    def __init__(self, measure, known=None):
        self.measure = measure
        self.found = dict(known or {})
        self.run = []

    def frequency(self, code):
        if code not in self.found:
            self.found[code] = self.measure(code)
            self.run.append(code)
        return self.found[code]

    def check_rising(self):
        codes = sorted(self.found)
        for low, high in zip(codes, codes[1:]):
            if not self.found[high] > self.found[low]:
                raise EnvelopeError(f"the chain runs {self.found[low] / 1e6:.3f} MHz at code {low} and "
                                    f"{self.found[high] / 1e6:.3f} MHz at code {high}, so the end of a walk "
                                    f"cannot be read from its last two codes")

    def largest_step(self):
        steps = [self.found[code + 1] - self.found[code] for code in self.found if code + 1 in self.found]
        return max(steps, default=None)


# TRACKER WALK
# The chain rises with the code, so every code between the trim code and the
# end of the walk moves the same way. The end is the first code that does not
# move on, and it is read from its own run and the run of the code before it.

def settle(point, code, learned, oscillator_hz, guess):
    """The tracker's resting code from the trim code, running the chain near the guess only.

    The dead band is the logic's, H = model.hysteresis(N0) for the learned count.
    """
    def step(trial):
        return model.track_step(model.track_count(point.frequency(trial), oscillator_hz), trial, learned)

    direction = step(code)
    if direction == 0:
        return code

    end = 0 if direction < 0 else model.CODES[-1]
    low, high = sorted((code + direction, end))
    rest = min(max(guess, low), high)
    if step(rest) == direction:
        while step(rest) == direction:
            rest += direction
    else:
        while rest - direction != code and step(rest - direction) != direction:
            rest -= direction

    if step(rest) == -direction:
        raise EnvelopeError(f"the code limit-cycles at {rest}: the walk from {code} turns back there "
                            f"against N0 {learned}")
    return rest


# ENVELOPE

def nominal_header(text, supply, temperature):
    """The corner's header moved to one supply and temperature, for decks that set neither."""
    moved, temperatures = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    moved, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={supply:g}", moved)
    if temperatures != 1 or supplies != 1:
        raise SimulationError(f"the header holds {temperatures} .temp and {supplies} vdd lines, not one of each")
    return moved


def envelope(measure, oscillator, table, known=None):
    """The frozen and tracked clock at every envelope point, with the model's tracked code beside it.

    measure(code, supply, temperature) and oscillator(supply, temperature)
    give Hz, table is the model at the trim point and known holds chain
    frequencies already read there. Returns the figures and the lines to
    print before them, with the trim's trials and the codes run at each point.
    The figure hysteresis is the logic's H at this corner's N0, the smaller of
    the two where N0's two readings give two.
    """
    figures, lines = {}, []

    # TRIM
    trimmed_point = Point(lambda code: measure(code, *TRIM_POINT), known)
    code, trials = trim.search(trimmed_point.frequency)
    trimmed = trimmed_point.frequency(code)
    for trial, found in trials:
        lines.append(f"trial code {trial}: {found / 1e6:.3f} MHz")

    # LEARNED COUNT
    reference = oscillator(*TRIM_POINT)
    counted = model.track_count(trimmed, reference)
    readings = sorted({math.floor(counted), math.ceil(counted)})
    figures.update({"code": code, "trim_mhz": trimmed / 1e6, "rc_khz": reference / 1e3, "n0": counted,
                    "hysteresis": min(model.hysteresis(reading) for reading in readings)})

    # POINTS
    frozen_worst = tracked_worst = code_error = frequency_error = 0.0
    clock_worst = abs(trimmed / TARGET_HZ - 1)
    steps = [(trimmed_point.largest_step(), reference)]
    for supply, temperature in POINTS:
        name = rcosc.name_of(supply, temperature)
        point = Point(lambda trial: measure(trial, supply, temperature))
        frozen = point.frequency(code)
        rc = oscillator(supply, temperature)

        outcomes = []
        for learned in readings:
            predicted, _ = table.tracked(code, frozen, learned, rc)
            rest = settle(point, code, learned, rc, predicted)
            outcomes.append((abs(point.frequency(rest) / trimmed - 1), rest, predicted, learned))
            code_error = max(code_error, abs(predicted - rest))
        point.check_rising()
        for trial in point.run:
            predicted_hz = table.frequency_at(trial, code, frozen)
            frequency_error = max(frequency_error, abs(predicted_hz / point.found[trial] - 1))
        departure, rest, predicted, learned = max(outcomes)
        tracked = point.frequency(rest)

        frozen_worst = max(frozen_worst, abs(frozen / trimmed - 1))
        tracked_worst = max(tracked_worst, departure)
        clock_worst = max(clock_worst, abs(tracked / TARGET_HZ - 1))
        steps.append((point.largest_step(), rc))

        figures.update({f"f_frozen_{name}_mhz": frozen / 1e6, f"rc_{name}_khz": rc / 1e3, f"code_{name}": rest,
                        f"model_code_{name}": predicted, f"f_tracked_{name}_mhz": tracked / 1e6})
        rests = ", ".join(f"N0 {reading} rests at {end} (model {guess})" for _, end, guess, reading in outcomes)
        lines.append(f"point {name}: codes run {' '.join(map(str, point.run))}; {rests}; worst with N0 {learned}")

    needed = [model.hysteresis_for(step, rc) for step, rc in steps if step is not None]
    if not needed:
        raise EnvelopeError("no point ran two adjacent codes, so the count step is unknown")
    figures.update({"frozen_pct": 100 * frozen_worst, "tracked_pct": 100 * tracked_worst,
                    "tracked_clock_pct": 100 * clock_worst, "model_code_error": int(code_error),
                    "model_freq_error_pct": 100 * frequency_error,
                    "hysteresis_needed": max(needed)})
    return figures, lines


# BENCH

def bench():
    folder, header, netlist, _, _ = environment()

    # MODEL AT THE TRIM POINT
    # The DAC's DC deck takes its temperature from the header, so the model's
    # block runs get a copy of the header moved to the trim point.
    moved = folder / "header_trim.spice"
    moved.write_text(nominal_header(Path(header).read_text(), *TRIM_POINT))
    table = blocks.characterise(folder / "model", moved, netlist, *TRIM_POINT)
    # At its own table codes the model gives back the chain run's frequency.
    known = {code: table.frequency(code) for code in blocks.TABLE_CODES}

    chains = {}

    def measure(code, supply, temperature):
        if (supply, temperature) not in chains:
            chains[supply, temperature] = Chain(folder / "chain" / rcosc.name_of(supply, temperature), header, netlist,
                                                supply, temperature, blocks.TABLE_RUN_S, blocks.TABLE_OPENING_S,
                                                blocks.TABLE_CYCLES)
        return chains[supply, temperature].frequency(code)

    oscillator_runs = []

    def oscillator(supply, temperature):
        oscillator_runs.append((supply, temperature))
        return rcosc.frequency(folder / "rcosc" / rcosc.name_of(supply, temperature), header, netlist, supply, temperature)

    figures, lines = envelope(measure, oscillator, table, known)
    figures["runs"] = len(blocks.TABLE_CODES) + sum(chain.runs for chain in chains.values())
    figures["rcosc_runs"] = len(oscillator_runs)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    return figures, lines


def main():
    try:
        figures, lines = bench()
    # The oscillator's failed runs raise a RuntimeError of their own, as the chain's do.
    except (RuntimeError, ModelError) as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    post.show(figures)
    if figures["hysteresis_needed"] > figures["hysteresis"]:
        print(f"envelope: a count step needs H = {figures['hysteresis_needed']}, above the logic's "
              f"{figures['hysteresis']} at N0 {figures['n0']:.2f}, so the code can limit-cycle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
