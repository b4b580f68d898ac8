"""Extracted netlist with the schematic's m-devices or a device's fingers merged back and tied-off dummies dropped."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_body(lines, cell):
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ReduceError(f"expected one .subckt {cell}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return starts[0], end
    raise ReduceError(f".subckt {cell} has no .ends")


def device(line):
    """Terminals, model and parameters of an X line with four terminals, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X"):
        return None
    params = OrderedDict()
    for word in words[6:]:
        key, separator, value = word.partition("=")
        if not separator:
            raise ReduceError(f"unparsed device parameter {word!r} in {line!r}")
        params[key.lower()] = value
    return words[0], tuple(words[1:5]), words[5], params


def grouped(schematic, cell):
    """Terminals and model of every schematic device written with m above 1."""
    lines = logical_lines(schematic)
    start, end = subckt_body(lines, cell)
    groups = {}
    for line in lines[start + 1:end]:
        try:
            found = device(line.split(";")[0])
        except ReduceError:
            continue    # a subcircuit instance, whose devices are not in this cell's own lines
        if found and "m" in found[3] and int(found[3]["m"]) > 1:
            groups[(found[1], found[2])] = int(found[3]["m"])
    return groups


def oriented(found):
    """A MOS device with drain and source in name order, its diffusions swapped to follow."""
    name, (drain, gate, source, bulk), model, params = found
    if drain <= source:
        return found
    params = OrderedDict(params)
    for first, second in (("ad", "as"), ("pd", "ps")):
        params[first], params[second] = params.get(second), params.get(first)
    return name, (source, gate, drain, bulk), model, OrderedDict((k, v) for k, v in params.items() if v is not None)


def parallel_groups(lines, start, end):
    """Terminals and model of every set of two or more extracted devices in parallel."""
    count = {}
    for line in lines[start + 1:end]:
        found = device(line)
        if found and len(set(found[1])) > 1:
            key = oriented(found)[1:3]
            count[key] = count.get(key, 0) + 1
    return {key: number for key, number in count.items() if number > 1}


def reduce(extracted, schematic, cell, parallel=False):
    """Merge the schematic's m-devices back, or with parallel every set of parallel devices."""
    groups = grouped(schematic, cell)
    lines = logical_lines(extracted)
    start, end = subckt_body(lines, cell)
    if parallel:
        if groups:
            raise ReduceError(f"{cell} has m-devices in its schematic, merge them by the schematic instead")
        groups = parallel_groups(lines, start, end)
    kept, merged, dropped = [], OrderedDict(), 0
    for line in lines[start + 1:end]:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        if parallel and len(set(found[1])) > 1:
            found = oriented(found)
        name, terminals, model, params = found
        if len(set(terminals)) == 1:
            dropped += 1
            continue
        if (terminals, model) in groups:
            merged.setdefault((terminals, model), []).append(params)
            continue
        kept.append(line)

    out = lines[:start + 1]
    for (terminals, model), members in merged.items():
        expected = groups[(terminals, model)]
        if len(members) != expected:
            raise ReduceError(f"{' '.join(terminals)} {model}: {len(members)} drawn devices, schematic has m={expected}")
        first = members[0]
        for params in members[1:]:
            if (params.get("w"), params.get("l")) != (first.get("w"), first.get("l")):
                raise ReduceError(f"{' '.join(terminals)}: drawn devices differ in w or l")
        params = OrderedDict(first)
        for key in GEOMETRY:
            if key in params:
                params[key] = f"{sum(number(p[key]) for p in members) / len(members):.6g}"
        params["m"] = str(len(members))
        text = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(f"XM_{'_'.join(terminals)} {' '.join(terminals)} {model} {text}")
    for (terminals, model), count in groups.items():
        if (terminals, model) not in merged:
            raise ReduceError(f"no drawn device for the schematic's {' '.join(terminals)} {model} m={count}")
    out += kept + lines[end:]
    return "\n".join(out) + "\n", dropped, sum(len(m) for m in merged.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--parallel", action="store_true", help="merge every set of parallel devices, such as the fingers of one device")
    args = parser.parse_args(argv)
    try:
        text, dropped, merged = reduce(Path(args.extracted).read_text(), Path(args.schematic).read_text(), args.cell,
                                       args.parallel)
    except (OSError, ReduceError, ValueError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"{args.cell}: {merged} drawn devices merged into m-devices, {dropped} tied-off dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
