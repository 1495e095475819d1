import dataclasses
import math
from dataclasses import dataclass, field

from ..errors import ClassquareError
from . import sky130 as rules
from .primitives import (DEVICE_GAP, EDGE, ISOLATE, NMOS_TO_TAP, STRIP_OVERLAP, STUB_WIDTH, TAP_HEIGHT, TRACK_TO_RING,
                         TRACK_WIDTH, VIA1_PAD, VIA2_PAD, WELL_DIFF_MARGIN, WELL_POLY_MARGIN, WELL_TAP_MARGIN,
                         Capacitor, Script, Transistor, check_least, check_mim, checked_devices, generators, program,
                         size, tap, tcl_dict)
from .primitives import draw_channel, draw_stub, draw_well
from .sky130 import snap

RAILS = {"nmos": "VSS", "pmos": "VDD"}

# rows; a device wider than a finger is folded
FINGER_WIDTH = 4.0

# Magic's HVI round two PMOS rows on one n-tap ends at the tap's own narrower HVI, and leaves a notch beside
# it that must be at least hvi.2a's 0.7 um tall, so the rows stand a little further from their tap.
PMOS_TO_TAP = 0.33
PMOS_WELL_REACH = 0.7
WELL_MARGIN = 0.1

# channels
TRACK_PITCH = TRACK_WIDTH + rules.METAL_SPACE[2]
POLY_CONTACT_HALF = 0.165
PAD_TO_TRACK = 0.4
RAIL_TO_TRACK = 0.5
STUB_CLEARANCE = 2 * VIA1_PAD + rules.METAL_SPACE[1]
SLIDE_STEP = 0.25
SLIDE_LIMIT = 400

# columns joining a net's tracks in several channels, or a rail net's track to its rails
COLUMN_WIDTH = 0.4
COLUMN_PITCH = COLUMN_WIDTH + rules.LARGE_METAL3_SPACE
COLUMN_MARGIN = 1.0
LABEL_LENGTH = 0.6

# weights of the wiring estimate: a column costs less than a track of its length, and a pair is about this tall
COLUMN_COST = 0.75
QUIET_COST = 4
PAIR_HEIGHT = 8.0

# capacitors above the top rail, their top plates joined by metal4 strips to their nets' columns
CAP_TO_RAIL = 0.5
CAPACITOR_GAP = 1.5
PLATE_CLEARANCE = 1.0
PLATE_STRIP_WIDTH = 1.0
PLATE_STRIP_PITCH = PLATE_STRIP_WIDTH + rules.METAL_SPACE[4] + 0.1
PLATE_STRIP_REACH = 0.6


@dataclass
class Unit(Transistor):
    instance: str = ""
    # the bulk of an NMOS in an isolated p-well, empty for a unit in a row
    well: str = ""


@dataclass
class Mim(Capacitor):
    """A MIM capacitor with its top plate on net and its bottom plate on bottom_net."""
    bottom_net: str = "VSS"


@dataclass(frozen=True)
class Pair:
    """An NMOS row and a PMOS row, left to right by device name, with a routing channel between them. Each
    (NMOS, PMOS) name in aligned starts its own device in both rows at the same x."""
    nmos: tuple
    pmos: tuple
    aligned: tuple = ()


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
    aligned: list = field(default_factory=list)
    wells: list = field(default_factory=list)


@dataclass(frozen=True)
class Well:
    left: float
    bottom: float
    right: float
    top: float


@dataclass
class Isolated:
    """An isolated p-well over deep n-well: its units, the deep n-well's box and the p-tap along its top."""
    units: list
    left: float = 0.0
    bottom: float = 0.0
    right: float = 0.0
    top: float = 0.0
    tap: float = 0.0

    @property
    def bulk(self):
        return self.units[0].well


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
    capacitors: list = field(default_factory=list)
    strips: dict = field(default_factory=dict)
    isolated: list = field(default_factory=list)


def transistors(kit, sizing, terminals, finger_width=FINGER_WIDTH):
    """{name: [units]} of every device, folded into fingers no wider than finger_width and repeated count times."""
    found = {}
    for name, device, drain, gate, source in checked_devices(kit, sizing, terminals):
        fingers = max(1, math.ceil(device.w / finger_width - 1e-9))
        found[name] = [Unit(name, device.kind, size(device.w / fingers), size(device.l), fingers, drain, gate, source,
                            instance=name if device.count == 1 else f"{name}_{index + 1}")
                       for index in range(device.count)]
    return found


