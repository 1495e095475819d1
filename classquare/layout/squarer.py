import math
from dataclasses import dataclass, field
from fractions import Fraction

from ..errors import ClassquareError
from . import sky130 as rules
from .primitives import (DEVICE_GAP, EDGE, ISOLATE, NMOS_TO_TAP, STRIP_OVERLAP, STUB_WIDTH, TAP_HEIGHT, TAP_TO_PMOS,
                         TRACK_TO_RING, TRACK_WIDTH, VIA1_PAD, VIA2_PAD, WELL_POLY_MARGIN, WELL_TAP_MARGIN, Capacitor,
                         Script, checked_devices, check_mim, generators, program, size, tap, tcl_dict)
from .primitives import draw_channel, draw_stub, draw_well
from .rows import Isolated, Unit, place_wells
from .sky130 import snap

CELL = "squarer"
PORTS = ("IN", "OUT", "VDD", "VSS", "BIASQ", "BIASN", "VREF")

# drain, gate and source, as in templates/sky130/squarer.spice.j2
TERMINALS = {
    "m1": ("IN", "IN", "VSS"),
    "m2": ("o", "v2", "IN"),
    "m3": ("o", "IN", "VSS"),
    "ra": ("a", "a", "VSS"),
    "rb": ("v2", "v2", "a"),
    "mb": ("v2", "BIASQ", "VDD"),
    "mi": ("o", "g", "VDD"),
    "mhs": ("g", "VREF", "o"),
    "mhl": ("g", "BIASN", "VSS"),
    "mo": ("dp", "g", "VDD"),
    "mc": ("OUT", "fb", "dp"),
    "ma": ("fb", "dp", "VDD"),
    "ml": ("fb", "BIASN", "VSS"),
}
TOP_PLATES = {"cg": "g"}

# Left to right. The units of a bracketed pair are interleaved about one centroid. The PMOS row lies at the
# bottom over its VDD rail, the NMOS row above it under its VSS rail, and each row has a routing channel of
# its own on the side of its gate contacts.
PMOS_ROW = ("mb", ("mi", "mo"), "mhs", "mc", "ma")
NMOS_ROW = (("m1", "m3"), "ra")

# Above the VSS rail, each in a p-well of its own over deep n-well with the bulk on the source, so that
# M2's well is on IN and the replica's on a. Their channel lies between them and the VSS rail. The loads
# on BIASN stand on the substrate beside them and share that channel, with their sources down to the rail.
WELLS = ("m2", "rb")
LOADS = ("mhl", "ml")

# rows; a unit wider than a finger is folded, which keeps every diffusion near its tap
FINGER_WIDTH = 4.0
PMOS_WELL_REACH = 0.7
LOAD_GAP = 1.2
LOAD_TAP_MARGIN = 0.3

# channels
TRACK_PITCH = TRACK_WIDTH + rules.METAL_SPACE[2]
POLY_CONTACT_HALF = 0.165
PAD_TO_TRACK = 0.4
RAIL_TO_TRACK = 0.5
CHANNEL_GAP = TRACK_PITCH

# columns, one for each net that leaves its channel
COLUMN_WIDTH = 0.4
COLUMN_PITCH = COLUMN_WIDTH + rules.LARGE_METAL3_SPACE
COLUMN_MARGIN = 1.0
LABEL_LENGTH = 0.6

# capacitor beside the PMOS row, its top level with the row's
CAP_GAP = 1.0
PLATE_CLEARANCE = 1.0
PLATE_STRIP_WIDTH = 1.0
PLATE_STRIP_REACH = 0.6
STACK_WIDTH = 0.8


@dataclass(frozen=True)
class Stub:
    """Metal1 from where it leaves its device to its net's track."""
    net: str
    x: float
    y: float


@dataclass
class Channel:
    name: str
    stubs: list
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)


@dataclass
class Plan:
    pmos: list
    nmos: list
    loads: list
    capacitor: Capacitor
    wells: list
    channels: list
    columns: dict
    feet: dict
    rows: dict
    width: float = 0.0
    height: float = 0.0


