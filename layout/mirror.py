import math
from dataclasses import dataclass

import klayout.db as db

from layout.common import (BUS_MARGIN, CUT, DEVICE_GAP, LANDING, LAYERS, SHORTEST, TRACK, UPPER_LAYERS, WIRE, Canvas,
                           Device, Row, Slot, main, new_layout, read_circuits, route, size_nm, stack)

MATCHED_GAP = 400   # Activ to Activ inside a matched NMOS row; PMOS rows keep DEVICE_GAP for pSD.b
STRIPE = 15000      # longest serpentine stripe
STRIPE_SPACE = 180  # poly space between stripes, the kit's least
STRIPE_GRID = 5     # the kit's grid
RESISTOR_GAP = 1000  # between neighbouring resistors' implant edges
BANK_GAP = 1000     # lowest well to the first resistor track
HEAD_DROP = 700     # last resistor track to the heads
CAP_MARGIN = 3000   # last column to a filter's top-plate tab
CAP_GAP = 2000      # between the two filters' bottom plates

# MIM CONNECTIONS (nm)
PLATE_RIM = 600     # the PCell's Metal5 past MIM
TOP_SPACE = 600     # Metal5 island to the bottom plate
ISLAND = 620        # Metal5 under a TopVia1
TOP_VIA = 420
TOP_ENCLOSURE = 420  # TopMetal1 past a TopVia1
TOP_WIDTH = 1640    # TopMetal1's least width
STRAP_PITCH = 1600  # the two Metal4 straps of one filter



@dataclass
class Passive:
    name: str
    plus: str
    minus: str
    w: int
    l: int


