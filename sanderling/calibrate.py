import sys
from pathlib import Path

from . import blocks, post
from .measure import MeasureError
from .model import ModelError
from .trim import SimulationError, environment, run
from .waveform import WaveformError

DECK = Path(__file__).resolve().parent.parent / "bench" / "calibrate.sp"


def agreement(model, code, frequency_mhz):
    """The model's code against the transistor run's, and its frequency at the transistor run's code."""
    predicted = model.calibrate()
    return {"model_code": predicted["code"],
            "model_freq_mhz": predicted["frequency_hz"] / 1e6,
            "model_count_sigma": predicted["count_sigma"],
            "model_code_error": abs(predicted["code"] - code),
            "model_freq_error_pct": 100 * abs(model.frequency(code) / (frequency_mhz * 1e6) - 1)}


def bench():
    folder, header, netlist, supply, temperature = environment()

    # WHOLE CIRCUIT
    run(folder, "calibrate", blocks.command_deck(DECK, header, netlist))
    figures = post.calibrate(folder, supply)
    post.show(figures)
    if "code" not in figures:
        raise MeasureError("DONE never rose, so there is no code to hold the model to")

    # MODEL FROM THE BLOCK RUNS
    model = blocks.characterise(folder / "model", header, netlist, supply, temperature)
    post.show(agreement(model, figures["code"], figures["freq_mhz"]))


def main():
    try:
        bench()
    except (SimulationError, MeasureError, WaveformError, ModelError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
