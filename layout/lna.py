# LNA layout

import os
import re
import sys

import klayout.db as db

# device sizes of cells/lna.spice, in um
CORE_N = dict(w=30.0, l=0.13, ng=30)
CORE_P = dict(w=24.0, l=0.13, ng=24)
TOP_P = dict(w=48.0, l=0.3, ng=16)
BIAS_IN = dict(w=32.0, l=2.0, ng=8)
BIAS_MIRROR = dict(w=16.0, l=2.0, ng=4)
BIAS_GATE_P = dict(w=32.0, l=2.0, ng=8)
TAIL = dict(w=16.0, l=2.0, ng=4)
BIAS_P = dict(w=20.0, l=2.0, ng=4)
BIAS_GATE_N = dict(w=30.0, l=2.0, ng=6)
REPLICA_N = dict(w=1.11, l=0.13, ng=1)
REPLICA_P = dict(w=1.8, l=0.13, ng=1)
EA_PAIR = dict(w=80.0, l=0.5, ng=16)
EA_LOAD = dict(w=4.0, l=0.5, ng=1)
SWITCH_TOP = dict(w=160.0, l=0.13, ng=32)
SWITCH_RETURN = dict(w=80.0, l=0.13, ng=16)
SWITCH_FEEDBACK = dict(w=4.0, l=0.13, ng=4)
SWITCH_SENSE = dict(w=8.0, l=0.13, ng=8)
SWITCH = dict(w=1.0, l=0.13, ng=1)

RS = dict(w=2.0, l=4.7)
RF = dict(w=1.0, l=15.2)
RSENSE = dict(w=1.0, l=7.6)
RS_REPLICA = dict(w=0.5, l=19.8)
RTOP_REPLICA = dict(w=0.5, l=29.0)
RREF_TOP = dict(w=0.5, l=44.0)
RREF_BOTTOM = dict(w=0.5, l=36.0)
RZERO = dict(w=1.0, l=3.8)
RGATE = dict(w=0.5, l=18.0)

C_INPUT = 73.0
C_GATE = 26.0
C_SOURCE = 37.0
C_FEEDBACK = 26.0
C_COMP = 52.0
C_REF_TOP = 24.7
C_REF_BOTTOM = 27.3

# fingers per placed unit
UNIT_FINGERS = dict(core_n=6, core_p=12, top_p=4, bias_n=2, bias_p=2, ea=4)

OUTPUT = os.environ.get("LNA_GDS", "build/layout/lna.gds")
WELL_JUNCTIONS = "cells/lna_wells.spice"
WELLS = []

# layers
LAYERS = dict(gatpoly=(5, 0), cont=(6, 0), metal1=(8, 0), psd=(14, 0),
              via1=(19, 0), metal2=(10, 0), via2=(29, 0), metal3=(30, 0), via3=(49, 0),
              metal4=(50, 0), via4=(66, 0), metal5=(67, 0), topvia1=(125, 0), topmetal1=(126, 0),
              nwell=(31, 0), metal2_text=(10, 25), metal3_text=(30, 25),
              topmetal1_text=(126, 25))

GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna")


def fail(message):
    """Stop with an error. KLayout swallows SystemExit, so leave through os._exit."""
    print(f"lna.py: {message}", file=sys.stderr, flush=True)
    os._exit(1)


library = db.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    fail("the SG13_dev library is not loaded; run in klayout with KLAYOUT_PATH set to the kit's klayout folder")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)


def um(value):
    return f"{value:.3f}u"


def tap(name, params, x, y):
    """Place a kit tap PCell as plain geometry, without its tap-device label.

    The kit's KLayout LVS deck extracts a labelled ntap1 or ptap1 as a device between the tie and the
    well, which the schematic does not hold; unlabelled, the same tap is a plain well or substrate contact.
    """
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), params)
    instance = top.insert(db.DCellInstArray(variant, db.DCplxTrans(1.0, 0.0, False, db.DVector(x, y))))
    instance.flatten()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            if shape.text_string in ("well", "sub!"):
                top.shapes(index).erase(shape)


def pcell(name, params, x, y, mirror=False):
    """Place one kit PCell, mirrored about its x axis if asked, and return its shapes by layer in top coordinates."""
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), params)
    trans = db.DCplxTrans(1.0, 0.0, mirror, db.DVector(x, y))
    top.insert(db.DCellInstArray(variant, trans))
    shapes = {}
    for key in ("metal1", "gatpoly", "metal5", "topmetal1"):
        found = []
        iterator = layout.cell(variant).begin_shapes_rec(layer[key])
        while not iterator.at_end():
            if not iterator.shape().is_text():
                box = iterator.shape().dbbox().transformed(iterator.dtrans())
                found.append(box.transformed(trans))
            iterator.next()
        shapes[key] = found
    return shapes


def bbox(boxes):
    result = db.DBox()
    for box in boxes:
        result += box
    return result


# vias
def via1(x, y):
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# nets that the channels carry
class Nets:
    def __init__(self):
        self.m2 = {}
        self.m4 = {}

    def bus(self, net, y, x0, x1, width=0.3):
        self.m2.setdefault(net, []).append((y, x0, x1, width))

    def stub(self, net, y, x):
        self.m4.setdefault(net, []).append((y, x))