def units_of(kit, instances, finger_width=FINGER_WIDTH, isolated=False):
    """{name: [unit]} of a netlist's transistors, each folded into fingers no wider than finger_width. With
    isolated, an NMOS whose bulk is its own source, off VSS, stands in an isolated p-well on that net."""
    found = {}
    for instance in instances:
        if instance.kind not in RAILS:
            raise ClassquareError(f"device {instance.name} is a {instance.kind}, which a row cannot hold")
        drain, gate, source, bulk = instance.terminals
        own = isolated and instance.kind == "nmos" and bulk == source and bulk != RAILS["nmos"]
        if bulk != RAILS[instance.kind] and not own:
            raise ClassquareError(f"device {instance.name} has its bulk on {bulk}, but a row's {instance.kind} devices "
                                  f"sit on {RAILS[instance.kind]}")
        check_least(kit, instance.name, instance)
        fingers = max(1, math.ceil(instance.w / finger_width - 1e-9))
        found[instance.name] = [Unit(instance.name, instance.kind, size(instance.w / fingers), size(instance.l), fingers,
                                     drain, gate, source, instance=instance.name, well=bulk if own else "")]
    return found


def wells_of(units):
    """One isolated p-well for each bulk net of the units that need one, in the units' order."""
    found = {}
    for group in units.values():
        for unit in group:
            if unit.well:
                found.setdefault(unit.well, Isolated([])).units.append(unit)
    return list(found.values())


def capacitors_of(kit, instances):
    """The netlist's MIM capacitors, top plate first as in the kit's model."""
    found = []
    for instance in instances:
        check_mim(kit, instance.name, instance)
        top, bottom = instance.terminals
        found.append(Mim(instance.name, size(instance.w), size(instance.l), top, bottom_net=bottom))
    return found


def group_of(name):
    """The gate that a device belongs to: its name less the last part, as in xs1a_n1 of gate xs1a."""
    return name.rpartition("_")[0] or name


def length(units, names):
    """About the length of a row of these devices, with a gap after each."""
    found = [unit for name in names for unit in units[name]]
    return sum(2 * unit.half_width + gap(unit, unit) for unit in found)


def stack(units, count, group=group_of, align=True):
    """Up to count pairs that hold the devices in their order, a gate's devices side by side in one pair, with
    its NMOS devices in one row and its PMOS devices in the other. Gates are split between pairs where the
    longest row is shortest. With align, each gate starts at the same x in both rows."""
    if count < 1:
        raise ClassquareError("a cell needs at least one pair of rows")
    gates = {}
    for name, found in units.items():
        gates.setdefault(group(name), {"nmos": [], "pmos": []})[found[0].kind].append(name)
    lengths = [(length(units, gate["nmos"]), length(units, gate["pmos"])) for gate in gates.values()]

    def longest(part):
        if align:
            return sum(max(lengths[index]) for index in part)
        return max(sum(lengths[index][0] for index in part), sum(lengths[index][1] for index in part))

    def split(limit):
        parts = [[]]
        for index in range(len(lengths)):
            if parts[-1] and longest(parts[-1] + [index]) > limit:
                parts.append([])
            parts[-1].append(index)
        return parts

    low, high = max(max(pair) for pair in lengths), longest(range(len(lengths)))
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (low, middle) if len(split(middle)) <= count else (middle, high)
    parts = split(high)

    # split the longest pair again while there are fewer pairs than asked for
    while len(parts) < count and any(len(part) > 1 for part in parts):
        part = max((part for part in parts if len(part) > 1), key=longest)
        cut = min(range(1, len(part)), key=lambda cut: max(longest(part[:cut]), longest(part[cut:])))
        index = parts.index(part)
        parts[index:index + 1] = [part[:cut], part[cut:]]
    chosen = list(gates.values())
    return tuple(Pair(nmos=tuple(name for index in part for name in chosen[index]["nmos"]),
                      pmos=tuple(name for index in part for name in chosen[index]["pmos"]),
                      aligned=tuple((chosen[index]["nmos"][0], chosen[index]["pmos"][0]) for index in part
                                    if align and chosen[index]["nmos"] and chosen[index]["pmos"]))
                 for part in parts)


def chain(units, first, group=group_of, fade=0.5):
    """The units reordered gate by gate so that gates that share nets follow one another: from gate first, the
    next is always the gate most strongly joined to those just placed. A net joins each pair of its g gates by
    1 / (g - 1), and a placed gate counts fade times less for each gate placed after it."""
    gates = {}
    for name, found in units.items():
        gates.setdefault(group(name), []).append(name)
    if first not in gates:
        raise ClassquareError(f"there is no gate {first} to start the rows from")
    nets = {gate: {net for name in names for unit in units[name] for net in (unit.drain, unit.gate, unit.source)}
            - set(RAILS.values()) for gate, names in gates.items()}
    fanout = {}
    for found in nets.values():
        for net in found:
            fanout[net] = fanout.get(net, 0) + 1
    strength = {gate: {} for gate in gates}
    for one in gates:
        for other in gates:
            shared = nets[one] & nets[other]
            if one != other and shared:
                strength[one][other] = sum(1 / (fanout[net] - 1) for net in shared)

    placed, score = [first], dict.fromkeys(gates, 0.0)
    while len(placed) < len(gates):
        for gate in score:
            score[gate] *= fade
        for other, weight in strength[placed[-1]].items():
            score[other] += weight
        placed.append(max((gate for gate in gates if gate not in placed), key=lambda gate: score[gate]))
    return {name: units[name] for gate in placed for name in gates[gate]}


