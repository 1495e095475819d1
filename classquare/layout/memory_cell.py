import math
from dataclasses import dataclass, field

from ..errors import ClassquareError
from . import primitives
from . import sky130 as rules
from .primitives import (DEVICE_GAP, EDGE, NMOS_TO_TAP, STUB_WIDTH, TAP_HEIGHT, TAP_TO_PMOS, TRACK_WIDTH, VIA1_PAD,
                         VIA2_PAD, Capacitor, Script, checked_devices, check_mim, generators, program, size, tap, tcl_dict)
from .sky130 import snap

CELL = "memory_cell"
PORTS = ("IO", "VDD", "VSS", "PH1", "PH2", "BIASN", "BIASP", "REFN", "REFP")

# drain, gate and source, as in templates/sky130/memory_cell.spice.j2
TERMINALS = {
    "mm": ("d", "g", "VSS"),
    "mc": ("IO", "fb", "d"),
    "ma": ("fb", "d", "VSS"),
    "mal": ("fb", "BIASP", "VDD"),
    "mrn": ("d", "REFN", "VSS"),
    "mrp": ("dp", "REFP", "VDD"),
    "mrc": ("IO", "fbp", "dp"),
    "mra": ("fbp", "dp", "VDD"),
    "mrl": ("fbp", "BIASN", "VSS"),
    "s1": ("IO", "PH1", "g"),
    "s2": ("g", "PH2", "x"),
}
TOP_PLATES = {"c1": "g", "c2": "x"}

# The held gate and the dummy switch's plate stay out of the routing channel, where the clock and IO edges
# run. They are joined above the NMOS row and rise from there to their capacitors.
QUIET = {"g", "x"}

# A clock's track has a free track on either side along its span, as its edges would otherwise reach the
# held gate through the IO and reference tracks.
CLOCKS = {"PH1", "PH2"}
CLOCK_MARGIN = 1.0

# left to right; the NMOS row lies above the routing channel, the PMOS row below it
NMOS_ROW = ("mrn", "mm", "s1", "s2", "mc", "ma", "mrl")
PMOS_ROW = ("mrc", "mal", "mra", "mrp")

# rows
FINGER_WIDTH = 2.0
GATE_PAD_TO_TAP = 0.6

# channel
CHANNEL_MARGIN = 0.7
TRACK_PITCH = TRACK_WIDTH + rules.METAL_SPACE[2]
STUB_CLEARANCE = 2 * VIA1_PAD + rules.METAL_SPACE[1]
SHIELD_STRAP = 0.2
LABEL_LENGTH = 0.6
SLIDES = [0.0] + [sign * 0.25 * step for step in range(1, 21) for sign in (-1, 1)]

# quiet nets and capacitors
BUS_CLEARANCE = 0.3
BUS_TO_TAP = 0.5
RISER_WIDTH = 0.4
RISER_INSET = 0.7
QUIET_SPACE = RISER_WIDTH + rules.LARGE_METAL3_SPACE
PLATE_STRIP_WIDTH = 1.0
CAPACITOR_GAP = 1.5


@dataclass
class Transistor(primitives.Transistor):
    def __post_init__(self):
        self.contact_on_top = self.above == self.gate_outside

    @property
    def above(self):
        """The transistor stands in the NMOS row, above the channel."""
        return self.kind == "nmos"

    @property
    def rail(self):
        return "VSS" if self.above else "VDD"

    @property
    def gate_outside(self):
        """The gate contact lies on the rail side, away from the channel."""
        return self.gate in QUIET

    @property
    def inner(self):
        """The diffusion edge that faces the channel."""
        return self.y - self.w / 2 if self.above else self.y + self.w / 2

    @property
    def outer(self):
        return self.y + self.w / 2 if self.above else self.y - self.w / 2

    # Both kinds are placed with the nfet's figures. A pfet's diffusion then lies 0.025 um further from its
    # gate contact than planned and its gate stub starts 0.02 um short of the pad's centre, well within the
    # strips and pad, so the signed-off drawing is kept.
    @property
    def poly_contact(self):
        return rules.GATE_TO_POLY_CONTACT

    @property
    def origin(self):
        shift = (rules.POLY_HEAD - rules.POLY_END) / 2
        return self.x, self.y + shift if self.contact_on_top else self.y - shift


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float
    y: float
    above: bool
    gate: bool
    reach: float = 0.0


