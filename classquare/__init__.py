"""Switched-current circuits sized from hand equations, checked in ngspice and drawn in Magic."""

__version__ = "0.1.0"
