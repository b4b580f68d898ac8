import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sanderling import measure, post  # noqa: E402
from sanderling.waveform import read_wrdata  # noqa: E402

AVERAGE = 32    # clock cycles in each frequency point


def main(run, vdd, output):
    vdd = float(vdd)
    wave = read_wrdata(Path(run) / "calibrate.dat", ["v(clkout)", "v(done)", *post.CODE_PINS])
    time, half = wave["time"], vdd / 2
    rises = measure.crossings(time, wave["v(clkout)"], half, "rise")
    groups = rises[::AVERAGE]
    centres = (groups[1:] + groups[:-1]) / 2
    frequencies = AVERAGE / np.diff(groups)
    codes = [measure.code_at(time, [wave[pin] for pin in post.CODE_PINS], when, half) for when in centres]
    done = measure.crossings(time, wave["v(done)"], half, "rise")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(centres * 1e6, frequencies / 1e6, linewidth=0.8)
    upper.axhspan(776, 824, color="0.9", label="776 to 824 MHz")
    upper.set_ylabel("CLKOUT (MHz)")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=7)
    lower.step(centres * 1e6, codes, where="mid", linewidth=0.8)
    lower.set_ylabel("CODE")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    for axes in (upper, lower):
        for edge in done:
            axes.axvline(edge * 1e6, color="tab:red", linewidth=0.8)
    if done.size:
        lower.text(done[0] * 1e6, 2, " DONE", color="tab:red", fontsize=8)
    upper.set_title(f"Calibration at tt, {AVERAGE}-cycle averages, whole circuit with the extracted core",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