@dataclass
class Plan:
    transistors: list
    capacitors: list
    width: float = 0.0
    height: float = 0.0
    stubs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    quiet: list = field(default_factory=list)
    risers: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)


def transistors_from(kit, sizing):
    found = {}
    for name, device, drain, gate, source in checked_devices(kit, sizing, TERMINALS):
        # a switch on the held gate keeps one finger, so that its two quiet sides never interleave
        fingers = 1 if {drain, source} & QUIET else max(1, math.ceil(device.w / FINGER_WIDTH - 1e-9))
        found[name] = Transistor(name, device.kind, size(device.w / fingers), size(device.l), fingers, drain, gate, source)
    return found


def capacitors_from(kit, sizing):
    if set(sizing.capacitors) != set(TOP_PLATES):
        raise ClassquareError(f"the layout needs exactly the capacitors {', '.join(TOP_PLATES)}; the sizing has {', '.join(sizing.capacitors)}")
    found = []
    for name, net in TOP_PLATES.items():
        capacitor = sizing.capacitors[name]
        check_mim(kit, name, capacitor)
        found.append(Capacitor(name, size(capacitor.w), size(capacitor.l), net))
    return found


def place_row(transistors, start):
    x = start
    for transistor in transistors:
        transistor.x = x + transistor.half_width
        x += 2 * transistor.half_width + DEVICE_GAP
    return x - DEVICE_GAP


def row_width(transistors):
    return sum(2 * transistor.half_width for transistor in transistors) + DEVICE_GAP * (len(transistors) - 1)


def terminals(transistors):
    """Every drain, source and gate that leaves its transistor for the channel or, for a quiet net, the bus above."""
    found = []
    for transistor in transistors:
        into = 0.1 if transistor.above else -0.1
        for x, net in transistor.strips():
            if net in QUIET:
                found.append(Terminal(net, x, transistor.y, transistor.above, False))
            elif net != transistor.rail:
                found.append(Terminal(net, x, transistor.inner + into, transistor.above, False))
        for x in transistor.gates():
            found.append(Terminal(transistor.gate, x, transistor.gate_pad, transistor.above, True, transistor.gate_pad_half))
    for terminal in found:
        if terminal.net in QUIET and not terminal.above:
            raise ClassquareError(f"net {terminal.net} must stay on the NMOS row")
    return found


def riser_window(net, quiet):
    """Where a quiet net may rise without its bus reaching another quiet net's terminals."""
    xs = [terminal.x for terminal in quiet if terminal.net == net]
    others = [terminal.x for terminal in quiet if terminal.net != net]
    if not others:
        return -math.inf, math.inf
    if min(others) > max(xs):
        return -math.inf, min(others) - QUIET_SPACE
    if max(others) < min(xs):
        return max(others) + QUIET_SPACE, math.inf
    raise ClassquareError(f"net {net} is interleaved with {', '.join(sorted({t.net for t in quiet} - {net}))}")


def riser_position(capacitor, quiet):
    """Where a quiet net rises to its capacitor: under the top plate, as near its terminals as may be."""
    low, high = riser_window(capacitor.net, quiet)
    low, high = max(low, capacitor.left + RISER_INSET), min(high, capacitor.right - RISER_INSET)
    if high < low:
        raise ClassquareError(f"capacitor {capacitor.name} has no room to be joined to net {capacitor.net}")
    xs = [terminal.x for terminal in quiet if terminal.net == capacitor.net]
    return snap(min(max((min(xs) + max(xs)) / 2, low), high))


