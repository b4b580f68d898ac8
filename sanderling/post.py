"""Figures of the deck benches, printed as 'name = number' for the sign-off tool.

Run by the tool after each deck run, in the project's root, with SIGNOFF_DIR
holding the waveform that the deck wrote.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, average, code_at, crossings, duty_cycle, frequency, steps
from .waveform import WaveformError, read_wrdata

CODE_PINS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def calibrate(folder, vdd):
    """Figures of one calibration, from reset release to the end of the run."""
    wave = read_wrdata(Path(folder) / "calibrate.dat", ["v(clkout)", "v(done)", "v(rst_n)", "i(vdd)", *CODE_PINS])
    time, half = wave["time"], vdd / 2
    figures = {}

    releases = crossings(time, wave["v(rst_n)"], half, "rise")
    if releases.size != 1:
        raise MeasureError(f"expected one release of RST_N, found {releases.size}")
    release = releases[0]

    # first trial, code 32
    first = crossings(time, wave["v(code5)"], half, "rise", release)
    second = crossings(time, wave["v(code4)"], half, "rise", release)
    if first.size and second.size and second[0] - first[0] > 100e-9:
        figures["untrimmed_mhz"] = frequency(time, wave["v(clkout)"], half, first[0] + 40e-9, second[0] - 2e-9) / 1e6

    done = crossings(time, wave["v(done)"], half, "rise", release)
    figures["done_rises"] = done.size
    if not done.size:
        return figures
    figures["done_us"] = (done[0] - release) * 1e6
    figures["code_changes"] = sum(crossings(time, wave[pin], half, "both", done[0]).size for pin in CODE_PINS)
    figures["code"] = code_at(time, [wave[pin] for pin in CODE_PINS], time[-1], half)

    # locked clock
    settled, end = done[0] + 50e-9, time[-1]
    figures["freq_mhz"] = frequency(time, wave["v(clkout)"], half, settled, end) / 1e6
    figures["duty_pct"] = 100 * duty_cycle(time, wave["v(clkout)"], half, settled, end)
    figures["power_mw"] = 1e3 * vdd * average(time, -wave["i(vdd)"], settled, end)
    return figures


def code_frequencies(folder, level, opening=3e-9, least_cycles=1):
    """Frequency at every code from its own run (steps_0 to steps_63), from opening to the run's end.

    Read from 3 ns, each frequency is about 0.15% below its settled value, but
    the lag is alike at neighbouring codes and drops out of the steps, so only
    steps are printed from these runs.
    """
    found = {}
    for code in range(64):
        wave = read_wrdata(Path(folder) / f"steps_{code}", ["v(clkout)"])
        found[code] = frequency(wave["time"], wave["v(clkout)"], level, opening, wave["time"][-1], least_cycles)
    return found


def sweep(folder, vdd):
    """Largest and smallest step over codes 0 to 63."""
    found = code_frequencies(folder, vdd / 2)
    largest, smallest = steps([found[code] for code in range(64)])
    return {"max_step_mhz": largest / 1e6, "min_step_mhz": smallest / 1e6}


def start_time(time, clock, enable, level, swing=0.1, tolerance=0.05, final_cycles=10):
    """Time from the enable edge to the first cycle after which every cycle is full swing and on frequency."""
    enabled = crossings(time, enable, level, "rise")
    if enabled.size != 1:
        raise MeasureError(f"expected one enable edge, found {enabled.size}")
    rises = crossings(time, clock, level, "rise", enabled[0])
    if rises.size < final_cycles + 2:
        raise MeasureError(f"only {rises.size} clock cycles after enable")
    periods = np.diff(rises)
    final = np.mean(periods[-final_cycles:])
    good = []
    for start, stop, period in zip(rises[:-1], rises[1:], periods):
        inside = (time >= start) & (time <= stop)
        span = clock[inside]
        good.append(abs(period / final - 1) < tolerance and span.min() < swing * 2 * level and span.max() > (1 - swing) * 2 * level)
    good = np.asarray(good)
    bad = np.nonzero(~good)[0]
    first = 0 if not bad.size else bad[-1] + 1
    if first > len(good) - final_cycles:
        raise MeasureError("the clock never settles to full swing on frequency")
    return rises[first] - enabled[0]


def startup(folder, vdd):
    wave = read_wrdata(Path(folder) / "startup.dat", ["v(clkout)", "v(en)"])
    return {"start_ns": 1e9 * start_time(wave["time"], wave["v(clkout)"], wave["v(en)"], vdd / 2)}


def first_trial(folder, vdd, settle=20e-9, window=320e-9, tail=60e-9):
    """Mean frequency over the first counting window after B5 rises, against the settled frequency after it."""
    wave = read_wrdata(Path(folder) / "settle.dat", ["v(clkout)", "v(b5)"])
    time, half = wave["time"], vdd / 2
    sets = crossings(time, wave["v(b5)"], half, "rise")
    if sets.size != 1:
        raise MeasureError(f"expected one rise of B5, found {sets.size}")
    opening = sets[0] + settle
    closing = opening + window
    if time[-1] < closing + tail:
        raise MeasureError(f"the run ends {(closing + tail - time[-1]) * 1e9:.1f} ns before the settled window")
    counted = frequency(time, wave["v(clkout)"], half, opening, closing)
    settled = frequency(time, wave["v(clkout)"], half, time[-1] - tail, time[-1])
    return {"window_mhz": counted / 1e6, "settled_mhz": settled / 1e6,
            "window_error_mhz": (counted - settled) / 1e6}


def period_jitter(rise_current, fall_current, rise_noise, fall_noise, frequency_hz=800e6, stages=5):
    """RMS period jitter from the white current noise of one stage's rising and falling edges.

    Each edge integrates its noise current (A/sqrt(Hz), one-sided) over one
    stage delay, 1 / (2 stages f), on the node capacitance that its own
    current charges, so the delay spread is sqrt(S t / 2) / I. A period holds
    one rising and one falling delay of every stage, which add in power.
    """
    values = (rise_current, fall_current, rise_noise, fall_noise, frequency_hz)
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise MeasureError(f"edge currents, noise densities and frequency must be positive: {values}")
    delay = 1 / (2 * stages * frequency_hz)
    rise = rise_noise ** 2 * delay / 2 / rise_current ** 2
    fall = fall_noise ** 2 * delay / 2 / fall_current ** 2
    return float(np.sqrt(stages * (rise + fall)))


def slow_jitter(rise_current, fall_current, rise_noise, fall_noise, rise_total, fall_total,
                low_hz=1e3, high_hz=400e6, frequency_hz=800e6):
    """RMS period jitter from current noise that is slow against a period.

    Each edge's total noise from low_hz to high_hz, less its white density over
    that band, moves every edge of that kind in a period together, so the
    rising and falling halves of the period add in amplitude and the frequency
    is taken to follow the current in proportion, which is pessimistic.
    """
    values = (rise_current, fall_current, rise_noise, fall_noise, rise_total, fall_total)
    if not all(np.isfinite(values)) or min(values) <= 0 or not 0 < low_hz < high_hz:
        raise MeasureError(f"edge currents, noise figures and band must be positive: {values}")
    band = high_hz - low_hz
    rise = np.sqrt(max(rise_total ** 2 - rise_noise ** 2 * band, 0.0)) / rise_current
    fall = np.sqrt(max(fall_total ** 2 - fall_noise ** 2 * band, 0.0)) / fall_current
    return float((rise + fall) / 2 / frequency_hz)


def printed(path, names):
    """Values a deck printed as 'name = number', the last of each."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value of {', '.join(missing)}")
    return found


