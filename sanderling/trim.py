"""Trim search on the analog chain, then the frequency with the code held.

Run by the sign-off tool as a command bench: it reads the corner's model
lines from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, simulates in
$SIGNOFF_DIR, and prints its figures as 'name = number'.
"""

import os
import subprocess
import sys
from pathlib import Path

from . import model
from .measure import MeasureError, frequency
from .post import show
from .waveform import WaveformError, read_wrdata

CHAIN = Path(__file__).resolve().parent.parent / "circuit" / "sanderling_chain.spice"

RUN_S = 40e-9           # from the operating point at the code
OPENING_S = 20e-9       # read 4 to 12 ns, the frequency was still 0.1% low


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no waveform."""


DECK = """\
* trim point {name}
.include {header}
.include {netlist}
.include {chain}
{temperature}

VDD vdd 0 {supply}
IREF vdd iref 20u
VEN en 0 {supply}
{bits}
XCHAIN vdd 0 en iref b5 b4 b3 b2 b1 b0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f
.ic v(xchain.xring.n2)=0

.tran 10p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout)
run
wrdata {name}.dat v(clkout)
.endc
.end
"""


def deck(name, code, supply, header, netlist, temperature=None, stop=RUN_S):
    """A deck that runs the chain at one code, supply and temperature."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    bits = []
    for bit in range(6):
        level = supply if code >> bit & 1 else 0
        bits.append(f"VB{bit} b{bit} 0 {level}")
    return DECK.format(name=name, header=header, netlist=netlist, chain=CHAIN, supply=supply, bits="\n".join(bits),
                       temperature="" if temperature is None else f".temp {temperature}", stop=f"{stop:g}")


def run(folder, name, text):
    """Runs one deck in folder, keeping its log as name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / name}.log")
    return log


class Chain:
    """The analog chain at one corner, simulated point by point in one folder."""

    def __init__(self, folder, header, netlist, supply, temperature=None, run_s=RUN_S, opening_s=OPENING_S,
                 least_cycles=4):
        if not 0 < opening_s < run_s:
            raise ValueError(f"the reading must open inside the run: {opening_s} s of {run_s} s")
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.supply, self.temperature = supply, temperature
        self.run_s, self.opening_s, self.least_cycles = run_s, opening_s, least_cycles
        self.runs = 0

    def frequency(self, code, supply=None, temperature=None):
        supply = self.supply if supply is None else supply
        temperature = self.temperature if temperature is None else temperature
        self.runs += 1
        name = f"point{self.runs:02d}"
        run(self.folder, name, deck(name, code, supply, self.header, self.netlist, temperature, self.run_s))
        wave = read_wrdata(self.folder / f"{name}.dat", ["v(clkout)"])
        return frequency(wave["time"], wave["v(clkout)"], supply / 2, self.opening_s, wave["time"][-1],
                         self.least_cycles)


def search(measure):
    """The model's binary search on measured points, keeping each trial's frequency.

    measure(code) gives the frequency in Hz. Returns the code and the trials.
    """
    found = {}

    def frequency(code):
        found[code] = measure(code)
        return found[code]

    code, trials = model.search(frequency)
    return code, [(trial, found[trial]) for trial, _ in trials]


def span(values):
    """Spread of the values over the middle one, in percent."""
    values = list(values)
    if len(values) != 3:
        raise ValueError("need the frequency at the low, middle and high point")
    return 100 * (max(values) - min(values)) / values[1]


def drift(values, reference):
    """Largest departure from the reference, in percent."""
    return 100 * max(abs(value - reference) for value in values) / reference


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; this runs under the sign-off tool") from None


def supply_bench():
    folder, header, netlist, vdd, temp = environment()
    chain = Chain(folder, header, netlist, 1.20)
    code, trials = search(chain.frequency)
    points = [chain.frequency(code, supply) for supply in (1.14, 1.20, 1.26)]
    return trials, {"code": code, "f_114_mhz": points[0] / 1e6, "f_120_mhz": points[1] / 1e6,
                    "f_126_mhz": points[2] / 1e6, "span_pct": span(points)}


def temperature_bench():
    folder, header, netlist, vdd, temp = environment()
    chain = Chain(folder, header, netlist, vdd, 27)
    code, trials = search(chain.frequency)
    points = [chain.frequency(code, temperature=celsius) for celsius in (-20, 27, 85)]
    return trials, {"code": code, "f_cold_mhz": points[0] / 1e6, "f_27_mhz": points[1] / 1e6,
                    "f_hot_mhz": points[2] / 1e6, "drift_pct": drift(points, points[1])}


BENCHES = {"supply": supply_bench, "temperature": temperature_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sanderling.trim {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        trials, figures = BENCHES[argv[0]]()
    except (SimulationError, MeasureError, WaveformError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for trial, found in trials:
        print(f"trial code {trial}: {found / 1e6:.2f} MHz")
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
