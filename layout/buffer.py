from collections import defaultdict

import klayout.db as db

from layout.common import (BUS_MARGIN, CUT, DEVICE_GAP, LANDING, LAYERS, ROOT, ROW_GAP, SHORTEST, STRIP, TRACK, WIRE,
                           Canvas, Device, Row, Slot, fingers, main, new_layout, read_subcircuit, stack)
from layout.ring import (METAL2_SPACE, TIE_OVERHANG, WELL_EDGE, Part, RingPlan, equal_spans, interleaved, quiet_order,
                         ring_netlist)

RING_NETLIST = ROOT / "circuit/sanderling_ring.spice"
INPUT = "IN"
PIN = "CLKOUT"
DRAIN_DROP = 200    # drain strip past the Activ to its via landing


# INPUT PAIR
def ring_plan(kit, pair):
    """The ring's own slot plan, with the buffer's input pair as its load."""
    ring = ring_netlist(RING_NETLIST)
    loads = {(nmos.w, nmos.l, pmos.w, pmos.l) for nmos, pmos in ring.loads.values()}
    if loads != {(pair[0].w, pair[0].l, pair[1].w, pair[1].l)}:
        print("note: the input pair differs from the ring's dummy loads, so the tap sees another load")
    parts = tuple(Part(device.kind, device.w, device.l) for device in pair)
    ring.loads = {node: parts for node in ring.loads}
    plan = RingPlan(kit, ring)

    # Node tracks set the channel height, so they are counted as the ring counts them
    order = interleaved(len(ring.loop))
    slot = {ring.loop[index][0]: position for position, index in enumerate(order)}
    pins = {output: [slot[name] * plan.pitch + plan.out_x] for name, _, output in ring.loop}
    for name, input_node, _ in ring.loop:
        pins[input_node].append(slot[name] * plan.pitch + plan.riser_x)
    right = (len(order) - 1) * plan.pitch + plan.load_x + plan.dummy_n.width
    spans = quiet_order(equal_spans(pins, 0, right, 2 * METAL2_SPACE), [node for _, _, node in ring.loop])
    plan.levels(1 + max(track for track, _, _ in spans.values()))
    return plan


