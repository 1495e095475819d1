import importlib

from .errors import ClassquareError

# cells whose module is not named after them
MODULES = {"memory_cell": "memory"}


def module(cell):
    """The module that sizes and reports a cell: classquare/CELL.py unless MODULES names another."""
    try:
        return importlib.import_module(f"classquare.{MODULES.get(cell, cell)}")
    except ModuleNotFoundError as error:
        if error.name != f"classquare.{MODULES.get(cell, cell)}":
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
