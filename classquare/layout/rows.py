import math
from dataclasses import dataclass, field

from ..errors import ClassquareError
from . import sky130 as rules
from .primitives import (DEVICE_GAP, EDGE, NMOS_TO_TAP, STUB_WIDTH, TAP_HEIGHT, TRACK_WIDTH, VIA1_PAD,
                         VIA2_PAD, Script, Transistor, checked_devices, generators, program, size, tap, tcl_dict)
from .sky130 import snap

RAILS = {"nmos": "VSS", "pmos": "VDD"}

# rows; a device wider than a finger is folded
FINGER_WIDTH = 4.0

# Magic's HVI round two PMOS rows on one n-tap ends at the tap's own narrower HVI, and leaves a notch beside
# it that must be at least hvi.2a's 0.7 um tall, so the rows stand a little further from their tap.
PMOS_TO_TAP = 0.33
STRIP_OVERLAP = 0.1
PMOS_WELL_REACH = 0.7
WELL_MARGIN = 0.1

# channels
TRACK_PITCH = TRACK_WIDTH + rules.METAL_SPACE[2]
POLY_CONTACT_HALF = 0.165
PAD_TO_TRACK = 0.4
STUB_CLEARANCE = 2 * VIA1_PAD + rules.METAL_SPACE[1]
SLIDE_STEP = 0.25
SLIDE_LIMIT = 400

# columns joining a net's tracks in several channels, or a rail net's track to its rails
COLUMN_WIDTH = 0.4
COLUMN_PITCH = COLUMN_WIDTH + rules.LARGE_METAL3_SPACE
COLUMN_MARGIN = 1.0
LABEL_LENGTH = 0.6


@dataclass
class Unit(Transistor):
    instance: str = ""


@dataclass(frozen=True)
class Pair:
    """An NMOS row and a PMOS row, left to right by device name, with a routing channel between them."""
    nmos: tuple
    pmos: tuple


@dataclass(frozen=True)
class Stub:
    """Metal1 from where a terminal leaves its unit to its net's track; upper is true for the row above the channel."""
    net: str
    x: float
    y: float
    upper: bool


@dataclass
class Rail:
    """A tap strip under a metal1 rail across the cell; left and right bound the tap."""
    net: str
    y: float
    left: float = 0.0
    right: float = 0.0

    @property
    def bottom(self):
        return self.y - TAP_HEIGHT / 2


@dataclass
class Channel:
    lower: list
    upper: list
    below: Rail = None
    above: Rail = None
    stubs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Well:
    left: float
    bottom: float
    right: float
    top: float


@dataclass
class Plan:
    units: list
    channels: list
    rails: list
    wells: list
    columns: dict
    ports: tuple
    width: float = 0.0
    height: float = 0.0


def transistors(kit, sizing, terminals, finger_width=FINGER_WIDTH):
    """{name: [units]} of every device, folded into fingers no wider than finger_width and repeated count times."""
    found = {}
    for name, device, drain, gate, source in checked_devices(kit, sizing, terminals):
        fingers = max(1, math.ceil(device.w / finger_width - 1e-9))
        found[name] = [Unit(name, device.kind, size(device.w / fingers), size(device.l), fingers, drain, gate, source,
                            instance=name if device.count == 1 else f"{name}_{index + 1}")
                       for index in range(device.count)]
    return found


def gap(one, other):
    # Magic draws HVI at least 0.84 um tall round each device. Round a narrower device the marker is
    # taller than the gap that it fills between two close devices, which leaves notches that break hvi.2a,
    # so narrow devices stand far enough apart for the markers to keep their spacing.
    if min(one.w, other.w) + 2 * rules.HVI_GROW < rules.HVI_LEAST - 1e-9:
        return max(DEVICE_GAP, rules.HVI_SPACE + 2 * rules.HVI_GROW + 0.03)
    return DEVICE_GAP


def place_row(units, start, shifts):
    """Units left to right from start, each moved on by its shift; returns the row's right end."""
    x = start
    for index, unit in enumerate(units):
        if index:
            x += gap(units[index - 1], unit)
        x += shifts.get(index, 0.0)
        unit.x = snap(x + unit.half_width)
        x = unit.x + unit.half_width
    return x


def row_units(units, names, kind, upper):
    found = []
    for name in names:
        if name not in units:
            raise ClassquareError(f"row device {name} is not in the cell")
        found += units[name]
    for unit in found:
        if unit.kind != kind:
            raise ClassquareError(f"device {unit.name} is {unit.kind}, but its row holds {kind} devices")
        # gate contacts face the channel
        unit.contact_on_top = not upper
    return found


