import resource
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, average, crossings
from .post import show
from .trim import SimulationError, environment, run
from .waveform import WaveformError, read_wrdata

NOMINAL = (1.20, 27)
POINTS = (NOMINAL, (1.08, 27), (1.32, 27), (1.20, -20), (1.20, 85),
          (1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85))

ON_AT_S = 100e-9
ON_EDGE_S = 100e-12
STOP_S = 6e-6           # start-up of 1.1 us and three periods at 0.77 MHz, a slow draw at slow
STEP_S = 1e-9           # frequency within 0.02% of a run at 0.2 ns, drift within 0.01 points; 2 ns moved the drift 0.05
RETRY_STEPS_S = (0.8e-9, 0.6e-9)
WHOLE_PERIODS = 2
WAVES = ["v(rcclk)", "v(on)", "v(irefg)", "i(vdd)"]

# Internal nodes for the comparator delay, read in the nominal run only.
PROBES = ["v(xosc.rampa)", "v(xosc.rampb)", "v(xosc.vth)"]


# DECK
# The oscillator has a supply of its own, so that i(vdd) holds no bench
# current. IREF, the ON buffer and the load buffer run from VBENCH. The DAC's
# base and switched units load the gate line with their gates, as in the chip.

DECK = """\
* reference oscillator at {supply} V, {temperature} C
.include {header}
.include {netlist}
.temp {temperature}

VDD vdd 0 {supply}
VBENCH vbench 0 {supply}
IREF vbench irefg 20u
XREF irefg irefg 0 0 sg13_lv_nmos w=0.5u l=4u m=30
XDACGATES 0 irefg 0 0 sg13_lv_nmos w=0.5u l=4u m=119
XWIRE irefg 0 cparasitic c=10f
VON onsource 0 pwl(0 0 {on_at:g} 0 {on_done:g} {supply})
XONBUFFER on onsource vbench 0 sg13g2_buf_1
XOSC vdd 0 on irefg rcclk sanderling_rcosc
XLOAD loadout rcclk vbench 0 sg13g2_buf_1
XLOADWIRE rcclk 0 cparasitic c=5f

.tran {step:g} {stop:g} 0 {step:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save {saved}
run
wrdata {name}.dat {saved}
.endc
.end
"""


def name_of(supply, temperature):
    celsius = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return f"{round(supply * 100):d}_{celsius}"


def deck(name, header, netlist, supply, temperature, probes=(), stop=STOP_S, step=STEP_S):
    """A deck that holds ON low, raises it at ON_AT_S and runs the oscillator to stop."""
    if stop <= ON_AT_S:
        raise ValueError(f"the run must go past the ON edge at {ON_AT_S:g} s")
    return DECK.format(name=name, header=header, netlist=netlist, supply=supply, temperature=temperature,
                       on_at=ON_AT_S, on_done=ON_AT_S + ON_EDGE_S, stop=stop, step=step,
                       saved=" ".join(WAVES + list(probes)))


# MEASUREMENTS

def oscillation(time, clock, enable, level, least_periods=WHOLE_PERIODS):
    """ON edge, first RCCLK rising edge, and the frequency over whole periods.

    The first half period after ON starts from whatever the active capacitor
    held, so the frequency is read from the second rising edge on.
    """
    enabled = crossings(time, enable, level, "rise")
    if enabled.size != 1:
        raise MeasureError(f"expected one ON edge, found {enabled.size}")
    if np.any(clock[time < enabled[0]] > level):
        raise MeasureError("RCCLK is not held low while ON is low")
    rises = crossings(time, clock, level, "rise", enabled[0])
    falls = crossings(time, clock, level, "fall", enabled[0])
    if rises.size < least_periods + 2:
        raise MeasureError(f"{rises.size} RCCLK rising edges after ON, fewer than {least_periods + 2}")
    between = falls[(falls > rises[0]) & (falls < rises[-1])]
    if between.size != rises.size - 1 or np.any(between < rises[:-1]) or np.any(between > rises[1:]):
        raise MeasureError("RCCLK edges do not alternate")
    whole = rises[1:]
    return {"on": enabled[0], "first": rises[0], "start": whole[0], "stop": whole[-1],
            "frequency": (whole.size - 1) / (whole[-1] - whole[0])}


def drift(frequencies, nominal=NOMINAL):
    """Largest departure from the nominal point's frequency, in percent, and the point that has it."""
    if nominal not in frequencies:
        raise MeasureError(f"no frequency at the nominal point {nominal}")
    reference = frequencies[nominal]
    worst = max(frequencies, key=lambda point: abs(frequencies[point] / reference - 1))
    return 100 * abs(frequencies[worst] / reference - 1), worst


