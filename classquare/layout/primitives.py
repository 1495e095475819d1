import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import ClassquareError
from . import sky130 as rules
from .sky130 import snap

VIAGATE = 50
# cell edge, device spacing along a row, and diffusion to the row's tap
EDGE = 0.6
DEVICE_GAP = 0.6
TAP_TO_PMOS = rules.HV_DIFF_TO_TAP + 0.03
NMOS_TO_TAP = rules.HV_NDIFF_TO_PTAP + 0.03
TAP_HEIGHT = 0.5
STUB_WIDTH = 0.17
TRACK_WIDTH = 0.28
VIA_MERGE = 0.3
VIA1_PAD = rules.VIA_SIZE[1] / 2 + sum(rules.VIA_ABOVE[1])
VIA2_PAD = rules.VIA_SIZE[2] / 2 + sum(rules.VIA_BELOW[2])
STRIP_OVERLAP = 0.1

# isolated p-wells over deep n-well
WELL_DIFF_MARGIN = 0.5
WELL_POLY_MARGIN = 0.3
WELL_TAP_MARGIN = 0.3
TRACK_TO_RING = 0.5
RING_STRAP = 0.29

MAGIC_TIMEOUT = 300
MAGIC_COMPLAINTS = re.compile(r"^(?:Unrecognized layer.*|.*couldn't be read|Must specify name.*|Error.*)$", re.M)


def size(value):
    # sizes go to 0.01 um, so that their halves lie on the grid
    return round(value / 0.01) * 0.01


def check_least(kit, name, device):
    least = kit.devices[device.kind]
    if device.w < least["min_w"] - 1e-9 or device.l < least["min_l"] - 1e-9:
        raise ClassquareError(f"device {name} is {device.w:g}/{device.l:g} um, under the kit's least {least['min_w']:g}/{least['min_l']:g} um")


def checked_devices(kit, sizing, terminals):
    """(name, device, drain, gate, source) of every device, once the sizing holds exactly these and none is too small."""
    if set(sizing.devices) != set(terminals):
        raise ClassquareError(f"the layout needs exactly the devices {', '.join(terminals)}; the sizing has {', '.join(sizing.devices)}")
    for name, (drain, gate, source) in terminals.items():
        device = sizing.devices[name]
        check_least(kit, name, device)
        yield name, device, drain, gate, source


def check_mim(kit, name, capacitor):
    mim = kit.devices["mim"]
    if not mim["min_side"] <= min(capacitor.w, capacitor.l) <= max(capacitor.w, capacitor.l) <= mim["max_side"]:
        raise ClassquareError(f"capacitor {name} is {capacitor.w:g} x {capacitor.l:g} um, outside the kit's {mim['min_side']:g} to {mim['max_side']:g} um")


@dataclass
class Transistor:
    """A device from the kit's generator, centred on (x, y), with its gate contacts along one edge."""
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    x: float = 0.0
    y: float = 0.0
    contact_on_top: bool = True

    @property
    def pitch(self):
        return self.l + 2 * rules.GATE_TO_STRIP

    @property
    def half_width(self):
        return self.fingers * self.pitch / 2 + rules.DIFF_EXTENSION - rules.GATE_TO_STRIP

    @property
    def poly_contact(self):
        """Diffusion edge to the centre of the gate contact, which the pfet generator sets further out."""
        return rules.PFET_GATE_TO_POLY_CONTACT if self.kind == "pmos" else rules.GATE_TO_POLY_CONTACT

    @property
    def top(self):
        return self.y + self.w / 2

    @property
    def bottom(self):
        return self.y - self.w / 2

    @property
    def gate_pad(self):
        reach = self.w / 2 + self.poly_contact
        return self.y + reach if self.contact_on_top else self.y - reach

    @property
    def gate_pad_half(self):
        mcon = max(rules.CONTACT, (self.l - 2 * rules.POLY_SURROUND) * VIAGATE / 100)
        return mcon / 2 + rules.GATE_M1_OVERHANG

    @property
    def origin(self):
        # the generator centres the poly and its contacts on the cell's origin
        shift = rules.PFET_CENTRE_SHIFT if self.kind == "pmos" else rules.NFET_CENTRE_SHIFT
        return self.x, self.y + shift if self.contact_on_top else self.y - shift

    def strips(self):
        return [(self.x + (j - self.fingers / 2) * self.pitch, self.drain if j % 2 == 0 else self.source)
                for j in range(self.fingers + 1)]

    def gates(self):
        return [self.x + (j + 0.5 - self.fingers / 2) * self.pitch for j in range(self.fingers)]

    def parameters(self):
        # gate contacts on one side only, with a short mcon so that the strips' stubs pass beside it
        top = self.contact_on_top
        return {"w": self.w, "l": self.l, "nf": self.fingers, "guard": 0, "topc": int(top), "botc": int(not top),
                "viagate": VIAGATE}


