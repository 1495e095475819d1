import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import ClassquareError

KITS = Path(__file__).parent / "kits"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float = 3.3
    mim_scale: float = 1.0


@dataclass(frozen=True)
class Case:
    """A kit corner at one supply."""

    corner: str
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:g}v"


class Kit:
    def __init__(self, data):
        self.data = data
        self.name = data["name"]
        self.devices = data["devices"]
        self.corners = [Corner(**entry) for entry in data["corners"]]

    def model(self, kind):
        return self.devices[kind]["model"]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ClassquareError(f"kit {self.name} has no corner {name!r}; it has {', '.join(c.name for c in self.corners)}")

    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ClassquareError("PDK_ROOT is not set; it must name the folder that holds the process kits")
        if not Path(root, self.data["pdk"]).is_dir():
            raise ClassquareError(f"PDK_ROOT={root} has no {self.data['pdk']} folder for kit {self.name}")
        return root

    def expand(self, text):
        return text.replace("$PDK_ROOT", self.pdk_root())

    def library(self, corner, mismatch=False):
        """The .lib line that loads the models of a corner."""
        suffix = self.data["models"]["mismatch_suffix"] if mismatch else ""
        return f".lib {self.expand(self.data['models']['library'])} {corner.section}{suffix}"

    def spiceinit(self):
        return "\n".join(self.data["models"]["spiceinit"]) + "\n"

    def mim_capacitance(self, w, l, corner=None):
        """A MIM capacitor's value, typical or at the passive models of a corner."""
        mim = self.devices["mim"]
        scale = corner.mim_scale if corner else 1.0
        return scale * mim["area_ff_per_um2"] * 1e-15 * (w + mim["grow_um"]) * (l + mim["grow_um"])


def names():
    return sorted(path.stem for path in KITS.glob("*.toml"))


def load(name):
    path = KITS / f"{name}.toml"
    if not path.is_file():
        raise ClassquareError(f"unknown kit {name!r}; the kits are: {', '.join(names())}")
    try:
        return Kit(tomllib.loads(path.read_text()))
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ClassquareError(f"kit file {path} is garbled: {error}") from None
