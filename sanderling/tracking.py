"""The tracking loop on the whole circuit, run by make tracking outside CI.

As a command bench it runs bench/tracking.sp at the sign-off tool's corner and
prints its figures. With a folder and an output stem it reads a finished run
and writes the record (an .rst table and a PNG of the clock and the code).
With 'check' it runs the counter check: bench/counter_check.sp with the kit
flops and again with the XSPICE flops that the tracking run counts with.
"""

import sys
from pathlib import Path

import numpy as np

from . import blocks, model, post
from .measure import MeasureError, code_at, crossings, frequency
from .model import BAND_HZ
from .trim import SimulationError, environment, run
from .waveform import WaveformError, bit_at, read_vcd, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tracking.sp"
CHECK_DECK = ROOT / "bench" / "counter_check.sp"
KIT_COUNTER = ".include ../circuit/sanderling_counter.spice"
STAND_IN_COUNTER = ".include ../bench/counter_stand_in.spice"
COUNT_LINES = [f"n{bit}" for bit in range(model.COUNT_BITS, 0, -1)]
READINGS_S = (1.13e-6, 2.33e-6)   # the middle of each closed period of the check deck
CODE_PINS = post.CODE_PINS
WINDOW_S = 200e-9           # 80 divided cycles, a tenth of a count's resolution at 800 MHz
RAMP_V = 1e-3               # the supply has begun its ramp once it is this far below its start


def read(folder):
    return read_wrdata(Path(folder) / "tracking.dat",
                       ["v(vdd)", "v(clkout)", "v(done)", "v(xdut.count_gate)", *CODE_PINS])


def record(wave, level):
    """DONE, the tracker's window edges, and the clock, code and supply in windows after DONE.

    The count gate rises at the edge that ends each closed period, where the
    window is decided: its first rise opens the first window, its second
    learns N0, and every rise after that may move the code.
    """
    time = wave["time"]
    done = crossings(time, wave["v(done)"], level, "rise")
    if done.size != 1:
        raise MeasureError(f"expected one rise of DONE, found {done.size}")
    decisions = crossings(time, wave["v(xdut.count_gate)"], level, "rise", done[0])
    if decisions.size < 3:
        raise MeasureError(f"{decisions.size} rises of the count gate after DONE, fewer than 3")
    low = np.nonzero(wave["v(vdd)"] < wave["v(vdd)"][0] - RAMP_V)[0]
    if low.size == 0:
        raise MeasureError("the supply never ramps")
    starts = np.arange(done[0] + 50e-9, time[-1] - WINDOW_S, WINDOW_S)
    rows = []
    for start in starts:
        stop = start + WINDOW_S
        rows.append((start, frequency(time, wave["v(clkout)"], level, start, stop),
                     code_at(time, [wave[pin] for pin in CODE_PINS], stop, level),
                     float(np.interp(stop, time, wave["v(vdd)"]))))
    return {"done": done[0], "decisions": decisions, "ramp": time[low[0]], "rows": rows}


def figures(taken, rest=True):
    """The calibrated and the settled clock and code, the code's moves, and the windows that held it.

    The record stands only if N0 was learned before the ramp began and, with
    rest, if at least one window was decided after the last move without
    moving the code. A run cut short is read without rest, and its record
    says how many windows held the code, none included.
    """
    rows, decisions = taken["rows"], taken["decisions"]
    learned, ramp = decisions[1], taken["ramp"]
    if ramp <= learned:
        raise MeasureError(f"the ramp began at {ramp * 1e6:.3f} us, before N0 was learned at {learned * 1e6:.3f} us")
    codes = [code for _, _, code, _ in rows]
    changes = [rows[index][0] for index in range(1, len(rows)) if codes[index] != codes[index - 1]]
    last = changes[-1] if changes else learned
    held = int(np.sum(decisions > last + WINDOW_S))
    if rest and held < 1:
        raise MeasureError(f"no window was decided after the code's last move at {last * 1e6:.2f} us")
    clock = np.array([value for _, value, _, _ in rows])
    outside = (clock < BAND_HZ[0]) | (clock > BAND_HZ[1])
    return {"done_us": taken["done"] * 1e6, "n0_learned_us": learned * 1e6, "ramp_start_us": ramp * 1e6,
            "calibrated_code": codes[0], "calibrated_mhz": rows[0][1] / 1e6,
            "lowest_mhz": clock.min() / 1e6, "highest_mhz": clock.max() / 1e6,
            "outside_band_us": outside.sum() * WINDOW_S * 1e6,
            "settled_code": codes[-1], "settled_mhz": rows[-1][1] / 1e6, "code_changes": len(changes),
            "last_change_us": last * 1e6, "windows_held": held, "settled_vdd": rows[-1][3]}