@dataclass
class Capacitor:
    name: str
    w: float
    l: float
    net: str
    x: float = 0.0
    y: float = 0.0

    @property
    def left(self):
        return self.x - self.w / 2

    @property
    def right(self):
        return self.x + self.w / 2

    @property
    def bottom(self):
        return self.y - self.l / 2

    @property
    def top(self):
        return self.y + self.l / 2

    @property
    def origin(self):
        # the generator centres the cell with its bottom plate contact on the right
        return self.x + (rules.CAP_CONTACT_REACH - rules.CAP_PLATE_MARGIN) / 2, self.y

    @property
    def reach(self):
        """Left and right ends of the bottom plate with its contact."""
        return self.left - rules.CAP_PLATE_MARGIN, self.right + rules.CAP_CONTACT_REACH


class Script:
    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def rect(self, layer, x0, y0, x1, y1):
        self.add(f"rect {layer} {snap(min(x0, x1))} {snap(min(y0, y1))} {snap(max(x0, x1))} {snap(max(y0, y1))}")

    def around(self, layer, x, y, half_x, half_y):
        x, y = snap(x), snap(y)
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, level, x, y, reach=0.0):
        """A via at (x, y), or a row of them out to x + reach, with its metals stretched along x."""
        x, y, reach = snap(x), snap(y), snap(reach)
        half = rules.VIA_SIZE[level] / 2
        self.rect(rules.VIA[level], x - half, y - half, x + reach + half, y + half)
        for metal, (every, axis) in ((level, rules.VIA_BELOW[level]), (level + 1, rules.VIA_ABOVE[level])):
            self.rect(rules.METAL[metal], x - half - every - axis, y - half - every, x + reach + half + every + axis, y + half + every)

    def vias(self, xs, y):
        """Vias from metal1 to metal2 along y; those that would stand closer than their spacing become one row."""
        xs = sorted(xs)
        first = xs[0]
        for x, following in zip(xs, xs[1:] + [math.inf]):
            if following - x > rules.VIA_SIZE[1] + VIA_MERGE:
                self.via(1, first, y, x - first)
                first = following


def tap(script, diffusion, contact, left, right, bottom, rail, height=TAP_HEIGHT):
    """A tap strip with its contacts and local interconnect, under a metal1 rail from rail[0] to rail[1]."""
    middle = bottom + height / 2
    half = rules.CONTACT / 2
    inset = rules.TAP_ENCLOSES_CONTACT + 0.03
    script.rect(diffusion, left, bottom, right, bottom + height)
    script.rect(contact, left + inset, middle - half, right - inset, middle + half)
    script.rect(rules.LI, left + inset - rules.LI_ENCLOSES_CONTACT, middle - half, right - inset + rules.LI_ENCLOSES_CONTACT, middle + half)
    script.rect(rules.MCON, left + inset, middle - half, right - inset, middle + half)
    script.rect(rules.METAL[1], rail[0], bottom, rail[1], bottom + height)



def draw_stub(script, x, y0, y1, width=STUB_WIDTH):
    script.rect(rules.METAL[1], x - width / 2, y0, x + width / 2, y1)


def draw_well(script, well):
    """Deep n-well under an isolated p-well, the kit's n-well ring strapped on metal1, and a p-tap along the
    well's top on the units' bulk; well has left, bottom, right and top of the deep n-well, tap, units and bulk."""
    script.add(f"isolate {snap(well.left)} {snap(well.bottom)} {snap(well.right)} {snap(well.top)}")
    half = rules.CONTACT / 2
    left, right = well.left - rules.RING_TAP, well.right + rules.RING_TAP
    bottom, top = well.bottom - rules.RING_TAP, well.top + rules.RING_TAP

    # the bottom side stays bare, as the units' stubs cross it on metal1
    strap = RING_STRAP / 2
    for x in (left, right):
        script.rect(rules.MCON, x - half, well.bottom + rules.RING_TAP_END, x + half, well.top - rules.RING_TAP_END)
        script.rect(rules.METAL[1], x - strap, bottom - strap, x + strap, top + strap)
    script.rect(rules.MCON, well.left + rules.RING_TAP_END, top - half, well.right - rules.RING_TAP_END, top + half)
    script.rect(rules.METAL[1], left - strap, top - strap, right + strap, top + strap)

    # p-tap across the well, with the bulk's strips up to it
    inner_left = well.left + rules.RING_INSIDE + WELL_TAP_MARGIN
    inner_right = well.right - rules.RING_INSIDE - WELL_TAP_MARGIN
    tap(script, rules.PTAP, rules.PTAP_CONTACT, inner_left, inner_right, well.tap, (inner_left, inner_right))
    for unit in well.units:
        for x, net in unit.strips():
            if net == well.bulk:
                draw_stub(script, x, unit.top - STRIP_OVERLAP, well.tap + TAP_HEIGHT / 2)