def units_from(kit, sizing):
    found = {}
    for name, device, drain, gate, source in checked_devices(kit, sizing, TERMINALS):
        if device.count < 1:
            raise ClassquareError(f"device {name} has {device.count} units; it needs at least one")
        fingers = max(1, math.ceil(device.w / FINGER_WIDTH - 1e-9))
        found[name] = [Unit(name, device.kind, size(device.w / fingers), size(device.l), fingers, drain, gate, source,
                            instance=name if device.count == 1 else f"{name}_{index + 1}",
                            well=source if name in WELLS else "")
                       for index in range(device.count)]
    return found


def capacitor_from(kit, sizing):
    if set(sizing.capacitors) != set(TOP_PLATES):
        raise ClassquareError(f"the layout needs exactly the capacitors {', '.join(TOP_PLATES)}; the sizing has {', '.join(sizing.capacitors)}")
    name, net = next(iter(TOP_PLATES.items()))
    capacitor = sizing.capacitors[name]
    check_mim(kit, name, capacitor)
    return Capacitor(name, size(capacitor.w), size(capacitor.l), net)


def interleave(first, second):
    """Two devices' units spread evenly and mirrored about the middle, so that both have one centroid."""
    keyed = [(Fraction(2 * index + 1, 2 * len(group)), order, unit)
             for order, group in enumerate((first, second)) for index, unit in enumerate(group)]
    keyed.sort(key=lambda item: (item[0], item[1] if item[0] < Fraction(1, 2) else -item[1]))
    return [unit for *_, unit in keyed]


def row(units, order, kind, contact_on_top):
    found = []
    for entry in order:
        found += interleave(*(units[name] for name in entry)) if isinstance(entry, tuple) else units[entry]
    for unit in found:
        if unit.kind != kind:
            raise ClassquareError(f"device {unit.name} is {unit.kind}, but its row holds {kind} devices")
        unit.contact_on_top = contact_on_top
    return found


def gap(one, other):
    # Magic draws HVI at least 0.84 um tall round each device. Round a narrower device the marker is
    # taller than the gap that it fills between two close devices, which leaves notches that break hvi.2a,
    # so narrow devices stand far enough apart for the markers to keep their spacing.
    if min(one.w, other.w) + 2 * rules.HVI_GROW < rules.HVI_LEAST - 1e-9:
        return max(DEVICE_GAP, rules.HVI_SPACE + 2 * rules.HVI_GROW + 0.03)
    return DEVICE_GAP


def place_row(units, start):
    x = start
    for previous, unit in zip([None] + units, units):
        if previous:
            x += gap(previous, unit)
        unit.x = snap(x + unit.half_width)
        x = unit.x + unit.half_width
    return x


def stubs(units, rail=None):
    """Where each drain, source and gate leaves its unit for the channel on the side of its gate contact."""
    found = []
    for unit in units:
        edge = unit.top - STRIP_OVERLAP if unit.contact_on_top else unit.bottom + STRIP_OVERLAP
        found += [Stub(net, x, edge) for x, net in unit.strips() if net != rail]
        found += [Stub(unit.gate, x, unit.gate_pad) for x in unit.gates()]
    return found


def ring_stubs(wells):
    """Each ring's VDD strap runs down its left side into the wells' channel."""
    return [Stub("VDD", well.left - rules.RING_TAP, well.bottom - rules.RING_TAP) for well in wells]


def lay_tracks(channel, first, step):
    """One track for each net, upwards from first in the order of the nets' leftmost stubs; returns the last y."""
    nets = sorted({stub.net for stub in channel.stubs}, key=lambda net: min(s.x for s in channel.stubs if s.net == net))
    for number, net in enumerate(nets):
        channel.tracks[net] = snap(first + number * step)
    return channel.tracks[nets[-1]]


