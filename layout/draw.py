import argparse
import itertools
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
UNIT_GAP = 400      # Activ to Activ between unit devices
DEVICE_GAP = 700    # Activ to Activ between switch devices
ROW_GAP = 500
WELL_ROW_GAP = 2200  # the tie's buried layer must stay 1 um from N+ Activ (NBL.e)
BUS_MARGIN = 1000
SHORTEST = 800    # a lone Metal2 track, above the 0.144 um2 area rule
BITS_PER_ROW = 3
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
    for net, pieces in by_net.items():
        for y, left, end in pieces:
            stop = columns.get(net, max(end, left + SHORTEST))
            canvas.box("Metal2", min(left, stop) - CUT // 2 - 50, y - WIRE // 2, max(end, stop) + CUT // 2 + 50, y + WIRE // 2)
            if net in columns:
                canvas.via2(columns[net], y)
        if net in columns:
            ys = [y for y, _, _ in pieces]
            low, high = min(ys) - CUT // 2 - 50, max(ys) + CUT // 2 + 50
            canvas.box("Metal3", columns[net] - WIRE // 2, low, columns[net] + WIRE // 2, high)
            if net in ports:
                canvas.label("Metal3", net, columns[net], ys[len(ys) // 2])
        elif net in ports:
            y, left, end = pieces[0]
            canvas.label("Metal2", net, (left + end) // 2, y)


# COMMON-CENTROID PLAN
def symmetric_slots(columns, rows, aspect):
    """Positions in pairs mirrored through the centre, the centre alone when there is one, nearest first."""
    def polar(place):
        dx, dy = place[1] - (columns - 1) / 2, (place[0] - (rows - 1) / 2) * aspect
        return round(dx * dx + dy * dy, 6), math.atan2(dy, dx)

    slots, taken = [], set()
    for place in sorted(((r, c) for r in range(rows) for c in range(columns)), key=polar):
        if place not in taken:
            mirror = (rows - 1 - place[0], columns - 1 - place[1])
            taken |= {place, mirror}
            slots.append((place,) if mirror == place else (place, mirror))
    return slots


def centroid_plan(groups, reference, columns, rows, aspect):
    """{(row, column): net} with the reference group at the centre and every other group in mirrored pairs
    dealt out from the centre in proportion to its size. Returns None if the grid is too small."""
    slots = symmetric_slots(columns, rows, aspect)
    left = dict(groups)
    plan, queue = {}, list(slots)

    def give(slot, *nets):
        for place, net in zip(slot, nets):
            plan[place] = net

    if len(queue[0]) == 1:
        odd = [net for net in left if left[net] % 2]
        taker = reference if left[reference] % 2 else min(odd, key=lambda net: left[net], default=None)
        if taker:
            give(queue.pop(0), taker)
            left[taker] -= 1
    for _ in range(left[reference] // 2):
        if not queue:
            return None
        give(queue.pop(0), reference, reference)
        left[reference] -= 2

    # one unit left in an odd group shares a mirrored pair with another, or with a dummy
    lone = sorted((net for net in left if left[net] % 2), key=lambda net: net != reference)
    while lone:
        if not queue:
            return None
        pair = lone[:2] if len(lone) > 1 else [lone[0], None]
        give(queue.pop(0), *pair)
        for net in lone[:2]:
            left[net] -= 1
        lone = lone[2:]

    pairs = {net: left[net] // 2 for net in left if left[net] >= 2}
    total, given = sum(pairs.values()), defaultdict(int)
    if total > len(queue):
        return None
    for step in range(total):
        net = max(pairs, key=lambda net: (pairs[net] * (step + 1) / total - given[net], pairs[net]))
        given[net] += 1
        give(queue.pop(0), net, net)
    return plan


def array_grid(count, aspect):
    """Columns and rows of active units: the fewest spare places, then the squarest outline."""
    best = None
    for columns in range(2, count + 1):
        rows = math.ceil(count / columns)
        score = (columns * rows - count) + 8 * abs(math.log(rows * aspect / columns))
        if best is None or score < best[0]:
            best = (score, columns, rows)
    return best[1], best[2]


def map_text(plan, columns, rows, names):
    lines = []
    for r in reversed(range(rows)):
        lines.append(" ".join(names.get(plan.get((r, c)), ".") for c in range(columns)))
    return "\n".join(lines)


# DAC
def dac_rows(netlist):
    ports, devices = read_subcircuit(netlist, "sanderling_dac")
    reference = next(device for device in devices if device.drain == device.gate and device.kind == "nmos")
    bias, unit = reference.gate, (reference.w, reference.l)
    units = [device for device in devices if device.gate == bias and (device.w, device.l) == unit]
    others = [device for device in devices if device not in units]
    ground = reference.source

    groups = defaultdict(int)
    for device in units:
        groups[device.drain] += 1
    pitch_x = unit[1] + 680 + UNIT_GAP
    aspect = (unit[0] + 3200) / pitch_x
    columns, rows = array_grid(len(units) + 1, aspect)
    plan = centroid_plan(groups, bias, columns, rows, aspect)
    while plan is None:
        rows += 1
        plan = centroid_plan(groups, bias, columns, rows, aspect)

    dummy = Device("dummy", ground, ground, ground, ground, reference.model, *unit)
    array = []
    for r in range(rows + 2):
        slots = []
        for c in range(columns + 2):
            net = plan.get((r - 1, c - 1)) if 0 < r <= rows and 0 < c <= columns else None
            slots.append(Slot(Device(f"unit_{r}_{c}", net, bias, ground, ground, reference.model, *unit)) if net
                         else Slot(dummy, dummy=True))
        array.append(slots)
    # Every array row gets as many tracks as the busiest, so all units sit at one pitch
    tracks = max(len(Row(slots, UNIT_GAP).sd_nets) for slots in array)
    array_rows = [Row(slots, UNIT_GAP, sd_tracks=tracks) for slots in array]

    # SWITCHES AND INVERTERS
    # The enable switches have a row of their own, then three bits share a row.
    bits = defaultdict(list)
    for device in others:
        if device.kind == "nmos":
            match = re.search(r"(\d+)[NP]?$", device.name)
            bits[int(match[1]) if match else -1].append(device)
    keys = sorted(bits)
    groups_of_rows = [keys[:1]] + [keys[start:start + BITS_PER_ROW] for start in range(1, len(keys), BITS_PER_ROW)]
    switch_rows = [Row([Slot(device) for key in group for device in bits[key]], DEVICE_GAP) for group in groups_of_rows]
    # The dump load's fingers end the well row, under XSDUMP at the end of the enable row, so dl stays short
    diodes = [device for device in others if device.kind == "pmos" and device.gate == device.drain]
    pmos = [Slot(device) for device in others if device.kind == "pmos" and device not in diodes]
    pmos += [Slot(finger, diode=True) for device in diodes for finger in fingers(device)]
    well_rows = [Row(pmos, DEVICE_GAP, well=True)] if pmos else []
    periphery = [(row, True) for row in well_rows + switch_rows]
    array_rows = [(row, False) for row in array_rows]

    names = {net: ("R" if net == bias else "O" if net == "out" else net[-1]) for net in groups}
    # Unit drains sit nearest the array, and dump beside out so both sides of a switch run alike
    outputs = {device.drain for device in others}
    sides = tuple(dict.fromkeys(device.drain for device in others if device.source in groups and device.source not in outputs))
    drains = [sides] + [(net,) for net in groups if net != bias and net not in sides]
    loads = [device.drain for device in diodes]
    return ports, periphery + array_rows, (plan, columns, rows, names), (drains, loads)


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


def draw_dac(netlist, output, show_map=False):
    layout, kit = new_layout()
    top = layout.create_cell("sanderling_dac")
    canvas = Canvas(layout, top)

    ports, rows, (plan, columns, count, names), (drains, loads) = dac_rows(netlist)
    tracks, right = stack(kit, canvas, rows)
    route(canvas, tracks, right, ports, inner=drains, beside=loads)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"sanderling_dac: {columns} x {count} units, {box.width():.2f} x {box.height():.2f} um, {output}")
    if show_map:
        print(map_text(plan, columns, count, names))


# RING
STAGE_CIRCUIT = "sanderling_ring_stage"
RING_TRACK = 840    # node tracks in the channel, spaced to cut the coupling between nodes
ACTIV_SPACE = 210   # Act.b
METAL1_SPACE = 180  # M1.b
METAL2_SPACE = 210  # M2.b
METAL2_WIDE_SPACE = 240  # M2.e, beside a bias rail
POLY_SPACE = 180    # Gat.b
END_CAP = 180       # the kit's poly past the channel
POLY_BAR = 320      # poly joining a starver's fingers
POLY_PAD = 300      # poly around a lone gate contact
CONTACT = 160
NARROW = (210, 290)  # Metal1 under a Via1 beside a strip, narrow side across
SMALLEST = 90000    # M1.d, nm2
INNER_BAR = 160     # Metal1 joining a starver's inner strips
BRIDGE = 600        # Metal1 from a starver's inner strip to its switch, inside the row
RAIL = 800          # VBP and VBN
STUB = 800          # a lone Metal2 piece, above the area rule
WELL_EDGE = 310     # NWell past P+ Activ and short of N+ Activ
TIE_POLY = 150      # substrate tie Activ to the starvers' poly bar
BURIED_SPACE = 500  # NBL.f, the well tie's buried layer to P+ Activ
TIE_OVERHANG = 300
OVERLAP = 100       # strip into a tie's Metal1


@dataclass(frozen=True)
class Part:
    kind: str
    w: int          # total width (nm)
    l: int
    fingers: int = 1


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


def part_of(element, context):
    params = element.params
    return Part("pmos" if "pmos" in element.model else "nmos", size_nm(resolve(params["w"], context)),
                size_nm(resolve(params["l"], context)), int(resolve(params.get("ng", "1"), context)))


@dataclass
class RingNetlist:
    ports: list
    stage: dict     # starve_n, switch_n, switch_p, starve_p
    loop: list      # (instance, input, output), following the signal
    loads: dict     # node: (nmos, pmos) of the dummy buffer input
    hold: Part
    hold_node: str
    hold_gate: str


def ring_netlist(path, name="sanderling_ring"):
    circuits = read_circuits(path)
    ports, defaults, elements = circuits[name]
    stage_ports, stage_defaults, stage_elements = circuits[STAGE_CIRCUIT]
    stages = [element for element in elements if element.model == STAGE_CIRCUIT]
    if any(stage.params != stages[0].params for stage in stages):
        raise ValueError("the stages are drawn as one cell, so they must share their parameters")

    # STAGE DEVICES
    context = dict(stage_defaults)
    context.update({key: resolve(text, defaults) for key, text in stages[0].params.items()})
    roles = {("VBN", "nmos"): "starve_n", ("IN", "nmos"): "switch_n",
             ("IN", "pmos"): "switch_p", ("VBP", "pmos"): "starve_p"}
    stage, terminals = {}, {}
    for element in stage_elements:
        if element.model.startswith("sg13_lv_"):
            part = part_of(element, context)
            role = roles[(element.nodes[1], part.kind)]
            stage[role], terminals[role] = part, element.nodes
    chain = [terminals[role] for role in ("starve_n", "switch_n", "switch_p", "starve_p")]
    expected = (chain[0][2] == "VSS" and chain[0][0] == chain[1][2] and chain[1][0] == "OUT"
                and chain[2][0] == "OUT" and chain[2][2] == chain[3][0] and chain[3][2] == "VDD")
    if len(stage) != 4 or not expected:
        raise ValueError(f"{STAGE_CIRCUIT} is not the starved inverter that the ring layout draws")

    # LOOP
    where = {port: index for index, port in enumerate(stage_ports)}
    pins = {stage.name: (stage.nodes[where["IN"]], stage.nodes[where["OUT"]]) for stage in stages}
    driver = {pins[name][0]: name for name in pins}
    loop, current = [], stages[0].name
    while current not in (step[0] for step in loop):
        loop.append((current, *pins[current]))
        current = driver[pins[current][1]]
    if len(loop) != len(stages):
        raise ValueError("the stages do not form one loop")

    # LOADS AND HOLD
    nodes = {output for _, _, output in loop}
    loads, hold = defaultdict(dict), None
    for element in elements:
        if not element.model.startswith("sg13_lv_"):
            continue
        part = part_of(element, defaults)
        drain, gate, source = element.nodes[:3]
        if gate in nodes and drain == source:
            loads[gate][part.kind] = part
        elif drain in nodes and part.kind == "pmos" and hold is None:
            hold = (part, drain, gate)
        else:
            raise ValueError(f"{element.name} has no place in the ring layout")
    if hold is None or any(set(pair) != {"nmos", "pmos"} for pair in loads.values()):
        raise ValueError("every dummy load must be a pair, and the ring needs its hold device")
    return RingNetlist(ports, stage, loop, {node: (pair["nmos"], pair["pmos"]) for node, pair in loads.items()},
                       *hold)


class Footprint:
    """A kit transistor with its strips, gates and Activ in its own coordinates."""

    def __init__(self, kit, part):
        self.part = part
        self.cell = kit.cell(part.kind, w=f"{part.w / 1000:g}u", l=f"{part.l / 1000:g}u", ng=str(part.fingers))
        self.strips = self.boxes(kit.layout, "Metal1")
        self.gates = self.boxes(kit.layout, "GatPoly")
        self.activ = self.cell.bbox_per_layer(kit.layout.layer(*LAYERS["Activ"]))

    def boxes(self, layout, layer):
        index = layout.layer(*LAYERS[layer])
        found = {(box.left, box.bottom, box.right, box.top)
                 for box in (shape.box for shape in self.cell.each_shape(index) if shape.is_box())}
        return [db.Box(*corners) for corners in sorted(found)]

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def inner(self):
        """Strips of the node between starver and switch: every other one, ending with the last."""
        return [strip for index, strip in enumerate(self.strips) if (len(self.strips) - 1 - index) % 2 == 0]

    def outer(self):
        return [strip for strip in self.strips if strip not in self.inner()]


def interleaved(count):
    """Loop positions in the row, so that no hop, the closing one included, spans more than two places."""
    order, low, high = [], 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def equal_spans(pins, low, high, gap):
    """One Metal2 span for each node, all of one length and each covering its pins, first fit on the
    fewest tracks. Returns {node: (track, left, right)}."""
    margin = CUT // 2 + 50
    spans = {node: (min(xs) - margin, max(xs) + margin) for node, xs in pins.items()}
    length = max(right - left for left, right in spans.values())
    ranges = {node: (max(right - length, low), min(left, high - length)) for node, (left, right) in spans.items()}
    ends, placed = [], {}
    for node in sorted(ranges, key=lambda node: (ranges[node][1], ranges[node][0])):
        earliest, latest = ranges[node]
        if earliest > latest:
            raise ValueError(f"{node} has no room for a span of {length} nm")
        for track, end in enumerate(ends):
            if max(earliest, end + gap) <= latest:
                start = max(earliest, end + gap)
                break
        else:
            track, start = len(ends), earliest
            ends.append(0)
        ends[track] = start + length
        placed[node] = (track, start, start + length)
    return placed


def quiet_order(placed, loop):
    """Tracks reordered so that neighbouring tracks run beside each other where their nodes switch most
    nearly together. Nodes k apart in an n-stage ring are k (n + 1) / n half periods apart, so a coupling
    capacitance between them weighs 1 - cos of that angle."""
    count = len(loop)
    position = {node: index for index, node in enumerate(loop)}

    def weight(first, second):
        return 1 - math.cos(math.pi * (position[first] - position[second]) * (count + 1) / count)

    tracks = sorted({track for track, _, _ in placed.values()})

    def cost(order):
        rank = {track: index for index, track in enumerate(order)}
        total = 0.0
        for first, (track, left, right) in placed.items():
            for second, (other, start, stop) in placed.items():
                if rank[other] == rank[track] + 1:
                    total += max(0, min(right, stop) - max(left, start)) * weight(first, second)
        return total

    best = min(itertools.permutations(tracks), key=cost)
    rank = {track: index for index, track in enumerate(best)}
    return {node: (rank[track], left, right) for node, (track, left, right) in placed.items()}


class RingPlan:
    """Places of everything in one stage slot, in slot coordinates, with y = 0 at the top of the NMOS Activ."""

    def __init__(self, kit, ring):
        self.kit, self.ring = kit, ring
        self.starve_n, self.switch_n, self.switch_p, self.starve_p = (
            Footprint(kit, ring.stage[role]) for role in ("starve_n", "switch_n", "switch_p", "starve_p"))
        dummies = list(ring.loads.values())[0]
        if any(pair != dummies for pair in ring.loads.values()):
            raise ValueError("the dummy loads differ, so one load cell cannot draw them")
        self.dummy_n, self.dummy_p = Footprint(kit, dummies[0]), Footprint(kit, dummies[1])
        self.hold = Footprint(kit, ring.hold)
        for lower, upper in ((self.switch_n, self.switch_p), (self.dummy_n, self.dummy_p)):
            if [(box.left, box.right) for box in lower.strips] != [(box.left, box.right) for box in upper.strips] \
                    or len(lower.gates) != 1 or (lower.gates[0].left, lower.gates[0].right) != (upper.gates[0].left, upper.gates[0].right):
                raise ValueError("an NMOS and the PMOS above it must share their strip and gate places")

        # COLUMNS
        self.switch_x = max(self.starve_n.width, self.starve_p.width) + ACTIV_SPACE
        self.out_x = self.switch_x + self.switch_n.strips[-1].center().x
        # The input riser keeps as far from the output strip as the starver's inner strip allows
        self.riser_x = up(self.starve_n.strips[-1].right + METAL1_SPACE + NARROW[0] // 2)
        self.load_x = self.switch_x + self.switch_n.width + ACTIV_SPACE
        self.pitch = self.load_x + self.dummy_n.width + ACTIV_SPACE
        gate = self.switch_n.gates[0]
        checks = {
            "riser to the inner bar": self.riser_x - NARROW[0] // 2 - self.starve_n.strips[-1].right,
            "riser to the output strip": self.out_x - NARROW[0] // 2 - self.riser_x - NARROW[0] // 2,
            "output strip to the dummy strip": self.load_x + self.dummy_n.strips[0].left - (self.switch_x + self.switch_n.strips[-1].right),
            "dummy strip to the next starver": self.pitch + self.starve_n.strips[0].left - (self.load_x + self.dummy_n.strips[-1].right),
        }
        # A landing on a starver's gate bar sits between the rail strips, which alone reach the bar.
        # Where two strips leave it less than a via's width, it keeps its space to the rail strip
        # and reaches over the node strip's end instead.
        room = min(right.left - left.right for footprint in (self.starve_n, self.starve_p)
                   for left, right in zip(footprint.strips, footprint.strips[1:]))
        width = max((room - 2 * METAL1_SPACE) // (2 * GRID) * 2 * GRID, NARROW[0])
        for footprint in (self.starve_n, self.starve_p):
            rails = footprint.outer()
            if len(footprint.gates) > 1 and any(
                    right.left - left.right < 2 * width + 3 * METAL1_SPACE for left, right in zip(rails, rails[1:])):
                raise ValueError("two gate landings between one pair of rail strips would not keep their space")
        self.bias_landing = (width, max(NARROW[1], up(-(-SMALLEST // width))))
        for what, space in checks.items():
            if space < METAL1_SPACE:
                raise ValueError(f"{what} is {space} nm, under {METAL1_SPACE} nm")

    def landing_x(self, footprint, gate):
        """Centre of a gate's landing: on the gate, or as near it as the rail strip beside it allows."""
        x, half = gate.center().x, self.bias_landing[0] // 2
        for rail in footprint.outer():
            if rail.right <= gate.left and x - half < rail.right + METAL1_SPACE:
                x = rail.right + METAL1_SPACE + half
            elif rail.left >= gate.right and x + half > rail.left - METAL1_SPACE:
                x = rail.left - METAL1_SPACE - half
        if abs(x - gate.center().x) > half - CONTACT // 2:
            raise ValueError("a starver's gate landing cannot cover its contact and keep its space to the rail strip")
        return x

    def levels(self, tracks):
        """Heights of the channel, rails, ties and hold device, once the number of node tracks is known."""
        self.tracks = [METAL1_SPACE + NARROW[1] // 2 + RING_TRACK * index for index in range(tracks)]
        self.riser = (METAL1_SPACE, self.tracks[-1] + NARROW[1] // 2)
        self.channel = max(self.riser[1] + METAL1_SPACE, 2 * WELL_EDGE)
        self.middle = (self.tracks[0] + self.tracks[-1]) // 2 // GRID * GRID

        # GATE BARS AND RAILS
        self.bias_n = -self.starve_n.height - END_CAP - POLY_BAR // 2
        self.bias_p = self.channel + self.starve_p.height + END_CAP + POLY_BAR // 2

        # TIES
        ptap = self.kit.cell("ptap1", w="1u", l="0.5u")
        ntap = self.kit.cell("ntap1", w="2u", l="1u")
        metal = self.kit.layout.layer(*LAYERS["Metal1"])
        activ = self.kit.layout.layer(*LAYERS["Activ"])
        ptap_activ, ptap_metal = ptap.bbox_per_layer(activ), ptap.bbox_per_layer(metal)
        ntap_metal = ntap.bbox_per_layer(metal)
        poly_bottom = self.bias_n - POLY_BAR // 2
        self.ptap_y = min(poly_bottom - TIE_POLY - ptap_activ.top,
                          self.bias_n - NARROW[1] // 2 - METAL1_SPACE - ptap_metal.top)
        self.ptap_metal = (self.ptap_y + ptap_metal.bottom, self.ptap_y + ptap_metal.top)
        buried = ntap.bbox()
        self.ntap_y = max(self.channel + self.starve_p.height + BURIED_SPACE - buried.bottom,
                          self.bias_p + NARROW[1] // 2 + METAL1_SPACE - ntap_metal.bottom)
        self.ntap_metal = (self.ntap_y + ntap_metal.bottom, self.ntap_y + ntap_metal.top)
        self.ntap_top = self.ntap_y + buried.top
        self.tie_margin = -buried.left

        # HOLD, above the switching PMOS of its stage
        self.hold_y = self.channel + self.switch_p.height + END_CAP + POLY_SPACE - self.hold.gates[0].bottom
        hold_strips = self.hold.strips
        self.hold_landing = (up(-(-SMALLEST // NARROW[1])), NARROW[1])
        self.hold_contact = (self.switch_x + hold_strips[0].right + METAL1_SPACE + self.hold_landing[0] // 2,
                             self.hold_y + hold_strips[-1].top + METAL1_SPACE + NARROW[1] // 2)
        room = (self.bias_p - RAIL // 2) - (self.hold_contact[1] + WIRE // 2)
        if room < METAL2_WIDE_SPACE:
            raise ValueError(f"the hold device's gate is {room} nm from the VBP rail")

    # DRAWING
    def strip(self, canvas, box, x, low, high):
        canvas.box("Metal1", x + box.left, min(low, high), x + box.right, max(low, high))

    def stage_cell(self, layout):
        cell = layout.create_cell("ring_stage")
        canvas = Canvas(layout, cell)
        channel = self.channel
        rows = ((self.starve_n, 0, -1), (self.starve_p, channel, 1))
        for footprint, edge, side in rows:
            # Rows grow away from the channel, so NMOS tops and PMOS bottoms face it
            y = edge - footprint.height if side < 0 else edge
            canvas.place(footprint.cell, 0, y)
            far = y if side < 0 else y + footprint.height

            # RAIL STRIPS
            tie = self.ptap_metal[1] - OVERLAP if side < 0 else self.ntap_metal[0] + OVERLAP
            for box in footprint.outer():
                self.strip(canvas, box, 0, far, tie)

            # INNER BAR, on the channel side
            bar = edge - side * METAL1_SPACE
            inner = footprint.inner()
            for box in inner:
                self.strip(canvas, box, 0, edge, bar - side * INNER_BAR)
            if len(inner) > 1:
                canvas.box("Metal1", inner[0].left, min(bar, bar - side * INNER_BAR),
                           inner[-1].right, max(bar, bar - side * INNER_BAR))

            # GATE BAR, on the rail side
            centre = self.bias_n if side < 0 else self.bias_p
            gates = footprint.gates
            canvas.box("GatPoly", gates[0].left, centre - POLY_BAR // 2, gates[-1].right, centre + POLY_BAR // 2)
            for gate in gates:
                x = gate.center().x
                canvas.centred("Cont", x, centre, CONTACT, CONTACT)
                landing = self.landing_x(footprint, gate)
                canvas.centred("Metal1", landing, centre, *self.bias_landing)
                canvas.centred("Via1", landing, centre, CUT, CUT)

        # SWITCHING PAIR
        canvas.place(self.switch_n.cell, self.switch_x, -self.switch_n.height)
        canvas.place(self.switch_p.cell, self.switch_x, channel)
        for footprint, edge, side in ((self.starve_n, 0, -1), (self.starve_p, channel, 1)):
            reach = min(BRIDGE, self.switch_n.height if side < 0 else self.switch_p.height)
            canvas.box("Metal1", footprint.strips[-1].left, min(edge, edge + side * reach),
                       self.switch_x + self.switch_n.strips[0].right, max(edge, edge + side * reach))
        gate = self.switch_n.gates[0]
        canvas.box("GatPoly", self.switch_x + gate.left, 0, self.switch_x + gate.right, channel)
        canvas.box("GatPoly", self.riser_x - POLY_PAD // 2, self.middle - POLY_PAD // 2,
                   self.switch_x + gate.right, self.middle + POLY_PAD // 2)
        canvas.centred("Cont", self.riser_x, self.middle, CONTACT, CONTACT)
        canvas.box("Metal1", self.riser_x - NARROW[0] // 2, self.riser[0], self.riser_x + NARROW[0] // 2, self.riser[1])
        # Across the channel the output strip is as wide as its via landings, which leaves no notch
        canvas.box("Metal1", self.out_x - NARROW[0] // 2, 0, self.out_x + NARROW[0] // 2, channel)
        return cell

    def load_cell(self, layout):
        cell = layout.create_cell("ring_load")
        canvas = Canvas(layout, cell)
        x, channel = self.load_x, self.channel
        canvas.place(self.dummy_n.cell, x, -self.dummy_n.height)
        canvas.place(self.dummy_p.cell, x, channel)
        for box in self.dummy_n.strips:
            self.strip(canvas, box, x, -self.dummy_n.height, self.ptap_metal[1] - OVERLAP)
        for box in self.dummy_p.strips:
            self.strip(canvas, box, x, channel + self.dummy_p.height, self.ntap_metal[0] + OVERLAP)
        gate = self.dummy_n.gates[0]
        centre = x + gate.center().x
        canvas.box("GatPoly", x + gate.left, 0, x + gate.right, channel)
        canvas.centred("GatPoly", centre, self.middle, POLY_PAD, POLY_PAD)
        canvas.centred("Cont", centre, self.middle, CONTACT, CONTACT)
        # Metal1 from the stage's output strip to the gate contact
        canvas.box("Metal1", self.switch_x + self.switch_n.strips[-1].left, self.middle - LANDING[0] // 2,
                   centre + CONTACT // 2 + 50, self.middle + LANDING[0] // 2)
        return cell

    def draw_hold(self, canvas, x):
        hold, switch = self.hold, self.switch_p
        x0 = x + self.switch_x
        canvas.place(hold.cell, x0, self.hold_y)
        source, drain = hold.strips[0], hold.strips[-1]
        self.strip(canvas, source, x0, self.hold_y + source.bottom, self.ntap_metal[0] + OVERLAP)
        out = switch.strips[-1]
        canvas.box("Metal1", x0 + min(out.left, drain.left), self.channel + switch.height - OVERLAP,
                   x0 + max(out.right, drain.right), self.hold_y + drain.top)
        gate = hold.gates[0]
        contact_x, contact_y = x + self.hold_contact[0], self.hold_contact[1]
        canvas.box("GatPoly", x0 + gate.left, self.hold_y + gate.top - OVERLAP, x0 + gate.right, contact_y)
        canvas.centred("GatPoly", contact_x, contact_y, POLY_PAD, POLY_PAD)
        canvas.centred("Cont", contact_x, contact_y, CONTACT, CONTACT)
        canvas.centred("Metal1", contact_x, contact_y, *self.hold_landing)
        canvas.centred("Via1", contact_x, contact_y, CUT, CUT)
        canvas.centred("Metal2", contact_x, contact_y, STUB, WIRE)
        return contact_x, contact_y


def draw_ring(netlist, output, show_map=False):
    layout, kit = new_layout()
    ring = ring_netlist(netlist)
    plan = RingPlan(kit, ring)

    # PLACEMENT AND NODE SPANS
    order = interleaved(len(ring.loop))
    slot = {ring.loop[index][0]: position for position, index in enumerate(order)}
    pins = {}
    for name, _, output_node in ring.loop:
        pins[output_node] = [slot[name] * plan.pitch + plan.out_x]
    for name, input_node, _ in ring.loop:
        pins[input_node].append(slot[name] * plan.pitch + plan.riser_x)
    right = (len(order) - 1) * plan.pitch + plan.load_x + plan.dummy_n.width
    spans = quiet_order(equal_spans(pins, 0, right, 2 * METAL2_SPACE), [node for _, _, node in ring.loop])
    plan.levels(1 + max(track for track, _, _ in spans.values()))

    top = layout.create_cell("sanderling_ring")
    canvas = Canvas(layout, top)
    stage, load = plan.stage_cell(layout), plan.load_cell(layout)
    for name, _, output_node in ring.loop:
        x = slot[name] * plan.pitch
        canvas.place(stage, x, 0)
        if output_node in ring.loads:
            canvas.place(load, x, 0)
        if output_node == ring.hold_node:
            enable = plan.draw_hold(canvas, x)

    # TIES AND WELL
    left, end = -TIE_OVERHANG, right + TIE_OVERHANG
    length = f"{(end - left) / 1000:g}u"
    canvas.place(kit.cell("ptap1", w=length, l="0.5u"), left, plan.ptap_y)
    canvas.place(kit.cell("ntap1", w=length, l="1u"), left, plan.ntap_y)
    canvas.box("NWell", left - plan.tie_margin, plan.channel - WELL_EDGE, end + plan.tie_margin, plan.ntap_top)

    # BIAS RAILS
    gates = [gate.center().x for gate in plan.starve_n.gates]
    rail_left, rail_right = gates[0] - STUB // 2, (len(order) - 1) * plan.pitch + gates[-1] + STUB // 2
    for net, y in (("VBN", plan.bias_n), ("VBP", plan.bias_p)):
        canvas.box("Metal2", rail_left, y - RAIL // 2, rail_right, y + RAIL // 2)
        canvas.label("Metal2", net, rail_left + STUB // 2, y)

    # NODE TRACKS
    for node, (track, start, stop) in spans.items():
        y = plan.tracks[track]
        canvas.box("Metal2", start, y - WIRE // 2, stop, y + WIRE // 2)
        for x in pins[node]:
            canvas.centred("Via1", x, y, CUT, CUT)
            canvas.centred("Metal1", x, y, *NARROW)
        if node in ring.ports:
            canvas.label("Metal2", node, (start + stop) // 2, y)

    # PORTS
    canvas.label("Metal1", "VSS", (left + end) // 2, sum(plan.ptap_metal) // 2)
    canvas.label("Metal1", "VDD", (left + end) // 2, sum(plan.ntap_metal) // 2)
    canvas.label("Metal2", ring.hold_gate, *enable)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"sanderling_ring: {len(order)} stages at {plan.pitch / 1000:g} um, {len(plan.tracks)} node tracks, "
          f"{box.width():.2f} x {box.height():.2f} um, {output}")
    if show_map:
        names = {slot[name]: name for name, _, _ in ring.loop}
        print("row:    " + " ".join(f"{names[position]:>5}" for position in range(len(order))))
        for node, (track, start, stop) in sorted(spans.items(), key=lambda item: item[1]):
            print(f"track {track}: {node:<4} {start / 1000:7.2f} to {stop / 1000:7.2f} um")


BLOCKS = {"dac": draw_dac, "ring": draw_ring}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.draw")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--map", action="store_true", help="print the DAC's unit array or the ring's row and tracks")
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / f"circuit/sanderling_{args.block}.spice"
    output = args.output or ROOT / f"build/layout/sanderling_{args.block}.gds"
    BLOCKS[args.block](netlist, output, args.map)


if __name__ == "__main__":
    main()
