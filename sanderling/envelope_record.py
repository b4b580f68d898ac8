import argparse
import dataclasses
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from .crossings import heading, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "bench" / "envelope_mismatch.toml"
BENCH = "envelope"
TRACKED_ROW = "tracked_envelope_mismatch"
CLOCK_ROW = "tracked_clock_mismatch"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^(\w+) = (\S*)\s*$")
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by the project$")

COLUMNS = (("Oscillator (kHz)", "rc_khz", "{:.2f}"), ("N0", "n0", "{:.1f}"), ("Code", "code", "{:.0f}"),
           ("Trim (MHz)", "trim_mhz", "{:.2f}"), ("Frozen (%)", "frozen_pct", "{:.2f}"),
           ("Tracked (%)", "tracked_pct", "{:.2f}"), ("From 800 MHz (%)", "tracked_clock_pct", "{:.2f}"),
           ("H needed", "hysteresis_needed", "{:.0f}"))
FIGURES = tuple(key for _, key, _ in COLUMNS)


class RecordError(Exception):
    pass


@dataclasses.dataclass
class Draw:
    corner: str
    sample: int | None          # None for the nominal run
    figures: dict
    failure: str = ""
    cpu_s: float | None = None

    @property
    def name(self):
        return f"{self.corner}, nominal" if self.sample is None else f"{self.corner}, sample {self.sample}"


# CONFIGURATION

def spec_rows(path, root=ROOT):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    found = {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found |= spec_rows(root / name, root)
    for row in config.get("spec", []):
        found[row["name"]] = row
    return found


def plan(rows):
    """The corners and the number of draws that the record's rows ask for."""
    for name in (TRACKED_ROW, CLOCK_ROW):
        row = rows.get(name)
        if row is None or "max" not in row or not row.get("samples") or not row.get("corners"):
            raise RecordError(f"the configuration has no row {name} with a max, samples and corners")
    return list(rows[TRACKED_ROW]["corners"]), rows[TRACKED_ROW]["samples"]


# RUN FOLDERS

def read_draw(folder, corner, sample):
    """A draw's figures from its command.log, and why it failed where it did.

    signoff's values.csv and table.md hold no value of a row at all once one of
    its runs fails, so each draw is read from its own log.
    """
    place = Path(folder) / (corner if sample is None else f"{corner}_sample_{sample}")
    log = place / "command.log"
    if not place.is_dir():
        return Draw(corner, sample, {}, "not run: signoff made no folder for it")
    if not log.is_file():
        return Draw(corner, sample, {}, f"not run: {log} is missing")

    figures, errors, lines = {}, [], log.read_text(errors="replace").splitlines()
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) in (*FIGURES, "cpu_s"):
            key, value = match.groups()
            if value.lower().lstrip("+-") in ("nan", "inf"):
                errors.append(f"{key} came out as {value}")
            elif not re.fullmatch(NUMBER, value):
                raise RecordError(f"{log}: {key} is printed as {value!r}, not a number")
            else:
                figures[key] = float(value)
        if line.startswith(f"{BENCH}: "):
            errors.append(line.removeprefix(f"{BENCH}: "))
    cpu_s = figures.pop("cpu_s", None)

    # The bench prints its figures before it refuses a step that needs a larger H, so a
    # draw can carry figures and still have failed.
    missing = [key for key in FIGURES if key not in figures]
    if errors:
        failure = "; ".join(errors)
    elif any(line.startswith("Traceback") for line in lines):
        failure = "the bench stopped on an exception: " + next(line for line in reversed(lines) if line.strip())
    elif missing:
        failure = f"the log ends before {', '.join(missing)} was printed, so the run was cut short or timed out"
    else:
        failure = ""
    return Draw(corner, sample, figures, failure, cpu_s)