def gates_of(units, group=group_of):
    """{gate: {"nmos": names, "pmos": names}} in the units' order."""
    gates = {}
    for name, found in units.items():
        gates.setdefault(group(name), {"nmos": [], "pmos": []})[found[0].kind].append(name)
    return gates


def pairs_of(gates, parts, align=True):
    return tuple(Pair(nmos=tuple(name for gate in part for name in gates[gate]["nmos"]),
                      pmos=tuple(name for gate in part for name in gates[gate]["pmos"]),
                      aligned=tuple((gates[gate]["nmos"][0], gates[gate]["pmos"][0]) for gate in part
                                    if align and gates[gate]["nmos"] and gates[gate]["pmos"]))
                 for part in parts)


class Estimate:
    """A quick figure for the wiring of gates split into pairs, in um of track: each net's reach along every pair
    it is in, a column over the pairs between, and a port's run to the nearer side of the first pair. A gate
    stands at the middle of its length, a capacitor's net reaches one pair above the top, and a quiet net's wiring
    counts QUIET_COST times."""

    def __init__(self, units, gates, plates=(), ports=(), quiet=()):
        self.lengths = {gate: max(length(units, found["nmos"]), length(units, found["pmos"])) for gate, found in gates.items()}
        self.nets = {gate: {unit_net for name in found["nmos"] + found["pmos"] for unit in units[name]
                            for unit_net in (unit.drain, unit.gate, unit.source)} - set(RAILS.values())
                     for gate, found in gates.items()}
        self.plates, self.ports, self.quiet = set(plates), set(ports), set(quiet)

    def __call__(self, parts):
        reach, width = {}, 0.0
        for level, part in enumerate(parts):
            x = 0.0
            for gate in part:
                middle = x + self.lengths[gate] / 2
                x += self.lengths[gate]
                for net in self.nets[gate]:
                    low, high = reach.setdefault(net, {}).get(level, (middle, middle))
                    reach[net][level] = (min(low, middle), max(high, middle))
            width = max(width, x)
        total = 0.0
        for net, found in reach.items():
            levels = [*found, *([len(parts)] if net in self.plates else [])]
            figure = sum(high - low for low, high in found.values()) + COLUMN_COST * PAIR_HEIGHT * (max(levels) - min(levels))
            if net in self.ports:
                low, high = found[min(found)]
                figure += min(low, width - high)
            total += figure * (QUIET_COST if net in self.quiet else 1)
        return total


def improve(parts, estimate, pinned=(), passes=4, stretch=1.1):
    """Parts (lists of gates, one for each pair) after moving single gates beside gates that they share a net
    with, and trading whole pairs, for as long as that lowers the estimate and no pair grows past stretch times
    the longest at the start. Pinned gates stay in the top pair, which stays on top."""
    parts = [list(part) for part in parts]
    limit = stretch * max(sum(estimate.lengths[gate] for gate in part) for part in parts)
    best = estimate(parts)
    gates = [gate for part in parts for gate in part]
    for _ in range(passes):
        moved = False
        for gate in gates:
            if gate in pinned:
                continue
            home = next(index for index, part in enumerate(parts) if gate in part)
            parts[home].remove(gate)
            if not parts[home]:
                parts[home].append(gate)
                continue
            places = {(level, index + side) for level, part in enumerate(parts) for index, other in enumerate(part)
                      if estimate.nets[gate] & estimate.nets[other] for side in (0, 1)}
            chosen, lowest = None, best
            for level, index in sorted(places):
                if sum(estimate.lengths[other] for other in parts[level]) + estimate.lengths[gate] > limit:
                    continue
                parts[level].insert(index, gate)
                found = estimate(parts)
                parts[level].pop(index)
                if found < lowest - 1e-6:
                    chosen, lowest = (level, index), found
            if chosen is None:
                parts[home].append(gate)
                parts[home].sort(key=gates.index)
            else:
                parts[chosen[0]].insert(chosen[1], gate)
                best, moved = lowest, True

        # whole pairs trade places
        for one in range(len(parts) - (1 if pinned else 0)):
            for other in range(one + 1, len(parts) - (1 if pinned else 0)):
                parts[one], parts[other] = parts[other], parts[one]
                found = estimate(parts)
                if found < best - 1e-6:
                    best, moved = found, True
                else:
                    parts[one], parts[other] = parts[other], parts[one]
        gates = [gate for part in parts for gate in part]
        if not moved:
            break
    return parts, best


