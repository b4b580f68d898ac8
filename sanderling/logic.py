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
RTL = tuple(ROOT / "rtl" / f"{name}.sv" for name in ("sanderling_cal", "sanderling_track", "sanderling_logic"))
TESTBENCH = ROOT / "bench" / "cal_tb.sv"
TRACK_TESTBENCH = ROOT / "bench" / "track_tb.sv"

DECISION_HZ = model.DECISION * model.DIVIDE / model.WINDOW_S  # 803.125 MHz fills a window with 128.5 counts
EXACT_RATIO = 1.025     # a code, so the two trials nearest the decision sit 1.6 counts from it
RING_EXPONENT = 0.72
UNIT_A = 0.667e-6       # DAC unit current
GOLDEN = (math.sqrt(5) - 1) / 2

TRACK_LEARN_WINDOWS = 4     # from TRACK high to N0 learned and the first decision, with half a window to spare
TRACK_RESUME_WINDOWS = 3    # from TRACK high again to its first decision against the kept N0, with half to spare
TRACK_REST_WINDOWS = 6      # held at rest after every walk
PULSE_MARGIN_PERIODS = 0.25 # least time between a pulse's end and an RCCLK rising edge

SUMMARY = {name: re.compile(rf"^{name}: (\d+) cases, (\d+) failures$", re.M) for name in ("cal_tb", "track_tb")}
FAILURE = re.compile(r"^FAIL case ", re.M)
NOTE = re.compile(r"^note case \d+ .*one code from the model", re.M)


class BenchError(RuntimeError):
    """A tool that is missing or failed, or output that does not read."""


# LAWS

def exact_law(landing, ratio=EXACT_RATIO):
    """A fixed ratio a code, with 128.5 counts halfway in log between the landing code and the one above."""
    return [DECISION_HZ * ratio ** (code - landing - 0.5) for code in model.CODES]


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


# TRACKER CASES

def linear_law(landing, step_hz):
    """A fixed step a code, with 128.5 search counts halfway between the landing code and the one above."""
    return [DECISION_HZ + (code - landing - 0.5) * step_hz for code in model.CODES]


def bent_law(landing, step_hz, walk_hz):
    """A fixed step a code, as linear_law, with step_hz between the landing code and the one above and walk_hz elsewhere.

    The search needs a step of at least 12.5 MHz at the landing code to keep
    its trials a count from 128.5, while a long walk at a large N0 needs
    smaller steps than that to stay clear of a limit cycle.
    """
    low, high = DECISION_HZ - step_hz / 2, DECISION_HZ + step_hz / 2
    return [low - (landing - code) * walk_hz if code <= landing else high + (code - landing - 1) * walk_hz
            for code in model.CODES]