# NETLIST
def mirror_netlist(path, name="sanderling_mirror"):
    """Ports, MOS fingers by device, resistors and capacitors of the mirror."""
    ports, _, elements = read_circuits(path)[name]
    devices, resistors, capacitors = {}, [], []
    for element in elements:
        params = element.params
        if element.model.startswith("sg13_lv_") and len(element.nodes) == 4:
            width, length, count = size_nm(params["w"]), size_nm(params["l"]), int(params.get("ng", "1"))
            if width % count:
                raise ValueError(f"{element.name}: w={params['w']} does not split into {count} equal fingers")
            devices[element.name] = [Device(f"{element.name}_f{index}", *element.nodes, element.model, width // count, length)
                                     for index in range(count)]
        elif element.model == "rppd":
            resistors.append(Passive(element.name, *element.nodes[:2], size_nm(params["w"]), size_nm(params["l"])))
        elif element.model == "cap_cmim":
            capacitors.append(Passive(element.name, *element.nodes, size_nm(params["w"]), size_nm(params["l"])))
        else:
            raise ValueError(f"{element.name} ({element.model}) has no place in the mirror layout")
    return ports, devices, resistors, capacitors


def roles(devices):
    """Mirror devices and their cascodes by their connections, and the switches and bias devices left over."""
    first = {name: fingers[0] for name, fingers in devices.items()}
    pmos = [name for name, device in first.items() if device.kind == "pmos" and device.source == device.bulk
            and device.gate in ("IIN", "VBP")]
    nmos = [name for name, device in first.items() if device.kind == "nmos" and device.source == device.bulk
            and device.gate == "VBN"]
    if len(pmos) != 2 or len(nmos) != 1:
        raise ValueError("the mirror needs a PMOS diode on IIN, its copy on VBP and an NMOS diode on VBN")

    def cascodes(names):
        drains = {first[name].drain for name in names}
        found = [name for name, device in first.items() if device.source in drains]
        if len(found) != len(names):
            raise ValueError(f"{' '.join(names)}: one cascode each was expected")
        return found

    pmos_cascodes, nmos_cascodes = cascodes(pmos), cascodes(nmos)
    matched = pmos + pmos_cascodes + nmos + nmos_cascodes
    return pmos, pmos_cascodes, nmos, nmos_cascodes, [name for name in devices if name not in matched]


def centre_out(count):
    """Places of a row in mirrored pairs from the centre outward, the centre alone when the count is odd."""
    middle = (count - 1) / 2
    places = sorted(range(count), key=lambda place: (abs(place - middle), place))
    pairs = [(places[0],)] if count % 2 else []
    rest = places[len(pairs):]
    return pairs + [tuple(rest[index:index + 2]) for index in range(0, len(rest), 2)]


def interleaved(groups):
    """Fingers of several devices in one row, each device's fingers placed in mirrored pairs about the centre,
    dealt out in proportion to their counts. A lone finger takes the centre, or shares a pair with another."""
    left = {name: list(fingers) for name, fingers in groups.items()}
    row = [None] * sum(len(fingers) for fingers in left.values())
    places = centre_out(len(row))
    odd = sorted((name for name in left if len(left[name]) % 2), key=lambda name: len(left[name]))
    if len(row) % 2 and odd:
        row[places.pop(0)[0]] = left[odd.pop(0)].pop()
    while odd:
        pair = places.pop(0)
        names = odd[:2] if len(odd) > 1 else odd * 2
        for place, name in zip(pair, names):
            row[place] = left[name].pop()
        odd = odd[2:]
    pairs = {name: len(fingers) // 2 for name, fingers in left.items() if fingers}
    total, given = sum(pairs.values()), dict.fromkeys(pairs, 0)
    for step in range(total):
        name = max(pairs, key=lambda name: (pairs[name] * (step + 1) / total - given[name], pairs[name], name))
        given[name] += 1
        for place in places.pop(0):
            row[place] = left[name].pop()
    return row


def matched_row(fingers, well):
    """Interleaved fingers with a dummy of the neighbouring finger's size at each end, all its nodes on the bulk."""
    def dummy(device, side):
        rail = device.bulk
        return Slot(Device(f"dummy_{side}_{device.name}", rail, rail, rail, rail, device.model, device.w, device.l),
                    dummy=True)

    slots = [dummy(fingers[0], "left")] + [Slot(device) for device in fingers] + [dummy(fingers[-1], "right")]
    return Row(slots, DEVICE_GAP if well else MATCHED_GAP, well=well)


def plain_row(devices, well):
    return Row([Slot(device, diode=device.gate == device.drain) for device in devices], DEVICE_GAP, well=well)


# RESISTORS
def serpentine(length, width):
    """Stripe count and stripe length. Up to STRIPE the resistor is one straight stripe. A longer one takes an
    even count, so that both heads sit on one side and the bends are odd (the kit's PCell draws an even count
    of bends broken at a wide poly space)."""
    if length <= STRIPE:
        return 1, length
    stripes = 2 * math.ceil(length / (2 * STRIPE))
    # The centre line, bends included, keeps the schematic's length, as LVS reads a bent rppd against a
    # straight one. The kit's model counts a bend for less than its centre line, so the serpentine
    # simulates about 3% below the straight resistor.
    stripe = (length - (stripes - 1) * (2 * width + STRIPE_SPACE)) / stripes
    return stripes, round(stripe / STRIPE_GRID) * STRIPE_GRID


def resistor_cell(kit, resistor):
    stripes, stripe = serpentine(resistor.l, resistor.w)
    cell = kit.cell("rppd", w=f"{resistor.w / 1000:g}u", l=f"{stripe / 1000:g}u", b=str(stripes - 1),
                    ps=f"{STRIPE_SPACE / 1000:g}u")
    # Heads up: a serpentine is turned over, a straight resistor on its side
    turn = db.Trans(db.Trans.R180 if stripes > 1 else db.Trans.R90)
    return cell, turn, stripes, stripe


def heads(kit, cell, turn):
    """The PCell's two Metal1 heads, plus first, as boxes after the turn."""
    metal = kit.layout.layer(*LAYERS["Metal1"])
    boxes = sorted((shape.box for shape in cell.each_shape(metal) if shape.is_box()),
                   key=lambda box: (box.left, box.bottom))
    if len(boxes) != 2:
        raise ValueError(f"{cell.name}: expected two heads, found {len(boxes)}")
    return [box.transformed(turn) for box in boxes]


def draw_bank(kit, canvas, resistors, top, tracks):
    """Resistors side by side with their heads up, under one Metal2 track for each of their nets that starts at
    y = top and steps down."""
    nets = list(dict.fromkeys(net for resistor in resistors for net in (resistor.plus, resistor.minus)))
    lowest = top - TRACK * (len(nets) - 1)
    placed, x, reach = [], 0, {}
    for resistor in resistors:
        cell, turn, stripes, stripe = resistor_cell(kit, resistor)
        box = cell.bbox().transformed(turn)
        ends = heads(kit, cell, turn)
        offset = db.Vector(x - box.left, lowest - HEAD_DROP - max(head.top for head in ends))
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset) * turn))
        for head, net in zip(ends, (resistor.plus, resistor.minus)):
            head = head.moved(offset)
            centre, y = head.center().x, top - TRACK * nets.index(net)
            canvas.box("Metal1", centre - LANDING[0] // 2, head.bottom, centre + LANDING[0] // 2, y + LANDING[1] // 2)
            canvas.via1(centre, y)
            reach.setdefault((net, y), []).append(centre)
        placed.append((resistor, box.moved(offset), stripes, stripe))
        x += box.width() + RESISTOR_GAP
    for (net, y), xs in reach.items():
        tracks.append((net, y, min(xs), max(max(xs), min(xs) + SHORTEST)))
    return placed


# FILTERS
def port_columns(canvas):
    """(x, label y) of every port's column, read back from the labels that route() puts on Metal3."""
    index = canvas.layout.layer(*LAYERS["Metal3.text"])
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in canvas.cell.each_shape(index) if shape.is_text()}