def arrange(units, counts, first, plates=(), ports=(), quiet=(), group=group_of):
    """The pairs, with their count from counts, that give the least estimated wiring: gates chained by their nets
    from gate first, which ends in the top pair, split as stack() splits them, and moved by improve(). Gates on
    a capacitor's net are placed in the top pair, under the capacitors."""
    ordered = chain(units, first, group)
    gates = gates_of(ordered, group)
    estimate = Estimate(ordered, gates, plates, ports, quiet)
    pinned = [gate for gate in gates if estimate.nets[gate] & estimate.plates]
    rest = {name: found for name, found in ordered.items() if group(name) not in pinned}
    found = []
    for count in counts:
        if pinned and rest:
            # the other gates fill the pairs below, and single moves may bring some of them up
            if count < 2:
                continue
            parts = [list(dict.fromkeys(group(name) for name in pair.nmos + pair.pmos))
                     for pair in stack(rest, count - 1, group)[::-1]] + [pinned]
        else:
            parts = [list(dict.fromkeys(group(name) for name in pair.nmos + pair.pmos))
                     for pair in stack(ordered, count, group)[::-1]]
        if len(parts) != count:
            continue
        parts, figure = improve(parts, estimate, pinned)
        found.append((figure, count, parts))
    if not found:
        raise ClassquareError(f"no count of pairs in {', '.join(map(str, counts))} leaves gates in every pair")
    figure, count, parts = min(found, key=lambda item: item[:2])
    return pairs_of(gates, parts)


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


def place_wells(wells):
    """Isolated wells left to right from where the first one's deep n-well starts, each unit inside its ring;
    returns the right end of the last ring."""
    left = wells[0].left
    for well in wells:
        well.left = snap(left)
        end = place_row(well.units, well.left + rules.RING_INSIDE + WELL_DIFF_MARGIN, {})
        well.right = snap(max(end + WELL_DIFF_MARGIN + rules.RING_INSIDE, well.left + rules.DNWELL_WIDTH))
        left = well.right + rules.DNWELL_SPACE
    return wells[-1].right + rules.RING_OUTSIDE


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
        found += [Stub(net, x, edge, upper) for x, net in unit.strips() if net != RAILS[unit.kind] or unit.well]
        found += [Stub(unit.gate, x, unit.gate_pad, upper) for x in unit.gates()]
    return found


def ring_stubs(wells):
    """Each ring's VDD strap runs down its left side into the wells' channel."""
    return [Stub(RAILS["pmos"], well.left - rules.RING_TAP, well.bottom - rules.RING_TAP, True) for well in wells]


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


def joined_nets(channels, rail_nets, ports, plates=()):
    """Nets that need a metal3 column: tracks in more than one channel, a rail net on a track, a rail that repeats,
    a capacitor's top plate."""
    nets = [{stub.net for stub in channel.stubs} for channel in channels]
    for net in ports:
        if net not in RAILS.values() and not any(net in group for group in nets):
            raise ClassquareError(f"port {net} joins no device")
    for net in plates:
        if not any(net in group for group in nets):
            raise ClassquareError(f"capacitor net {net} joins no transistor")
    found = [net for net in sorted(set().union(*nets))
             if sum(net in group for group in nets) > 1 or net in RAILS.values() or net in plates]
    return found + [net for net in RAILS.values() if net not in found and rail_nets.count(net) > 1]


def column_extents(channels, rail_nets, nets, plates=()):
    """(lowest, highest) level of each net's column: rail j is level 2j, channel i level 2i + 1, and the
    capacitors' strips lie above them all."""
    found = {}
    for net in nets:
        levels = [2 * index + 1 for index, channel in enumerate(channels) if any(stub.net == net for stub in channel.stubs)]
        levels += [2 * index for index, rail in enumerate(rail_nets) if rail == net]
        levels += [2 * len(channels) + 1] if net in plates else []
        found[net] = (min(levels), max(levels))
    return found


def column_slots(extents, quiet=()):
    """{net: slot from the rows}: columns that never meet share a slot, by the left-edge rule over their levels.
    A quiet net keeps a slot of its own, one slot clear of the others."""
    tops, found = [], {}
    for net in sorted((net for net in extents if net not in quiet), key=lambda net: (extents[net], net)):
        low, high = extents[net]
        slot = next((number for number, top in enumerate(tops) if top < low), len(tops))
        tops[slot:slot + 1] = [high]
        found[net] = slot
    first = len(tops) + 1 if tops else 0
    for number, net in enumerate(sorted(net for net in extents if net in quiet)):
        found[net] = first + number
    return found