def plan(kit, sizing):
    units = units_from(kit, sizing)
    capacitor = capacitor_from(kit, sizing)
    pmos = row(units, PMOS_ROW, "pmos", True)
    nmos = row(units, NMOS_ROW, "nmos", False)
    wells = [Isolated(row(units, (name,), "nmos", False)) for name in WELLS]
    loads = row(units, LOADS, "nmos", False)
    placed = {unit.name for unit in pmos + nmos + loads} | set(WELLS)
    if placed != set(TERMINALS):
        raise ClassquareError(f"devices {', '.join(sorted(set(TERMINALS) - placed))} have no place in the layout")

    # columns of the rows and wells
    pmos_end = place_row(pmos, EDGE + rules.NWELL_ENCLOSES_HV + 0.1)
    nwell_right = pmos_end + rules.NWELL_ENCLOSES_HV + 0.1
    nmos_end = place_row(nmos, EDGE)
    wells[0].left = snap(EDGE + rules.RING_OUTSIDE)
    loads_end = place_row(loads, place_wells(wells) + LOAD_GAP)
    capacitor.x = snap(nwell_right + CAP_GAP + rules.CAP_PLATE_MARGIN + capacitor.w / 2)
    right = max(nwell_right, nmos_end, loads_end, capacitor.reach[1])
    first_column = snap(right + COLUMN_MARGIN)

    # rows, from the bottom, where the n-well or the capacitor reaches lowest
    tallest = max(unit.w for unit in pmos)
    vdd = snap(max(rules.NWELL_ENCLOSES_HV + TAP_HEIGHT / 2,
                   rules.CAP_PLATE_MARGIN + capacitor.l - TAP_HEIGHT / 2 - TAP_TO_PMOS - tallest))
    ntap = vdd - TAP_HEIGHT / 2
    pmos_top = ntap + TAP_HEIGHT + TAP_TO_PMOS + tallest
    for unit in pmos:
        unit.y = snap(pmos_top - unit.w / 2)
    capacitor.y = snap(pmos_top - capacitor.l / 2)
    nwell_top = pmos_top + PMOS_WELL_REACH

    # the PMOS row's channel, then the NMOS row's
    p_channel = Channel("pmos", stubs(pmos, "VDD"))
    last = lay_tracks(p_channel, max(unit.gate_pad for unit in pmos) + POLY_CONTACT_HALF + PAD_TO_TRACK, TRACK_PITCH)
    n_channel = Channel("nmos", stubs(nmos, "VSS"))
    last = lay_tracks(n_channel, last + CHANNEL_GAP, TRACK_PITCH)
    nmos_bottom = last + PAD_TO_TRACK + POLY_CONTACT_HALF + rules.GATE_TO_POLY_CONTACT
    for unit in nmos:
        unit.y = snap(nmos_bottom + unit.w / 2)
    n_channel.stubs = stubs(nmos, "VSS")
    ptap = snap(nmos_bottom + max(unit.w for unit in nmos) + NMOS_TO_TAP)
    vss = ptap + TAP_HEIGHT / 2

    # the wells' channel over the VSS rail, and the wells and loads above it
    well_units = [unit for well in wells for unit in well.units]
    i_channel = Channel("wells", stubs(well_units + loads, "VSS") + ring_stubs(wells))
    last = lay_tracks(i_channel, ptap + TAP_HEIGHT + RAIL_TO_TRACK, TRACK_PITCH)
    loads_bottom = last + PAD_TO_TRACK + POLY_CONTACT_HALF + rules.GATE_TO_POLY_CONTACT
    for unit in loads:
        unit.y = snap(loads_bottom + unit.w / 2)
    loads_tap = snap(loads_bottom + max(unit.w for unit in loads) + NMOS_TO_TAP)
    dnwell_bottom = snap(max(last + TRACK_TO_RING + rules.RING_OUTSIDE, nwell_top + rules.DNWELL_TO_NWELL + 0.1))
    poly_head = rules.GATE_TO_POLY_CONTACT + POLY_CONTACT_HALF
    unit_bottom = dnwell_bottom + rules.RING_INSIDE + WELL_POLY_MARGIN + poly_head
    for unit in well_units:
        unit.y = snap(unit_bottom + unit.w / 2)
    well_tap = snap(unit_bottom + max(unit.w for unit in well_units) + NMOS_TO_TAP)
    dnwell_top = snap(max(well_tap + TAP_HEIGHT + WELL_TAP_MARGIN + rules.RING_INSIDE, dnwell_bottom + rules.DNWELL_WIDTH))
    for well in wells:
        well.bottom, well.top, well.tap = dnwell_bottom, dnwell_top, well_tap
    i_channel.stubs = stubs(well_units + loads, "VSS") + ring_stubs(wells)
    height = snap(max(dnwell_top + rules.RING_OUTSIDE, loads_tap + TAP_HEIGHT))

    # a column for each net that leaves its channel: one in two channels, VDD down to its rail and the top
    # plate's net down to the metal4 strip over the plate's contact
    channels = [p_channel, n_channel, i_channel]
    nets = [net for channel in channels for net in channel.tracks]
    plate = snap(capacitor.top + PLATE_CLEARANCE)
    feet = {"VDD": vdd, capacitor.net: plate}
    joined = list(feet) + [net for net in dict.fromkeys(nets) if nets.count(net) > 1]
    columns = {net: snap(first_column + number * COLUMN_PITCH) for number, net in enumerate(dict.fromkeys(joined))}
    width = snap(max(columns.values()) + COLUMN_WIDTH / 2 + COLUMN_MARGIN + LABEL_LENGTH)

    # track spans; a port runs out to the right-hand side in the first channel that holds it
    labelled = set()
    for channel in channels:
        for net in channel.tracks:
            xs = [stub.x for stub in channel.stubs if stub.net == net]
            low, high = min(xs) - VIA1_PAD, max(xs) + VIA1_PAD
            if net in columns:
                high = max(high, columns[net] + VIA2_PAD)
            if net in PORTS and net not in labelled:
                high = width
                labelled.add(net)
            channel.spans[net] = (snap(low), snap(high))

    rows = {"vdd": vdd, "ntap": ntap, "nwell_top": nwell_top, "vss": vss, "ptap": ptap, "pmos_top": pmos_top,
            "nmos_bottom": nmos_bottom, "plate": plate, "loads_tap": loads_tap}
    return Plan(pmos, nmos, loads, capacitor, wells, channels, columns, feet, rows, width, height)