def stubs(units, upper):
    """Where each drain, source and gate leaves its unit for the channel; strips on the row's own rail go to the rail."""
    found = []
    for unit in units:
        edge = unit.bottom + STRIP_OVERLAP if upper else unit.top - STRIP_OVERLAP
        found += [Stub(net, x, edge, upper) for x, net in unit.strips() if net != RAILS[unit.kind]]
        found += [Stub(unit.gate, x, unit.gate_pad, upper) for x in unit.gates()]
    return found


def spans_of(stubs, ends):
    """The x reach of each net's track: its stubs, and the points in ends that it must run to (a column, a cell edge)."""
    found = {}
    for stub in stubs:
        low, high = found.get(stub.net, (math.inf, -math.inf))
        found[stub.net] = (min(low, stub.x - VIA1_PAD), max(high, stub.x + VIA1_PAD))
    for net in found:
        low, high = found[net]
        found[net] = (snap(min([low, *ends.get(net, ())])), snap(max([high, *ends.get(net, ())])))
    return found


def conflicts(stubs):
    """(upper net, lower net, lower stub) of every pair of opposite stubs too close to pass each other."""
    found = []
    for upper in stubs:
        for lower in stubs:
            if upper.upper and not lower.upper and upper.net != lower.net and abs(upper.x - lower.x) < STUB_CLEARANCE:
                found.append((upper.net, lower.net, lower))
    return found


def assign_tracks(stubs, spans):
    """{net: track number from the upper row} by the left-edge rule under the vertical constraints, or (None, the
    nets of a cycle)."""
    must_be_above = {net: set() for net in spans}
    for upper, lower, _ in conflicts(stubs):
        must_be_above[lower].add(upper)

    def apart(one, other):
        return spans[one][0] >= spans[other][1] + rules.METAL_SPACE[2] or spans[other][0] >= spans[one][1] + rules.METAL_SPACE[2]

    tracks, left = [], set(spans)
    while left:
        ready = sorted((net for net in left if not must_be_above[net] & left), key=lambda net: spans[net])
        if not ready:
            return None, left
        track = []
        for net in ready:
            if all(apart(net, other) for other in track):
                track.append(net)
        tracks.append(track)
        left -= set(track)
    return {net: number for number, track in enumerate(tracks, start=1) for net in track}, set()