nets = Nets()

BUS_WIDTH = 0.3
OVER_WIDTH = 0.2
BUS_PITCH = 0.7
PAD_HALF_X = 0.13
PAD_HALF_Y = 0.18


class Frame:
    """Local row coordinates: x as drawn, y measured away from the row's base, optionally flipped."""

    def __init__(self, y0, flip):
        self.y0, self.sign = y0, -1.0 if flip else 1.0

    def y(self, local):
        return self.y0 + self.sign * local

    def rect(self, name, x0, y0, x1, y1):
        rect(name, x0, self.y(y0), x1, self.y(y1))


def draw_well(frame, net, x0, y0, x1, y1):
    frame.rect("nwell", x0, y0, x1, y1)
    WELLS.append((net, round(x1 - x0, 3), round(abs(y1 - y0), 3)))


def check_wells():
    """Hold every drawn well off VDD to the junctions that the benches add."""
    pattern = re.compile(r"^x\w+\s+(\w+)\s+VSS\s+cparasitic\s+c=[\d.]+f\s*;\s*n-well\s+([\d.]+)u\s+by\s+([\d.]+)u", re.I)
    listed = []
    with open(WELL_JUNCTIONS) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                listed.append((match.group(1).upper(), float(match.group(2)), float(match.group(3))))
    drawn = [(net, width, height) for net, width, height in WELLS if net != "VDD"]
    if not listed or sorted(listed) != sorted(drawn):
        fail(f"drawn wells {sorted(drawn)} differ from {WELL_JUNCTIONS} {sorted(listed)}")


def mos_extent(finger, buses, gates, pitch=BUS_PITCH):
    """Distances from a row's base to its lowest and highest drawn point, before any flip."""
    below = 0.8 + pitch * (len(buses) - 1) + 2.0
    above = finger + 1.0 + pitch * len(gates)
    return below, above


