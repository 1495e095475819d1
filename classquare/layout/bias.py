from .. import render
from ..errors import ClassquareError
from . import netlist, rows

CELL = "bias"

# even counts leave VDD on the top rail, where the capacitor's bottom plate lands
COUNTS = (2, 4, 6, 8, 10, 12)


def subcircuit(kit, sizing):
    return netlist.read(kit, render.texts(kit, sizing)[CELL], CELL)


def balanced(units):
    """The units line by line, a line being the devices on one drain net, each next line the one that keeps the
    NMOS and PMOS rows filled to the nearest shares of their totals."""
    members, sizes = {}, {}
    for name, group in units.items():
        members.setdefault(group[0].drain, []).append(name)
        sizes.setdefault(group[0].drain, dict.fromkeys(rows.RAILS, 0.0))[group[0].kind] += rows.length(units, [name])
    totals = {kind: sum(size[kind] for size in sizes.values()) or 1.0 for kind in rows.RAILS}
    filled, order = dict.fromkeys(rows.RAILS, 0.0), []

    def spread(line):
        return abs((filled["nmos"] + sizes[line]["nmos"]) / totals["nmos"]
                   - (filled["pmos"] + sizes[line]["pmos"]) / totals["pmos"])

    left = list(members)
    while left:
        chosen = min(left, key=spread)
        left.remove(chosen)
        order += members[chosen]
        for kind in filled:
            filled[kind] += sizes[chosen][kind]
    return {name: units[name] for name in order}


def arranged(kit, found, count):
    """The plan of count pairs, or None where there are too few devices of a kind to fill every row.

    Each kind is split into count rows of its own, in the order of the lines, and the rows are paired in that
    order, so that a line's NMOS and PMOS devices mostly share a pair."""
    units = rows.units_of(kit, found.of_kind("nmos", "pmos"), isolated=True)
    ordered = balanced({name: group for name, group in units.items() if not group[0].well})
    halves = [rows.stack({name: group for name, group in ordered.items() if group[0].kind == kind}, count,
                         lambda name: name, align=False) for kind in ("nmos", "pmos")]
    if any(len(half) != count for half in halves):
        return None
    pairs = tuple(rows.Pair(nmos=lower.nmos, pmos=upper.pmos) for lower, upper in zip(*halves))
    return rows.plan(units, pairs, found.ports, rows.capacitors_of(kit, found.of_kind("mim")))


def plan(kit, sizing):
    found = subcircuit(kit, sizing)
    plans = [placed for count in COUNTS if (placed := arranged(kit, found, count))]
    if not plans:
        raise ClassquareError(f"no count of pairs in {', '.join(map(str, COUNTS))} finds devices of both kinds for every pair")
    return min(plans, key=lambda placed: placed.width * placed.height)


def tcl(kit, plan, gds):
    return rows.tcl(kit, CELL, plan, gds)
