import argparse
import sys
from pathlib import Path

from layout.reduce import ReduceError, device, logical_lines, subckt_body

CELL = "sanderling_ring"
STAGE = "sanderling_ring_stage_drawn"
RAILS = ("VDD", "VSS", "VBP", "VBN")
NODES = ("TAP", "n1", "n2", "n3", "n4", "TAP")


def stage(text, index):
    """One stage of the reduced ring extraction as a subcircuit VDD VSS VBP VBN IN OUT.

    It holds the stage's starvers and switching pair and every wiring
    capacitor on its output and inner nodes. A capacitor's far end on another
    ring node or on EN goes to VSS, since the bench holds those still."""
    if not 1 <= index <= 5:
        raise ReduceError(f"the ring has stages 1 to 5, not {index}")
    lines = logical_lines(text)
    start, end = subckt_body(lines, CELL)
    inner = (f"xs{index}_p", f"xs{index}_s")
    names = {NODES[index - 1]: "IN", NODES[index]: "OUT", **{net: net for net in RAILS + inner}}

    devices, capacitors = [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper().startswith("C"):
            if len(words) != 4:
                raise ReduceError(f"unparsed capacitor {line!r}")
            ends = words[1:3]
            if not any(names.get(net) in ("OUT",) + inner for net in ends):
                continue
            first, second = (names.get(net, "VSS") for net in ends)
            if first != second:
                capacitors.append(f"{words[0]} {first} {second} {words[3]}")
            continue
        found = device(line)
        if found and any(net in inner for net in found[1]):
            name, terminals, model, params = found
            missing = [net for net in terminals if net not in names]
            if missing:
                raise ReduceError(f"{name} of stage {index} reaches {missing}, outside the stage")
            settings = " ".join(f"{key}={value}" for key, value in params.items())
            devices.append(f"{name} {' '.join(names[net] for net in terminals)} {model} {settings}")

    if len(devices) != 4:
        raise ReduceError(f"stage {index} has {len(devices)} devices, not its two starvers and switching pair")
    body = [f".subckt {STAGE} VDD VSS VBP VBN IN OUT"] + devices + capacitors + [f".ends {STAGE}"]
    return "\n".join(body) + "\n", len(capacitors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.stage")
    parser.add_argument("reduced")
    parser.add_argument("output")
    parser.add_argument("--stage", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        text, count = stage(Path(args.reduced).read_text(), args.stage)
    except (OSError, ReduceError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    header = (f"* Written by python3 -m layout.stage from {args.reduced}, stage {args.stage}; "
              "edit the generator, not this file\n")
    Path(args.output).write_text(header + text)
    print(f"{STAGE}: stage {args.stage} of {CELL} with {count} wiring capacitors, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
