import dataclasses
from dataclasses import dataclass

from . import rows
from . import sky130 as rules
from .primitives import Capacitor, EDGE, Script, check_mim, program
from .sky130 import snap

CELL = "steering"
PORTS = ("IX", "IY", "IN", "VDD", "VSS", "XS", "XSB", "YS", "YSB", "BIASN")

# drain, gate and source, as in templates/sky130/steering.spice.j2
TERMINALS = {
    "sxi": ("IX", "XS", "IN"), "sxd": ("IX", "XSB", "dump"), "syi": ("IY", "YS", "IN"), "syd": ("IY", "YSB", "dump"),
    "rps": ("vcp", "BIASN", "VSS"), "rp2": ("vcp", "vcp", "rpm"), "rp1": ("rpm", "rpm", "VDD"), "rns": ("vcn", "rpm", "VDD"),
    "rn2": ("vcn", "vcn", "rnm"), "rn1": ("rnm", "rnm", "VSS"),
    "mt": ("t", "rpm", "VDD"), "mpi": ("gn", "IN", "t"), "mpd": ("m", "dump", "t"), "mnd": ("m", "m", "VSS"),
    "mnm": ("gn", "m", "VSS"),
    "mfp": ("gp", "rpm", "VDD"), "mfn": ("gn", "rnm", "VSS"), "mcp": ("gn", "vcp", "gp"), "mcn": ("gp", "vcn", "gn"),
    "mp": ("dump", "gp", "VDD"), "mn": ("dump", "gn", "VSS"),
}

# The holder's outputs and class-AB control stand in the lower pair and the switches and amplifier in the upper,
# so that dump, gn and gp reach both channels and get metal3 columns, which carry them up to the capacitors.
PAIRS = (rows.Pair(nmos=("mn", "mcn", "mfn", "rn1", "rn2", "rps"), pmos=("mp", "mcp", "rp2", "rp1", "rns")),
         rows.Pair(nmos=("mnm", "mnd", "sxd", "sxi", "syi", "syd"), pmos=("mfp", "mt", "mpi", "mpd")))

# top plate and bottom plate of each capacitor, as in the template
PLATES = {"cd": ("dump", "VSS"), "ccn": ("gn", "dump"), "ccp": ("gp", "dump")}

CAP_GAP = 2.0
CAP_ROW_GAP = 3.0
PLATE_STRIP_WIDTH = 1.0
PLATE_STRIP_REACH = 0.6
BOTTOM_STRIP_WIDTH = 0.5
# Strips from the plates of one row of capacitors run right to the columns one above another: a top plate's
# metal4 higher the further left it starts, so that it passes over the strips of the capacitors to its right,
# and a bottom plate's metal2 one pitch higher for each capacitor before it.
STRIP_PITCH = 2.0
BOTTOM_PITCH = 1.0


@dataclass
class Plan:
    rows: rows.Plan
    capacitors: list
    levels: dict
    width: float
    height: float


def capacitor_rows(kit, sizing, placed):
    """Rows of capacitors above the top rail, tallest first, each left of the columns and clear of their metal3."""
    limit = min(placed.columns.values()) - rows.COLUMN_WIDTH / 2 - rules.CAPM_TO_METAL3
    found, x = [[]], EDGE + rules.CAP_PLATE_MARGIN
    for name in sorted(PLATES, key=lambda name: -sizing.capacitors[name].l):
        check_mim(kit, name, sizing.capacitors[name])
        entry = sizing.capacitors[name]
        capacitor = Capacitor(name, entry.w, entry.l, PLATES[name][0])
        if found[-1] and x + capacitor.w + rules.CAP_CONTACT_REACH > limit:
            found.append([])
            x = EDGE + rules.CAP_PLATE_MARGIN
        capacitor.x = snap(x + capacitor.w / 2)
        found[-1].append(capacitor)
        x = capacitor.reach[1] + CAP_GAP + rules.CAP_PLATE_MARGIN
    return found