def mos_row(kind, length, finger, units, bus_nets, gate_nets, rail, y0, flip=False, pitch=BUS_PITCH, over=None,
            gap=0.5, island_gap=3.8):
    """Draw a row of MOS units, centred on x = 0, with source and drain buses on one side and gate buses on the other.

    units: (name, fingers, drain, gate, source, well); a unit named None is a dummy tied to its well's net.
    Consecutive units with the same well net share one well and one tap.
    over: nets whose bus runs across the fingers at the given height, reached by a via on each stripe.
    """
    over = over or {}
    frame = Frame(y0, flip)
    widths = [0.30 + unit[1] * (length + 0.38) for unit in units]
    total = sum(widths) + gap * (len(units) - 1)
    for index in range(1, len(units)):
        if units[index][5] != units[index - 1][5]:
            total += island_gap - gap
    x = -total / 2
    bus_y = {net: -(0.8 + pitch * index) for index, net in enumerate(bus_nets)}
    gate_y = {net: finger + 1.0 + pitch * index for index, net in enumerate(gate_nets)}
    last_bus = -(0.8 + pitch * (len(bus_nets) - 1))
    tap_top = last_bus - 0.5
    tap_bottom = tap_top - 1.0
    spans = {}
    islands = []
    for index, unit in enumerate(units):
        name, fingers, drain, gate, source, well = unit
        if index and well != units[index - 1][5]:
            x += island_gap - gap
        params = {"w": um(fingers * finger), "l": um(length), "ng": fingers}
        if kind == "p":
            params["model"] = "sg13_lv_pmos"
        shapes = pcell("nmos" if kind == "n" else "pmos", params, x, y0, mirror=flip)
        stripes = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes["metal1"]})
        gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes["gatpoly"]})
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            fail(f"unit {name} has {len(stripes)} stripes and {len(gates)} gates")
        well_net = well or rail
        dummy = name is None
        if dummy:
            drain = gate = source = well_net

        # extend the source and drain stripes to their buses and the tap
        for count, (left, right) in enumerate(stripes):
            net = source if count % 2 == 0 else drain
            centre = (left + right) / 2
            if net in over:
                frame.rect("metal1", centre - PAD_HALF_X, over[net] - PAD_HALF_Y, centre + PAD_HALF_X,
                           over[net] + PAD_HALF_Y)
                via1(centre, frame.y(over[net]))
                span = spans.setdefault(("over", net), [centre, centre])
                span[0], span[1] = min(span[0], centre), max(span[1], centre)
                continue
            if net in bus_y:
                target = bus_y[net]
                frame.rect("metal1", left, 0, right, target)
                frame.rect("metal1", centre - PAD_HALF_X, target - PAD_HALF_Y, centre + PAD_HALF_X, target + PAD_HALF_Y)
                via1(centre, frame.y(target))
                span = spans.setdefault(("bus", net), [centre, centre])
                span[0], span[1] = min(span[0], centre), max(span[1], centre)
            if net == well_net and net not in bus_y:
                frame.rect("metal1", left, 0, right, tap_top - 0.5)
            elif net not in bus_y:
                fail(f"net {net} of unit {name} has no bus")

        # join the gates with a contacted poly strap
        strap_left, strap_right = gates[0][0], gates[-1][1]
        if strap_right - strap_left < 0.3:
            middle = (strap_left + strap_right) / 2
            strap_left, strap_right = middle - 0.15, middle + 0.15
        frame.rect("gatpoly", strap_left, finger + 0.18, strap_right, finger + 0.48)
        count = max(1, int((strap_right - strap_left - 0.14 + 0.18) / 0.34))
        start = (strap_left + strap_right) / 2 - (count - 1) * 0.34 / 2
        for number in range(count):
            cx = start + number * 0.34
            frame.rect("cont", cx - 0.08, finger + 0.25, cx + 0.08, finger + 0.41)
        frame.rect("metal1", strap_left, finger + 0.20, strap_right, finger + 0.46)
        if dummy:
            left, right = stripes[0]
            frame.rect("metal1", left, finger, right, finger + 0.46)
            frame.rect("metal1", left, finger + 0.20, strap_right, finger + 0.46)
        else:
            centre = (strap_left + strap_right) / 2
            target = gate_y[gate]
            frame.rect("metal1", centre - PAD_HALF_X, finger + 0.20, centre + PAD_HALF_X, target + PAD_HALF_Y)
            via1(centre, frame.y(target))
            span = spans.setdefault(("gate", gate), [centre, centre])
            span[0], span[1] = min(span[0], centre), max(span[1], centre)
        if index == 0 or well != units[index - 1][5]:
            islands.append([well_net, x, x + widths[index]])
        islands[-1][2] = x + widths[index]
        x += widths[index] + gap

    # draw the buses
    for (side, net), (left, right) in spans.items():
        target = {"gate": gate_y, "bus": bus_y, "over": over}[side][net]
        width = OVER_WIDTH if side == "over" else BUS_WIDTH
        frame.rect("metal2", left - 0.15, target - width / 2, right + 0.15, target + width / 2)
        nets.bus(net, frame.y(target), left - 0.15, right + 0.15, width)

    # draw each well's tap with a rail over it
    for net, left, right in islands:
        tap_y = min(frame.y(tap_top), frame.y(tap_bottom))
        params = {"w": um(right - left), "l": "1.000u"}
        if kind == "n":
            tap("ptap1", params, left, tap_y)
        else:
            tap("ntap1", params, left, tap_y)
            draw_well(frame, net, left - 0.5, tap_bottom - 0.5, right + 0.5, finger + 0.6)
            frame.rect("psd", left - 0.18, -0.3, right + 0.18, finger + 0.3)
        frame.rect("metal2", left, tap_bottom + 0.2, right, tap_top - 0.2)

        # a well whose net has a bus reaches it through one strap beside its first unit
        if net in bus_y:
            target = bus_y[net]
            frame.rect("metal1", left - 0.45, target + PAD_HALF_Y, left - 0.19, tap_top - 0.85)
            frame.rect("metal1", left - 0.45, tap_top - 0.15, left + 0.6, tap_top - 0.85)
            via1(left - 0.32, frame.y(target))
            level = [entry for entry in nets.m2[net] if abs(entry[0] - frame.y(target)) < 0.01]
            span = [min(left - 0.32, min(entry[1] for entry in level)), max(entry[2] for entry in level)]
            frame.rect("metal2", span[0] - 0.15, target - BUS_WIDTH / 2, span[1], target + BUS_WIDTH / 2)
        cut = left + 0.4
        while cut < right - 0.3:
            via1(cut, frame.y(tap_top - 0.5))
            cut += 0.8

        # the rails of several wells share a height, so only a net without a bus of its own leaves on its rail
        if net not in bus_y:
            nets.bus(net, frame.y(tap_top - 0.5), left, right)
    return total


def pair_units(fingers, unit, a, b, dummy_fingers=2, island_a=None, island_b=None):
    """Interdigitate two devices unit by unit (ABAB...AB) with a dummy at each end."""
    if fingers % unit:
        fail(f"{fingers} fingers do not split into units of {unit}")
    count = fingers // unit
    units = [(None, dummy_fingers, None, None, None, island_a)]
    for index in range(count):
        units.append(("a", unit, *a, island_a))
        units.append(("b", unit, *b, island_b))
    units.append((None, dummy_fingers, None, None, None, island_b))
    return units


def resistor_extent(resistors, rail="VSS", levels=None):
    """Distances from a resistor row's base to its lowest and highest drawn point."""
    top_nets = {upper or rail for _, _, upper, _ in resistors}
    bottom_nets = {lower or rail for _, _, _, lower in resistors}
    tallest = max(r[1] for r in resistors)
    depth = max(levels.values()) + 1 if levels else len(bottom_nets)
    return 1.0 + BUS_PITCH * depth, tallest + 1.0 + BUS_PITCH * len(top_nets)


