import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sanderling_cal.sv"
TESTBENCH = ROOT / "bench" / "cal_tb.sv"

DECISION_HZ = model.DECISION * model.DIVIDE / model.WINDOW_S  # 803.125 MHz fills a window with 128.5 counts
EXACT_RATIO = 1.025     # a code, so the two trials nearest the decision sit 1.6 counts from it
RING_EXPONENT = 0.72
UNIT_A = 0.667e-6       # DAC unit current
GOLDEN = (math.sqrt(5) - 1) / 2

SUMMARY = re.compile(r"^cal_tb: (\d+) cases, (\d+) failures$", re.M)
FAILURE = re.compile(r"^FAIL case ", re.M)
NOTE = re.compile(r"^note case \d+ .*one code from the model", re.M)


class BenchError(RuntimeError):
    """A tool that is missing or failed, or output that does not read."""


# LAWS

def exact_law(landing):
    """2.5% a code, with 128.5 counts halfway in log between the landing code and the one above."""
    return [DECISION_HZ * EXACT_RATIO ** (code - landing - 0.5) for code in model.CODES]


def realistic_law(landing, span, position):
    """A binary DAC into a ring that follows the current to the 0.72 power.

    span is the DAC current at the landing code in least-bit units, which sets
    the landing step to about 0.72 / span. The ring is scaled so that 128.5
    counts lie at `position` (0 to 1) of the way from the landing code's count
    to the next code's.
    """
    dac = model.Dac((span - landing) * UNIT_A, [UNIT_A * 2 ** bit for bit in range(model.BITS)])
    below, above = (dac.current(code) ** RING_EXPONENT for code in (landing, landing + 1))
    scale = model.DECISION / model.count(below + position * (above - below))
    ends = [dac.current(0), dac.current(model.CODES[-1])]
    ring = model.Ring(ends, [scale * current ** RING_EXPONENT for current in ends])
    return model.Model(dac, ring).table()


def margin(law):
    """Counts between 128.5 and the nearest trial of the model's search."""
    _, trials = model.search(law.__getitem__)
    return min(abs(counted - model.DECISION) for _, counted in trials)


# CASES

@dataclass
class Case:
    kind: str
    law: list
    expected: int
    tolerance: int = 0
    phase: float = 0.0      # reference start after a ring edge, in divided periods at code 32

    def line(self):
        phase_ps = self.phase * model.DIVIDE / self.law[32] * 1e12
        frequencies = " ".join(f"{frequency:.6f}" for frequency in self.law)
        return f"{self.kind} {self.expected} {self.tolerance} {phase_ps:.3f} {frequencies}"


def landing_case(kind, law, phase, tolerance=0):
    """A case that must end on the model's code, exactly where every trial is clear of 128.5 by a count."""
    if tolerance == 0 and margin(law) <= 1:
        raise ValueError(f"a trial of the {kind} law lies within one count of 128.5")
    return Case(kind, law, model.search(law.__getitem__)[0], tolerance, phase)


def stalled_case(kind, law, decisions, phase):
    """A case whose reference stops after `decisions` decisions: the code must hold the next trial."""
    _, trials = model.search(law.__getitem__)
    return Case(kind, law, trials[decisions][0], 0, phase)


def cases():
    # The held case must come first: it needs RST_N low from time 0.
    found = [landing_case("held", exact_law(14), 0.3)]
    for landing in model.CODES:
        found.append(landing_case("code", exact_law(landing), (0.5 + landing * GOLDEN) % 1))
    found.append(landing_case("enable", exact_law(35), 0.7))
    found.append(landing_case("glitch", exact_law(13), 0.1))
    found.append(Case("noref", exact_law(26), 0, 0, 0.5))
    # The testbench stops the reference in the third window, after two decisions.
    found.append(stalled_case("refstop", exact_law(26), 2, 0.9))

    # Landing steps of 4.6 to 9.5 MHz (0.6 to 1.2% a code), two of them under
    # one count, with 128.5 counts at several places within the step.
    for index, (landing, span, position) in enumerate([(14, 72, 0.5), (35, 100, 0.1), (13, 72, 0.9),
                                                       (50, 125, 0.3), (3, 60, 0.7), (27, 90, 0.95)]):
        law = realistic_law(landing, span, position)
        for start in range(4):
            found.append(landing_case("realistic", law, (0.13 + 0.25 * start + 0.05 * index) % 1, tolerance=1))
    return found


def write_cases(path, found):
    Path(path).write_text("".join(case.line() + "\n" for case in found))


# RESULTS

def parse(text, cases_written):
    """Failures and one-code landings of the testbench's output, checked against its own lines."""
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line of the testbench, found {len(summaries)}")
    ran, failures = (int(value) for value in summaries[0])
    if ran == 0 or ran != cases_written:
        raise BenchError(f"the testbench ran {ran} cases of the {cases_written} written")
    listed = len(FAILURE.findall(text))
    if listed != failures:
        raise BenchError(f"the testbench counts {failures} failures but lists {listed}")
    return {"failures": failures, "cases": ran, "one_code_off": len(NOTE.findall(text))}


# TOOLS

def run(command, folder, log):
    """Runs a tool in folder, keeps its output in log, and fails on a non-zero exit."""
    if not shutil.which(command[0]):
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(folder, log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}\n"
                         + (result.stdout + result.stderr)[-3000:])
    return result.stdout


def bench(folder):
    folder = Path(folder)
    found = cases()
    write_cases(folder / "cal_cases.txt", found)
    # Verilator's runtime library is built without optimisation: that saves a
    # third of the build, and the run still takes well under a second.
    run(["verilator", "--binary", "--timing", "-Wall", "--no-sched-zero-delay", "-j", "1",
         "-MAKEFLAGS", "OPT_GLOBAL=-O0", "--top-module", "cal_tb", "-Mdir", str(folder / "cal_tb"),
         str(TESTBENCH), str(RTL)], folder, "verilator.log")
    output = run([str(folder / "cal_tb" / "Vcal_tb"), f"+cases={folder / 'cal_cases.txt'}"], folder, "cal_tb.log")
    return [line for line in output.splitlines() if line.startswith(("FAIL", "note"))], parse(output, len(found))


def report(name, work):
    """Runs work(folder) in $SIGNOFF_DIR or a temporary folder, prints its lines and figures, and gives the exit code."""
    try:
        if "SIGNOFF_DIR" in os.environ:
            lines, figures = work(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                lines, figures = work(folder)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(report("logic", bench))
