import re
import sys
from pathlib import Path

from .logic import RTL, BenchError, report, run

TESTBENCH = Path(__file__).resolve().parent.parent / "bench" / "cal_reset_tb.sv"
CHECKPOINTS = ["asserted", "reset", "released", "calibrated", "tracking", "dropped", "resumed"]

CHECKPOINT = re.compile(r"^checkpoint (\w+): .*, (\d+) unknown$", re.M)
SUMMARY = re.compile(r"^cal_reset_tb: (\d+) unknown outputs$", re.M)


def parse(text):
    """Unknown output bits over the seven checkpoints, checked against the testbench's own total."""
    found = CHECKPOINT.findall(text)
    names = [name for name, _ in found]
    if names != CHECKPOINTS:
        raise BenchError(f"expected the checkpoints {', '.join(CHECKPOINTS)}, found {', '.join(names) or 'none'}")
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line of the testbench, found {len(summaries)}")
    unknown = sum(int(count) for _, count in found)
    if int(summaries[0]) != unknown:
        raise BenchError(f"the testbench totals {summaries[0]} unknown outputs, its checkpoints {unknown}")
    return {"unknown_outputs": unknown}


def bench(folder, sources=RTL):
    folder = Path(folder)
    run(["iverilog", "-g2012", "-o", str(folder / "cal_reset_tb.vvp"), str(TESTBENCH), *map(str, sources)],
        folder, "iverilog.log")
    output = run(["vvp", "-n", str(folder / "cal_reset_tb.vvp")], folder, "cal_reset_tb.log")
    return [line for line in output.splitlines() if line.startswith(("checkpoint", "no DONE"))], parse(output)


if __name__ == "__main__":
    sys.exit(report("reset", bench))
