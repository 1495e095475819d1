import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Point:
    current: float
    gm: float
    gds: float
    gmb: float
    vgs: float
    vsb: float
    vds: float
    vdsat: float
    switch: bool = False

    @property
    def margin(self):
        return math.nan if self.switch else self.vds - self.vdsat


def place(transistor, vgs, vsb, vds, switch=False):
    current = 0.0 if switch else transistor.current(vgs, vsb, vds)
    gm = transistor.gds(vgs, vsb, 0.0) if switch else transistor.gm(vgs, vsb, vds)
    return Point(current, gm, transistor.gds(vgs, vsb, vds), transistor.gmb(vgs, vsb, vds), vgs, vsb, vds,
                 transistor.vdsat(vgs, vsb, vds), switch)


def diode(transistor, current, vsb=0.0):
    """VGS of a diode-connected device carrying current, its bulk vsb from its source."""
    vgs = transistor.vgs(current, vsb, 1.0)
    for _ in range(10):
        vgs = transistor.vgs(current, vsb, vgs)
    return vgs