def draw_rails(script, plan):
    rows, pmos, nmos = plan.rows, plan.pmos, plan.nmos

    # n-well of the PMOS row with its tap and the VDD rail along the bottom
    well_left = min(unit.x - unit.half_width for unit in pmos) - rules.NWELL_ENCLOSES_HV - 0.1
    well_right = max(unit.x + unit.half_width for unit in pmos) + rules.NWELL_ENCLOSES_HV + 0.1
    script.rect(rules.NWELL, well_left, rows["ntap"] - rules.NWELL_ENCLOSES_HV, well_right, rows["nwell_top"])
    tap(script, rules.NTAP, rules.NTAP_CONTACT, well_left + rules.NWELL_ENCLOSES_HV, well_right - rules.NWELL_ENCLOSES_HV,
        rows["ntap"], (0, plan.width))

    # substrate tap and the VSS rail over the NMOS row
    tap(script, rules.PTAP, rules.PTAP_CONTACT, EDGE / 2, plan.width - EDGE / 2, rows["ptap"], (0, plan.width))

    # sources onto the rails
    for unit in pmos:
        for x, net in unit.strips():
            if net == "VDD":
                draw_stub(script, x, unit.bottom + STRIP_OVERLAP, rows["vdd"])
    for unit in nmos:
        for x, net in unit.strips():
            if net == "VSS":
                draw_stub(script, x, unit.top - STRIP_OVERLAP, rows["vss"])

    # the loads' sources run down to the VSS rail and up to a substrate tap of their own
    loads = plan.loads
    left = min(unit.x - unit.half_width for unit in loads) - LOAD_TAP_MARGIN
    right = max(unit.x + unit.half_width for unit in loads) + LOAD_TAP_MARGIN
    tap(script, rules.PTAP, rules.PTAP_CONTACT, left, right, rows["loads_tap"], (left, right))
    for unit in loads:
        for x, net in unit.strips():
            if net == "VSS":
                draw_stub(script, x, rows["vss"], rows["loads_tap"] + TAP_HEIGHT / 2)