def rows_of(units, pairs):
    """(lower, upper) units of each pair. Pairs alternate, PMOS below NMOS then NMOS below PMOS, so that
    neighbouring pairs share a rail."""
    placed = [name for pair in pairs for name in (*pair.nmos, *pair.pmos)]
    if sorted(placed) != sorted(units):
        missing = sorted(set(units) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        raise ClassquareError(f"the rows must hold every device once: missing {missing or 'none'}, repeated {twice or 'none'}")
    found = []
    for index, pair in enumerate(pairs):
        kinds = ("pmos", "nmos") if index % 2 == 0 else ("nmos", "pmos")
        names = {"nmos": pair.nmos, "pmos": pair.pmos}
        found.append(tuple(row_units(units, names[kind], kind, upper) for kind, upper in zip(kinds, (False, True))))
    return found


def joined_nets(channels, rail_nets, ports):
    """Nets that need a metal3 column: tracks in more than one channel, a rail net on a track, a rail that repeats."""
    nets = [{stub.net for stub in channel.stubs} for channel in channels]
    for net in ports:
        if net not in RAILS.values() and not any(net in group for group in nets):
            raise ClassquareError(f"port {net} joins no device")
    found = [net for net in sorted(set().union(*nets)) if sum(net in group for group in nets) > 1 or net in RAILS.values()]
    return found + [net for net in RAILS.values() if net not in found and rail_nets.count(net) > 1]


def lay_out_x(channels, rail_nets, ports):
    """Place the rows along x and assign each channel's tracks; returns the columns and the width. A lower row
    slides on, one device at a time, where its channel's vertical constraints close a cycle."""
    start = EDGE + rules.NWELL_ENCLOSES_HV + WELL_MARGIN
    shifts = [{} for _ in channels]
    for _ in range(SLIDE_LIMIT):
        right = max(max(place_row(channel.lower, start, shifts[index]), place_row(channel.upper, start, {}))
                    for index, channel in enumerate(channels))
        right += rules.NWELL_ENCLOSES_HV + WELL_MARGIN
        for channel in channels:
            channel.stubs = stubs(channel.lower, False) + stubs(channel.upper, True)
        joined = joined_nets(channels, rail_nets, ports)
        columns = {net: snap(right + COLUMN_MARGIN + number * COLUMN_PITCH) for number, net in enumerate(joined)}
        width = snap(max(columns.values()) + COLUMN_WIDTH / 2 + COLUMN_MARGIN if columns else right + EDGE)

        # a port's track runs out to the nearer side in the first channel that holds it
        cycle, labelled = None, set()
        for index, channel in enumerate(channels):
            ends = {net: [x - VIA2_PAD, x + VIA2_PAD] for net, x in columns.items()}
            for net, (low, high) in spans_of(channel.stubs, {}).items():
                if net in ports and net not in labelled:
                    ends.setdefault(net, []).append(0.0 if (low + high) / 2 < width / 2 else width)
                    labelled.add(net)
            channel.spans = spans_of(channel.stubs, ends)
            numbers, cyclic = assign_tracks(channel.stubs, channel.spans)
            if numbers is None:
                cycle = index, cyclic
                break
            channel.tracks = numbers
        if cycle is None:
            return columns, width
        index, cyclic = cycle
        blocking = min(stub.x for upper, lower, stub in conflicts(channels[index].stubs) if upper in cyclic and lower in cyclic)
        row = channels[index].lower
        moved = next(number for number, unit in enumerate(row) if unit.x + unit.half_width >= blocking)
        shifts[index][moved] = shifts[index].get(moved, 0.0) + SLIDE_STEP
    raise ClassquareError(f"the routing channels still hold a cycle of vertical constraints after {SLIDE_LIMIT} slides")


def tap_space(kind):
    return PMOS_TO_TAP if kind == "pmos" else NMOS_TO_TAP


def well_of(units, bottom, top):
    return Well(snap(min(unit.x - unit.half_width for unit in units) - rules.NWELL_ENCLOSES_HV - WELL_MARGIN), snap(bottom),
                snap(max(unit.x + unit.half_width for unit in units) + rules.NWELL_ENCLOSES_HV + WELL_MARGIN), snap(top))


def plan(units, pairs, ports):
    """Place the rows, tracks, rails and wells of a cell; units is {name: [units]} from transistors()."""
    if not pairs:
        raise ClassquareError("a cell needs at least one pair of rows")
    rows = rows_of(units, pairs)
    for lower, upper in rows:
        if not lower or not upper:
            raise ClassquareError("every pair needs devices in both rows")
    channels = [Channel(lower, upper) for lower, upper in rows]
    rail_nets = [RAILS[rows[0][0][0].kind]] + [RAILS[upper[0].kind] for _, upper in rows]
    columns, width = lay_out_x(channels, rail_nets, ports)

    # from the bottom: a rail, then each pair's lower row, channel, upper row and the rail above it
    first = rows[0][0][0].kind
    y = rules.NWELL_ENCLOSES_HV if first == "pmos" else 0.0
    rails = [Rail(RAILS[first], snap(y + TAP_HEIGHT / 2))]
    wells = []
    y += TAP_HEIGHT
    for channel in channels:
        lower, upper = channel.lower, channel.upper
        channel.below = rails[-1]
        inner = y + tap_space(lower[0].kind) + max(unit.w for unit in lower)
        for unit in lower:
            unit.y = snap(inner - unit.w / 2)
        if lower[0].kind == "pmos":
            wells.append(well_of(lower, channel.below.bottom - rules.NWELL_ENCLOSES_HV, inner + PMOS_WELL_REACH))

        first_track = max(unit.gate_pad for unit in lower) + POLY_CONTACT_HALF + PAD_TO_TRACK
        count = max(channel.tracks.values(), default=0)
        channel.tracks = {net: snap(first_track + (count - number) * TRACK_PITCH) for net, number in channel.tracks.items()}

        bottom = first_track + (count - 1) * TRACK_PITCH + PAD_TO_TRACK + POLY_CONTACT_HALF + upper[0].poly_contact
        for unit in upper:
            unit.y = snap(bottom + unit.w / 2)
        tap_bottom = bottom + max(unit.w for unit in upper) + tap_space(upper[0].kind)
        rails.append(Rail(RAILS[upper[0].kind], snap(tap_bottom + TAP_HEIGHT / 2)))
        channel.above = rails[-1]
        if upper[0].kind == "pmos":
            wells.append(well_of(upper, bottom - PMOS_WELL_REACH, tap_bottom + TAP_HEIGHT + rules.NWELL_ENCLOSES_HV))
        channel.stubs = stubs(lower, False) + stubs(upper, True)
        y = tap_bottom + TAP_HEIGHT

    # taps: the substrate's across the cell, the n-well's across the wells beside it
    for rail in rails:
        if rail.net == RAILS["nmos"]:
            rail.left, rail.right = EDGE / 2, width - EDGE / 2
        else:
            beside = [well for well in wells if well.bottom < rail.y < well.top]
            rail.left = min(well.left for well in beside) + rules.NWELL_ENCLOSES_HV
            rail.right = max(well.right for well in beside) - rules.NWELL_ENCLOSES_HV
    height = snap(y + (rules.NWELL_ENCLOSES_HV if rails[-1].net == RAILS["pmos"] else 0.0))
    everything = [unit for name in units for unit in units[name]]
    return Plan(everything, channels, rails, wells, columns, tuple(ports), width, height)


def draw_stub(script, x, y0, y1):
    script.rect(rules.METAL[1], x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)


def draw_channel(script, channel):
    for net, y in channel.tracks.items():
        low, high = channel.spans[net]
        script.rect(rules.METAL[2], low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        xs = []
        for stub in channel.stubs:
            if stub.net == net:
                draw_stub(script, stub.x, stub.y, y)
                xs.append(stub.x)
        script.vias(xs, y)


def draw_rails(script, plan):
    for well in plan.wells:
        script.rect(rules.NWELL, well.left, well.bottom, well.right, well.top)
    for rail in plan.rails:
        layers = (rules.PTAP, rules.PTAP_CONTACT) if rail.net == RAILS["nmos"] else (rules.NTAP, rules.NTAP_CONTACT)
        tap(script, *layers, rail.left, rail.right, rail.bottom, (0, plan.width))

    # sources onto the rails
    for channel in plan.channels:
        for units, rail, upper in ((channel.lower, channel.below, False), (channel.upper, channel.above, True)):
            for unit in units:
                edge = unit.top - STRIP_OVERLAP if upper else unit.bottom + STRIP_OVERLAP
                for x, net in unit.strips():
                    if net == RAILS[unit.kind]:
                        draw_stub(script, x, edge, rail.y)


def draw_columns(script, plan):
    for net, x in plan.columns.items():
        ys = [channel.tracks[net] for channel in plan.channels if net in channel.tracks]
        feet = [rail.y for rail in plan.rails if rail.net == net]
        ends = ys + feet
        script.rect(rules.METAL[3], x - COLUMN_WIDTH / 2, min(ends) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2,
                    max(ends) + COLUMN_WIDTH / 2)
        for y in ys:
            script.via(2, x, y)
        for y in feet:
            script.via(1, x, y)
            script.via(2, x, y)


def draw_ports(script, plan):
    for index, net in enumerate(plan.ports, start=1):
        if net in RAILS.values():
            rail = next(rail for rail in plan.rails if rail.net == net)
            script.add(f"pin {net} {index} {rules.METAL[1]} 0 {snap(rail.bottom)} {LABEL_LENGTH} {snap(rail.bottom + TAP_HEIGHT)}")
            continue
        channel = next(channel for channel in plan.channels if net in channel.tracks)
        y = channel.tracks[net]
        left = 0.0 if channel.spans[net][0] <= 0 else snap(plan.width - LABEL_LENGTH)
        script.add(f"pin {net} {index} {rules.METAL[2]} {left} {snap(y - TRACK_WIDTH / 2)} {snap(left + LABEL_LENGTH)} "
                   f"{snap(y + TRACK_WIDTH / 2)}")


def tcl(kit, cell, plan, gds):
    """The Magic script of a cell drawn by plan(): one subcell for each device, placed once for each unit."""
    makers = generators(kit)
    script = Script()

    # devices
    first = {}
    for unit in plan.units:
        first.setdefault(unit.name, unit)
    for name, unit in first.items():
        script.add(f"device {cell}_{name} {makers[unit.kind]} {{{tcl_dict(unit.parameters())}}}")
    script.add(f"cellname create {cell}")
    script.add(f"load {cell}")
    script.add("cellname delete (UNNAMED)")
    for unit in plan.units:
        x, y = unit.origin
        script.add(f"place {cell}_{unit.name} {unit.instance} {snap(x)} {snap(y)}")

    # wells, taps and rails
    draw_rails(script, plan)

    # channels and columns
    for channel in plan.channels:
        draw_channel(script, channel)
    draw_columns(script, plan)

    # ports
    draw_ports(script, plan)

    return program(script, gds)
