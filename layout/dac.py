import math
import re
from collections import defaultdict

from layout.common import (DEVICE_GAP, Canvas, Device, Row, Slot, fingers, main, new_layout, read_subcircuit, route,
                           stack)

UNIT_GAP = 400      # Activ to Activ between unit devices
BITS_PER_ROW = 3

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


if __name__ == "__main__":
    main("dac", draw_dac)
