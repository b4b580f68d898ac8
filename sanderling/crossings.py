import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
BENCHES = ["calibrate", "startup", "steps"]
TRACKER_BENCHES = ["rcosc", "envelope"]
OUT = "build/crossings"
DOC = "doc/crossings.rst"
TRACKER_DOC = "doc/crossings_tracker.rst"

INTRO = [
    "The sign-off corners are tt, slow (ss, 1.08 V, -20 C, passives worst) and fast (ff, 1.32 V, 85 C,",
    "passives best). The supply and temperature ranges also allow slow transistors at high supply and",
    "temperature and fast ones at low supply, and the passives need not follow the transistors. We run",
    "the calibrate bench and the shortest bench of each block (startup, steps) at these crossings",
    "outside CI, since the calibrate bench alone costs about 20 CPU minutes a run.",
]
TRACKER_INTRO = [
    "The drift tracker's benches at the crossings of the clock's crossing note: the reference",
    "oscillator's own bench (rcosc) and the envelope bench, which trims the chain at 1.20 V and 27 C",
    "and runs it and the oscillator at every supply and temperature end. Both set their own supply",
    "and temperature, so of each crossing they take the process and the passives.",
]
MOST_JOBS = 5           # one crossing a core

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
FAILED = ("missed", "not measured")  # signoff's own status words


class CrossingError(Exception):
    pass


# CORNERS
def crossing_corners(root):
    path = root / CONFIG
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}")
    corners = config.get("corner", [])
    if not corners:
        raise CrossingError(f"{path} names no crossing corner")
    return corners


# RUNS
def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{OUT}/{bench}.{corner}"]


def log_path(root, bench, corner):
    return root / OUT / f"{bench}.{corner}.log"


def run(root, bench, corner):
    log = log_path(root, bench, corner)
    log.parent.mkdir(parents=True, exist_ok=True)
    words = command(bench, corner)
    print(f"crossings: {shlex.join(words)}", flush=True)
    with log.open("w") as stream:
        stream.write(f"$ {shlex.join(words)}\n")
        stream.flush()
        status = subprocess.run(words, cwd=root, stdout=stream, stderr=subprocess.STDOUT).returncode
        stream.write(f"exit {status}\n")
    print(f"crossings: {bench} at {corner} exited {status}", flush=True)
    return status


# RESULTS
def printed(path):
    found = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def spec_rows(path):
    # signoff's table.md: Row, Limit, Worst, Unit, Where, Least, Greatest, Status
    rows = []
    if path.is_file():
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8:
                rows.append({"row": cells[0], "limit": cells[1], "worst": cells[2], "unit": cells[3],
                             "status": cells[7]})
    return rows


def outcome(root, bench, corner):
    log = log_path(root, bench, corner)
    if not log.is_file():
        return None
    lines = log.read_text(errors="replace").splitlines()
    ending = re.fullmatch(r"exit (-?\d+)", lines[-1]) if lines else None
    folder = root / OUT / f"{bench}.{corner}"
    run_folder = folder / "spec" / bench / corner
    figures = printed(run_folder / "run.log") | printed(run_folder / "post.log") | printed(run_folder / "command.log")
    return {
        "command": lines[0].removeprefix("$ ") if lines else "",
        "exit": int(ending.group(1)) if ending else None,
        "figures": figures,
        "rows": spec_rows(folder / "spec" / "table.md"),
    }