def column_foot(placed, net):
    """The lowest track or rail that a net's column joins."""
    return min([channel.tracks[net] for channel in placed.channels if net in channel.tracks]
               + [rail.y for rail in placed.rails if rail.net == net])


def plan(kit, sizing):
    placed = rows.plan(rows.transistors(kit, sizing, TERMINALS), PAIRS, PORTS)

    # a plate's net that the rows gave no column (VSS, which only the middle rail carries) gets one beyond the others
    for net in sorted({net for plates in PLATES.values() for net in plates} - set(placed.columns)):
        placed.columns[net] = snap(max(placed.columns.values()) + rows.COLUMN_PITCH)
    rails_to = snap(max(placed.columns.values()) + rows.COLUMN_WIDTH / 2 + rows.COLUMN_MARGIN)
    capacitors, levels, bottom = [], {}, placed.height + CAP_GAP
    for row in capacitor_rows(kit, sizing, placed):
        top = bottom + max(capacitor.l for capacitor in row)
        for index, capacitor in enumerate(row):
            capacitor.y = snap(bottom + capacitor.l / 2)
            upper = snap(top + PLATE_STRIP_REACH + PLATE_STRIP_WIDTH / 2 + (len(row) - 1 - index) * STRIP_PITCH)
            levels[capacitor.name] = (upper, snap(bottom + BOTTOM_STRIP_WIDTH + index * BOTTOM_PITCH))
            capacitors.append(capacitor)
        bottom = max(upper for upper, _ in levels.values()) + PLATE_STRIP_WIDTH / 2 + CAP_ROW_GAP
    width = max(rails_to, max(capacitor.reach[1] for capacitor in capacitors) + EDGE)
    height = bottom - CAP_ROW_GAP + EDGE
    return Plan(placed, capacitors, levels, snap(width), snap(height))


def draw_capacitor(script, plan, capacitor):
    columns = plan.rows.columns
    top_net, bottom_net = PLATES[capacitor.name]
    upper, lower = plan.levels[capacitor.name]

    # top plate: a metal4 strip up from the plate and across to via3 on its net's column
    column, half = columns[top_net], PLATE_STRIP_WIDTH / 2
    script.rect(rules.METAL[4], capacitor.x - half, capacitor.top - rules.CAP_TOP_INSET - PLATE_STRIP_REACH,
                capacitor.x + half, upper + half)
    script.rect(rules.METAL[4], capacitor.x - half, upper - half, column + half, upper + half)
    script.via(3, column, upper)

    # bottom plate: via2 down from its contact and a metal2 strip across to via2 on its net's column
    column, half = columns[bottom_net], BOTTOM_STRIP_WIDTH / 2
    contact = snap(capacitor.right + rules.CAP_PLATE_MARGIN + (rules.CAP_CONTACT_REACH - rules.CAP_PLATE_MARGIN) / 2)
    script.via(2, contact, lower)
    script.rect(rules.METAL[2], contact, lower - half, column + half, lower + half)
    script.via(2, column, lower)


def tcl(kit, plan, gds):
    script = Script()
    placed = plan.rows
    rows.place_devices(script, kit, CELL, placed.units, plan.capacitors)

    # wells, taps and rails, the rails out to the cell's edge past the added column
    rows.draw_rails(script, dataclasses.replace(placed, width=plan.width))

    # channels, and columns run up to the capacitors
    for channel in placed.channels:
        rows.draw_channel(script, channel)
    rows.draw_columns(script, placed)
    for net in sorted({net for pair in PLATES.values() for net in pair}):
        x = placed.columns[net]
        levels = [plan.levels[name][side] for name, plates in PLATES.items() for side in (0, 1) if plates[side] == net]
        script.rect(rules.METAL[3], x - rows.COLUMN_WIDTH / 2, column_foot(placed, net), x + rows.COLUMN_WIDTH / 2,
                    max(levels) + rows.COLUMN_WIDTH / 2)

    # capacitors
    for capacitor in plan.capacitors:
        draw_capacitor(script, plan, capacitor)

    # ports
    rows.draw_ports(script, placed)

    return program(script, gds)