def wanted_x(channels, net):
    """The x that puts the least track between a net's stubs in every channel and its column: the median of the
    ends of its stubs' spans."""
    ends = sorted(end for channel in channels for end in spans_of(channel.stubs, {}).get(net, ()))
    middle = len(ends) // 2
    return snap((ends[middle - 1] + ends[middle]) / 2 if len(ends) % 2 == 0 else ends[middle])


def footprint(capacitors):
    """The width that a net's capacitors take side by side, from the left of the first bottom plate to the
    metal3 clearance past the last contact."""
    return sum(capacitor.reach[1] - capacitor.reach[0] for capacitor in capacitors) \
        + CAPACITOR_GAP * (len(capacitors) - 1) + rules.CAPM_TO_METAL3 + COLUMN_WIDTH / 2


def place_columns(wanted, extents, quiet=(), least=None, plates=None):
    """{net: x} of columns among the rows, each as near its wanted x as the others allow. Columns whose levels
    meet stand a pitch apart, or two where one is quiet. A net in plates has its capacitors to the left of its
    column, so that column keeps their width (plates[net]) from the cell edge and from the column before it, and
    it shares its x with no other column at any level."""
    least, plates = least or {}, plates or {}
    placed, last_plate = {}, None
    for net in sorted(wanted, key=lambda net: (wanted[net], net)):
        low, high = extents[net]
        lowest = least.get(net, -math.inf)
        if net in plates and last_plate is not None:
            lowest = max(lowest, snap(placed[last_plate] + COLUMN_WIDTH / 2 + rules.CAPM_TO_METAL3 + plates[net]))
        meets = [(placed[other], COLUMN_PITCH * (2 if net in quiet or other in quiet else 1)) for other in placed
                 if (extents[other][0] <= high and low <= extents[other][1]) or net in plates or other in plates]

        def free(x):
            return x >= lowest - 1e-9 and all(abs(x - at) >= room - 1e-9 for at, room in meets)

        start = max(wanted[net], lowest)
        candidates = [start, max([start] + [snap(at + room) for at, room in meets])]
        candidates += [snap(at + side * room) for at, room in meets for side in (-1, 1)]
        placed[net] = min((x for x in candidates if free(x)), key=lambda x: (abs(x - start), x))
        if net in plates:
            last_plate = net
    return placed


def spread(numbers, spans, quiet, loud):
    """Track numbers with a free track left between a quiet net and a loud one whose spans overlap."""
    tracks = {}
    for net, number in numbers.items():
        tracks.setdefault(number, []).append(net)

    def beside(one, other):
        return any(((a in quiet and b in loud) or (a in loud and b in quiet))
                   and spans[a][0] < spans[b][1] and spans[b][0] < spans[a][1] for a in one for b in other)

    found, number, previous = {}, 0, []
    for track in sorted(tracks):
        number += 2 if beside(previous, tracks[track]) else 1
        found.update({net: number for net in tracks[track]})
        previous = tracks[track]
    return found


def aligned_shifts(channel, start):
    """Shifts of the lower and upper rows that start each aligned pair of devices at the same x."""
    lower, upper = {}, {}
    for low, high in channel.aligned:
        place_row(channel.lower, start, lower)
        place_row(channel.upper, start, upper)
        one, other = channel.lower[low], channel.upper[high]
        behind = (other.x - other.half_width) - (one.x - one.half_width)
        if behind > 0:
            lower[low] = lower.get(low, 0.0) + behind
        elif behind < 0:
            upper[high] = upper.get(high, 0.0) - behind
    return lower, upper


