import importlib

from ..errors import ClassquareError


def module(cell):
    """The module that sizes and reports a cell, classquare/cells/CELL.py."""
    try:
        return importlib.import_module(f"classquare.cells.{cell}")
    except ModuleNotFoundError as error:
        if error.name != f"classquare.cells.{cell}":
            raise
        raise ClassquareError(f"there is no sizing module for cell {cell}") from None


def views(cell):
    """The netlist views rendered for a cell: the cell itself first, then its bench stand-ins."""
    return getattr(module(cell), "VIEWS", (cell,))


def layout(cell):
    """The layout generator of a cell, classquare/layout/CELL.py."""
    try:
        return importlib.import_module(f"classquare.layout.{cell}")
    except ModuleNotFoundError as error:
        if error.name != f"classquare.layout.{cell}":
            raise
        raise ClassquareError(f"there is no layout generator for cell {cell}") from None
