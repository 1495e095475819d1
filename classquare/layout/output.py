from . import rows

CELL = "output"
PORTS = ("SUM", "IOUT", "MEM2", "VDD", "VSS", "OE", "OEB", "G2", "G2B")

# drain, gate and source, as in templates/sky130/output.spice.j2
TERMINALS = {
    "mon": ("IOUT", "OE", "SUM"),
    "mop": ("IOUT", "OEB", "SUM"),
    "m2n": ("SUM", "G2", "MEM2"),
    "m2p": ("SUM", "G2B", "MEM2"),
}

# each gate's halves stand one above the other, so that their shared strips meet across the channel
PAIRS = (rows.Pair(nmos=("mon", "m2n"), pmos=("mop", "m2p")),)


def plan(kit, sizing):
    return rows.plan(rows.transistors(kit, sizing, TERMINALS), PAIRS, PORTS)


def tcl(kit, plan, gds):
    return rows.tcl(kit, CELL, plan, gds)
