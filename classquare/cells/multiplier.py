from pathlib import Path

from .. import device, refit, render, sizing
from ..errors import ClassquareError
from ..markdown import table
from ..sizing import Sizing
from . import bias as bias_cell
from . import memory_cell, squarer

CELL = "multiplier"
VIEWS = ("multiplier", "multiplier_parameters")
# the cells of the top cell, each sized in designs/KIT/CELL.toml; memory_cell is placed twice
PARTS = ("bias", "phases", "steering", "squarer", "memory_cell", "output")
MARGIN = 0.1
VDDS = (3.0, 3.3, 3.6)
VOUT_STEP = 0.01


def parts(kit):
    """{cell: sizing} of the top cell's cells, from their sizing files."""
    folder = Path("designs") / kit.name
    return {cell: sizing.load(folder / f"{cell}.toml", kit) for cell in PARTS}


def check_order(chosen, phases_sizing):
    order = phases_sizing.bias["order"]
    if order != chosen.bias["order"]:
        raise ClassquareError(f"{CELL}: the sizing names input order {chosen.bias['order']:g}, but the phase generator "
                              f"({phases_sizing.path}) is sized for order {order:g}")


def derived(chosen):
    """The cells' own netlists, rendered from their sizing files, for the top cell's file."""
    from .. import kit as kits

    kit = kits.load(chosen.kit)
    loaded = parts(kit)
    check_order(chosen, loaded["phases"])
    return {"cells": "\n".join(render.texts(kit, loaded[cell])[cell] for cell in PARTS)}


def stored(kit, models, squarer_sizing, case):
    """(least, largest) current (A) that memory cell 1 holds in the output phase over the 5x5 grid, f(x) + f(y) - f(0)
    with f the squarer's k output by the fitted device model."""
    cell = squarer.Corner(kit, models, squarer_sizing, case)
    f = {total: cell.solve(total * 1e-6)["output"] for total in range(-2, 3)}
    held = [f[x] + f[y] - f[0] for x in refit.GRID for y in refit.GRID]
    return min(held), max(held)


def _cells(kit, models, loaded, corner, vdd):
    """(squarer, memory cell 1) at one corner and supply by the fitted device model, cell 1 on the bias cell's
    REFP1 and REFN1 lines by the same model."""
    case = squarer.Case(corner.name, vdd)
    sq = squarer.Corner(kit, models, loaded["squarer"], case)
    lines = bias_cell.Corner(kit, models, loaded["bias"], bias_cell.targets(kit, loaded["squarer"], loaded["memory_cell"]).loads,
                             corner, vdd).solve(sq.v2)["lines"]
    memory = loaded["memory_cell"]
    held_memory = Sizing(memory.kit, memory.cell, memory.devices, memory.capacitors,
                         {**memory.bias, "iref_p_ua": lines["REFP1"][1] * 1e6, "iref_n_ua": lines["REFN1"][1] * 1e6})
    return sq, memory_cell.Corner(kit, models, held_memory, _at(corner, vdd))


def window(kit, models, loaded, corner, vdd):
    """(low, high, {bound: volts}) of the summing node in the output phase at one corner and supply: above, memory
    cell 1's cascode mc keeps its margin at the current that it holds; below, the squarer's output cascode and cell
    1's source-reference cascode mrc keep theirs."""
    case = squarer.Case(corner.name, vdd)
    sq, cell = _cells(kit, models, loaded, corner, vdd)
    bounds = {}
    # the squarer's k output: its cascode's source dp sits one VSG of its amplifier under VDD
    bounds["squarer mc"] = min(solution["nodes"]["dp"] - solution["points"]["mc"].vdsat
                               for solution in (sq.solve(total * 1e-6) for total in (-4, 0, 4))) - MARGIN
    least, largest = stored(kit, models, loaded["squarer"], case)
    lows, highs = [], []
    for current in (least, largest):
        solution = cell.solve(current)
        nodes, points = solution["nodes"], solution["points"]
        lows.append(nodes["d"] + points["mc"].vdsat + MARGIN)
        highs.append(nodes["dp"] - points["mrc"].vdsat - MARGIN)
    bounds["cell 1 mc"] = max(lows)
    bounds["cell 1 mrc"] = min(highs)
    low = bounds["cell 1 mc"]
    high = min(bounds["squarer mc"], bounds["cell 1 mrc"])
    return low, high, bounds


# the nodes on which the summing node's window rests, in the output phase: the squarer's input node and its output
# cascode's source, and memory cell 1's regulated nodes at the current that it holds
NODES = {"in": "the squarer's input node IN", "squarer_dp": "the squarer's output cascode source dp",
         "cell1_d": "memory cell 1's cascode source d", "cell1_dp": "memory cell 1's source-reference cascode source dp"}