# DOCUMENT
def table(header, body):
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def document(root, corners, benches, intro=INTRO, make_target="make crossings", option="", title="Crossings"):
    names = [corner["name"] for corner in corners]
    results = {(bench, name): outcome(root, bench, name) for bench in benches for name in names}
    made = [key for key, result in results.items() if result is not None]

    lines = heading(title, "=")
    lines += intro + [""]
    lines += table(["Crossing", "MOS", "VDD (V)", "Temperature (C)", "Resistors, capacitors"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                     "/".join(dict.fromkeys([corner.get("res", "typ"), corner.get("cap", "typ")]))]
                    for corner in corners])
    lines += [
        "Every run is one nominal sample (rows with mismatch samples are left out) on one core.",
        f"The crossing corners are kept in ``{CONFIG}``, which includes the sign-off configuration",
        f"and adds its corners. It lies outside signoff/, so CI never runs it. ``{make_target}`` runs",
        "every bench at every crossing, one run at a time (``CROSSING_JOBS=5`` allows five), and one",
        "bench at one crossing is run by::",
        "",
        f"    python3 -m sanderling.crossings {option}--bench {benches[0]} --corner {names[0]}",
        "",
        "Each run is one command of the form::",
        "",
        f"    {shlex.join(command('BENCH', 'CROSSING'))}",
        "",
        f"and ``python3 -m sanderling.crossings {option}--write-only`` rewrites this note from the runs kept in {OUT}/.",
        "",
        "The figures below are those that the benches printed. The status words are signoff's own, and",
        "they say whether a figure comes from the schematic or from an extracted layout.",
        "",
    ]

    # RESULTS BY BENCH
    failures = []
    lines += heading("Results", "-")
    for bench in benches:
        lines += heading(f"{bench}", "^")
        ran = [name for name in names if results[(bench, name)] is not None]
        if not ran:
            lines += [f"The {bench} bench has not been run at any crossing.", ""]
            continue

        figures = list(dict.fromkeys(figure for name in ran for figure in results[(bench, name)]["figures"]))
        body = []
        for figure in figures:
            cells = []
            for name in names:
                result = results[(bench, name)]
                if result is None:
                    cells.append("not run")
                else:
                    value = result["figures"].get(figure)
                    cells.append("none" if value is None else f"{value:.5g}")
            body.append([figure] + cells)
        body.append(["exit status"] + ["not run" if results[(bench, name)] is None else
                                       str(results[(bench, name)]["exit"]) for name in names])
        lines += table(["Figure"] + names, body)

        rows = {}
        for name in ran:
            for row in results[(bench, name)]["rows"]:
                rows.setdefault((row["row"], row["limit"], row["unit"]), {})[name] = row
        if rows:
            body = []
            for (about, limit, unit), found in rows.items():
                cells = []
                for name in names:
                    row = found.get(name)
                    cells.append("not run" if results[(bench, name)] is None else
                                 "none" if row is None else f"{row['worst']} {row['status']}")
                    if row and row["status"].startswith(FAILED):
                        failures.append(f"{bench} at {name}: {about} is {row['worst']} {unit}, limit {limit} "
                                        f"({row['status']}).")
                body.append([f"{about} ({limit} {unit})".replace("  ", " ")] + cells)
            lines += table(["Row"] + names, body)

        for name in ran:
            status = results[(bench, name)]["exit"]
            if status != 0:
                failures.append(f"{bench} at {name}: the run " +
                                ("did not finish." if status is None else f"exited with status {status}."))

    # FAILURES AND RUNS
    lines += heading("Failures", "-")
    if failures:
        lines += [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["No row was missed and no run failed in the runs that were made.", ""]

    lines += heading("Runs", "-")
    if made:
        lines += ["These runs were made::", ""]
        lines += [f"    {results[key]['command']}" for key in made] + [""]
    missing = [f"{bench} at {name}" for (bench, name), result in results.items() if result is None]
    if missing:
        lines += ["These runs were not made, and their cells above read 'not run':", ""]
        lines += [f"- {entry}" for entry in missing] + [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanderling.crossings",
                                     description="benches at the crossing corners, outside CI")
    parser.add_argument("--bench", action="append", choices=BENCHES + TRACKER_BENCHES, help="default: all of them")
    parser.add_argument("--tracker", action="store_true",
                        help=f"the drift tracker's benches, written to {TRACKER_DOC}")
    parser.add_argument("--corner", action="append", help="a crossing of the configuration, default: all")
    parser.add_argument("--jobs", type=int, default=1, help=f"runs at once, at most {MOST_JOBS}")
    parser.add_argument("--write-only", action="store_true", help="rewrite the document from the runs already made")
    options = parser.parse_args(argv)

    try:
        corners = crossing_corners(ROOT)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    names = [corner["name"] for corner in corners]
    unknown = [name for name in options.corner or [] if name not in names]
    if unknown:
        print(f"crossings: no crossing {', '.join(unknown)} in {CONFIG}; there are {', '.join(names)}", file=sys.stderr)
        return 2
    if not 1 <= options.jobs <= MOST_JOBS:
        print(f"crossings: --jobs must be 1 to {MOST_JOBS}", file=sys.stderr)
        return 2

    known, doc, intro, target, option = BENCHES, DOC, INTRO, "make crossings", ""
    if options.tracker:
        known, doc, intro, target, option = (TRACKER_BENCHES, TRACKER_DOC, TRACKER_INTRO, "make crossings-tracker",
                                             "--tracker ")
    title = "Crossings of the drift tracker" if options.tracker else "Crossings"
    stray = [bench for bench in options.bench or [] if bench not in known]
    if stray:
        print(f"crossings: {', '.join(stray)} belongs to the other note; give --tracker for "
              f"{', '.join(TRACKER_BENCHES)}", file=sys.stderr)
        return 2
    benches = options.bench or known
    chosen = options.corner or names
    statuses = []
    if not options.write_only:
        pairs = [(bench, name) for bench in benches for name in chosen]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            statuses = list(pool.map(lambda pair: run(ROOT, *pair), pairs))

    (ROOT / doc).write_text(document(ROOT, corners, known, intro, target, option, title))
    print(f"crossings: wrote {doc}")
    return 1 if any(statuses) else 0


if __name__ == "__main__":
    sys.exit(main())