def lay_out_x(channels, rail_nets, ports, plates=(), quiet=(), loud=(), least_right=0.0, inside=None):
    """Place the rows along x and assign each channel's tracks; returns the columns and the width. A lower row
    slides on, one device at a time, where its channel's vertical constraints close a cycle. With inside, which
    maps each plate net to the width of its capacitors, the columns of signal nets stand among the rows and only
    the rails' columns beyond them."""
    start = EDGE + rules.NWELL_ENCLOSES_HV + WELL_MARGIN
    bases = [aligned_shifts(channel, start) for channel in channels]
    shifts = [{} for _ in channels]
    for _ in range(SLIDE_LIMIT):
        right = 0.0
        for channel, (lower, upper), slides in zip(channels, bases, shifts):
            moved = {index: lower.get(index, 0.0) + slides.get(index, 0.0) for index in {*lower, *slides}}
            upper_end = place_wells(channel.wells) if channel.wells else place_row(channel.upper, start, upper)
            right = max(right, place_row(channel.lower, start, moved), upper_end)
        right = max(right + rules.NWELL_ENCLOSES_HV + WELL_MARGIN, least_right)
        for channel in channels:
            channel.stubs = stubs(channel.lower, False) + stubs(channel.upper, True) + ring_stubs(channel.wells)
        joined = joined_nets(channels, rail_nets, ports, plates)
        extents = column_extents(channels, rail_nets, joined, plates)
        columns = {}
        if inside is not None:
            signals = [net for net in joined if net not in RAILS.values()]
            edge = EDGE + COLUMN_WIDTH / 2
            least = {net: snap(EDGE + inside[net]) if net in inside else edge for net in signals}
            columns = place_columns({net: wanted_x(channels, net) for net in signals}, extents, quiet, least, inside)
            right = max([right, *(x + COLUMN_WIDTH / 2 for x in columns.values())])
            joined = [net for net in joined if net not in columns]
        slots = column_slots({net: extents[net] for net in joined}, quiet)
        columns.update({net: snap(right + COLUMN_MARGIN + slots[net] * COLUMN_PITCH) for net in joined})
        width = snap(max(columns.values()) + COLUMN_WIDTH / 2 + COLUMN_MARGIN if columns else right + EDGE)

        # a port's track runs out in the first channel that holds it, to the side of its column or else the nearer side
        cycle, labelled = None, set()
        for index, channel in enumerate(channels):
            ends = {net: [x - VIA2_PAD, x + VIA2_PAD] for net, x in columns.items()}
            for net, (low, high) in spans_of(channel.stubs, {}).items():
                if net in ports and net not in labelled:
                    beyond = net in columns and inside is None
                    ends.setdefault(net, []).append(width if beyond or (low + high) / 2 >= width / 2 else 0.0)
                    labelled.add(net)
            channel.spans = spans_of(channel.stubs, ends)
            numbers, cyclic = assign_tracks(channel.stubs, channel.spans)
            if numbers is None:
                cycle = index, cyclic
                break
            channel.tracks = spread(numbers, channel.spans, quiet, loud) if quiet else numbers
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


def marker_reach(unit):
    """How far Magic's thick-oxide marker reaches past a device's diffusion across the row."""
    return max(rules.HVI_GROW, (rules.HVI_LEAST - unit.w) / 2)


def fill_notches(wells, pmos_rows):
    """The wells of the PMOS rows, one for each row, with a well widened where its row ends short of the row across
    their n-tap. The last device's own marker then stands out past the well's edge and leaves a notch under the
    longer row's well, which must be either closed or at least hvi.2a's 0.7 um tall."""
    wells = list(wells)
    for index in range(len(wells) - 1):
        below, above = wells[index], wells[index + 1]
        if above.bottom >= below.top:
            continue
        for side, end in (("left", min), ("right", max)):
            outer = end(getattr(below, side), getattr(above, side))
            if getattr(below, side) != outer:
                unit = end(pmos_rows[index], key=lambda unit: unit.x)
                notch = above.bottom - unit.top - marker_reach(unit)
                if 0 < notch < rules.HVI_SPACE:
                    below = dataclasses.replace(below, **{side: outer})
            elif getattr(above, side) != outer:
                unit = end(pmos_rows[index + 1], key=lambda unit: unit.x)
                notch = unit.bottom - marker_reach(unit) - below.top
                if 0 < notch < rules.HVI_SPACE:
                    above = dataclasses.replace(above, **{side: outer})
        wells[index], wells[index + 1] = below, above
    return wells


