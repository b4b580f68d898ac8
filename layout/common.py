import argparse
import math
import os
import re
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}
UPPER_LAYERS = {"Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
                "TopVia1": (125, 0), "TopMetal1": (126, 0)}

# ROUTING GRID (nm)
TRACK = 420         # Metal2 rows and Metal3 columns, 0.2 um wide
WIRE = 200
CUT = 190           # Via1 and Via2
STRIP = 160         # Metal1 over source and drain contacts
LANDING = (260, 290)  # Metal1 under a Via1, long side across the track
PAD = 340           # poly and Metal1 pad of a short gate
PAD_TOP = -180      # the kit's poly end cap below the channel
PAD_HEIGHT = 320
PAD_CENTRE = -340
CONTACT_PITCH = 340
EDGE = 600          # row end to the first or last Activ
WELL_ENCLOSURE = 310
FIRST_TRACK = 200   # first source and drain track above the channel edge
DEVICE_GAP = 700    # Activ to Activ between switch devices
ROW_GAP = 500
WELL_ROW_GAP = 2200  # the tie's buried layer must stay 1 um from N+ Activ (NBL.e)
BUS_MARGIN = 1000
SHORTEST = 800    # a lone Metal2 track, above the 0.144 um2 area rule
FINGER = 2000       # widest finger of the dump load
GRID = 10           # finger width step


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int
    l: int

    @property
    def kind(self):
        return "pmos" if "pmos" in self.model else "nmos"


# NETLIST
def size_nm(text):
    scale = {"u": 1000, "n": 1, "p": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"size {text!r} is not in u, n or p")
    return round(float(match[1]) * scale.get(match[2], 1e9))


def read_subcircuit(path, name):
    """Ports and MOS devices of one subcircuit, with each m= copy as a device of its own."""
    circuits = read_circuits(path)
    if name not in circuits:
        raise ValueError(f"{path} has no subcircuit {name}")
    ports, _, elements = circuits[name]
    devices = []
    for element in elements:
        if not element.model.startswith("sg13_lv_") or len(element.nodes) != 4:
            continue
        for copy in range(int(element.params.get("m", "1"))):
            devices.append(Device(element.name if copy == 0 else f"{element.name}_m{copy}", *element.nodes,
                                  element.model, size_nm(element.params["w"]), size_nm(element.params["l"])))
    return ports, devices


# KIT CELLS
class Kit:
    def __init__(self, layout):
        sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
        # The kit's library writes and deletes preprocessed modules under fixed
        # names in the temporary folder, so two drawings at once must not share it.
        with tempfile.TemporaryDirectory(prefix="pcells_") as private:
            shared, tempfile.tempdir = tempfile.tempdir, private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
            finally:
                tempfile.tempdir = shared
        self.layout = layout
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the kit's PCell library SG13_dev did not load")
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            pcell = self.library.layout().pcell_id(name)
            self.cells[key] = self.layout.add_pcell_variant(self.library, pcell, params)
        return self.layout.cell(self.cells[key])

    def mos(self, device):
        return self.cell(device.kind, w=f"{device.w / 1000:g}u", l=f"{device.l / 1000:g}u", ng="1")


# DRAWING
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def via1(self, x, y):
        self.centred("Via1", x, y, CUT, CUT)
        self.centred("Metal1", x, y, *LANDING)

    def via2(self, x, y):
        self.centred("Via2", x, y, CUT, CUT)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(int(x), int(y))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".text"]).insert(db.Text(text, int(x), int(y)))


def strips(kit, cell):
    """x centres of a device's source and drain strips, and the gate's x span."""
    metal = kit.layout.layer(*LAYERS["Metal1"])
    poly = kit.layout.layer(*LAYERS["GatPoly"])
    xs = sorted({shape.box.center().x for shape in cell.each_shape(metal)})
    gate = cell.bbox_per_layer(poly)
    return xs[0], xs[-1], gate.left, gate.right


@dataclass
class Slot:
    device: Device
    dummy: bool = False
    diode: bool = False  # gate joined to drain beside the pad