def draw_channel(script, channel):
    """Every net's track in a routing channel, with the stubs that reach it and their vias."""
    for net, y in channel.tracks.items():
        low, high = channel.spans[net]
        script.rect(rules.METAL[2], low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        xs = []
        for stub in channel.stubs:
            if stub.net == net:
                draw_stub(script, stub.x, stub.y, y)
                xs.append(stub.x)
        script.vias(xs, y)


def tcl_dict(values):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in values.items())


def generators(kit):
    """The kit's Magic generator of each device kind, by the name that the device proc takes."""
    return {kind: proc.removesuffix("_draw") for kind, proc in kit.data["magic"].items() if proc.endswith("_draw")}


PROCS = """\
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc device {cell generator parameters} {
    set parameters [dict merge [${generator}_defaults] $parameters]
    cellname create $cell
    load $cell
    if {[catch {${generator}_draw $parameters} problem]} { error "$cell: $problem" }
    property library [namespace qualifiers $generator]
    property gencell [namespace tail $generator]
    property parameters $parameters
}

proc place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

proc pin {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}
"""


# The kit's proc reads the box in Magic's default units and draws nothing once a script has switched them
# to microns, so no script may do that.
ISOLATE = """
proc isolate {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::mvdeep_nwell_draw
}
"""


def program(script, gds, procs=""):
    """The Magic Tcl that draws the script's lines into one cell, writes every .mag and the GDS, and quits."""
    body = "\n".join(f"    {line}" for line in script.lines)
    return (f"drc off\ncrashbackups stop\n\n{PROCS}{procs}\nproc build {{}} {{\n{body}\n"
            f"    select top cell\n    writeall force\n    gds write {gds}\n}}\n\n"
            'if {[catch build problem]} { puts "classquare: $problem" } else { puts "classquare: layout written" }\n'
            "quit -noprompt\n")


def run_magic(kit, folder, script, cell):
    rc = Path(kit.expand(kit.data["magic"]["rc"]))
    if not rc.is_file():
        raise ClassquareError(f"kit {kit.name} has no Magic start-up file at {rc}")
    log = folder / f"{cell}.log"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise ClassquareError("magic is not on PATH; it is needed to draw the layout") from None
    except subprocess.TimeoutExpired:
        raise ClassquareError(f"magic did not finish {script} within {MAGIC_TIMEOUT} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)

    # Magic reports a bad layer or a missing cell and goes on, so its output is read as well as its ending
    complaints = [line for line in text.splitlines() if line.startswith("classquare:") and "layout written" not in line]
    complaints += MAGIC_COMPLAINTS.findall(text)
    if done.returncode != 0 or complaints or "classquare: layout written" not in done.stdout:
        reason = complaints[0].removeprefix("classquare: ") if complaints else f"exit status {done.returncode}"
        raise ClassquareError(f"magic failed on {script}: {reason}; see {log}")


def make(kit, cell, text, out_root):
    """Run the cell's Magic script and return the paths of the script, the .mag files and the GDS."""
    folder = Path(out_root) / kit.name / "layout"
    gds = Path(out_root) / kit.name / "gds" / f"{cell}.gds"

    # magic works in a folder of its own, so a failed run leaves the last good layout in place
    staging = folder.with_name(f"layout.{cell}.new")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    script = staging / f"{cell}.tcl"
    script.write_text(text)
    run_magic(kit, staging, script, cell)
    for path in (staging / f"{cell}.mag", staging / gds.name):
        if not path.is_file():
            raise ClassquareError(f"magic ran but did not write {path}")

    folder.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{cell}_*.mag"):
        old.unlink()
    for path in staging.iterdir():
        path.replace((gds if path.name == gds.name else folder / path.name))
    staging.rmdir()
    return [folder / script.name, folder / f"{cell}.mag", *sorted(folder.glob(f"{cell}_*.mag")), gds]