class Tracking:
    """A tracker case: the testbench's steps, with the codes that the model's rule gives after each.

    Each step is a name and three numbers. N0 is the whole count of the first
    window after TRACK is first high with DONE, so both of its readings must
    give the same walk, and every count of a walk must lie more than a count
    from the thresholds N0 +- (H - 1), with H = model.hysteresis(N0). N0 is
    kept while TRACK is low and cleared only by EN or RST_N (drop) and the
    calibration that follows it (release).
    """

    def __init__(self, kind, law, oscillator_hz):
        self.kind, self.law, self.oscillator_hz = kind, list(law), oscillator_hz
        self.steps = []
        self.ring = self.oscillator = 1.0       # drift factors
        self.code = 0
        self.track = False
        self.resumed = False                    # TRACK raised since the last windows
        self.present = True
        self.learned = None                     # both readings of N0, once learned

    def frequency(self, code):
        return self.law[code] * self.ring

    def counted(self, code):
        return model.track_count(self.frequency(code), self.oscillator_hz * self.oscillator)

    def learned_count(self):
        """The first window's count at the present code: both readings of N0."""
        start = math.floor(self.counted(self.code))
        return (start, start + 1)

    def check_count(self, code, learned):
        """A count of the walk must not lie within a count of either threshold."""
        offset = self.counted(code) - learned
        band = model.hysteresis(learned) - 1
        if any(abs(offset - threshold) <= 1 for threshold in (band, -band)):
            raise ValueError(f"{self.kind}: code {code} counts {offset:.2f} from N0 {learned}, within one of a "
                             f"threshold")
        return offset

    # STEPS

    def release(self, track):
        drifted = [self.frequency(code) for code in model.CODES]
        if margin(drifted) <= 1:
            raise ValueError(f"{self.kind}: a search trial lies within one count of 128.5")
        self.code = model.search(drifted.__getitem__)[0]
        self.track, self.resumed, self.learned = track, track, None
        self.steps.append(("release", int(track), self.code, 0))
        return self

    def drift(self, ring, oscillator=1.0):
        self.ring, self.oscillator = ring, oscillator
        self.steps.append(("drift", ring, oscillator, 0))
        return self

    def set_track(self, track):
        """TRACK alone: N0 and the code are kept either way."""
        self.resumed = track and not self.track
        self.track = track
        self.steps.append(("track", int(track), 0, 0))
        return self

    def drop(self, pin):
        """EN or RST_N low for a while: everything resets, N0 included, and a release must follow."""
        self.code, self.learned, self.track, self.resumed = 0, None, False, False
        self.steps.append((pin, 0, 0, 0))
        return self

    def absent(self):
        self.present = False
        self.steps.append(("oscillator", 0, 0, 0))
        return self

    def windows(self, rest=TRACK_REST_WINDOWS):
        """Windows enough for the walk and a rest, with the code and the number of moves expected."""
        if not (self.track and self.present):
            self.steps.append(("windows", rest, self.code, 0))
            return self
        if self.learned is None:
            self.learned = self.learned_count()
            rest += TRACK_LEARN_WINDOWS
        elif self.resumed:
            rest += TRACK_RESUME_WINDOWS
        self.resumed = False

        walks = set()
        for learned in self.learned:
            code, path = model.track(self.frequency, self.code, learned, self.oscillator_hz * self.oscillator)
            for visited in path + [code]:
                self.check_count(visited, learned)
            walks.add((code, len(path)))
        if len(walks) != 1:
            raise ValueError(f"{self.kind}: the two readings of N0 walk to {sorted(walks)}")
        (code, moves), = walks
        self.steps.append(("windows", moves + rest, code, moves))
        self.code = code
        return self

    def pulse(self, periods):
        """TRACK high from low for `periods` RCCLK periods, then low for the testbench's gap.

        The pulse's first deciding edge learns N0 if it is not learned yet,
        and every other one moves the code by the model's step at most.
        """
        if self.track:
            raise ValueError(f"{self.kind}: a pulse starts with TRACK low")
        edges = model.deciding_edges(periods)
        rising = [index + model.TRACK_FIRST_EDGE_PERIODS for index in range(math.ceil(periods) + 1)]
        if any(abs(periods - edge) < PULSE_MARGIN_PERIODS for edge in rising):
            raise ValueError(f"{self.kind}: a pulse of {periods} periods ends within "
                             f"{PULSE_MARGIN_PERIODS} periods of an RCCLK rising edge")
        moves = 0
        for _ in edges if self.present else []:
            if self.learned is None:
                self.learned = self.learned_count()
                continue
            steps = set()
            for learned in self.learned:
                steps.add(model.track_step(self.counted(self.code), self.code, learned))
                self.check_count(self.code, learned)
            if len(steps) != 1:
                raise ValueError(f"{self.kind}: the two readings of N0 step by {sorted(steps)}")
            step, = steps
            self.code += step
            moves += abs(step)
        self.steps.append(("pulse", periods, self.code, moves))
        return self

    def line(self):
        frequencies = " ".join(f"{frequency:.6f}" for frequency in self.law)
        steps = " ".join(f"{name} {first:.6f} {second:.6f} {third}" for name, first, second, third in self.steps)
        return f"{self.kind} {self.oscillator_hz:.3f} {len(self.steps)} {frequencies} {steps}"


def offset_drift(case, offset):
    """The ring drift that puts a window at the case's code offset counts from the middle of N0's two readings."""
    learned = (case.learned or case.learned_count())[0] + 0.5
    undrifted = model.track_count(case.law[case.code], case.oscillator_hz * case.oscillator)
    return round((learned + offset) / undrifted, 6)


