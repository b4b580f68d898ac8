import math
from collections import defaultdict

import klayout.db as db

from layout.common import (CUT, DEVICE_GAP, EDGE, GRID, KIT, LANDING, PAD_TOP, ROW_GAP, SHORTEST, TRACK, UPPER_LAYERS,
                           WELL_ROW_GAP, WIRE, Canvas, Device, Row, Slot, activ_width, draw_columns, draw_row, main,
                           new_layout, read_circuits, read_subcircuit, row_width, size_nm)

CIRCUIT = "sanderling_rcosc"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell"
UNIT_GAP = 400          # Activ to Activ between copy units
COPY_ROWS = 6
SPINE_MARGIN = 1500     # row end to the nearest column
CAP_MARGIN = 3000       # MIM edge to the nearest column
BAND_GAP = 2500         # between the device rows, the resistors and the capacitors
ZONE_GAP = 600          # a band's devices to its first track
EXIT = 450              # Metal2 stub end past a kit cell's rail
STRAP = 200             # Metal1 from a pin or head to its track
RESISTOR_SPACE = 500    # poly to poly between resistor segments
COLUMN_PITCH = 2 * TRACK
RAIL = 440              # kit cell rails
RAIL_HEIGHT = 3780

RESISTOR_LAYERS = {"pSD": (14, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
PAD = 500               # Metal2 to Metal5 around a stacked via
TOP_VIA = 420
TOP_PAD = 800           # Metal5 under a TopVia1
TOP_TAB = 1800          # TopMetal1 tab from the top plate, above TM1.a
VDD_TAB = 800           # Metal5 tab from the bottom plate


# NETLIST
def side_of(name):
    """A or B for the devices of one ramp, by the schematic's naming, else None."""
    stem = name.split("_m")[0]
    return stem[-1] if stem[-1] in "AB" else None


def split_devices(devices):
    """Copy units on the local gate line, and the rest by ramp side, A, B or shared."""
    diode = next(device for device in devices if device.kind == "nmos" and device.drain == device.gate)
    units = [device for device in devices
             if device.kind == "nmos" and device.gate == diode.gate and (device.w, device.l) == (diode.w, diode.l)]
    others = [device for device in devices if device not in units]
    sides = {device.name: side_of(device.name) for device in others}

    # A device without a side takes the side of every named device on its drain
    for device in others:
        if sides[device.name] is None:
            around = {sides[other.name] for other in others if other is not device
                      and device.drain in (other.drain, other.source) and sides[other.name]}
            if len(around) == 1:
                sides[device.name] = around.pop()
    return diode, units, others, sides


def resistor_chain(elements, ports):
    """rppd elements in series order, each with its bottom and top net, and the nets that leave the chain."""
    resistors = [element for element in elements if element.model == "rppd"]
    if not resistors:
        raise ValueError(f"{CIRCUIT} has no rppd")
    uses = defaultdict(int)
    for element in elements:
        for node in (element.nodes[:2] if element.model == "rppd" else element.nodes):
            uses[node] += 1
    outside = {node for element in elements if element.model != "rppd" for node in element.nodes} | set(ports)

    left = list(resistors)
    first = next((element for element in left if any(uses[node] == 1 or node in outside
                                                      for node in element.nodes[:2])), left[0])
    shared = [node for node in first.nodes[:2] if node not in outside and uses[node] > 1]
    bottom = next(node for node in first.nodes[:2] if node not in shared[:1]) if shared else first.nodes[0]
    chain = []
    current, low = first, bottom
    flip = False
    while current:
        left.remove(current)
        high = current.nodes[1] if current.nodes[0] == low else current.nodes[0]
        chain.append((current, (high, low) if flip else (low, high)))
        following = next((element for element in left if high in element.nodes[:2]), None)
        current, low, flip = following, high, not flip
    if left:
        raise ValueError(f"the rppd of {CIRCUIT} do not form one series chain")
    return chain, outside


# KIT CELLS
def stdcell(layout, name):
    """The kit's own layout of a standard cell, copied into this layout once."""
    found = layout.cell(name)
    if found:
        return found
    source = db.Layout()
    source.read(str(STDCELLS / "gds/sg13g2_stdcell.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def stdcell_ports(name):
    for line in (STDCELLS / "spice/sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"the kit has no subcircuit {name}")


def stdcell_pins(layout, cell):
    """{pin: Metal1 pin box} from the cell's labels."""
    text = layout.layer(8, 25)
    pin = layout.layer(8, 2)
    boxes = [shape.box for shape in cell.each_shape(pin) if shape.is_box()]
    pins = {}
    for shape in cell.each_shape(text):
        if shape.is_text():
            point = db.Point(shape.text.x, shape.text.y)
            inside = [box for box in boxes if box.contains(point)]
            pins[shape.text.string] = min(inside, key=lambda box: box.area())
    return pins


# DRAWING HELPERS
def extend(canvas):
    for name, number in {**UPPER_LAYERS, **RESISTOR_LAYERS}.items():
        canvas.index[name] = canvas.layout.layer(*number)


def via_stack(canvas, x, y, low, high):
    """Vias from metal low up to metal high at one point, each metal with its pad."""
    start, stop = STACK.index(low), STACK.index(high)
    for index in range(start, stop + 1, 2):
        layer = STACK[index]
        if layer == "Metal1":
            canvas.centred("Metal1", x, y, *LANDING)
        elif layer == "TopMetal1":
            canvas.centred(layer, x, y, TOP_TAB, TOP_TAB)
        elif index + 1 < len(STACK) and STACK[index + 1] == "TopVia1" and index + 1 < stop:
            canvas.centred(layer, x, y, TOP_PAD, TOP_PAD)
        else:
            canvas.centred(layer, x, y, PAD, PAD)
        if index < stop:
            via = STACK[index + 1]
            size = TOP_VIA if via == "TopVia1" else CUT
            canvas.centred(via, x, y, size, size)


def to_track(canvas, tracks, net, x, start, track):
    """Metal1 from start to a Metal2 track, and the track's piece for the router."""
    canvas.box("Metal1", x - STRAP // 2, min(start, track), x + STRAP // 2, max(start, track))
    canvas.via1(x, track)
    tracks.append((net, track, x - SHORTEST // 2, x + SHORTEST // 2))


def narrow_gates(kit, canvas, row, left, y):
    """Poly from the gate pad to a gate under 0.3 um wide, whose kit end cap stops short of the pad."""
    poly = kit.layout.layer(5, 0)
    x = left + EDGE
    for slot in row.slots:
        cell = kit.mos(slot.device)
        gate = cell.bbox_per_layer(poly)
        if gate.bottom > PAD_TOP:
            canvas.box("GatPoly", x + gate.left, y + PAD_TOP - GRID, x + gate.right, y + gate.bottom + GRID)
        x += activ_width(kit, slot.device) + row.gap


def shared_tracks(rows):
    """One track order for rows drawn side by side, so a track carries one net across all of them."""
    bulk = rows[0].slots[0].device.bulk
    sd = list(dict.fromkeys([bulk] + [net for row in rows for net in row.sd_nets]))
    gates = list(dict.fromkeys(net for row in rows for net in row.gate_nets))
    for row in rows:
        row.sd_nets, row.gate_nets, row.sd_count = sd, gates, len(sd)
    return rows


# COPY ARRAY
def copy_plan(groups, rows, columns):
    """{(row, column): net} over an even number of rows, every net in pairs mirrored through the centre.

    Odd nets share the pair nearest the centre, the smallest first, so a lone
    charging unit sits beside the middle. The other pairs are dealt out from
    the centre in proportion to each net's size."""
    if rows % 2:
        raise ValueError("the copy array needs an even number of rows")
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    halves = sorted(((row, column) for row in range(rows // 2) for column in range(columns)),
                    key=lambda place: ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2, place))
    places = [((row, column), (rows - 1 - row, columns - 1 - column)) for row, column in halves]
    left = dict(groups)
    plan = {}
    odd = sorted((net for net in left if left[net] % 2), key=lambda net: (left[net], net))
    while odd:
        first, second = odd.pop(0), (odd.pop() if odd else None)
        one, other = places.pop(0)
        plan[one] = first
        left[first] -= 1
        if second:
            plan[other] = second
            left[second] -= 1
    counts = {net: left[net] // 2 for net in left if left[net]}
    total, given = sum(counts.values()), defaultdict(int)
    if total > len(places):
        raise ValueError("the copy array has too few places")
    for step in range(total):
        net = max(counts, key=lambda net: (counts[net] * (step + 1) / total - given[net], counts[net], net))
        given[net] += 1
        for place in places.pop(0):
            plan[place] = net
    return plan


def copy_rows(units, diode):
    """Rows of the copy units with a dummy at each end.

    The 24 units of 20 um would make a row over 500 um long, so they are
    folded into rows about as wide as the comparators and capacitors above
    them. Each net's units lie in pairs mirrored through the array's centre,
    which keeps every copy's centroid at the middle."""
    groups = defaultdict(list)
    for device in units:
        groups[device.drain].append(device)
    columns = math.ceil(len(units) / COPY_ROWS)
    plan = copy_plan({net: len(group) for net, group in groups.items()}, COPY_ROWS, columns)
    ground = diode.source
    dummy = Device("dummy", ground, ground, ground, ground, diode.model, diode.w, diode.l)
    rows = []
    for r in range(COPY_ROWS):
        slots = [Slot(dummy, dummy=True)]
        for c in range(columns):
            net = plan.get((r, c))
            slots.append(Slot(groups[net].pop()) if net else Slot(dummy, dummy=True))
        slots.append(Slot(dummy, dummy=True))
        rows.append(Row(slots, UNIT_GAP))
    return shared_tracks(rows), plan, columns


def copy_map(plan, columns):
    lines = []
    for r in reversed(range(COPY_ROWS)):
        lines.append(" ".join(plan.get((r, c), ".") for c in range(columns)))
    return "\n".join(lines)


# RESISTOR ROW
def draw_resistors(kit, canvas, chain, outside, centre, y, tracks):
    """The series rppd in one row, joined head to head, with a shorted dummy at each end tied to its
    neighbour's outer net. Returns the band's top."""
    metal = kit.layout.layer(8, 0)
    cells = [kit.cell("rppd", w=element.params["w"], l=element.params["l"]) for element, _ in chain]
    cells = [cells[0]] + cells + [cells[-1]]
    last = chain[-1][1]
    outer = last[0] if len(chain) > 1 and last[1] in chain[-2][1] else last[1]
    nets = [(chain[0][1][0],) * 2] + [ends for _, ends in chain] + [(outer,) * 2]
    pitch = max(size_nm(element.params["w"]) for element, _ in chain) + RESISTOR_SPACE
    pitch = -(-pitch // GRID) * GRID
    x0 = centre - (len(cells) * pitch) // 2 // GRID * GRID
    heads = []
    for index, cell in enumerate(cells):
        x = x0 + index * pitch
        canvas.place(cell, x, y)
        found = sorted({(box.bottom, box.left, box.right, box.top)
                        for box in (shape.box for shape in cell.each_shape(metal) if shape.is_box())})
        low, high = (db.Box(left, bottom, right, top).moved(db.Vector(x, y))
                     for bottom, left, right, top in (found[0], found[-1]))
        heads.append((low, high))

    # IMPLANT AND BLOCKS
    # One pSD, SalBlock and EXTBlock over the whole row, since the segments'
    # own shapes leave gaps under the 0.31 and 0.42 um space rules
    for layer in ("pSD", "SalBlock", "EXTBlock"):
        boxes = [cell.bbox_per_layer(kit.layout.layer(*RESISTOR_LAYERS[layer])) for cell in cells]
        canvas.box(layer, x0 + boxes[0].left, y + max(box.bottom for box in boxes),
                   x0 + (len(cells) - 1) * pitch + boxes[-1].right, y + min(box.top for box in boxes))

    # HEAD TO HEAD
    for index in range(len(cells) - 1):
        for end in (0, 1):
            if nets[index][end] == nets[index + 1][end]:
                one, two = heads[index][end], heads[index + 1][end]
                canvas.box("Metal1", one.left, min(one.bottom, two.bottom), two.right, max(one.top, two.top))

    # DUMMY SHORTS, on the outer side
    for index, side in ((0, -1), (len(cells) - 1, 1)):
        low, high = heads[index]
        edge = low.left if side < 0 else low.right
        outer = edge + side * (STRAP + 200)
        canvas.box("Metal1", min(edge, outer), low.bottom, max(edge, outer), high.top)

    # NETS THAT LEAVE THE CHAIN
    bottom = min(head[0].bottom for head in heads) - ZONE_GAP
    top = max(head[1].top for head in heads) + ZONE_GAP
    below = above = 0
    for index in range(1, len(cells) - 1):
        for end in (0, 1):
            net = nets[index][end]
            if net not in outside:
                continue
            head = heads[index][end]
            if end == 0:
                track = bottom - below * TRACK
                below += 1
                to_track(canvas, tracks, net, head.center().x, head.top, track)
            else:
                track = top + above * TRACK
                above += 1
                to_track(canvas, tracks, net, head.center().x, head.bottom, track)
    return top + max(above - 1, 0) * TRACK + LANDING[1]


# CAPACITORS AND LATCH
def draw_cap(kit, canvas, element, inner, y, side, levels, tracks):
    """One cap_cmim with its inner edge at x = inner, the top plate and the bottom plate each taken
    down a via stack below it to a Metal2 piece at its own level."""
    cell = kit.cell("cmim", w=element.params["w"], l=element.params["l"])
    mim = cell.bbox_per_layer(kit.layout.layer(36, 0))
    plate = cell.bbox_per_layer(kit.layout.layer(67, 0))
    x = inner - mim.right if side < 0 else inner - mim.left
    canvas.place(cell, x, y)
    top_net, bottom_net = element.nodes[:2]
    top_level, bottom_level = levels

    # TOP PLATE
    tab_x = inner + side * (TOP_TAB // 2 + 700)
    canvas.box("TopMetal1", tab_x - TOP_TAB // 2, top_level - TOP_TAB // 2, tab_x + TOP_TAB // 2, y + mim.bottom + 1000)
    via_stack(canvas, tab_x, top_level, "Metal2", "TopMetal1")
    tracks.append((top_net, top_level, tab_x - SHORTEST // 2, tab_x + SHORTEST // 2))

    # BOTTOM PLATE
    plate_x = tab_x + side * (TOP_TAB + 2000)
    canvas.box("Metal5", plate_x - VDD_TAB // 2, bottom_level - PAD // 2, plate_x + VDD_TAB // 2, y + plate.bottom + 100)
    via_stack(canvas, plate_x, bottom_level, "Metal2", "Metal5")
    tracks.append((bottom_net, bottom_level, plate_x - SHORTEST // 2, plate_x + SHORTEST // 2))


def draw_latch(canvas, layout, cells, centre, floor, tracks):
    """Kit cells in one abutted row centred on x = centre, above y = floor. Inputs leave downward and
    outputs upward, each by a Metal2 stub past the rails and then Metal1 to a track of its own.
    Returns the band's top."""
    placed, width = [], 0
    for element in cells:
        cell = stdcell(layout, element.model)
        placed.append((element, cell, width))
        width += cell.bbox_per_layer(layout.layer(189, 4)).width()
    left = centre - width // 2 // GRID * GRID

    below, above = [], []
    for element, cell, offset in placed:
        ports = dict(zip(stdcell_ports(element.model), element.nodes))
        for pin, box in stdcell_pins(layout, cell).items():
            if pin not in ("VDD", "VSS"):
                middle = box.center()
                point = (middle.x // GRID * GRID + left + offset, middle.y // GRID * GRID)
                (above if pin in ("X", "Y") else below).append((ports[pin], point, True))
    rails = dict(zip(stdcell_ports(cells[0].model), cells[0].nodes))
    below.append((rails["VSS"], (left - 800, 0), False))
    above.append((rails["VDD"], (left + width + 800, RAIL_HEIGHT), False))

    y = floor + (len(below) - 1) * TRACK + LANDING[1] // 2 + ZONE_GAP + LANDING[1] + EXIT + RAIL // 2
    for element, cell, offset in placed:
        canvas.place(cell, left + offset, y)

    # RAILS, carried past the row's ends
    canvas.box("Metal1", left - 1000, y - RAIL // 2, left + 100, y + RAIL // 2)
    canvas.box("Metal1", left + width - 100, y + RAIL_HEIGHT - RAIL // 2, left + width + 1000, y + RAIL_HEIGHT + RAIL // 2)

    low_exit, high_exit = y - RAIL // 2 - EXIT, y + RAIL_HEIGHT + RAIL // 2 + EXIT
    for group, exit_y, step in ((below, low_exit, -1), (above, high_exit, 1)):
        first = exit_y + step * (ZONE_GAP + LANDING[1])
        for index, (net, (x, height), pin) in enumerate(sorted(group, key=lambda item: item[1][0])):
            track = first + step * index * TRACK
            if not pin:
                to_track(canvas, tracks, net, x, y + height, track)
                continue
            canvas.centred("Via1", x, y + height, CUT, CUT)
            canvas.box("Metal2", x - WIRE // 2, min(y + height, exit_y) - CUT // 2 - 50,
                       x + WIRE // 2, max(y + height, exit_y) + CUT // 2 + 50)
            canvas.via1(x, exit_y)
            to_track(canvas, tracks, net, x, exit_y, track)
    return high_exit + ZONE_GAP + LANDING[1] + len(above) * TRACK


# PLACEMENT
def levels_of(others, sides, ramps):
    """Rows of the small devices as (left half, right half, well), each half ending at the column spine.
    A's devices run outward from the spine on the left and B's mirror them on the right. The
    comparators have NMOS and PMOS rows of their own next to each other, nearest the spine, which
    keeps their nodes short, and the devices that drive a ramp sit beside the shared ones."""
    def pick(kind, side, on_ramp):
        return [device for device in others if device.kind == kind and sides[device.name] == side
                and (device.drain in ramps) == on_ramp]

    shared_n, shared_p = pick("nmos", None, False), pick("pmos", None, False)
    cut, well_cut = (len(shared_n) + 1) // 2, len(shared_p) // 2
    return [
        (shared_n[:cut] + pick("nmos", "A", True), pick("nmos", "B", True) + shared_n[cut:], False),
        (pick("nmos", "A", False)[::-1], pick("nmos", "B", False), False),
        (shared_p[:well_cut] + pick("pmos", "A", True) + pick("pmos", "A", False)[::-1],
         pick("pmos", "B", False) + pick("pmos", "B", True) + shared_p[well_cut:], True),
    ]


def draw_block(layout, kit, netlist, columns):
    ports, devices = read_subcircuit(netlist, CIRCUIT)
    elements = read_circuits(netlist)[CIRCUIT][2]
    top = layout.create_cell(CIRCUIT)
    canvas = Canvas(layout, top)
    extend(canvas)

    diode, units, others, sides = split_devices(devices)
    spine = 0
    spine_end = spine + (columns - 1) * COLUMN_PITCH
    centre = (spine + spine_end) // 2 // GRID * GRID
    tracks = []

    # COPY ARRAY AND DEVICE ROWS
    array, plan, count = copy_rows(units, diode)
    stacked = [[(row, centre - row_width(kit, row) // 2 // GRID * GRID)] for row in array]
    caps = [element for element in elements if element.model == "cap_cmim"]
    if len(caps) != 2:
        raise ValueError(f"{CIRCUIT} must have two cap_cmim, one for each ramp")
    ramps = {cap.nodes[0] for cap in caps}
    for left_devices, right_devices, well in levels_of(others, sides, ramps):
        left_slots, right_slots = [Slot(device) for device in left_devices], [Slot(device) for device in right_devices]
        halves = [Row(slots, DEVICE_GAP, well=well) for slots in (left_slots, right_slots) if slots]
        shared_tracks(halves)
        level = []
        if left_slots:
            level.append((halves[0], spine - SPINE_MARGIN - row_width(kit, halves[0])))
        if right_slots:
            level.append((halves[-1], spine_end + SPINE_MARGIN))
        stacked.append(level)

    y, previous = 0, None
    for level in stacked:
        bottom = min(row.bottom for row, _ in level)
        well = any(row.well for row, _ in level)
        if previous is None:
            y = -bottom
        else:
            y += previous[0] + (WELL_ROW_GAP if well or previous[1] else ROW_GAP) - bottom
        for row, left in level:
            start = len(tracks)
            end = draw_row(kit, canvas, row, left, y, tracks)
            narrow_gates(kit, canvas, row, left, y)
            # The tie's piece must reach its last via when the row's column lies to its left
            tie = y + row.bottom + row.tie_height // 2
            for index in range(start, len(tracks)):
                net, track, low, high = tracks[index]
                if track == tie:
                    tracks[index] = (net, track, low, max(high, end - EDGE // 2))
        previous = (max(row.top for row, _ in level), well)
    height = y + previous[0] + (WELL_ROW_GAP if previous[1] else 0)

    # LATCH, RESISTORS, CAPACITORS
    cells = [element for element in elements if element.model.startswith("sg13g2_")]
    height = draw_latch(canvas, layout, cells, centre, height + BAND_GAP, tracks)
    chain, outside = resistor_chain(elements, ports)
    base = height + BAND_GAP + ZONE_GAP + LANDING[1] + 3 * TRACK
    height = draw_resistors(kit, canvas, chain, outside, centre, base, tracks)
    base = height + BAND_GAP + 5500
    levels = [(base - 2400, base - 4000), (base - 3200, base - 4800)]
    draw_cap(kit, canvas, caps[0], spine - CAP_MARGIN, base, -1, levels[0], tracks)
    draw_cap(kit, canvas, caps[1], spine_end + CAP_MARGIN, base, 1, levels[1], tracks)

    route_spine(canvas, tracks, spine, spine_end, ports)
    return top, tracks, plan, count


# SPINE
def route_spine(canvas, tracks, spine, spine_end, ports):
    """Metal2 pieces to one Metal3 column each in the spine, for every net with more than one piece.

    The columns sit twice the track pitch apart, and the nets of the left
    half take the left columns, those of the right half mirror them on the
    right, and the shared nets lie between, so each ramp's comparator nodes
    run alike and away from the other's."""
    by_net = defaultdict(list)
    for net, y, left, end in tracks:
        by_net[net].append((y, left, end))
    bussed = [net for net in by_net if len(by_net[net]) > 1]

    def side(net):
        outer = {(-1 if end < spine else 1) for _, left, end in by_net[net] if end < spine or left > spine_end}
        return outer.pop() if len(outer) == 1 else 0

    shared = sorted((net for net in bussed if side(net) == 0), key=lambda net: (net not in ports, net))
    order = (sorted(net for net in bussed if side(net) < 0) + shared
             + sorted((net for net in bussed if side(net) > 0), reverse=True))
    columns = {net: spine + COLUMN_PITCH * index for index, net in enumerate(order)}
    draw_columns(canvas, by_net, columns, ports)


def bussed(tracks):
    pieces = defaultdict(int)
    for net, *_ in tracks:
        pieces[net] += 1
    return sum(1 for count in pieces.values() if count > 1)


def draw_rcosc(netlist, output, show_map=False):
    # The spine holds one column per net with more than one piece, which is
    # known only once every piece is placed, so a first drawing counts them.
    trial, trial_kit = new_layout()
    columns = bussed(draw_block(trial, trial_kit, netlist, 40)[1])
    layout, kit = new_layout()
    top, tracks, plan, count = draw_block(layout, kit, netlist, columns)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"{CIRCUIT}: {len(plan)} copy units in {COPY_ROWS} rows of {count}, {columns} columns, "
          f"{box.width():.2f} x {box.height():.2f} um, {output}")
    if show_map:
        print(copy_map(plan, count))


if __name__ == "__main__":
    main("rcosc", draw_rcosc)