def write(taken, stem, run_words, rest=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    found = figures(taken, rest)
    rows = taken["rows"]
    times = np.array([row[0] for row in rows]) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(times, [row[1] / 1e6 for row in rows])
    top.axhspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.9")
    top.set_ylabel("CLKOUT (MHz)")
    for decision in taken["decisions"]:
        bottom.axvline(decision * 1e6, color="0.85", linewidth=0.8)
    bottom.step(times, [row[2] for row in rows], where="post", label="code")
    bottom.set_ylabel("code")
    bottom.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    supply = bottom.twinx()
    supply.plot(times, [row[3] for row in rows], color="0.5")
    supply.set_ylabel("VDD (V)")
    bottom.set_xlabel("time (us); grey lines: windows decided")
    figure.tight_layout()
    figure.savefig(f"{stem}.png", dpi=80)

    decided = ", ".join(f"{decision * 1e6:.2f}" for decision in taken["decisions"])
    lines = ["Tracking record", "===============", "",
             f"Run: {run_words}. The clock's frequency is read in windows of {WINDOW_S * 1e9:.0f} ns after DONE.",
             "", f"DONE at {found['done_us']:.3f} us on code {found['calibrated_code']} "
             f"({found['calibrated_mhz']:.1f} MHz). N0 was learned at {found['n0_learned_us']:.2f} us and the "
             f"supply began to fall at {found['ramp_start_us']:.2f} us. The code moved {found['code_changes']} "
             f"times, last at {found['last_change_us']:.2f} us, and is on code {found['settled_code']} at "
             f"{found['settled_mhz']:.1f} MHz with VDD at {found['settled_vdd']:.3f} V at the end of the run; "
             f"{found['windows_held']} window{'' if found['windows_held'] == 1 else 's'} decided after the last move held the code"
             + ("." if found["windows_held"] else ", so the run does not show the code at rest."), "",
             f"After DONE the clock read from {found['lowest_mhz']:.1f} to {found['highest_mhz']:.1f} MHz in its "
             f"windows, and {found['outside_band_us']:.1f} us of windows lay outside {BAND_HZ[0] / 1e6:.0f} to "
             f"{BAND_HZ[1] / 1e6:.0f} MHz.", "",
             f"The count gate rose, deciding a window, at {decided} us (the first rise opens the first "
             "window, the second learns N0).", "",
             "=========  =========  ====  =======", "Time (us)  f (MHz)    Code  VDD (V)",
             "=========  =========  ====  ======="]
    for start, value, code, vdd in rows[::5]:
        lines.append(f"{start * 1e6:<9.2f}  {value / 1e6:<9.2f}  {code:<4d}  {vdd:.3f}")
    lines += ["=========  =========  ====  =======", "", f".. image:: {Path(stem).name}.png", ""]
    Path(f"{stem}.rst").write_text("\n".join(lines))
    return found


def bench():
    folder, header, netlist, supply, temperature = environment()
    run(folder, "tracking", blocks.command_deck(DECK, header, netlist))
    return figures(record(read(folder), supply / 2))


def counter_check():
    """The count at each closed period with the kit flops and with the stand-in, which must agree."""
    folder, header, netlist, supply, temperature = environment()
    folder = Path(folder)
    source = CHECK_DECK.read_text()
    if KIT_COUNTER not in source:
        raise SimulationError(f"{CHECK_DECK} does not include the kit counter")
    found, counts = {}, {}
    for name, include in (("kit", KIT_COUNTER), ("stand_in", STAND_IN_COUNTER)):
        variant = folder / f"counter_{name}.in"
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(source.replace(KIT_COUNTER, include))
        run(folder / name, "counter", blocks.command_deck(variant, header, netlist))
        lines = read_vcd(folder / name / "counter.vcd", COUNT_LINES)
        counts[name] = [sum(bit_at(lines[line], when) << (len(COUNT_LINES) - index)
                            for index, line in enumerate(COUNT_LINES, 1))
                        for when in READINGS_S]
        for index, count in enumerate(counts[name], 1):
            found[f"count_{name}_{index}"] = count
    found["count_differences"] = sum(kit != stand_in for kit, stand_in in zip(counts["kit"], counts["stand_in"]))
    if found["count_differences"]:
        # make tracking stops here rather than spend hours on a stand-in that counts otherwise
        raise MeasureError(f"the stand-in counts {counts['stand_in']} where the kit flops count {counts['kit']}")
    return found


def main(argv):
    try:
        if argv == ["check"]:
            found = counter_check()
        elif argv:
            rest = "--cut-short" not in argv
            words = [word for word in argv if word != "--cut-short"]
            if len(words) != 4:
                print("usage: python3 -m sanderling.tracking [check | FOLDER VDD STEM RUN [--cut-short]]",
                      file=sys.stderr)
                return 2
            folder, vdd, stem, run_words = words
            found = write(record(read(folder), float(vdd) / 2), stem, run_words, rest)
        else:
            found = bench()
    except (SimulationError, MeasureError, WaveformError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    post.show(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