def plan(units, pairs, ports, capacitors=(), quiet=(), loud=(), inside=False):
    """Place the rows, tracks, rails and wells of a cell, and its capacitors above the top rail; units is
    {name: [units]} from transistors() or units_of(). Tracks of quiet nets keep a free track between them and
    those of loud nets. With inside, the signal nets' columns stand among the rows, each capacitor just left of
    its net's column, and not beyond the rows. Units in isolated p-wells stand over the top rail, right of the
    capacitors, with a channel of their own between the rail and the wells."""
    if not pairs:
        raise ClassquareError("a cell needs at least one pair of rows")
    isolated = wells_of(units)
    if isolated and inside:
        raise ClassquareError("isolated p-wells need the columns beyond the rows")
    rows = rows_of({name: found for name, found in units.items() if not found[0].well}, pairs)
    for lower, upper in rows:
        if not lower or not upper:
            raise ClassquareError("every pair needs devices in both rows")
    channels = [Channel(lower, upper) for lower, upper in rows]
    for pair, channel in zip(pairs, channels):
        for names in pair.aligned:
            found = [[index for index, unit in enumerate(row) if unit.name in names] for row in (channel.lower, channel.upper)]
            if not all(found):
                raise ClassquareError(f"aligned devices {' and '.join(names)} are not one in each row of their pair")
            channel.aligned.append((found[0][0], found[1][0]))
    rail_nets = [RAILS[rows[0][0][0].kind]] + [RAILS[upper[0].kind] for _, upper in rows]

    # capacitors from the left, clear of the columns
    capacitors = list(capacitors)
    x = EDGE + rules.CAP_PLATE_MARGIN
    for capacitor in capacitors:
        if capacitor.bottom_net != rail_nets[-1]:
            raise ClassquareError(f"capacitor {capacitor.name} has its bottom plate on {capacitor.bottom_net}, "
                                  f"but the top rail is {rail_nets[-1]}")
        capacitor.x = snap(x + capacitor.w / 2)
        x = capacitor.reach[1] + CAPACITOR_GAP + rules.CAP_PLATE_MARGIN
    plates = {capacitor.net for capacitor in capacitors}

    # isolated wells right of the capacitors, their units' gate contacts facing their channel
    bands = []
    if isolated:
        start = max([EDGE, *(capacitor.reach[1] + CAPACITOR_GAP for capacitor in capacitors)])
        isolated[0].left = snap(start + rules.RING_OUTSIDE)
        band = [unit for well in isolated for unit in well.units]
        for unit in band:
            unit.contact_on_top = False
        bands.append(Channel([], band, wells=isolated))
    if inside:
        widths = {net: footprint([capacitor for capacitor in capacitors if capacitor.net == net]) for net in plates}
        columns, width = lay_out_x(channels, rail_nets, ports, plates, set(quiet), set(loud), inside=widths)
        for net in plates:
            x = columns[net] - COLUMN_WIDTH / 2 - rules.CAPM_TO_METAL3
            for capacitor in reversed([capacitor for capacitor in capacitors if capacitor.net == net]):
                capacitor.x = snap(x - rules.CAP_CONTACT_REACH - capacitor.w / 2)
                x = capacitor.reach[0] - CAPACITOR_GAP
    else:
        least_right = max((capacitor.reach[1] + rules.CAPM_TO_METAL3 for capacitor in capacitors), default=0.0)
        columns, width = lay_out_x(channels + bands, rail_nets, ports, plates, set(quiet), set(loud), least_right)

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

    wells = fill_notches(wells, [row for channel in channels for row in (channel.lower, channel.upper)
                                 if row[0].kind == "pmos"])

    # taps: the substrate's across the cell, the n-well's across the wells beside it
    for rail in rails:
        if rail.net == RAILS["nmos"]:
            rail.left, rail.right = EDGE / 2, width - EDGE / 2
        else:
            beside = [well for well in wells if well.bottom < rail.y < well.top]
            rail.left = min(well.left for well in beside) + rules.NWELL_ENCLOSES_HV
            rail.right = max(well.right for well in beside) - rules.NWELL_ENCLOSES_HV
    height = snap(y + (rules.NWELL_ENCLOSES_HV if rails[-1].net == RAILS["pmos"] else 0.0))

    # capacitors over the top rail
    # The leftmost capacitor's strip runs highest, because a lower one would cross the strips down to the others.
    strips = {}
    if capacitors:
        bottom = rails[-1].bottom + TAP_HEIGHT + CAP_TO_RAIL
        for capacitor in capacitors:
            capacitor.y = snap(bottom + capacitor.l / 2)
        level = max(capacitor.top for capacitor in capacitors) + PLATE_CLEARANCE
        for capacitor in sorted(capacitors, key=lambda capacitor: -capacitor.x):
            strips[capacitor.name] = snap(level)
            # strips to columns among the rows never overlap, so they share a level
            if not inside:
                level += PLATE_STRIP_PITCH
        height = snap(max(strips.values()) + PLATE_STRIP_WIDTH / 2 + EDGE)

    # isolated wells over the top rail, at least the deep n-well's spacing above every n-well
    for band in bands:
        band.below = rails[-1]
        first_track = rails[-1].y + TAP_HEIGHT / 2 + RAIL_TO_TRACK
        count = max(band.tracks.values(), default=0)
        band.tracks = {net: snap(first_track + (count - number) * TRACK_PITCH) for net, number in band.tracks.items()}
        last = first_track + (count - 1) * TRACK_PITCH
        nwell_top = max((well.top for well in wells), default=0.0)
        bottom = snap(max(last + TRACK_TO_RING + rules.RING_OUTSIDE, nwell_top + rules.DNWELL_TO_NWELL + 0.1))
        inner = bottom + rules.RING_INSIDE + WELL_POLY_MARGIN + POLY_CONTACT_HALF + rules.GATE_TO_POLY_CONTACT
        for unit in band.upper:
            unit.y = snap(inner + unit.w / 2)
        well_tap = snap(inner + max(unit.w for unit in band.upper) + NMOS_TO_TAP)
        top = snap(max(well_tap + TAP_HEIGHT + WELL_TAP_MARGIN + rules.RING_INSIDE, bottom + rules.DNWELL_WIDTH))
        for well in band.wells:
            well.bottom, well.top, well.tap = bottom, top, well_tap
        band.stubs = stubs(band.upper, True) + ring_stubs(band.wells)
        height = max(height, snap(top + rules.RING_OUTSIDE))
    everything = [unit for name in units for unit in units[name]]
    return Plan(everything, channels + bands, rails, wells, columns, tuple(ports), width, height, capacitors, strips,
                isolated)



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
                    if net == RAILS[unit.kind] and not unit.well:
                        draw_stub(script, x, edge, rail.y)


