from .. import cells
from ..errors import ClassquareError
from . import primitives


def draw(kit, sizing, out_root="build"):
    """Write the cell's Magic script, run it, and return the paths of the script, the .mag files and the GDS."""
    if kit.name != "sky130":
        raise ClassquareError(f"there is no layout generator for kit {kit.name}")
    cell = cells.layout(sizing.cell)
    return primitives.make(kit, cell.CELL, cell.tcl(kit, cell.plan(kit, sizing), f"{cell.CELL}.gds"), out_root)