def clear_drift(case, ring, nudge=0.0005):
    """The first ring drift from `ring` up, in steps of `nudge`, whose count at the case's code lies clear of both thresholds.

    A slow drift sweeps the count through a threshold now and then, where the
    reading's floor or ceiling decides the move, so each pulse's drift is
    nudged to where the rule gives one answer.
    """
    oscillator_hz = case.oscillator_hz * case.oscillator
    while True:
        counted = model.track_count(case.law[case.code] * ring, oscillator_hz)
        if all(abs(counted - learned - threshold) > 1 for learned in case.learned
               for threshold in (model.hysteresis(learned) - 1, 1 - model.hysteresis(learned))):
            return round(ring, 6)
        ring += nudge


def track_cases():
    # Steps of 13 to 14 MHz a code keep every search trial more than a count
    # from 128.5, and with the oscillator at 1 to 1.1 MHz they are 11.8 to 14
    # counts of a tracking window, so never more than 2H - 2 (N0 near 796 and
    # H = 8 at 1 MHz, N0 near 724 and H = 7 at 1.1 MHz).
    found = []

    # Dead band on both sides
    case = Tracking("dead", linear_law(25, 14e6), 1.0e6).release(True).windows()
    for ring, oscillator in ((1.004, 1.0), (0.996, 1.0), (1.0, 1.004), (1.0, 0.996)):
        case.drift(ring, oscillator).windows()
    found.append(case)

    # Walks down and back, and up and back
    found.append(Tracking("down", linear_law(30, 13e6), 1.1e6).release(True).windows()
                 .drift(1.03).windows().drift(1.0).windows())
    found.append(Tracking("up", linear_law(40, 13.5e6), 1.0e6).release(True).windows()
                 .drift(1.0, 1.03).windows().drift(0.98, 1.03).windows())

    # A step of 2H - 2 counts, which the band holds without a limit cycle
    band = model.hysteresis(math.floor(model.track_count(DECISION_HZ, 1.0e6)))
    step = (2 * band - 2) * 1.0e6
    found.append(Tracking("limit", linear_law(25, step), 1.0e6).release(True).windows()
                 .drift(1.03).windows().drift(1.0, 1.03).windows())

    # Drift past the trim range
    found.append(Tracking("floor", linear_law(3, 13e6), 1.0e6).release(True).windows().drift(1.08).windows())
    # A fixed step would put code 0 below the reference, so this law keeps a ratio.
    found.append(Tracking("ceiling", exact_law(60, 1.0165), 1.0e6).release(True).windows()
                 .drift(1.0, 1.08).windows())

    # TRACK raised after a drift, then a drift against the new N0
    found.append(Tracking("late", linear_law(30, 13e6), 1.1e6).release(False).windows()
                 .drift(1.03).windows().set_track(True).windows().drift(1.0).windows())

    # TRACK dropped while tracking, the ring back while it is low, then TRACK
    # raised again: N0 is kept, so the code walks back to the trim code.
    found.append(Tracking("drop", linear_law(25, 14e6), 1.0e6).release(True).windows()
                 .drift(1.03).windows().set_track(False).drift(1.0).windows()
                 .set_track(True).windows().drift(1.02).windows())

    # EN or RST_N dropped while tracking, then a search of the drifted ring
    for pin, landing, step, oscillator_hz in (("enable", 40, 13.5e6, 1.0e6), ("reset", 20, 14e6, 1.0e6)):
        found.append(Tracking(pin, linear_law(landing, step), oscillator_hz).release(True).windows()
                     .drift(1.035).windows().drop(pin).release(True).windows().drift(1.0).windows())

    # No oscillator
    found.append(Tracking("absent", linear_law(30, 13e6), 1.0e6).absent().release(True).windows()
                 .drift(1.03).windows())

    # TRACK dropped, the ring 4% fast while it is low, TRACK raised: the code
    # walks back to the count of the trim, inside the dead band of N0.
    found.append(Tracking("return", bent_law(30, 13.5e6, 11e6), 1.0e6).release(True).windows()
                 .set_track(False).drift(1.04).windows().set_track(True).windows())

    # N - N0 of +150 and -150 counts in the first window after TRACK rises
    # again, at N0 near 1,000 (a slow oscillator), which 8 bits modulo 256
    # would read as -106 and +106.
    for kind, landing, offset in (("wide_fast", 45, 150), ("wide_slow", 15, -150)):
        case = Tracking(kind, bent_law(landing, 13e6, 9.5e6), 0.83e6).release(True).windows().set_track(False)
        found.append(case.drift(offset_drift(case, offset)).windows().set_track(True).windows())

    # Limit cycle at the largest N0, about 1,100 counts: steps of 1.6% of N0
    # against a band of 2H - 2 = 18 counts.
    oscillator_hz = round(DECISION_HZ / 1100, 3)
    step = 0.016 * model.track_count(DECISION_HZ, oscillator_hz) * oscillator_hz
    found.append(Tracking("limit_slow", linear_law(25, step), oscillator_hz).release(True).windows()
                 .drift(0.97).windows().drift(1.0).windows().drift(1.0, 1.02).windows())

    # Dead band at the largest N0, H = 10: counts 7.5 above and below N0,
    # which a fixed H of 8 would move on.
    case = Tracking("dead_slow", linear_law(25, step), oscillator_hz).release(True).windows()
    for offset in (7.5, -7.5):
        case.drift(offset_drift(case, offset)).windows()
    found.append(case)

    # The shortest pulse at the slowest oscillator learns N0, and each later
    # shortest pulse decides one window.
    found.append(Tracking("pulse", bent_law(30, 13e6, 11e6), model.SLOWEST_OSCILLATOR_HZ).release(False).windows()
                 .pulse(model.TRACK_PULSE_PERIODS).drift(1.03).pulse(model.TRACK_PULSE_PERIODS)
                 .pulse(model.TRACK_PULSE_PERIODS).pulse(model.TRACK_PULSE_PERIODS)
                 .pulse(model.TRACK_PULSE_PERIODS))

    # TRACK pulsed one window at a time through a slow drift of the ring
    case = Tracking("pulsed", bent_law(35, 13e6, 11e6), 1.0e6).release(False).windows()
    case.pulse(model.TRACK_PULSE_PERIODS)
    ring = 1.0
    for _ in range(10):
        ring = clear_drift(case, ring + 0.004)
        case.drift(ring).pulse(model.TRACK_PULSE_PERIODS)
    found.append(case)

    # TRACK dropped mid-window, with the gate open and then with the count
    # read but not yet decided: no decision, the code held. A longer pulse
    # then decides two windows and is dropped in the third.
    found.append(Tracking("cut", bent_law(30, 13.5e6, 11e6), 1.0e6).release(True).windows()
                 .set_track(False).drift(1.03).pulse(5.5).pulse(7.75).pulse(12.5).set_track(True).windows())
    return found


