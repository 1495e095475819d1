from .. import render
from . import netlist, rows

CELL = "phases"

# an odd count leaves VSS on the top rail, where the ramp capacitors' bottom plates land
PAIRS = 5

# BIASN sets the ramp currents, and its tracks keep a free track between them and the clocks' tracks
QUIET = ("BIASN",)
CLOCKS = ("CLK", "ck", "ckb", "ckd", "ckdb")


def subcircuit(kit, sizing):
    return netlist.read(kit, render.texts(kit, sizing)[CELL], CELL)


def plan(kit, sizing):
    found = subcircuit(kit, sizing)
    units = rows.units_of(kit, found.of_kind("nmos", "pmos"))
    capacitors = rows.capacitors_of(kit, found.of_kind("mim"))
    return rows.plan(units, rows.stack(units, PAIRS), found.ports, capacitors, QUIET, CLOCKS)


def tcl(kit, plan, gds):
    return rows.tcl(kit, CELL, plan, gds)
