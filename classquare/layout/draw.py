from ..errors import ClassquareError
from . import memory_cell, primitives, squarer

CELLS = {"memory_cell": memory_cell, "squarer": squarer}


def draw(kit, sizing, out_root="build"):
    """Write the cell's Magic script, run it, and return the paths of the script, the .mag files and the GDS."""
    if kit.name != "sky130":
        raise ClassquareError(f"there is no layout generator for kit {kit.name}")
    if sizing.cell not in CELLS:
        raise ClassquareError(f"there is no layout generator for cell {sizing.cell}")
    cell = CELLS[sizing.cell]
    return primitives.make(kit, cell.CELL, cell.tcl(kit, cell.plan(kit, sizing), f"{cell.CELL}.gds"), out_root)