def draw_columns(script, plan):
    for net, x in plan.columns.items():
        ys = [channel.tracks[net] for channel in plan.channels if net in channel.tracks]
        ends = ys + [plan.feet[net]] if net in plan.feet else ys
        script.rect(rules.METAL[3], x - COLUMN_WIDTH / 2, min(ends) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2,
                    max(ends) + COLUMN_WIDTH / 2)
        for y in ys:
            script.via(2, x, y)
    script.via(1, plan.columns["VDD"], plan.rows["vdd"])
    script.via(2, plan.columns["VDD"], plan.rows["vdd"])


def draw_capacitor(script, plan):
    capacitor, vdd, plate = plan.capacitor, plan.rows["vdd"], plan.rows["plate"]

    # top plate: via3 at the foot of its net's column and a metal4 strip across, over the bottom plate's
    # contact, and down onto the plate
    column = plan.columns[capacitor.net]
    script.via(3, column, plate)
    half = PLATE_STRIP_WIDTH / 2
    script.rect(rules.METAL[4], capacitor.x - half, plate - half, column + half, plate + half)
    script.rect(rules.METAL[4], capacitor.x - half, capacitor.top - rules.CAP_TOP_INSET - PLATE_STRIP_REACH,
                capacitor.x + half, plate)

    # bottom plate: its contact's metal3 stretched over the VDD rail, with vias down to it clear of the via3
    left = capacitor.right + rules.CAP_PLATE_MARGIN
    middle, reach = left + STACK_WIDTH / 2, STACK_WIDTH / 2
    low = min(vdd - TAP_HEIGHT / 2, capacitor.bottom)
    high = max(vdd + TAP_HEIGHT / 2, capacitor.bottom + PLATE_STRIP_REACH)
    script.rect(rules.METAL[3], left, low, capacitor.reach[1], high)
    script.around(rules.VIA[2], middle, vdd, reach - 0.1, rules.VIA_SIZE[2] / 2)
    script.around(rules.VIA[1], middle, vdd, reach - 0.1, rules.VIA_SIZE[1] / 2)
    script.around(rules.METAL[2], middle, vdd, reach - 0.04, TAP_HEIGHT / 2 - 0.05)


def draw_ports(script, plan):
    for index, net in enumerate(PORTS, start=1):
        if net in ("VDD", "VSS"):
            y = plan.rows[net.lower()]
            script.add(f"pin {net} {index} {rules.METAL[1]} 0 {snap(y - TAP_HEIGHT / 2)} {LABEL_LENGTH} {snap(y + TAP_HEIGHT / 2)}")
            continue
        channel = next(channel for channel in plan.channels if net in channel.tracks)
        y = channel.tracks[net]
        script.add(f"pin {net} {index} {rules.METAL[2]} {snap(plan.width - LABEL_LENGTH)} {snap(y - TRACK_WIDTH / 2)} "
                   f"{snap(plan.width)} {snap(y + TRACK_WIDTH / 2)}")


def tcl(kit, plan, gds):
    makers = generators(kit)
    script = Script()

    # devices, one cell for the units of each
    units = plan.pmos + plan.nmos + [unit for well in plan.wells for unit in well.units] + plan.loads
    first = {}
    for unit in units:
        first.setdefault(unit.name, unit)
    for name in TERMINALS:
        unit = first[name]
        script.add(f"device {CELL}_{name} {makers[unit.kind]} {{{tcl_dict(unit.parameters())}}}")
    capacitor = plan.capacitor
    script.add(f"device {CELL}_{capacitor.name} {makers['mim']} {{w {capacitor.w:g} l {capacitor.l:g}}}")
    script.add(f"cellname create {CELL}")
    script.add(f"load {CELL}")
    script.add("cellname delete (UNNAMED)")
    for unit in units:
        x, y = unit.origin
        script.add(f"place {CELL}_{unit.name} {unit.instance} {snap(x)} {snap(y)}")
    x, y = capacitor.origin
    script.add(f"place {CELL}_{capacitor.name} {capacitor.name} {snap(x)} {snap(y)}")

    # isolated wells
    for well in plan.wells:
        draw_well(script, well)

    # wells, taps and rails
    draw_rails(script, plan)

    # channels and columns
    for channel in plan.channels:
        draw_channel(script, channel)
    draw_columns(script, plan)

    # capacitor
    draw_capacitor(script, plan)

    # ports
    draw_ports(script, plan)

    return program(script, gds, ISOLATE)