def strap(canvas, column, y, end):
    """Metal4 from a stack at x = end to a port column, with a Via3 onto the column's Metal3."""
    x, label_y = column
    canvas.box("Metal4", x - CUT // 2 - 50, y - WIRE // 2, end + CUT // 2 + 50, y + WIRE // 2)
    canvas.centred("Via3", x, y, CUT, CUT)
    canvas.box("Metal3", x - WIRE // 2, min(y, label_y) - CUT // 2 - 50, x + WIRE // 2, max(y, label_y) + CUT // 2 + 50)
    canvas.centred("Via4", end, y, CUT, CUT)


def draw_filter(kit, canvas, capacitor, x, y, columns):
    """One cap_cmim with its MIM's lower left corner at (x, y). Its top plate (TopMetal1) is taken out to the
    left through a TopVia1 onto a Metal5 island, its bottom plate through a Via4 under the plate's rim."""
    cell = kit.cell("cmim", w=f"{capacitor.w / 1000:g}u", l=f"{capacitor.l / 1000:g}u")
    canvas.place(cell, x, y)
    top_net, bottom_net = capacitor.plus, capacitor.minus
    bottom_y = y + capacitor.l // 2 - STRAP_PITCH // 2
    top_y = bottom_y + STRAP_PITCH

    # BOTTOM PLATE
    rim_x = x - PLATE_RIM // 2
    strap(canvas, columns[bottom_net], bottom_y, rim_x)

    # TOP PLATE
    island_x = x - PLATE_RIM - TOP_SPACE - ISLAND // 2
    canvas.box("TopMetal1", island_x - TOP_VIA // 2 - TOP_ENCLOSURE, top_y - TOP_WIDTH // 2, x + capacitor.w // 2,
               top_y + TOP_WIDTH // 2)
    canvas.centred("TopVia1", island_x, top_y, TOP_VIA, TOP_VIA)
    canvas.centred("Metal5", island_x, top_y, ISLAND, ISLAND)
    strap(canvas, columns[top_net], top_y, island_x)
    return cell.bbox().transformed(db.Trans(x, y))


# MIRROR
def draw_mirror(netlist, output, show_map=False):
    layout, kit = new_layout()
    top = layout.create_cell("sanderling_mirror")
    canvas = Canvas(layout, top)
    for name, number in UPPER_LAYERS.items():
        canvas.index[name] = layout.layer(*number)

    ports, devices, resistors, capacitors = mirror_netlist(netlist)
    pmos, pmos_cascodes, nmos, nmos_cascodes, others = roles(devices)

    # ROWS
    # The PMOS diode and its copy share one row, their cascodes the next, each interleaved with a dummy at both
    # ends. The NMOS diode's row is the top one, on the side that faces the ring's NMOS starvers.
    # Every device keeps the schematic's fingers. The diode's 6.70 um and the copy's two 5.525 um fingers
    # share no width, and the kit's PMOS model depends on finger width, so they are interleaved instead.
    switches = [finger for name in others for finger in devices[name]]
    rows = [
        (matched_row(interleaved({name: devices[name] for name in pmos}), True), False),
        (matched_row(interleaved({name: devices[name] for name in pmos_cascodes}), True), False),
        (plain_row([device for device in switches if device.kind == "pmos"], True), False),
        (plain_row([device for device in switches if device.kind == "nmos"], False), False),
        (matched_row(interleaved({name: devices[name] for name in nmos_cascodes}), False), False),
        (matched_row(interleaved({name: devices[name] for name in nmos}), False), False),
    ]
    tracks, right = stack(kit, canvas, rows)

    # RESISTOR BANK
    well_bottom = min(shape.box.bottom for shape in top.each_shape(canvas.index["NWell"]))
    placed = draw_bank(kit, canvas, resistors, well_bottom - BANK_GAP, tracks)

    # COLUMNS
    # Every inner net takes a column ahead of the ports, so VBP and VBN end the bank beside their filters.
    bussed = {net for net, *_ in tracks if sum(1 for other, *_ in tracks if other == net) > 1}
    inner = [(net,) for net in sorted(bussed) if net not in ports]
    route(canvas, tracks, right, ports, inner=inner)
    columns = port_columns(canvas)
    last_column = right + BUS_MARGIN + TRACK * (len(bussed) - 1) + WIRE // 2

    # FILTERS
    # Each filter sits beside the rows that its line serves, VBN's beside the NMOS rows and VBP's below it.
    x = last_column + CAP_MARGIN + PLATE_RIM + TOP_SPACE + ISLAND + TOP_VIA + TOP_ENCLOSURE
    order = sorted(capacitors, key=lambda capacitor: "VBN" not in (capacitor.plus, capacitor.minus))
    high = top.bbox().top - PLATE_RIM
    for capacitor in order:
        box = draw_filter(kit, canvas, capacitor, x, high - capacitor.l, columns)
        high = box.bottom - CAP_GAP - PLATE_RIM

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"sanderling_mirror: {len(rows)} rows, {len(resistors)} resistors, {len(capacitors)} filters, "
          f"{box.width():.2f} x {box.height():.2f} um, {output}")
    if show_map:
        for row, _ in reversed(rows):
            print("row: " + " ".join(slot.device.name for slot in row.slots))
        for resistor, box, stripes, stripe in placed:
            print(f"{resistor.name}: {stripes} x {stripe / 1000:g} um stripes, {resistor.plus} {resistor.minus}")


if __name__ == "__main__":
    main("mirror", draw_mirror)