def resistor_row(kind, resistors, y0, centre=None, gap=1.2, rail="VSS", levels=None):
    """Vertical resistors side by side, bottoms aligned, with a bus for each net above and below.

    resistors: (w, l, top net, bottom net); None nets make a dummy tied to the rail.
    centre: the two resistors whose midpoint lies on x = 0 (default: the row's middle).
    levels: the bus level of each bottom net, counted away from the resistors (default: in order of appearance).
    """
    widths = [r[0] for r in resistors]
    total = sum(widths) + gap * (len(resistors) - 1)
    lefts = [sum(widths[:index]) + gap * index for index in range(len(resistors))]
    if centre is None:
        shift = -total / 2
    else:
        first, second = centre
        shift = -(lefts[first] + widths[first] / 2 + lefts[second] + widths[second] / 2) / 2
    tallest = max(r[1] for r in resistors)
    top_nets, bottom_nets = [], []
    for w, l, upper, lower in resistors:
        for net, group in ((upper or rail, top_nets), (lower or rail, bottom_nets)):
            if net not in group:
                group.append(net)
    top_y = {net: y0 + tallest + 1.0 + BUS_PITCH * index for index, net in enumerate(top_nets)}
    if levels and set(levels) != set(bottom_nets):
        fail(f"bus levels {sorted(levels)} do not match the bottom nets {sorted(bottom_nets)}")
    order = levels or {net: index for index, net in enumerate(bottom_nets)}
    bottom_y = {net: y0 - 1.0 - BUS_PITCH * order[net] for net in bottom_nets}
    spans = {}
    for index, (w, l, upper, lower) in enumerate(resistors):
        x = lefts[index] + shift
        shapes = pcell(kind, {"w": um(w), "l": um(l), "b": 0}, x, y0)
        heads = sorted(shapes["metal1"], key=lambda box: box.bottom)
        middle = x + w / 2
        for head, net, targets in ((heads[0], lower or rail, bottom_y), (heads[-1], upper or rail, top_y)):
            target = targets[net]
            rect("metal1", middle - PAD_HALF_X, head.center().y, middle + PAD_HALF_X, target)
            rect("metal1", middle - PAD_HALF_X, target - PAD_HALF_Y, middle + PAD_HALF_X, target + PAD_HALF_Y)
            via1(middle, target)
            span = spans.setdefault((net, target), [middle, middle])
            span[0], span[1] = min(span[0], middle), max(span[1], middle)
    for (net, target), (left, right) in spans.items():
        rect("metal2", left - 0.15, target - BUS_WIDTH / 2, right + 0.15, target + BUS_WIDTH / 2)
        nets.bus(net, target, left - 0.15, right + 0.15)
    return max(abs(shift), abs(shift + total))


def capacitor(toward, size, top_net, bottom_net, x_near, y_bottom, top_stub=True, bottom_stub=True):
    """One MIM cell whose plates come out as Metal4 stubs on the side facing the channel.

    toward: +1 when the channel lies to the right of the cell, -1 when to the left.
    x_near: the MIM edge on the channel side.
    top_stub, bottom_stub: False for no stub, True for the default height, or the stub's height as a share of the cell.
    Returns the Metal5 bottom plate and the TopMetal1 top plate.
    """
    x0 = x_near - size if toward > 0 else x_near
    shapes = pcell("cmim", {"w": um(size), "l": um(size)}, x0, y_bottom)
    plate = bbox(shapes["metal5"])
    upper = bbox(shapes["topmetal1"])
    edge = plate.right if toward > 0 else plate.left

    # bottom plate out on Metal5, down to Metal4
    if bottom_stub:
        y = y_bottom + size * (0.25 if bottom_stub is True else bottom_stub)
        tab_end = edge + toward * 2.0
        rect("metal5", edge - toward * 1.0, y - 0.8, tab_end, y + 0.8)
        centre = tab_end - toward * 0.6
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                rect("via4", centre + dx - 0.095, y + dy - 0.095, centre + dx + 0.095, y + dy + 0.095)
        rect("metal4", centre - 0.6, y - 0.6, centre + 0.6, y + 0.6)
        nets.stub(bottom_net, y, centre)
    if top_stub:
        top_plate_stub(toward, top_net, edge, upper, y_bottom + size * (0.75 if top_stub is True else top_stub))
    return plate, upper


def stub_share(net, y_bottom, size, margin=2.0):
    """Height of a plate's stub, as a share of its cell, that keeps the net's track short.

    The stub goes where the cell faces the span of the net's buses, at the point nearest the cell's middle,
    or else at the cell's end nearest that span.
    """
    heights = [entry[0] for entry in nets.m2.get(net, [])]
    if not heights:
        fail(f"net {net} has no bus for its capacitor's stub to face")
    low, high = y_bottom + margin, y_bottom + size - margin
    y = min(max(y_bottom + size / 2, min(heights)), max(heights))
    return (min(max(y, low), high) - y_bottom) / size


def top_plate_stub(toward, top_net, edge, upper, y):
    """Bring a top plate out on TopMetal1 at height y and down to a Metal4 stub."""
    plate_edge = upper.right if toward > 0 else upper.left
    tab_end = edge + toward * 4.5
    rect("topmetal1", plate_edge - toward * 1.0, y - 0.82, tab_end, y + 0.82)
    centre = tab_end - toward * 0.82
    rect("topvia1", centre - 0.21, y - 0.21, centre + 0.21, y + 0.21)
    rect("metal5", centre - 0.82, y - 0.82, centre + 0.82, y + 0.82)
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            rect("via4", centre + dx - 0.095, y + dy - 0.095, centre + dx + 0.095, y + dy + 0.095)
    rect("metal4", centre - 0.82, y - 0.6, centre + 0.82, y + 0.6)
    nets.stub(top_net, y, centre)