def draws(folder, corners, samples):
    """The nominal run and every sample at each corner, with any other sample folder found."""
    folder = Path(folder)
    found = {}
    for corner in corners:
        found[corner, None] = read_draw(folder, corner, None)
        for sample in range(1, samples + 1):
            found[corner, sample] = read_draw(folder, corner, sample)
    for place in sorted(folder.glob("*_sample_*")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", place.name)
        if match and (match.group(1), int(match.group(2))) not in found:
            found[match.group(1), int(match.group(2))] = read_draw(folder, match.group(1), int(match.group(2)))
    order = {corner: index for index, corner in enumerate(corners)}
    return sorted(found.values(), key=lambda draw: (order.get(draw.corner, len(order)), draw.corner, draw.sample or 0))


def extracted_cells(folder):
    """Cells that signoff took from their extraction, as it marks them in a run's cells.spice."""
    for path in sorted(Path(folder).glob("*/cells.spice")):
        return EXTRACTED.findall(path.read_text(errors="replace"))
    raise RecordError(f"no run in {folder} kept its cells.spice, so the netlists that ran are unknown")


def signoff_rows(path):
    """signoff's table.md: about, limit, worst, unit, where, least, greatest, status."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read signoff's table: {error}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise RecordError(f"{path} is not signoff's table of rows")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise RecordError(f"{path}: a line of {len(cells)} cells, not 8: {line!r}")
        found[cells[0]] = cells
    return found


# SUMMARY

def classify(draw, limits):
    if draw.failure:
        return "not run" if draw.failure.startswith("not run") else "failed"
    over = [key for key, limit in limits.items() if draw.figures[key] > limit]
    return "missed" if over else "met"


def worst(found, key):
    """The largest value of a figure over the draws that printed it, and the first draw that gave it."""
    given = [draw for draw in found if key in draw.figures]
    if not given:
        return None
    top = max(draw.figures[key] for draw in given)
    return top, next(draw for draw in given if draw.figures[key] == top)


def summary(found, limits):
    sampled = [draw for draw in found if draw.sample is not None]
    return {"sampled": len(sampled),
            "missed": sum(classify(draw, limits) != "met" for draw in sampled),
            "failed": [draw for draw in found if draw.failure],
            "tracked": worst(sampled, "tracked_pct"),
            "clock": worst(sampled, "tracked_clock_pct"),
            "frozen": worst(sampled, "frozen_pct")}


# DOCUMENT

def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def document(found, rows, signoff, extracted, run, samples, corners):
    limits = {"tracked_pct": rows[TRACKED_ROW]["max"], "tracked_clock_pct": rows[CLOCK_ROW]["max"]}
    result = summary(found, limits)
    netlists = (f"the extracted {listed(extracted)} with the other blocks on their schematics" if extracted
                else "every block on its schematic")

    lines = heading("Tracked envelope with mismatch", "=")
    lines += [".. Generated by make envelope-mismatch (sanderling/envelope_record.py) from the run folders",
              "   that signoff sim left. Edit the generator, not this file.", ""]
    lines += paragraph(
        "The envelope bench trims the chain at 1.20 V and 27 C, learns N0 from the reference oscillator there, "
        "and runs the chain and the oscillator at every end of 1.08 to 1.32 V and -20 to 85 C with the tracker's "
        "rule applied. Each draw below is one run of that bench under the kit's mismatch models, "
        f"{samples} draws at {'each of ' * (len(corners) > 1)}{listed(corners)}, beside the nominal run at "
        f"{'each corner' if len(corners) > 1 else 'that corner'}. Draw n runs with ngspice seed n at every "
        "corner, so the draws of one number share their random numbers and differ in the process models only.")
    lines += paragraph(
        f"A draw meets the record when its tracked departure is at most {limits['tracked_pct']:g}% of the trimmed "
        f"frequency and its tracked clock is within {limits['tracked_clock_pct']:g}% of 800 MHz. The frozen "
        "departure, with the code held at the trim, is given beside them.")
    lines += paragraph(f"The figures come from {run}, on {netlists}.")

    # WORST DRAWS
    lines += heading("Results", "-")
    for label, key in (("tracked departure", "tracked"), ("tracked clock's distance from 800 MHz", "clock"),
                       ("frozen departure", "frozen")):
        if result[key] is None:
            lines.append(f"- No draw printed its {label}.")
        else:
            value, draw = result[key]
            lines.append(f"- The largest {label} of a mismatch draw is {value:.2f}% ({draw.name}).")
    lines.append(f"- {result['missed']} of {result['sampled']} mismatch draws missed a limit or failed to run.")
    spent = [draw.cpu_s / 60 for draw in found if draw.cpu_s is not None]
    if spent:
        lines.append(f"- An envelope run took {min(spent):.1f} to {max(spent):.1f} CPU minutes.")
    lines.append("")

    # EVERY DRAW
    body = []
    for draw in found:
        cells = [form.format(draw.figures[key]) if key in draw.figures else "none" for _, key, form in COLUMNS]
        body.append([draw.corner, "nominal" if draw.sample is None else draw.sample, *cells,
                     classify(draw, limits)])
    lines += table(["Corner", "Draw", *[label for label, _, _ in COLUMNS], "Status"], body)
    lines += paragraph(
        "The oscillator's frequency, N0 and the trim are those at 1.20 V and 27 C. H needed is the least "
        "hysteresis that keeps the code from cycling at the largest count step that the draw ran. A failed "
        "draw keeps any figures that it printed before it stopped.")

    if result["failed"]:
        lines += heading("Failed draws", "-")
        lines += [f"- {draw.name}: {draw.failure}" for draw in result["failed"]] + [""]

    # SIGNOFF'S ROWS
    lines += heading("Rows", "-")
    lines += paragraph("The envelope rows as signoff judged them in the same run, in its own words.")
    body = []
    for name, row in rows.items():
        if not str(row.get("figure", "")).startswith(f"{BENCH}."):
            continue
        given = signoff.get(row.get("about", name))
        if given is None:
            body.append([name, "", "not in signoff's table", ""])
            continue
        limit = given[1] if given[1] == "no limit" else f"{given[1]} {given[3]}"
        body.append([name, limit, f"{given[2]} ({given[4]})" if given[2] else "none", given[7]])
    lines += table(["Row", "Limit", "Worst", "Verdict"], body)
    return "\n".join(lines).rstrip() + "\n"


def write(out, doc, run, config=CONFIG, samples=None, corners=None, root=ROOT):
    rows = spec_rows(config, root)
    planned_corners, planned_samples = plan(rows)
    corners, samples = corners or planned_corners, samples or planned_samples
    folder = Path(out) / "spec" / BENCH
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist: no envelope run was made into {out}")
    found = draws(folder, corners, samples)
    text = document(found, rows, signoff_rows(Path(out) / "spec" / "table.md"), extracted_cells(folder), run,
                    samples, corners)
    Path(doc).write_text(text)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanderling.envelope_record",
                                     description="the record of the envelope bench with mismatch")
    parser.add_argument("out", help="signoff sim's --out folder")
    parser.add_argument("doc", help="the note to write")
    parser.add_argument("--run", required=True, help="the run in words, for the note")
    parser.add_argument("--samples", type=int, help="draws at each corner, default: the configuration's")
    parser.add_argument("--corners", help="corners with commas between them, default: the configuration's")
    options = parser.parse_args(argv)
    try:
        found = write(options.out, options.doc, options.run, samples=options.samples,
                      corners=options.corners.split(",") if options.corners else None)
    except RecordError as error:
        print(f"envelope_record: {error}", file=sys.stderr)
        return 1
    for draw in found:
        shown = ", ".join(f"{key} {draw.figures[key]:g}" for key in ("tracked_pct", "tracked_clock_pct")
                          if key in draw.figures)
        print(f"{draw.name}: {shown or 'no figures'}" + (f"; failed: {draw.failure}" if draw.failure else ""))
    print(f"envelope_record: wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
