"""The tracking loop on the whole circuit, run by make tracking outside CI.

As a command bench it runs bench/tracking.sp at the sign-off tool's corner and
prints its figures. With a folder and an output stem it reads a finished run
and writes the record (an .rst table and a PNG of the clock and the code).
"""

import sys
from pathlib import Path

import numpy as np

from . import blocks, post
from .measure import MeasureError, code_at, crossings, frequency
from .trim import SimulationError, environment, run
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tracking.sp"
CODE_PINS = post.CODE_PINS
WINDOW_S = 200e-9           # 80 divided cycles, a tenth of a count's resolution at 800 MHz
SETTLED_WINDOWS = 10        # the code must hold this long before the end


def read(folder):
    return read_wrdata(Path(folder) / "tracking.dat", ["v(vdd)", "v(clkout)", "v(done)", *CODE_PINS])


def record(wave, level):
    """Clock frequency, code and supply in consecutive windows after DONE."""
    time = wave["time"]
    done = crossings(time, wave["v(done)"], level, "rise")
    if done.size != 1:
        raise MeasureError(f"expected one rise of DONE, found {done.size}")
    starts = np.arange(done[0] + 50e-9, time[-1] - WINDOW_S, WINDOW_S)
    if starts.size < SETTLED_WINDOWS + 1:
        raise MeasureError("the run ends too soon after DONE for a record")
    rows = []
    for start in starts:
        stop = start + WINDOW_S
        rows.append((start, frequency(time, wave["v(clkout)"], level, start, stop),
                     code_at(time, [wave[pin] for pin in CODE_PINS], stop, level),
                     float(np.interp(stop, time, wave["v(vdd)"]))))
    return done[0], rows


def figures(done, rows):
    """The calibrated and the settled clock and code, and the time of the last code change."""
    codes = [code for _, _, code, _ in rows]
    changes = [rows[index][0] for index in range(1, len(rows)) if codes[index] != codes[index - 1]]
    last = changes[-1] if changes else rows[0][0]
    if len(rows) - next(index for index, row in enumerate(rows) if row[0] >= last) < SETTLED_WINDOWS:
        raise MeasureError(f"the code still moves {(rows[-1][0] - last) * 1e6:.2f} us before the end")
    return {"done_us": done * 1e6, "calibrated_code": codes[0], "calibrated_mhz": rows[0][1] / 1e6,
            "settled_code": codes[-1], "settled_mhz": rows[-1][1] / 1e6, "code_changes": len(changes),
            "last_change_us": last * 1e6, "settled_vdd": rows[-1][3]}


def write(done, rows, stem, run_words):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = figures(done, rows)
    times = np.array([row[0] for row in rows]) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(times, [row[1] / 1e6 for row in rows])
    top.axhspan(776, 824, color="0.9")
    top.set_ylabel("CLKOUT (MHz)")
    bottom.step(times, [row[2] for row in rows], where="post", label="code")
    bottom.set_ylabel("code")
    supply = bottom.twinx()
    supply.plot(times, [row[3] for row in rows], color="0.5")
    supply.set_ylabel("VDD (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(f"{stem}.png", dpi=80)

    lines = ["Tracking record", "===============", "",
             f"Run: {run_words}. The clock's frequency is read in windows of {WINDOW_S * 1e9:.0f} ns after DONE.",
             "", f"DONE at {found['done_us']:.3f} us on code {found['calibrated_code']} "
             f"({found['calibrated_mhz']:.1f} MHz). The code moved {found['code_changes']} times, last at "
             f"{found['last_change_us']:.2f} us, and rests on code {found['settled_code']} at "
             f"{found['settled_mhz']:.1f} MHz with VDD at {found['settled_vdd']:.3f} V.", "",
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
    return figures(*record(read(folder), supply / 2))


def main(argv):
    try:
        if argv:
            if len(argv) != 4:
                print("usage: python3 -m sanderling.tracking [FOLDER VDD STEM RUN]", file=sys.stderr)
                return 2
            folder, vdd, stem, run_words = argv
            found = write(*record(read(folder), float(vdd) / 2), stem, run_words)
        else:
            found = bench()
    except (SimulationError, MeasureError, WaveformError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    post.show(found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