def kick(time, line, quiet, start, stop):
    """Largest distance of the gate line from its level with ON low, within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no point of the gate line between {start:g} and {stop:g} s")
    return float(np.max(np.abs(line[inside] - quiet)))


def delays(time, ramp, threshold, clock, level, edge, start, stop):
    """Time from each ramp falling through the threshold to the RCCLK edge that ends its half period.

    A comparator whose offset trips it above the threshold resets its ramp
    before the ramp gets there, so that side has no pass and gives no delay.
    A pass counts only where its edge comes before the ramp's next pass.
    """
    passes = crossings(time, ramp - threshold, 0.0, "fall", start, stop)
    edges = crossings(time, clock, level, edge, start)
    found = []
    for moment, following in zip(passes, list(passes[1:]) + [np.inf]):
        later = edges[(edges > moment) & (edges < following)]
        if later.size:
            found.append(later[0] - moment)
    return np.array(found)


# RUNS
# Every point is its own transient from an operating point with ON low, so
# every run also shows the start-up.

def measure(path, supply, probes=()):
    """Waveform and oscillation of one run's wrdata file."""
    try:
        wave = read_wrdata(path, WAVES + list(probes))
        found = oscillation(wave["time"], wave["v(rcclk)"], wave["v(on)"], supply / 2)
    except (WaveformError, MeasureError) as error:
        raise SimulationError(f"{Path(path).name}: {error}") from None
    return wave, found


# About one run in fifty stops with a collapsed time step as the latch flips,
# at a point that moves with any small change of the circuit or the
# settings. Such a run is repeated with a lower step ceiling, which is a
# tighter run, and the bench counts the repeats.

def collapsed(folder, name):
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "Timestep too small" in log.read_text()


def point(folder, header, netlist, supply, temperature, probes=(), repeats=None):
    """One supply and temperature point: runs its deck in folder and returns its waveform and oscillation."""
    name = name_of(supply, temperature)
    for ceiling in (STEP_S, *RETRY_STEPS_S):
        try:
            run(folder, name, deck(name, header, netlist, supply, temperature, probes, step=ceiling))
            break
        except SimulationError:
            if ceiling == RETRY_STEPS_S[-1] or not collapsed(folder, name):
                raise
            print(f"rcosc: {name} stopped with a collapsed time step at a {ceiling * 1e9:g} ns ceiling, "
                  "run again lower", file=sys.stderr)
            if repeats is not None:
                repeats.append(name)
    return measure(Path(folder) / f"{name}.dat", supply, probes)


def frequency(folder, header, netlist, supply, temperature, repeats=None):
    """Frequency in Hz at one supply and temperature, from a run in folder."""
    return point(folder, header, netlist, supply, temperature, repeats=repeats)[1]["frequency"]


def nominal_figures(wave, found, supply):
    time, level = wave["time"], supply / 2
    start, stop = found["start"], found["stop"]
    quiet = average(time, wave["v(irefg)"], ON_AT_S / 2, ON_AT_S)
    rising = delays(time, wave["v(xosc.rampa)"], wave["v(xosc.vth)"], wave["v(rcclk)"], level, "rise", start, stop)
    falling = delays(time, wave["v(xosc.rampb)"], wave["v(xosc.vth)"], wave["v(rcclk)"], level, "fall", start, stop)
    figures = {"start_ns": (found["first"] - found["on"]) * 1e9,
               "supply_ua": -average(time, wave["i(vdd)"], start, stop) * 1e6,
               "off_ua": -average(time, wave["i(vdd)"], ON_AT_S / 2, ON_AT_S) * 1e6,
               "irefg_kick_mv": kick(time, wave["v(irefg)"], quiet, start, stop) * 1e3,
               "delay_passes": rising.size + falling.size}
    if rising.size + falling.size:
        figures["delay_ns"] = float(np.mean(np.concatenate([rising, falling]))) * 1e9
    return figures


def bench():
    folder, header, netlist, _, _ = environment()
    frequencies, starts = {}, {}
    figures = {}
    repeats = []
    for supply, temperature in POINTS:
        probes = PROBES if (supply, temperature) == NOMINAL else ()
        wave, found = point(folder, header, netlist, supply, temperature, probes, repeats)
        frequencies[supply, temperature] = found["frequency"]
        starts[supply, temperature] = found["first"] - found["on"]
        if (supply, temperature) == NOMINAL:
            figures.update(nominal_figures(wave, found, supply))

    worst_pct, worst = drift(frequencies)
    values = list(frequencies.values())
    return {"freq_khz": frequencies[NOMINAL] / 1e3,
            "drift_pct": worst_pct,
            "drift_supply_v": worst[0],
            "drift_temp_c": worst[1],
            **{f"freq_{name_of(*where)}_khz": value / 1e3 for where, value in frequencies.items()},
            "freq_min_khz": min(values) / 1e3,
            "freq_max_khz": max(values) / 1e3,
            **figures,
            "start_max_ns": max(starts.values()) * 1e9,
            "repeated_runs": len(repeats),
            "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime}


def main():
    try:
        figures = bench()
    except (SimulationError, MeasureError, WaveformError) as error:
        print(f"rcosc: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