# channel side of each net; each right-hand net mirrors the left-hand one at the same index
LEFT = ["COREP", "GNA", "GPA", "TOPB", "FBA", "FXA"]
RIGHT = ["COREN", "GNB", "GPB", "TOPA", "FBB", "FXB"]
SHARED_LEFT = ["CMS", "CMSG", "TAIL", "EAM", "IBL", "VGN", "RSREP", "CCZ", "VGNS", "RUN", "HOLD"]
SHARED_RIGHT = ["CMO", "CMG", "VREF", "PBIAS", "VGP", "TOPREP", "EAO", "VGPS", "STBY", "HOLDB"]
SUPPLIES = ["VSS", "VDD"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "DRVP", "DRVN", "CMO", "CMG", "IBL", "RUN", "STBY", "HOLD", "HOLDB"]
SIGNAL_PITCH = 2.0
TRACK_PITCH = 1.0
TRACK_HALF = 0.2


def channels(inner, local):
    """Give every net a Metal3 track and join its buses and stubs to it.

    The RF nets get widely spaced tracks next to the devices, bias nets and supplies the next ones out,
    and nets in local (name: x) a short track of their own beside the rows that they join.
    """
    tracks = {net: [x] for net, x in local.items()}
    for index, (left, right) in enumerate(zip(LEFT, RIGHT)):
        tracks[left] = [-(inner + SIGNAL_PITCH * index)]
        tracks[right] = [inner + SIGNAL_PITCH * index]
    base = inner + SIGNAL_PITCH * len(LEFT)
    for index, net in enumerate(SHARED_LEFT):
        tracks[net] = [-(base + TRACK_PITCH * index)]
    for index, net in enumerate(SHARED_RIGHT):
        tracks[net] = [base + TRACK_PITCH * index]
    base += TRACK_PITCH * max(len(SHARED_LEFT), len(SHARED_RIGHT))
    for index, net in enumerate(SUPPLIES):
        tracks[net] = [-(base + TRACK_PITCH * index), base + TRACK_PITCH * index]
    outer = base + TRACK_PITCH * len(SUPPLIES)
    unknown = (set(nets.m2) | set(nets.m4)) - set(tracks) - set(LOCAL_BUSES)
    if unknown:
        fail(f"no track for {sorted(unknown)}")

    # check that no two Metal4 stubs on one side share a height
    for sign in (-1, 1):
        heights = sorted(y for stubs in nets.m4.values() for y, x in stubs if x * sign > 0)
        for low, high in zip(heights, heights[1:]):
            if high - low < 2.0:
                fail(f"Metal4 stubs at {low:.2f} and {high:.2f} um collide")

    ends = {}
    for net, positions in tracks.items():
        for track in positions:
            points = []
            for y, left, right, width in nets.m2.get(net, []):
                if track < left:
                    rect("metal2", track - 0.2, y - width / 2, left, y + width / 2)
                elif track > right:
                    rect("metal2", right, y - width / 2, track + 0.2, y + width / 2)
                else:
                    continue
                rect("via2", track - 0.095, y - 0.095, track + 0.095, y + 0.095)
                points.append(y)
            for y, x in nets.m4.get(net, []):
                if (x < 0) != (track < 0):
                    continue
                rect("metal4", min(x, track - 0.25), y - 0.25, max(x, track + 0.25), y + 0.25)
                rect("via3", track - 0.095, y - 0.095, track + 0.095, y + 0.095)
                points.append(y)
            if points:
                rect("metal3", track - TRACK_HALF, min(points) - 0.3, track + TRACK_HALF, max(points) + 0.3)
                ends.setdefault(net, []).append((track, min(points), max(points)))
    return outer, ends


# nets that one row joins by its own bus, labelled on that bus
LOCAL_BUSES = ["OUTN", "OUTP"]


