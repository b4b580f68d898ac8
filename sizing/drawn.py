"""The ring as it is drawn, for the sizing's ring runs.

The schematic ring (circuit/sanderling_ring.spice) carries the kit's pre-layout
estimate and writes each starver as one device of ng fingers. The drawn ring
differs in three ways, and together they made it run 5 to 9% faster than the
schematic that an earlier sizing was done on:

- extraction writes every device with pre_layout=0, which drops the kit's
  overlap and fringe estimate;
- the extractor splits a starver of ng fingers into ng one-finger devices that
  share the inner diffusions, and the kit's model gives such fingers more
  current than one device of ng fingers;
- the wiring of each stage loads its nodes.

drawn_ring() writes the schematic ring with those three changes, so that the
sizing sizes the ring that is simulated after extraction.
"""

import re

from .spice import RING

# DIFFUSION
# The kit's outer and inner diffusion lengths (z1, z2 of sg13_lv_nmos and sg13_lv_pmos).
Z1 = "0.34u"
Z2 = "0.38u"

# WIRING
# Load of each stage's nodes to ground, in farads: the sum of the extracted wiring
# capacitance on each node of the ring drawn at the sizes before this estimate
# (output nodes 4.2 to 4.8 fF, starver drains 2.7 to 2.9 fF, 1.2 fF on the NMOS
# side). On that ring the estimate ran 0.9%, 0.6% and 1.1% faster than the
# extraction at tt, slow and fast (ring bench, code-32 current). The smaller ring
# that the sizing then chose runs 1.5 to 2% faster after extraction than the
# sizing's own runs of it, since its wiring is shorter.
WIRING = {"OUT": 4.4e-15, "p": 2.7e-15, "s": 1.2e-15}

DEVICE = re.compile(r"^(X\w+ .*\bsg13_lv_[np]mos\b)(.*?)(\s*;.*)?$")
FINGERED = re.compile(r"\bw=\{(\w+)\}\s+l=\{(\w+)\}\s+ng=\{(\w+)\}")


def split_fingers(line):
    """A device of ng fingers, written as ng one-finger devices sharing the diffusions."""
    match = FINGERED.search(line)
    if not match:
        return line
    width, length, count = match.groups()
    finger = f"{width}/{count}"
    area = f"{finger}*(2*{Z1}+({count}-1)*{Z2})/(2*{count})"
    perimeter = f"(({count}+1)*{finger}+2*{Z1}+({count}-1)*{Z2})/{count}"
    drawn = (f"w={{{finger}}} l={{{length}}} m={{{count}}} as={{{area}}} ad={{{area}}} "
             f"ps={{{perimeter}}} pd={{{perimeter}}}")
    return line[:match.start()] + drawn + line[match.end():]


def drawn_ring(schematic=RING):
    """Text of the ring netlist as drawn: pre_layout=0, split starvers, stage wiring."""
    lines, inside_stage, changed = [], False, 0
    for line in schematic.read_text().splitlines():
        if line.startswith(".subckt sanderling_ring_stage"):
            inside_stage = True
        if inside_stage and line.startswith(".ends"):
            lines += ["* wiring of the drawn stage (sizing/drawn.py)"]
            lines += [f"CW{node} {node} VSS {value:.3g}" for node, value in WIRING.items()]
            inside_stage = False
        match = DEVICE.match(line)
        if match:
            line = split_fingers(match.group(1) + match.group(2)).rstrip() + " pre_layout=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise ValueError(f"no kit MOS devices found in {schematic}")
    return "\n".join(lines) + "\n"


def write_drawn_ring(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sanderling_ring_drawn.spice"
    path.write_text(drawn_ring())
    return path
