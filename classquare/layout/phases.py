from .. import render
from . import netlist, rows

CELL = "phases"

# Odd counts leave VSS on the top rail, where the ramp capacitors' bottom plates land. The rows are chained
# from the late clock's ramp, which ends in the top pair under its capacitor.
COUNTS = (3, 5, 7)
FIRST = "tl"

# the ramps' own nodes and the bias line are high impedance, so every other signal keeps a track or a column away
RAMPS = ("tl", "dl")
QUIET = tuple(f"{ramp}_{node}" for ramp in RAMPS for node in ("r", "x")) + ("BIASN",)


def group(name):
    """A ramp's devices and its receiver stay together, so that the ramp's nodes never leave their pair."""
    ramp = name.split("_")[0]
    return ramp if ramp in RAMPS else rows.group_of(name)


def subcircuit(kit, sizing):
    return netlist.read(kit, render.texts(kit, sizing)[CELL], CELL)


def plan(kit, sizing):
    found = subcircuit(kit, sizing)
    transistors = found.of_kind("nmos", "pmos")
    units = rows.units_of(kit, transistors)
    capacitors = rows.capacitors_of(kit, found.of_kind("mim"))
    loud = {net for instance in transistors for net in instance.terminals} - set(QUIET) - set(rows.RAILS.values())
    pairs = rows.arrange(units, COUNTS, FIRST, {capacitor.net for capacitor in capacitors}, found.ports, QUIET, group)
    return rows.plan(units, pairs, found.ports, capacitors, QUIET, loud, inside=True)


def tcl(kit, plan, gds):
    return rows.tcl(kit, CELL, plan, gds)