def fingers(device, widest=FINGER):
    """The device split into the fewest parallel fingers no wider than widest, equal to within one grid step."""
    count = math.ceil(device.w / widest)
    steps, extra = divmod(device.w // GRID, count)
    return [Device(f"{device.name}_f{index}", device.drain, device.gate, device.source, device.bulk, device.model,
                   (steps + (index < extra)) * GRID, device.l) for index in range(count)]


class Row:
    """Devices side by side on one channel edge, with Metal2 tracks below for gates and above for sources and drains."""

    def __init__(self, slots, gap, well=False, sd_tracks=0):
        self.slots, self.gap, self.well = slots, gap, well
        self.gate_nets = list(dict.fromkeys(slot.device.gate for slot in slots if not (slot.dummy or slot.diode)))
        nets = [net for slot in slots for net in (slot.device.source, slot.device.drain)]
        self.sd_nets = list(dict.fromkeys(sorted(nets, key=lambda net: net != slots[0].device.bulk)))
        self.sd_count = max(sd_tracks, len(self.sd_nets))

    def gate_track(self, index):
        return PAD_CENTRE - TRACK * index

    def sd_track(self, index):
        return FIRST_TRACK + TRACK * index

    @property
    def tie_height(self):
        return 1000 if self.well else 500

    @property
    def bottom(self):
        """Bottom of the tie's Activ below the channel edge."""
        # The ntap's Metal1 is 0.94 um wide, so it keeps 0.22 um from the gate landings (M1.e)
        lowest = self.gate_track(max(len(self.gate_nets), 1) - 1)
        return lowest - (1400 if self.well else 750)

    @property
    def top(self):
        highest = max(slot.device.w for slot in self.slots)
        return max(highest + 180, self.sd_track(self.sd_count - 1) + LANDING[1] // 2)


def activ_width(kit, device):
    cell = kit.mos(device)
    return cell.bbox_per_layer(kit.layout.layer(*LAYERS["Activ"])).width()


def row_width(kit, row):
    return 2 * EDGE + sum(activ_width(kit, slot.device) for slot in row.slots) + row.gap * (len(row.slots) - 1)


def draw_row(kit, canvas, row, left, y, tracks):
    """Draws one row from x = left with its channel edge at y, and appends (net, y, x from, x to) to tracks."""
    reach = defaultdict(list)
    x = left + EDGE
    for slot in row.slots:
        device = slot.device
        cell = kit.mos(device)
        canvas.place(cell, x, y)
        source, drain, gate_left, gate_right = (value + x for value in strips(kit, cell))
        centre = (gate_left + gate_right) // 2
        pad_left, pad_right = (gate_left, gate_right) if gate_right - gate_left >= PAD else (centre - PAD // 2, centre + PAD // 2)

        # GATE PAD
        canvas.box("GatPoly", pad_left, y + PAD_TOP - PAD_HEIGHT, pad_right, y + PAD_TOP)
        count = max(1, (pad_right - pad_left - 300) // CONTACT_PITCH + 1)
        span = (count - 1) * CONTACT_PITCH
        for index in range(count):
            canvas.centred("Cont", centre - span // 2 + index * CONTACT_PITCH, y + PAD_CENTRE, 160, 160)
        canvas.box("Metal1", pad_left, y + PAD_CENTRE - 150, pad_right, y + PAD_CENTRE + 150)

        # SOURCE AND DRAIN STRIPS
        top = y + row.sd_track(row.sd_count - 1) + LANDING[1] // 2
        pad_low = y + PAD_CENTRE - 150
        for strip in (source, drain):
            low = pad_low if slot.dummy or (slot.diode and strip == drain) else y
            canvas.box("Metal1", strip - STRIP // 2, low, strip + STRIP // 2, max(top, y + device.w))
        if slot.dummy:
            canvas.box("Metal1", source - STRIP // 2, pad_low, drain + STRIP // 2, y + PAD_CENTRE + 150)
        elif slot.diode:
            canvas.box("Metal1", pad_left, pad_low, drain + STRIP // 2, y + PAD_CENTRE + 150)
        else:
            index = row.gate_nets.index(device.gate)
            track = y + row.gate_track(index)
            if index:
                canvas.box("Metal1", centre - LANDING[0] // 2, track, centre + LANDING[0] // 2, y + PAD_CENTRE)
            canvas.via1(centre, track)
            reach[(device.gate, track)].append(centre)
        for strip, net in ((source, device.source), (drain, device.drain)):
            track = y + row.sd_track(row.sd_nets.index(net))
            canvas.via1(strip, track)
            reach[(net, track)].append(strip)
        x += activ_width(kit, device) + row.gap
    end = x - row.gap + EDGE

    # SUBSTRATE OR WELL TIE
    bulk = row.slots[0].device.bulk
    tie_bottom = y + row.bottom
    length = f"{(end - left) / 1000:g}u"
    if row.well:
        tie = kit.cell("ntap1", w=length, l="1u")
        highest = max(slot.device.w for slot in row.slots)
        canvas.box("NWell", left - WELL_ENCLOSURE, tie_bottom - 240, end + WELL_ENCLOSURE, y + highest + WELL_ENCLOSURE)
    else:
        tie = kit.cell("ptap1", w=length, l="0.5u")
    canvas.place(tie, left, tie_bottom)
    tie_track = tie_bottom + row.tie_height // 2
    for tap in range(left + EDGE, end - EDGE // 2, 2000):
        canvas.via1(tap, tie_track)
    reach[(bulk, tie_track)].append(left + EDGE // 2)

    for (net, track), xs in reach.items():
        tracks.append((net, track, min(xs), max(xs)))
    return end


def route(canvas, tracks, right, ports, inner=(), beside=()):
    """Metal2 tracks to one Metal3 column for every net that has more than one track.
    Groups of nets in inner take the columns nearest the rows, the group with most tracks first and its nets
    side by side, then come the ports. Nets in beside get their column just past their own rightmost track end."""
    by_net = defaultdict(list)
    for net, y, left, end in tracks:
        by_net[net].append((y, left, end))
    bussed = [net for net in by_net if len(by_net[net]) > 1 and net not in beside]

    order = []
    for group in sorted(inner, key=lambda group: (-max(len(by_net[net]) for net in group), group)):
        order += [net for net in group if net in bussed]
    order += sorted((net for net in bussed if net not in order),
                    key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net))
    columns = {net: right + BUS_MARGIN + TRACK * index for index, net in enumerate(order)}
    for net in beside:
        if len(by_net.get(net, ())) > 1:
            pieces = by_net[net]
            columns[net] = max(max(end for _, _, end in pieces) + TRACK, max(left for _, left, _ in pieces) + SHORTEST)
            if columns[net] > right + BUS_MARGIN - TRACK:
                raise ValueError(f"{net} has no room for a column of its own beside the rows")
    draw_columns(canvas, by_net, columns, ports)


def draw_columns(canvas, by_net, columns, ports):
    """Each net's Metal2 pieces run to its Metal3 column, if it has one; every piece and column is at least
    SHORTEST long for the Metal2 and Metal3 area rules."""
    for net, pieces in by_net.items():
        for y, left, end in pieces:
            stop = columns.get(net, max(end, left + SHORTEST))
            low, high = min(left, stop) - CUT // 2 - 50, max(end, stop) + CUT // 2 + 50
            grow = max(SHORTEST - (high - low), 0) // 2
            canvas.box("Metal2", low - grow, y - WIRE // 2, high + grow, y + WIRE // 2)
            if net in columns:
                canvas.via2(columns[net], y)
        if net in columns:
            ys = [y for y, _, _ in pieces]
            low, high = min(ys) - CUT // 2 - 50, max(ys) + CUT // 2 + 50
            grow = max(SHORTEST - (high - low), 0) // 2
            canvas.box("Metal3", columns[net] - WIRE // 2, low - grow, columns[net] + WIRE // 2, high + grow)
            if net in ports:
                canvas.label("Metal3", net, columns[net], ys[len(ys) // 2])
        elif net in ports:
            y, left, end = pieces[0]
            canvas.label("Metal2", net, (left + end) // 2, y)



# NETLIST READER
@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


def up(value):
    return -(-value // GRID) * GRID


def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_circuits(path):
    """{name: (ports, default parameters, elements)} for every subcircuit of a file."""
    circuits, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        head = words[0].lower()
        named = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if head == ".subckt":
            current = circuits[words[1]] = (named[2:], params, [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[2].append(Element(words[0], named[1:-1], named[-1], params))
    return circuits


def resolve(text, context):
    text = text.strip()
    while text.startswith("{") and text.endswith("}"):
        text = context[text[1:-1].strip()].strip()
    return text


# STACKING
def stack(kit, canvas, rows):
    """Rows from the bottom up. Rows marked right end flush with the widest of the others."""
    right = max(row_width(kit, row) for row, flush in rows if not flush)
    tracks, y, previous = [], 0, None
    for row, flush in rows:
        if previous is not None:
            gap = WELL_ROW_GAP if row.well or previous.well else ROW_GAP
            y += previous.top + gap - row.bottom
        else:
            y = -row.bottom
        draw_row(kit, canvas, row, right - row_width(kit, row) if flush else 0, y, tracks)
        previous = row
    return tracks, right


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, Kit(layout)



def main(block, draw, argv=None):
    """Command line of one block's drawing: python3 -m layout.BLOCK [--netlist] [--output] [--map]."""
    parser = argparse.ArgumentParser(prog=f"python3 -m layout.{block}")
    parser.add_argument("--netlist", type=Path, default=ROOT / f"circuit/sanderling_{block}.spice")
    parser.add_argument("--output", type=Path, default=ROOT / f"build/layout/sanderling_{block}.gds")
    parser.add_argument("--map", action="store_true", help="print the block's placement")
    args = parser.parse_args(argv)
    draw(args.netlist, args.output, args.map)