def assign_tracks(stubs, spans):
    """Channel tracks under the shield, by the left-edge rule under the vertical constraints; returns {net: track}."""
    must_be_above = {net: set() for net in spans}
    for upper in stubs:
        for lower in stubs:
            if upper.above and not lower.above and upper.net != lower.net and abs(upper.x - lower.x) < STUB_CLEARANCE:
                must_be_above[lower.net].add(upper.net)

    def apart(one, other, gap):
        return spans[one][0] >= spans[other][1] + gap or spans[other][0] >= spans[one][1] + gap

    rows, left = [], set(spans)
    while left:
        ready = sorted((net for net in left if not must_be_above[net] & left), key=lambda net: spans[net])
        if not ready:
            raise ClassquareError(f"the routing channel has a cycle of vertical constraints among {', '.join(sorted(left))}")
        previous = rows[-1] if rows else []
        row = []
        for net in ready:
            if all(apart(net, other, rules.METAL_SPACE[2]) for other in row) and \
                    all(apart(net, other, CLOCK_MARGIN) for other in previous if (net in CLOCKS) != (other in CLOCKS)):
                row.append(net)
        rows.append(row)
        left -= set(row)
    return {net: number for number, row in enumerate(rows, start=1) for net in row}


def channel(transistors, width):
    """The stubs that drop into the channel, and the span of each net's track; ports run out to the nearer side."""
    stubs = [terminal for terminal in terminals(transistors) if terminal.net not in QUIET]
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub.net, (math.inf, -math.inf))
        spans[stub.net] = (min(low, stub.x - VIA1_PAD), max(high, stub.x + VIA1_PAD))
    for net in set(spans) & set(PORTS):
        low, high = spans[net]
        spans[net] = (0.0, high) if (low + high) / 2 < width / 2 else (low, width)
    return stubs, spans


def plan(kit, sizing):
    transistors = transistors_from(kit, sizing)
    capacitors = capacitors_from(kit, sizing)
    nmos = [transistors[name] for name in NMOS_ROW]
    pmos = [transistors[name] for name in PMOS_ROW]

    # columns
    nmos_end = place_row(nmos, EDGE)
    quiet = [terminal for terminal in terminals(nmos) if terminal.net in QUIET]
    x = EDGE + rules.CAP_PLATE_MARGIN
    for capacitor in capacitors:
        capacitor.x = x + capacitor.w / 2
        x = capacitor.reach[1] + CAPACITOR_GAP + rules.CAP_PLATE_MARGIN

    # capacitors move right where one would end before its net may rise
    shift = max(riser_window(c.net, quiet)[0] - (c.right - RISER_INSET) for c in capacitors)
    for capacitor in capacitors:
        capacitor.x += max(math.ceil(shift / 0.01) * 0.01, 0)

    # channel tracks; the PMOS row slides along where the vertical constraints would close a cycle
    least = EDGE + rules.NWELL_ENCLOSES_HV
    start = max(least, nmos_end - row_width(pmos))
    for offset in SLIDES:
        if start + offset < least:
            continue
        place_row(pmos, start + offset)
        right = max(nmos_end, max(t.x + t.half_width for t in pmos) + rules.NWELL_ENCLOSES_HV, capacitors[-1].reach[1])
        width = snap(right + EDGE)
        stubs, spans = channel(nmos + pmos, width)
        try:
            numbers = assign_tracks(stubs, spans)
            break
        except ClassquareError as error:
            problem = error
    else:
        raise problem

    # rows, from the bottom
    ntap = rules.NWELL_ENCLOSES_HV
    pmos_inner = ntap + TAP_HEIGHT + TAP_TO_PMOS + max(t.w for t in pmos)
    for transistor in pmos:
        transistor.y = pmos_inner - transistor.w / 2
    bottom_track = pmos_inner + CHANNEL_MARGIN
    top_track = bottom_track + max(numbers.values()) * TRACK_PITCH
    nmos_inner = top_track + CHANNEL_MARGIN
    for transistor in nmos:
        transistor.y = nmos_inner + transistor.w / 2
    bus = nmos_inner + max(t.w for t in nmos if {t.drain, t.source} & QUIET) + rules.POLY_END + BUS_CLEARANCE \
        + TRACK_WIDTH / 2
    ptap = max([t.outer + (GATE_PAD_TO_TAP if t.gate_outside else NMOS_TO_TAP) for t in nmos] + [bus + BUS_TO_TAP])
    vss = ptap + TAP_HEIGHT / 2
    capm_bottom = vss + RISER_WIDTH / 2 + rules.CAPM_TO_METAL3 + 0.06
    for capacitor in capacitors:
        capacitor.y = capm_bottom + capacitor.l / 2
    height = snap(capm_bottom + max(c.l for c in capacitors) + rules.CAP_PLATE_MARGIN)

    # terminals again, now that the rows have their heights
    found = terminals(nmos + pmos)
    stubs = [terminal for terminal in found if terminal.net not in QUIET]
    quiet = [terminal for terminal in found if terminal.net in QUIET]
    risers = {capacitor.net: riser_position(capacitor, quiet) for capacitor in capacitors}

    tracks = {net: snap(top_track - number * TRACK_PITCH) for net, number in numbers.items()}
    rows = {"ntap": ntap, "vdd": ntap + TAP_HEIGHT / 2, "pmos_inner": pmos_inner, "shield": top_track, "bus": bus,
            "ptap": ptap, "vss": vss}
    return Plan(list(transistors.values()), capacitors, width, height, stubs, tracks, spans, quiet, risers, rows)