def draw_columns(script, plan):
    for net, x in plan.columns.items():
        ys = [channel.tracks[net] for channel in plan.channels if net in channel.tracks]
        feet = [rail.y for rail in plan.rails if rail.net == net]
        feet_above = [plan.strips[capacitor.name] for capacitor in plan.capacitors if capacitor.net == net]
        ends = ys + feet + feet_above
        script.rect(rules.METAL[3], x - COLUMN_WIDTH / 2, min(ends) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2,
                    max(ends) + COLUMN_WIDTH / 2)
        for y in ys:
            script.via(2, x, y)
        for y in feet:
            script.via(1, x, y)
            script.via(2, x, y)


def draw_capacitors(script, plan):
    rail = plan.rails[-1]
    half = PLATE_STRIP_WIDTH / 2
    for capacitor in plan.capacitors:
        # top plate: a metal4 strip from the via3 on its net's column, over and down onto the plate
        column, strip = plan.columns[capacitor.net], plan.strips[capacitor.name]
        script.via(3, column, strip)
        script.rect(rules.METAL[4], capacitor.x - half, strip - half, column + half, strip + half)
        script.rect(rules.METAL[4], capacitor.x - half, capacitor.top - rules.CAP_TOP_INSET - PLATE_STRIP_REACH,
                    capacitor.x + half, strip)

        # bottom plate: the metal3 of its contact down onto the rail
        left, right = capacitor.right + rules.CAP_PLATE_MARGIN, capacitor.reach[1]
        middle, reach = (left + right) / 2, (right - left) / 2
        script.rect(rules.METAL[3], left, rail.bottom, right, capacitor.bottom + PLATE_STRIP_REACH)
        script.around(rules.VIA[2], middle, rail.y, reach - 0.1, rules.VIA_SIZE[2] / 2)
        script.around(rules.VIA[1], middle, rail.y, reach - 0.1, rules.VIA_SIZE[1] / 2)
        script.around(rules.METAL[2], middle, rail.y, reach - 0.04, TAP_HEIGHT / 2 - 0.05)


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


def place_devices(script, kit, cell, units, capacitors):
    """One subcell for each device, placed once for each unit, and each MIM capacitor, in a new top cell."""
    makers = generators(kit)
    first = {}
    for unit in units:
        first.setdefault(unit.name, unit)
    for name, unit in first.items():
        script.add(f"device {cell}_{name} {makers[unit.kind]} {{{tcl_dict(unit.parameters())}}}")
    for capacitor in capacitors:
        script.add(f"device {cell}_{capacitor.name} {makers['mim']} {{w {capacitor.w:g} l {capacitor.l:g}}}")
    script.add(f"cellname create {cell}")
    script.add(f"load {cell}")
    script.add("cellname delete (UNNAMED)")
    for unit in units:
        x, y = unit.origin
        script.add(f"place {cell}_{unit.name} {unit.instance} {snap(x)} {snap(y)}")
    for capacitor in capacitors:
        x, y = capacitor.origin
        script.add(f"place {cell}_{capacitor.name} {capacitor.name} {snap(x)} {snap(y)}")


def tcl(kit, cell, plan, gds):
    """The Magic script of a cell drawn by plan(): one subcell for each device, placed once for each unit."""
    script = Script()
    place_devices(script, kit, cell, plan.units, plan.capacitors)

    # isolated wells
    for well in plan.isolated:
        draw_well(script, well)

    # wells, taps and rails
    draw_rails(script, plan)

    # channels and columns
    for channel in plan.channels:
        draw_channel(script, channel)
    draw_columns(script, plan)
    draw_capacitors(script, plan)

    # ports
    draw_ports(script, plan)

    return program(script, gds, ISOLATE if plan.isolated else "")
