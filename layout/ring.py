import itertools
import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from layout.common import (CUT, GRID, LANDING, LAYERS, WIRE, Canvas, main, new_layout, read_circuits, resolve, size_nm,
                           up)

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


if __name__ == "__main__":
    main("ring", draw_ring)