def draw_route(script, plan, net):
    """A net's track in the channel and the metal1 stubs that drop onto it."""
    y = plan.tracks[net]
    low, high = plan.spans[net]
    script.rect(rules.METAL[2], low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    for stub in plan.stubs:
        if stub.net == net:
            script.rect(rules.METAL[1], stub.x - STUB_WIDTH / 2, stub.y, stub.x + STUB_WIDTH / 2, y)
    script.vias([stub.x for stub in plan.stubs if stub.net == net], y)


def draw_feedback(script, plan):
    # regulated cascode feedback node: drains of ma and mal, gate of mc
    draw_route(script, plan, "fb")


def draw_quiet(script, plan, capacitor):
    """A quiet net: metal2 bus over the NMOS row, metal3 riser, via3 landing and a metal4 strip onto the top plate."""
    net, bus, vss = capacitor.net, plan.rows["bus"], plan.rows["vss"]
    riser = plan.risers[net]
    xs = [riser]
    for terminal in plan.quiet:
        if terminal.net != net:
            continue
        x = terminal.x
        if terminal.gate:
            x = min(max(riser, x - terminal.reach + VIA1_PAD), x + terminal.reach - VIA1_PAD)
        script.via(1, x, terminal.y)
        script.rect(rules.METAL[2], x - VIA1_PAD, terminal.y, x + VIA1_PAD, bus)
        xs.append(x)
    script.rect(rules.METAL[2], min(xs) - VIA2_PAD, bus - TRACK_WIDTH / 2, max(xs) + VIA2_PAD, bus + TRACK_WIDTH / 2)
    script.via(2, riser, bus)
    script.rect(rules.METAL[3], riser - RISER_WIDTH / 2, bus - RISER_WIDTH / 2, riser + RISER_WIDTH / 2, vss + RISER_WIDTH / 2)
    script.via(3, riser, vss)
    script.rect(rules.METAL[4], riser - PLATE_STRIP_WIDTH / 2, vss - RISER_WIDTH / 2, riser + PLATE_STRIP_WIDTH / 2,
                capacitor.bottom + rules.CAP_TOP_INSET + 0.6)


def draw_bottom_plate(script, plan, capacitor):
    """The bottom plate down to the VSS rail, under the kit's plate contact."""
    left, right = capacitor.right + rules.CAP_PLATE_MARGIN, capacitor.reach[1]
    middle, half = (left + right) / 2, (right - left) / 2
    vss = plan.rows["vss"]
    script.rect(rules.METAL[3], left, plan.rows["ptap"], right, capacitor.bottom + 0.5)
    script.around(rules.VIA[2], middle, vss, half - 0.1, rules.VIA_SIZE[2] / 2)
    script.around(rules.VIA[1], middle, vss, half - 0.1, rules.VIA_SIZE[1] / 2)
    script.around(rules.METAL[2], middle, vss, half - 0.04, TAP_HEIGHT / 2 - 0.05)


def draw_rails(script, plan):
    rows = plan.rows

    pmos = [t for t in plan.transistors if not t.above]

    # n-well with its tap along the bottom
    well_left = min(t.x - t.half_width for t in pmos) - rules.NWELL_ENCLOSES_HV
    well_right = max(t.x + t.half_width for t in pmos) + rules.NWELL_ENCLOSES_HV
    well_top = rows["pmos_inner"] + max(rules.NWELL_ENCLOSES_HV, rules.PMOS_WELL_REACH)
    script.rect(rules.NWELL, well_left, 0, well_right, well_top)
    tap(script, rules.NTAP, rules.NTAP_CONTACT, well_left + rules.NWELL_ENCLOSES_HV,
        well_right - rules.NWELL_ENCLOSES_HV, rows["ntap"], (0, plan.width))

    # substrate tap above the NMOS row
    tap(script, rules.PTAP, rules.PTAP_CONTACT, EDGE / 2, plan.width - EDGE / 2, rows["ptap"], (0, plan.width))

    # VSS shield along the top of the channel, under the NMOS row's gates and drains
    script.rect(rules.METAL[2], 0, rows["shield"] - TRACK_WIDTH / 2, plan.width, rows["shield"] + TRACK_WIDTH / 2)
    script.rect(rules.METAL[1], SHIELD_STRAP - STUB_WIDTH / 2, rows["shield"], SHIELD_STRAP + STUB_WIDTH / 2, rows["vss"])
    script.via(1, SHIELD_STRAP, rows["shield"])

    # sources onto the rails
    for transistor in plan.transistors:
        rail = rows["vss"] if transistor.above else rows["vdd"]
        start = transistor.outer - 0.1 if transistor.above else transistor.outer + 0.1
        for x, net in transistor.strips():
            if net == transistor.rail:
                script.rect(rules.METAL[1], x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, rail)


def draw_ports(script, plan):
    for index, net in enumerate(PORTS, start=1):
        if net in ("VDD", "VSS"):
            bottom = plan.rows["ntap"] if net == "VDD" else plan.rows["ptap"]
            script.add(f"pin {net} {index} {rules.METAL[1]} 0 {snap(bottom)} {LABEL_LENGTH} {snap(bottom + TAP_HEIGHT)}")
            continue
        y = plan.tracks[net]
        left = 0.0 if plan.spans[net][0] <= 0 else snap(plan.width - LABEL_LENGTH)
        script.add(f"pin {net} {index} {rules.METAL[2]} {left} {snap(y - TRACK_WIDTH / 2)} "
                   f"{snap(left + LABEL_LENGTH)} {snap(y + TRACK_WIDTH / 2)}")


def tcl(kit, plan, gds):
    makers = generators(kit)
    script = Script()

    # devices
    for transistor in plan.transistors:
        script.add(f"device {CELL}_{transistor.name} {makers[transistor.kind]} {{{tcl_dict(transistor.parameters())}}}")
    for capacitor in plan.capacitors:
        script.add(f"device {CELL}_{capacitor.name} {makers['mim']} {{w {capacitor.w:g} l {capacitor.l:g}}}")
    script.add(f"cellname create {CELL}")
    script.add(f"load {CELL}")
    script.add("cellname delete (UNNAMED)")
    for part in plan.transistors + plan.capacitors:
        x, y = part.origin
        script.add(f"place {CELL}_{part.name} {part.name} {snap(x)} {snap(y)}")

    # wells, taps and rails
    draw_rails(script, plan)

    # channel
    for net in sorted(plan.tracks):
        if net != "fb":
            draw_route(script, plan, net)
    draw_feedback(script, plan)

    # capacitors
    for capacitor in plan.capacitors:
        draw_quiet(script, plan, capacitor)
        draw_bottom_plate(script, plan, capacitor)

    # ports
    draw_ports(script, plan)

    return program(script, gds)