def input_slice(kit, layout, plan, pair):
    """The ring's load cell with its drain strips cut from the ties, on ties of its own.
    Returns the cell, its Metal2 pieces and its outline (left, bottom, right, top)."""
    load = plan.load_cell(layout)
    load.name = "buffer_input_pair"
    metal = layout.layer(*LAYERS["Metal1"])
    nmos, pmos = pair

    # The load cell ties both strips to the rails. The drain extensions are
    # removed here, so every other shape stays the ring's.
    drain_x = plan.load_x + plan.dummy_n.strips[-1].left
    cut = [shape for shape in load.shapes(metal).each() if shape.is_box() and shape.box.left == drain_x
           and (shape.box.top <= 0 or shape.box.bottom >= plan.channel)]
    if len(cut) != 2:
        raise ValueError("the ring's load cell no longer has one drain extension on each side")
    for shape in cut:
        load.shapes(metal).erase(shape)

    cell = layout.create_cell("buffer_input")
    canvas = Canvas(layout, cell)
    canvas.place(load, 0, 0)
    pieces = []

    # DRAINS
    centre = drain_x + STRIP // 2
    low = -plan.dummy_n.height - DRAIN_DROP
    high = plan.channel + plan.dummy_p.height + DRAIN_DROP
    canvas.box("Metal1", drain_x, low, drain_x + STRIP, -plan.dummy_n.height)
    canvas.box("Metal1", drain_x, plan.channel + plan.dummy_p.height, drain_x + STRIP, high)
    for y in (low, high):
        canvas.via1(centre, y)
        pieces.append((nmos.drain, y, centre, centre))

    # GATE
    bar_left = plan.switch_x + plan.switch_n.strips[-1].left
    canvas.via1(bar_left + LANDING[0] // 2, plan.middle)
    pieces.append((nmos.gate, plan.middle, bar_left + LANDING[0] // 2, bar_left + LANDING[0] // 2))

    # TIES AND WELL
    left, end = bar_left - TIE_OVERHANG, plan.load_x + plan.dummy_n.width + TIE_OVERHANG
    length = f"{(end - left) / 1000:g}u"
    canvas.place(kit.cell("ptap1", w=length, l="0.5u"), left, plan.ptap_y)
    canvas.place(kit.cell("ntap1", w=length, l="1u"), left, plan.ntap_y)
    canvas.box("NWell", left - plan.tie_margin, plan.channel - WELL_EDGE, end + plan.tie_margin, plan.ntap_top)
    tap = left + LANDING[0]
    for net, (bottom, top) in ((nmos.source, plan.ptap_metal), (pmos.source, plan.ntap_metal)):
        canvas.via1(tap, (bottom + top) // 2)
        pieces.append((net, (bottom + top) // 2, tap, tap))

    outline = cell.bbox()
    return cell, pieces, (outline.left, outline.bottom, outline.right, outline.top)


# ROWS
def split_driver(device):
    """Two fingers mirrored about the output, so the pin's strips meet in the middle."""
    first, second = fingers(device, -(-device.w // 2))
    mirrored = Device(second.name, second.source, second.gate, second.drain, second.bulk, second.model, second.w,
                      second.l)
    return [first, mirrored] if first.drain == PIN else [mirrored, first]


def buffer_rows(netlist):
    ports, devices = read_subcircuit(netlist, "sanderling_buffer")
    pair = [next((device for device in devices if device.gate == INPUT and device.kind == kind), None)
            for kind in ("nmos", "pmos")]
    if None in pair or sum(device.gate == INPUT for device in devices) != 2:
        raise ValueError(f"{INPUT} must drive exactly one NMOS and one PMOS")
    if pair[0].drain != pair[1].drain:
        raise ValueError("the input pair must share its drain")

    # Logic depth of every net from the inputs, so both rows follow the signal
    depth = {port: 0 for port in ports}
    for _ in devices:
        for device in devices:
            if device.gate in depth and device.drain not in ports:
                depth[device.drain] = min(depth.get(device.drain, len(devices)), depth[device.gate] + 1)

    rows = []
    for kind in ("nmos", "pmos"):
        others = sorted((device for device in devices if device.kind == kind and device not in pair),
                        key=lambda device: depth.get(device.gate, len(devices)))
        if len({device.bulk for device in others}) != 1:
            raise ValueError(f"the {kind} devices must share one bulk")
        # The pin driver ends the row, nearest the columns
        drivers = [device for device in others if PIN in (device.drain, device.source)]
        slots = [Slot(device) for device in others if device not in drivers]
        slots += [Slot(finger) for device in drivers for finger in split_driver(device)]
        rows.append((Row(slots, DEVICE_GAP, well=kind == "pmos"), False))
    return ports, pair, rows


# ROUTING
def route_near(canvas, tracks, right, ports, near):
    """Metal2 tracks to one Metal3 column for every net with more than one track. Nets in near get their
    column just past their own rightmost pin, at least a track from the one before, and the rest
    take columns past the rows as in common.route."""
    by_net = defaultdict(list)
    for net, y, left, end in tracks:
        by_net[net].append((y, left, end))
    bussed = [net for net in by_net if len(by_net[net]) > 1]

    columns, last = {}, None
    wanted = {}
    for net in (net for net in bussed if net in near):
        pieces = by_net[net]
        wanted[net] = max(max(end for _, _, end in pieces) + TRACK, max(left for _, left, _ in pieces) + SHORTEST)
    for x, net in sorted((x, net) for net, x in wanted.items()):
        columns[net] = last = x if last is None else max(x, last + TRACK)
    start = right + BUS_MARGIN if last is None else max(right + BUS_MARGIN, last + TRACK)
    far = sorted((net for net in bussed if net not in columns),
                 key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net))
    columns.update({net: start + TRACK * index for index, net in enumerate(far)})

    for net, pieces in by_net.items():
        for y, left, end in pieces:
            stop = columns.get(net, max(end, left + SHORTEST))
            canvas.box("Metal2", min(left, stop) - CUT // 2 - 50, y - WIRE // 2, max(end, stop) + CUT // 2 + 50,
                       y + WIRE // 2)
            if net in columns:
                canvas.via2(columns[net], y)
        ys = [y for y, _, _ in pieces]
        if net in columns:
            canvas.box("Metal3", columns[net] - WIRE // 2, min(ys) - CUT // 2 - 50, columns[net] + WIRE // 2,
                       max(ys) + CUT // 2 + 50)
            if net in ports:
                canvas.label("Metal3", net, columns[net], sorted(ys)[len(ys) // 2])
        elif net in ports:
            y, left, end = pieces[0]
            canvas.label("Metal2", net, (left + end) // 2, y)


def draw_buffer(netlist, output, show_map=False):
    layout, kit = new_layout()
    top = layout.create_cell("sanderling_buffer")
    canvas = Canvas(layout, top)

    ports, pair, rows = buffer_rows(netlist)
    tracks, right = stack(kit, canvas, rows)

    # INPUT PAIR BELOW THE ROWS
    # The slice is mirrored so that its NMOS and the out_n drains face the NMOS row.
    plan = ring_plan(kit, pair)
    cell, pieces, (left, bottom, slice_right, slice_top) = input_slice(kit, layout, plan, pair)
    dx, dy = -left, -ROW_GAP + bottom
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, dx, dy)))
    tracks += [(net, dy - y, start + dx, stop + dx) for net, y, start, stop in pieces]

    # Only the rails run to columns past the rows
    rails = {device.source for device in pair}
    near = sorted({net for net, *_ in tracks} - rails)
    route_near(canvas, tracks, max(right, slice_right + dx), ports, near)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"sanderling_buffer: {sum(len(row.slots) for row, _ in rows) + 2} devices, "
          f"{box.width():.2f} x {box.height():.2f} um, {output}")
    if show_map:
        for row, _ in reversed(rows):
            print(" ".join(slot.device.name for slot in row.slots))
        print(f"{pair[0].name} {pair[1].name} (ring load cell)")


if __name__ == "__main__":
    main("buffer", draw_buffer)
