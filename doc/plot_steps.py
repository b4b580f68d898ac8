"""Plot the ring frequency against code from the steps runs of the last sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sanderling import post  # noqa: E402

CORNERS = {"tt": 1.2, "slow": 1.08, "fast": 1.32}


def main(runs, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, vdd in CORNERS.items():
        found = post.code_frequencies(Path(runs) / corner, vdd / 2)
        codes = sorted(found)
        axes.plot(codes, [found[code] / 1e6 for code in codes], marker=".", label=corner)
    axes.axhspan(776, 824, color="grey", alpha=0.2, label="776 to 824 MHz")
    axes.set_xlabel("code")
    axes.set_ylabel("CLKOUT frequency (MHz), read 0.15% low")
    axes.set_title("Trim curve, extracted ring and DAC, steps bench")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
