import json
import os
import sys
from pathlib import Path

from . import post
from .measure import MeasureError
from .model import BITS, CODES, TARGET_HZ, Dac, Jitter, Model, ModelError, Ring
from .trim import Chain, SimulationError, environment, run
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
JITTER_DECK = ROOT / "bench" / "jitter.sp"

TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SINGLE_BITS = (0,) + tuple(1 << bit for bit in range(BITS))
TABLE_RUN_S = 20e-9     # read from 10 ns, within 0.011% of a 20 to 40 ns reading
TABLE_OPENING_S = 10e-9
TABLE_CYCLES = 2        # a ring far too slow must still be read, not stop the bench
SUPPLY_STEP_V = 0.06
TEMPERATURE_STEP_C = 25.0


# DECKS

def command_deck(path, header, netlist):
    """A bench deck made to run outside the sign-off tool's deck runner.

    The corner's models and the bench's cells come in after the title line,
    the deck's own includes from the project (circuit/, bench/ and the
    reduced extractions in build/) are written into it, and $ROOT in an
    included file (the d_cosim library) is filled in.
    """
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty deck")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("../"):
            included = ROOT / words[1][3:]
            if not included.is_file():
                raise SimulationError(f"{path}: no included file {included}")
            body.append(included.read_text().replace("$ROOT", str(ROOT)))
        else:
            body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


# DAC CURRENTS
# The DAC drives the mirror's input diode as in the chain, and a 0 V source
# between them reads the current.

DC_DECK = """\
* model DC run, DAC output current at each code
.include {header}
.include {netlist}

VDD vdd 0 {supply}
IREF vdd iref 20u
VEN en 0 {supply}
{bits}
XDAC vdd 0 en iref b5 b4 b3 b2 b1 b0 iout sanderling_dac
VSENSE iout iin 0
XMIRROR vdd 0 en iin vbp vbn sanderling_mirror

.control
set num_threads=1
{points}
.endc
.end
"""


def dac_deck(codes, supply, header, netlist):
    bits = "\n".join(f"VB{bit} b{bit} 0 0" for bit in range(BITS))
    points = []
    for code in codes:
        for bit in range(BITS):
            points.append(f"alter vb{bit} dc = {supply if code >> bit & 1 else 0}")
        points += ["op", "let current = -i(vsense)", f'echo "dc_current_{code} = $&current"', "destroy all"]
    return DC_DECK.format(header=header, netlist=netlist, supply=supply, bits=bits, points="\n".join(points))


def dac_currents(folder, header, netlist, supply, codes=SINGLE_BITS):
    """DAC output current in A at each code, from one DC run."""
    run(folder, "dc", dac_deck(codes, supply, header, netlist))
    names = [f"dc_current_{code}" for code in codes]
    printed = post.printed(Path(folder) / "dc.log", names)
    return {code: printed[f"dc_current_{code}"] for code in codes}


# JITTER

def jitter(folder, header, netlist, supply):
    """White and slow period jitter of the corner's ring, from the .noise bench of one stage."""
    folder = Path(folder)
    run(folder, "run", command_deck(JITTER_DECK, header, netlist))
    figures = post.jitter(folder, supply)
    return Jitter(figures["white_jitter_ps"] * 1e-12, figures["slow_jitter_ps"] * 1e-12)


# MODEL

def characterise(folder, header, netlist, supply, temperature, coefficients=False):
    """The model at one corner from its block runs: DAC DC currents, f(I) at the table codes, jitter.

    With coefficients, two more chain runs at the middle code give the
    supply and temperature coefficients.
    """
    folder = Path(folder)
    currents = dac_currents(folder / "dac", header, netlist, supply)
    dac = Dac.from_codes(currents)

    (folder / "ring").mkdir(parents=True, exist_ok=True)
    chain = Chain(folder / "ring", header, netlist, supply, temperature, TABLE_RUN_S, TABLE_OPENING_S, TABLE_CYCLES)
    table = [chain.frequency(code) for code in TABLE_CODES]
    for code, frequency in zip(TABLE_CODES, table):
        print(f"table code {code}: {frequency / 1e6:.3f} MHz")
    ring = Ring([dac.current(code) for code in TABLE_CODES], table)

    supply_per_v = temperature_per_c = 0.0
    if coefficients:
        middle = TABLE_CODES.index(32)
        # step inward, so the slow and fast corners stay within 1.08 to 1.32 V
        step = SUPPLY_STEP_V if supply < 1.2 else -SUPPLY_STEP_V
        supply_per_v = (chain.frequency(32, supply=supply + step) / table[middle] - 1) / step
        warmer = TEMPERATURE_STEP_C if temperature < 27 else -TEMPERATURE_STEP_C
        temperature_per_c = (chain.frequency(32, temperature=temperature + warmer) / table[middle] - 1) / warmer

    model = Model(dac, ring, jitter(folder / "jitter", header, netlist, supply),
                  supply_per_v, temperature_per_c, os.environ.get("SIGNOFF_CORNER", ""))
    model.save(folder / "model.json")
    return model


# MODEL BENCH

def transistor_table(folder, header, netlist, supply, temperature):
    """The chain's frequency at every code, run as the model's table points are, for the table error."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    chain = Chain(folder, header, netlist, supply, temperature, TABLE_RUN_S, TABLE_OPENING_S, TABLE_CYCLES)
    found = {code: chain.frequency(code) for code in CODES}
    (Path(folder) / "transistor.json").write_text(json.dumps({str(code): value for code, value in found.items()}))
    return found


def bench():
    """The model's predictions at one corner, with every step of its table.

    With MODEL_FULL_TABLE=1 in the environment (make model), the chain is
    also run at all 64 codes and the table error is printed. That costs
    about 10 CPU minutes a corner, so CI does not set it.
    """
    folder, header, netlist, supply, temperature = environment()
    model = characterise(folder, header, netlist, supply, temperature, coefficients=True)
    figures = {}
    if os.environ.get("MODEL_FULL_TABLE") == "1":
        measured = transistor_table(folder / "codes", header, netlist, supply, temperature)
        errors = {code: model.frequency(code) / measured[code] - 1 for code in CODES}
        worst = max(errors, key=lambda code: abs(errors[code]))
        figures.update({"table_error_pct": 100 * abs(errors[worst]), "table_error_code": worst})
    predicted = model.calibrate()
    for trial, counted in predicted["trials"]:
        print(f"trial code {trial}: {counted:.3f} counts")
    steps = model.steps()
    return {**figures,
            "code": predicted["code"],
            "freq_mhz": predicted["frequency_hz"] / 1e6,
            "error_pct": 100 * (predicted["frequency_hz"] / TARGET_HZ - 1),
            "freq_sigma_mhz": predicted["frequency_sigma_hz"] / 1e6,
            "count_sigma": predicted["count_sigma"],
            "f0_mhz": model.frequency(0) / 1e6,
            "f63_mhz": model.frequency(63) / 1e6,
            "max_step_mhz": max(steps) / 1e6,
            "min_step_mhz": min(steps) / 1e6,
            "supply_span_pct": model.supply_span(),
            "temperature_drift_pct": model.temperature_drift(),
            "white_jitter_ps": model.jitter.white * 1e12,
            "slow_jitter_ps": model.jitter.slow * 1e12}


def main():
    try:
        figures = bench()
    except (SimulationError, MeasureError, WaveformError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