# RESULTS

def parse(text, cases_written, testbench="cal_tb"):
    """Failures and one-code landings of a testbench's output, checked against its own lines."""
    summaries = SUMMARY[testbench].findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line of {testbench}, found {len(summaries)}")
    ran, failures = (int(value) for value in summaries[0])
    if ran == 0 or ran != cases_written:
        raise BenchError(f"{testbench} ran {ran} cases of the {cases_written} written")
    listed = len(FAILURE.findall(text))
    if listed != failures:
        raise BenchError(f"{testbench} counts {failures} failures but lists {listed}")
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


def build(folder, top, testbench):
    """Verilates one testbench with the logic into folder/top."""
    # Verilator's runtime library is built without optimisation: that saves a
    # third of the build, and the run still takes well under a second.
    run(["verilator", "--binary", "--timing", "-Wall", "--no-sched-zero-delay", "-j", "1",
         "-MAKEFLAGS", "OPT_GLOBAL=-O0", "--top-module", top, "-Mdir", str(folder / top),
         str(testbench), *map(str, RTL)], folder, f"verilator_{top}.log")
    return folder / top / f"V{top}"


def bench(folder):
    folder = Path(folder)

    # SEARCH
    found = cases()
    write_cases(folder / "cal_cases.txt", found)
    output = run([str(build(folder, "cal_tb", TESTBENCH)), f"+cases={folder / 'cal_cases.txt'}"],
                 folder, "cal_tb.log")
    search = parse(output, len(found))

    # TRACKER
    tracked = track_cases()
    write_cases(folder / "track_cases.txt", tracked)
    track_output = run([str(build(folder, "track_tb", TRACK_TESTBENCH)), f"+cases={folder / 'track_cases.txt'}"],
                       folder, "track_tb.log")
    tracker = parse(track_output, len(tracked), "track_tb")

    lines = [line for text in (output, track_output) for line in text.splitlines()
             if line.startswith(("FAIL", "note"))]
    return lines, {"failures": search["failures"] + tracker["failures"], "cases": search["cases"],
                   "one_code_off": search["one_code_off"], "track_cases": tracker["cases"]}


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