def label(net, x, y, text_layer="metal3_text"):
    top.shapes(layer[text_layer]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def centred(devices, unit, gate, source):
    """Units of devices that share a gate and a source, in a common-centroid row with a dummy at each end.

    devices: (name, size, drain). Each device's units are split evenly about the centre, dealt out in turn.
    """
    length, finger = devices[0][1]["l"], devices[0][1]["w"] / devices[0][1]["ng"]
    half, middle = [], []
    counts = {}
    for name, size, drain in devices:
        if size["l"] != length or abs(size["w"] / size["ng"] - finger) > 1e-9:
            fail(f"{name} differs from {devices[0][0]} in length or finger width and needs a row of its own")
        if size["ng"] % unit:
            fail(f"{name} has {size['ng']} fingers, not a multiple of {unit}")
        counts[name] = size["ng"] // unit
    drains = {name: drain for name, _, drain in devices}
    left = {name: count // 2 for name, count in counts.items()}
    while any(left.values()):
        for name in counts:
            if left[name]:
                half.append(name)
                left[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    order = half + middle + half[::-1]
    units = [(None, 2, None, None, None, None)]
    units += [(name, unit, drains[name], gate, source, None) for name in order]
    units += [(None, 2, None, None, None, None)]
    return units


def single(name, size, drain, gate, source, well=None):
    """One device of one finger group with a dummy at each end."""
    return [(None, 1, None, None, None, well), (name, size["ng"], drain, gate, source, well),
            (None, 1, None, None, None, well)]


def main():
    row_gap = 2.5

    # Each core row's two buses belong to opposite sides, so they sit 2.5 um apart to keep their coupling low.
    core_pitch = 2.5

    # bias mirrors, all gates on IBL, half of every device in each of two rows so that no row is wider than the core
    def halved(size):
        return dict(size, w=size["w"] / 2, ng=size["ng"] // 2)

    units = centred([("tail", halved(TAIL), "TAIL"), ("gate_p", halved(BIAS_GATE_P), "VGP"),
                     ("in", halved(BIAS_IN), "IBL"), ("mirror", halved(BIAS_MIRROR), "PBIAS")],
                    UNIT_FINGERS["bias_n"], "IBL", "VSS")
    bias_n = ("mos", "n", BIAS_IN, units, ["TAIL", "VGP", "IBL", "PBIAS"], ["IBL"], "VSS", False, BUS_PITCH, None)
    bias_n_upper = ("mos", "n", BIAS_IN, list(units), ["TAIL", "VGP", "IBL", "PBIAS"], ["IBL"], "VSS", False, BUS_PITCH,
                    None)

    # error amplifier pair
    units = pair_units(EA_PAIR["ng"], UNIT_FINGERS["ea"], ("EAM", "CMSG", "TAIL"), ("EAO", "VREF", "TAIL"))
    error_pair = ("mos", "n", EA_PAIR, units, ["EAM", "TAIL", "EAO"], ["CMSG", "VREF"], "VSS", False, BUS_PITCH, None)

    # nMOS gate replica
    units = single("mrn", REPLICA_N, "VGN", "VGN", "RSREP")
    replica_n = ("mos", "n", REPLICA_N, units, ["VGN", "RSREP"], ["VGN"], "VSS", False, BUS_PITCH, None)

    # core nMOS, buses up toward the pMOS; the output buses run across the fingers, one in each half
    finger = CORE_N["w"] / CORE_N["ng"]
    units = pair_units(CORE_N["ng"], UNIT_FINGERS["core_n"], ("DRVN", "GNA", "COREN"), ("DRVP", "GNB", "COREP"))
    core_n = ("mos", "n", CORE_N, units, ["COREP", "COREN"], ["GNA", "GNB"], "VSS", True, core_pitch,
              {"DRVN": 0.17, "DRVP": finger - 0.17})

    # core pMOS in one well on the pMOS replica's source
    finger = CORE_P["w"] / CORE_P["ng"]
    units = pair_units(CORE_P["ng"], UNIT_FINGERS["core_p"], ("DRVN", "GPA", "TOPA"), ("DRVP", "GPB", "TOPB"),
                       island_a="TOPREP", island_b="TOPREP")
    core_p = ("mos", "p", CORE_P, units, ["TOPB", "TOPA"], ["GPA", "GPB"], "VDD", False, core_pitch,
              {"DRVN": 0.17, "DRVP": finger - 0.17})

    # top current sources, drains across the fingers
    finger = TOP_P["w"] / TOP_P["ng"]
    units = pair_units(TOP_P["ng"], UNIT_FINGERS["top_p"], ("TOPA", "CMG", "VDDT"), ("TOPB", "CMG", "VDDT"))
    top_p = ("mos", "p", TOP_P, units, ["VDDT"], ["CMG"], "VDD", False, BUS_PITCH, {"TOPA": 0.6, "TOPB": finger - 0.6})

    # pMOS bias mirror
    units = centred([("gate_n", BIAS_GATE_N, "VGN"), ("diode", BIAS_P, "PBIAS")], UNIT_FINGERS["bias_p"], "PBIAS", "VDD")
    bias_p = ("mos", "p", BIAS_P, units, ["VGN", "PBIAS"], ["PBIAS"], "VDD", False, BUS_PITCH, None)

    # error amplifier mirror load
    units = [(None, 1, None, None, None, None), ("meml", EA_LOAD["ng"], "EAM", "EAM", "VDD", None),
             ("memr", EA_LOAD["ng"], "EAO", "EAM", "VDD", None), (None, 1, None, None, None, None)]
    load = ("mos", "p", EA_LOAD, units, ["EAM", "EAO"], ["EAM"], "VDD", False, BUS_PITCH, None)

    # pMOS gate replica in a well of its own source
    units = single("mrp", REPLICA_P, "VGP", "VGP", "TOPREP", "TOPREP")
    replica_p = ("mos", "p", REPLICA_P, units, ["VGP"], ["VGP"], "TOPREP", False, BUS_PITCH, None)

    # resistor rows: kind, resistors, centred pair
    dummy_s = (RSENSE["w"], RSENSE["l"], None, None)
    dummy_rs = (RS["w"], RS["l"], None, None)
    dummy_g = (RGATE["w"], RGATE["l"], None, None)
    references = ("res", "rppd", [(RS_REPLICA["w"], RS_REPLICA["l"], "RSREP", "VSS"),
                                  (RTOP_REPLICA["w"], RTOP_REPLICA["l"], "VDD", "TOPREP")], None)
    dummy_d = (RREF_BOTTOM["w"], RREF_BOTTOM["l"], None, None)
    divider = ("res", "rhigh", [dummy_d, (RREF_TOP["w"], RREF_TOP["l"], "VDD", "VREF"),
                                (RREF_BOTTOM["w"], RREF_BOTTOM["l"], "VREF", "VSS"), dummy_d], None)
    sources = ("res", "rppd", [(RZERO["w"], RZERO["l"], "CMO", "CCZ"), dummy_rs, (RS["w"], RS["l"], "COREP", "RSB"),
                               (RS["w"], RS["l"], "COREN", "RSB"), dummy_rs], (2, 3))
    gates = ("res", "rhigh", [dummy_g, (RGATE["w"], RGATE["l"], "VGPS", "GPA"), (RGATE["w"], RGATE["l"], "VGNS", "GNA"),
                              (RGATE["w"], RGATE["l"], "VGNS", "GNB"), (RGATE["w"], RGATE["l"], "VGPS", "GPB"), dummy_g],
             None)
    # The feedback nodes share the lowest level, each bus running out on its own side, two pitches below VSS so
    # that their long runs to the tracks stay clear of the sensing node.
    levels = {"CMS": 0, "VSS": 1, "FBA": 3, "FBB": 3}

    feedback = ("res", "rppd", [dummy_s, (RSENSE["w"], RSENSE["l"], "OUTN", "CMS"), (RF["w"], RF["l"], "OUTN", "FBA"),
                                (RF["w"], RF["l"], "OUTP", "FBB"), (RSENSE["w"], RSENSE["l"], "OUTP", "CMS"), dummy_s],
                None, levels)

    # power-down switches, each shared by both halves and centred
    units = single("swt", SWITCH_TOP, "VDDT", "STBY", "VDD")
    top_switch = ("mos", "p", SWITCH_TOP, units, ["VDDT"], ["STBY"], "VDD", False, BUS_PITCH, None)
    units = single("swb", SWITCH_RETURN, "RSB", "RUN", "VSS")
    return_switch = ("mos", "n", SWITCH_RETURN, units, ["RSB"], ["RUN"], "VSS", False, BUS_PITCH, None)

    # hold switches of the gate resistors, the feedback capacitors and the error amplifier
    units = [(None, 1, None, None, None, None), ("swfa", SWITCH_FEEDBACK["ng"], "FXA", "HOLDB", "COREP", None),
             ("swgnn", 1, "VGNS", "HOLDB", "VGN", None), ("swgp", 1, "VGPS", "HOLDB", "VGP", None),
             ("sgn", SWITCH_SENSE["ng"], "CMSG", "HOLDB", "CMS", None),
             ("srn", SWITCH_SENSE["ng"], "CMSG", "HOLD", "VREF", None),
             ("swon", 1, "CMO", "HOLDB", "EAO", None), ("swen", 1, "EAM", "HOLD", "EAO", None),
             ("swfb", SWITCH_FEEDBACK["ng"], "FXB", "HOLDB", "COREN", None), (None, 1, None, None, None, None)]
    buses = ["FXA", "COREP", "VGNS", "VGN", "VGPS", "VGP", "CMSG", "CMS", "VREF", "CMO", "EAO", "EAM", "FXB", "COREN"]
    hold_n = ("mos", "n", SWITCH, units, buses, ["HOLDB", "HOLD"], "VSS", False, BUS_PITCH, None)
    units = [(None, 1, None, None, None, None), ("swgn", 1, "VGNS", "HOLD", "VGN", None),
             ("sgp", SWITCH_SENSE["ng"], "CMSG", "HOLD", "CMS", None),
             ("srp", SWITCH_SENSE["ng"], "CMSG", "HOLDB", "VREF", None),
             ("swop", 1, "CMO", "HOLD", "EAO", None), ("swep", 1, "EAM", "HOLDB", "EAO", None),
             (None, 1, None, None, None, None)]
    hold_p = ("mos", "p", SWITCH, units, ["VGNS", "VGN", "CMSG", "CMS", "VREF", "CMO", "EAO", "EAM"], ["HOLD", "HOLDB"],
              "VDD", False, BUS_PITCH, None)

    # stack the rows from the bottom up
    stack = [divider, references, bias_n, bias_n_upper, error_pair, hold_n, replica_n, return_switch, sources, core_n,
             core_p, top_p, top_switch, gates, feedback, bias_p, load, hold_p, replica_p]
    y = 0.0
    half = 0.0
    placed = {}
    for item in stack:
        if item[0] == "res":
            _, kind, group, centre, *levels = item
            levels = levels[0] if levels else None
            below, above = resistor_extent(group, levels=levels)
            y += below
            width = resistor_row(kind, group, y, centre, levels=levels)
        else:
            _, kind, size, units, buses, gate_nets, rail, flip, pitch, over = item
            finger = size["w"] / size["ng"]
            below, above = mos_extent(finger, buses, gate_nets, pitch)
            if flip:
                below, above = above, below
            y += below
            width = mos_row(kind, size["l"], finger, units, buses, gate_nets, rail, y, flip, pitch, over) / 2
        placed[id(item)] = y
        half = max(half, width)
        y += above + row_gap

    # compensation capacitor on the axis, above the rows
    capacitor(-1, C_COMP, "CCZ", "VDD", -C_COMP / 2, y + 2.0)

    # reference capacitors above it, facing the reference's track on the right
    y_ref = y + 2.0 + C_COMP + 4.0
    capacitor(1, C_REF_BOTTOM, "VREF", "VSS", C_REF_BOTTOM / 2, y_ref)
    capacitor(1, C_REF_TOP, "VDD", "VREF", C_REF_TOP / 2, y_ref + C_REF_BOTTOM + 4.0)

    # drain nets join the two core rows on short tracks of their own
    # the supply and return of the core join their switches on short tracks too
    core_half = max(mos_row_half(core_n), mos_row_half(core_p))
    local = {"DRVN": -(core_half + 1.5), "DRVP": core_half + 1.5, "VDDT": -(core_half + 3.0), "RSB": core_half + 3.0}

    # coupling capacitors in two columns a side, centred on the core nMOS; the right columns mirror the left
    inner = max(half, core_half + 3.0) + 2.0
    tracks_width = SIGNAL_PITCH * len(LEFT) + TRACK_PITCH * (max(len(SHARED_LEFT), len(SHARED_RIGHT)) + len(SUPPLIES))
    near = inner + tracks_width + 6.0
    far = near + C_SOURCE + 12.0
    centre = placed[id(core_n)]
    near_column = [(C_GATE, "COREP", "GNA", False, True), (C_GATE, "COREP", "GPA", False, True),
                   (C_SOURCE, "COREP", "TOPB", True, True), (C_FEEDBACK, "FXA", "FBA", True, True)]
    far_column = [(C_INPUT, "INP", "COREP", False, False)]
    mirror = dict(zip(LEFT, RIGHT))
    mirror["INP"] = "INN"
    for side in (-1, 1):
        placed_caps = []
        for column, x_near in ((near_column, near), (far_column, far)):
            height = sum(entry[0] for entry in column) + 4.0 * (len(column) - 1)
            y = centre - height / 2
            plates = []
            for size, upper, lower, top_stub, bottom_stub in column:
                if side > 0:
                    upper, lower = mirror[upper], mirror[lower]
                if top_stub is True:
                    top_stub = stub_share(upper, y, size)
                if bottom_stub is True:
                    bottom_stub = stub_share(lower, y, size)
                plates.append(capacitor(-side, size, upper, lower, side * x_near, y, top_stub, bottom_stub))
                y += size + 4.0
            placed_caps.append(plates)
        (gate_n_cap, gate_p_cap, source_cap, _), (input_cap,) = placed_caps

        def bridge(low, high):
            left, right = max(low.left, high.left), min(low.right, high.right)
            middle = (left + right) / 2
            rect("topmetal1", middle - 3.0, low.top - 1.0, middle + 3.0, high.bottom + 1.0)

        # join the core node's top plates across the gaps between cells
        bridge(gate_n_cap[1], gate_p_cap[1])
        bridge(gate_p_cap[1], source_cap[1])

        # tie the input cell's bottom plate to the source cell's top plate beside it
        band = (max(source_cap[0].bottom, input_cap[0].bottom), min(source_cap[0].top, input_cap[0].top))
        if band[1] - band[0] < 6.0:
            fail("the source capacitor does not face the input capacitor")
        y = (band[0] + band[1]) / 2
        inner_edge = input_cap[0].right if side < 0 else input_cap[0].left
        outer_edge = source_cap[0].left if side < 0 else source_cap[0].right
        landing = (inner_edge + outer_edge) / 2
        rect("metal5", inner_edge + side * 1.0, y - 2.0, landing - side * 1.5, y + 2.0)
        for dx in (-0.42, 0.42):
            for dy in (-0.84, 0.0, 0.84):
                rect("topvia1", landing + dx - 0.21, y + dy - 0.21, landing + dx + 0.21, y + dy + 0.21)
        plate_edge = source_cap[1].left if side < 0 else source_cap[1].right
        rect("topmetal1", landing + side * 1.5, y - 2.0, plate_edge - side * 1.0, y + 2.0)

        # label the input port on its top plate
        label("INP" if side < 0 else "INN", input_cap[1].center().x, input_cap[1].center().y, "topmetal1_text")

    outer, ends = channels(inner, local)

    # label the ports on their tracks, and the outputs on their buses
    for net in PORTS:
        if net in ("INP", "INN"):
            continue
        if net in LOCAL_BUSES:
            y, left, right, _ = nets.m2[net][0]
            label(net, (left + right) / 2, y, "metal2_text")
            continue
        track, low, high = ends[net][0]
        label(net, track, (low + high) / 2)

    check_wells()
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"lna.py: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um")


def mos_row_half(item):
    """Half the width of a MOS row as mos_row lays it out."""
    _, kind, size, units, *_ = item
    widths = [0.30 + unit[1] * (size["l"] + 0.38) for unit in units]
    total = sum(widths) + 0.5 * (len(units) - 1)
    total += sum(3.8 - 0.5 for index in range(1, len(units)) if units[index][5] != units[index - 1][5])
    return total / 2


main()
