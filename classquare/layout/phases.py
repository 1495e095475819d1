from .. import render
from . import netlist, rows

CELL = "phases"

# an odd count leaves VSS on the top rail, where the ramp capacitors' bottom plates land
PAIRS = 5

# the ramps' own nodes and the bias line are high impedance, so every other signal keeps a track or a column away
RAMPS = ("tl", "dl")
QUIET = tuple(f"{ramp}_{node}" for ramp in RAMPS for node in ("r", "x", "q")) + ("BIASN",)


def subcircuit(kit, sizing):
    return netlist.read(kit, render.texts(kit, sizing)[CELL], CELL)


def plan(kit, sizing):
    found = subcircuit(kit, sizing)
    transistors = found.of_kind("nmos", "pmos")
    units = rows.units_of(kit, transistors)
    capacitors = rows.capacitors_of(kit, found.of_kind("mim"))
    loud = {net for instance in transistors for net in instance.terminals} - set(QUIET) - set(rows.RAILS.values())
    return rows.plan(units, rows.stack(units, PAIRS), found.ports, capacitors, QUIET, loud, inside=True)


def tcl(kit, plan, gds):
    return rows.tcl(kit, CELL, plan, gds)