def jitter(folder, vdd):
    names = ["rise_current_ua", "fall_current_ua", "rise_noise_pa_rthz", "fall_noise_pa_rthz",
             "rise_total_na", "fall_total_na"]
    values = printed(Path(folder) / "run.log", names)
    currents = values["rise_current_ua"] * 1e-6, values["fall_current_ua"] * 1e-6
    densities = values["rise_noise_pa_rthz"] * 1e-12, values["fall_noise_pa_rthz"] * 1e-12
    white = period_jitter(*currents, *densities)
    slow = slow_jitter(*currents, *densities, values["rise_total_na"] * 1e-9, values["fall_total_na"] * 1e-9)
    return {"white_jitter_ps": white * 1e12, "slow_jitter_ps": slow * 1e12,
            "period_jitter_ps": float(np.hypot(white, slow)) * 1e12}


def show(figures, form=".6g"):
    """Prints figures as 'name = number', the form the sign-off tool reads."""
    for name, value in figures.items():
        print(f"{name} = {value:{form}}" if isinstance(value, float) else f"{name} = {value}")


BENCHES = {"calibrate": calibrate, "steps": sweep, "startup": startup, "settle": first_trial, "jitter": jitter}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sanderling.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder, float(vdd))
    except (MeasureError, WaveformError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