def nodes(kit, models, loaded, corner, vdd, points):
    """{(x, y): {node: volts}} in the output phase at the grid points (x, y) in uA, where the squarer's input is
    x + y and cell 1 holds f(x) + f(y) - f(0)."""
    sq, cell = _cells(kit, models, loaded, corner, vdd)
    found = {}
    for x, y in points:
        f = {total: sq.solve(total * 1e-6) for total in {x + y, x, y, 0}}
        held = f[x]["output"] + f[y]["output"] - f[0]["output"]
        memory = cell.solve(held)["nodes"]
        found[(x, y)] = {"in": f[x + y]["nodes"]["in"], "squarer_dp": f[x + y]["nodes"]["dp"],
                         "cell1_d": memory["d"], "cell1_dp": memory["dp"]}
    return found


def _at(corner, vdd):
    from dataclasses import replace

    return replace(corner, vdd=vdd)


def windows(kit, models, loaded):
    """{(corner, vdd): (low, high, bounds)} over the kit's corners at 3.0, 3.3 and 3.6 V."""
    return {(corner.name, vdd): window(kit, models, loaded, corner, vdd) for corner in kit.corners for vdd in VDDS}


def centre(found):
    """(low, high, VOUT) of the window common to every case, VOUT at its centre on the 10 mV grid."""
    low = max(entry[0] for entry in found.values())
    high = min(entry[1] for entry in found.values())
    if not low < high:
        raise ClassquareError(f"{CELL}: the summing node has no window common to every case ({low:.3f} V floor over "
                              f"{high:.3f} V ceiling)")
    return low, high, round(round((low + high) / 2 / VOUT_STEP) * VOUT_STEP, 2)


def size(kit, models=None, loaded=None):
    """The top cell's sizing: the generator's input order and VOUT at the centre of the summing node's window."""
    models = models or device.load(kit)
    loaded = loaded or parts(kit)
    low, high, vout = centre(windows(kit, models, loaded))
    order = loaded["phases"].bias["order"]
    print(f"{CELL}: summing node window {low:.3f} to {high:.3f} V over every case; VOUT = {vout:.2f} V")
    header = "\n".join([
        f"generated by `classquare size --kit {kit.name} --cell {CELL}`; do not edit",
        f"input order {order:g} from designs/{kit.name}/phases.toml; VOUT at the centre of the summing node's window "
        f"{low:.3f} to {high:.3f} V over the kit's corners at {', '.join(f'{vdd:g}' for vdd in VDDS)} V, by the fitted "
        f"device model in designs/{kit.name}/devices.toml",
    ])
    return Sizing(kit.name, CELL, {}, {}, {"order": order, "vout": vout}, header)


def report(kit, chosen, models=None, loaded=None):
    models = models or device.load(kit)
    loaded = loaded or parts(kit)
    check_order(chosen, loaded["phases"])
    found = windows(kit, models, loaded)
    low, high, vout = centre(found)
    lines = [f"<!-- generated by `classquare size --kit {kit.name} --cell {CELL}` from designs/{kit.name}/*.toml -->",
             f"# {CELL} on {kit.name}: design report", "",
             f"The top cell wires the bias, phases, steering, squarer and output cells and memory_cell twice, each from its "
             f"own sizing file, in input order {chosen.bias['order']:g}.", "",
             "## The summing node's window", "",
             "In the output phase the output gate holds SUM at VOUT, with the squarer's k output and memory cell 1 on it. "
             f"Each bound keeps {MARGIN * 1e3:.0f} mV of VDS margin over VDSAT: memory cell 1's cascode mc at the least and "
             "largest current that the cell holds over the 5x5 grid (its floor), the squarer's output cascode over the "
             "input sums -4, 0 and +4 uA and cell 1's source-reference cascode mrc (their ceiling). The REFP1 and REFN1 "
             "currents are the bias cell's lines at each case, by the fitted device model.", ""]
    rows = [[name, f"{supply:g}", f"{entry[2]['cell 1 mc']:.3f}", f"{entry[2]['squarer mc']:.3f}", f"{entry[2]['cell 1 mrc']:.3f}",
             f"{entry[1] - entry[0]:.3f}"] for (name, supply), entry in found.items()]
    lines += table(["Corner", "VDD (V)", "Floor: cell 1 mc (V)", "Ceiling: squarer mc (V)", "Ceiling: cell 1 mrc (V)", "Width (V)"], rows)
    lines += ["", f"The window common to every case is {low:.3f} to {high:.3f} V, so VOUT is {vout:.2f} V "
              f"(designs/{kit.name}/{CELL}.toml holds {chosen.bias['vout']:g} V). ff at 125 C is not a corner of the "
              "kit's data, so the crossing is not in this table.", ""]
    return "\n".join(lines)
