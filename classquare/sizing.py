import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import ClassquareError

GRID = 0.01

# device name: (kind, role)
CELLS = {
    "memory_cell": {
        "devices": {
            "mm": ("nmos", "memory transistor"),
            "mc": ("nmos", "cascode"),
            "ma": ("nmos", "cascode amplifier"),
            "mal": ("pmos", "amplifier load"),
            "mrn": ("nmos", "sink reference"),
            "mrp": ("pmos", "source reference"),
            "mrc": ("pmos", "source reference cascode"),
            "mra": ("pmos", "source reference amplifier"),
            "mrl": ("nmos", "source reference amplifier load"),
            "s1": ("nmos", "switch S1"),
            "s2": ("nmos", "dummy switch S2"),
        },
        "capacitors": {"c1": "C1 on the gate", "c2": "C2 on the dummy switch"},
        "bias": ("iref_p_ua", "iref_n_ua", "iamp_ua", "vout"),
        "equal": (("s1", "s2"),),
    },
    "squarer": {
        "devices": {
            "m1": ("nmos", "squarer M1, diode on the input node"),
            "m2": ("nmos", "squarer M2, bulk on its source in an isolated p-well"),
            "m3": ("nmos", "squarer M3, the parabola's shift"),
            "ra": ("nmos", "V2 replica of one unit of M1"),
            "rb": ("nmos", "V2 replica of one unit of M2, in an isolated p-well"),
            "mb": ("pmos", "squarer bias device, the source that feeds the replica"),
            "mi": ("pmos", "mirror input"),
            "mhs": ("pmos", "mirror input holder, sense"),
            "mhl": ("nmos", "mirror input holder, load"),
            "mo": ("pmos", "ratio-k mirror output"),
            "mc": ("pmos", "output cascode"),
            "ma": ("pmos", "output cascode amplifier"),
            "ml": ("nmos", "output cascode amplifier load"),
        },
        "capacitors": {"cg": "compensation of the holder's loop on the mirror gate"},
        "bias": ("io_ua", "iamp_ua", "vhold", "vload"),
        # M3, the replica and the k output are built from the units of M1, M2 and the mirror input, so that
        # r3 and k are ratios of counts; the holder's load equals the amplifier's load on BIASN
        "equal": (("m1", "ra"), ("m1", "m3"), ("m2", "rb"), ("mi", "mo"), ("ml", "mhl")),
    },
    "output": {
        "devices": {
            "mon": ("nmos", "output gate, NMOS half"),
            "mop": ("pmos", "output gate, PMOS half"),
            "m2n": ("nmos", "memory cell 2 gate, NMOS half"),
            "m2p": ("pmos", "memory cell 2 gate, PMOS half"),
        },
        "capacitors": {},
        "bias": ("vout", "vlow", "vhigh"),
    },
    "phases": {
        "devices": {
            "ln": ("nmos", "logic NMOS"),
            "lp": ("pmos", "logic PMOS"),
            "cn": ("nmos", "CLK input inverter, NMOS"),
            "cp": ("pmos", "CLK input inverter, PMOS"),
            "wn": ("nmos", "ramp sense device's load on BIASN"),
            "wp": ("pmos", "ramp sense PMOS"),
            "st": ("nmos", "late clock ramp sink, units in series"),
            "sd": ("nmos", "S2 delay ramp sink, units in series"),
        },
        "capacitors": {"ct": "late clock ramp", "cd": "S2 delay ramp"},
        # order: the option of the input order (thesis Table 4), 4 is Ix, 0, Iy, Ix+Iy
        "bias": ("order", "iramp_ua", "first_need_us", "lead_need_us"),
    },
    "bias": {
        "devices": {
            "dq": ("pmos", "BIASQ diode, carrying IBIAS"),
            "ps": ("pmos", "pass device from BIASQ to IBIAS"),
            "pfm": ("pmos", "feed of BIASN"),
            "nm": ("nmos", "BIASN diode, the NMOS master"),
            "pfr1": ("pmos", "feed of REFN1"),
            "dn1": ("nmos", "REFN1 diode"),
            "pfr2": ("pmos", "feed of REFN2"),
            "dn2": ("nmos", "REFN2 diode"),
            "nsp": ("nmos", "feed of BIASP"),
            "dp": ("pmos", "BIASP diode"),
            "nsr1": ("nmos", "feed of REFP1"),
            "dp1": ("pmos", "REFP1 diode"),
            "nsr2": ("nmos", "feed of REFP2"),
            "dp2": ("pmos", "REFP2 diode"),
            "vn": ("nmos", "VREF's diode under VDD, in an isolated p-well"),
            "vp": ("pmos", "VREF's replica of the squarer's mhs"),
            "nsv": ("nmos", "feed of VREF"),
        },
        "capacitors": {"cv": "VREF to VDD"},
        # line currents in the device that each line drives at tt (uA), and the cell's largest VDD current
        "bias": ("ibias_ua", "iamp_ua", "replica_ua", "iref_n1_ua", "iref_p1_ua", "iref_n2_ua", "iref_p2_ua", "idd_ua"),
        # the feeds of the REFN lines are units of one device, and those on BIASN units of its diode
        "equal": (("pfr1", "pfr2"), ("nm", "nsp"), ("nm", "nsr1"), ("nm", "nsr2"), ("nm", "nsv")),
    },
    "multiplier": {
        # the top cell has no devices of its own: it wires the cells, each sized in its own file
        "devices": {},
        "capacitors": {},
        # order: the input order (thesis Table 4), which the phase generator's sizing must name too; vout: where
        # the benches hold IOUT, at the centre of the summing node's window
        "bias": ("order", "vout"),
    },
    "steering": {
        "devices": {
            "sxi": ("nmos", "switch from IX to IN"),
            "sxd": ("nmos", "switch from IX to the dump node"),
            "syi": ("nmos", "switch from IY to IN"),
            "syd": ("nmos", "switch from IY to the dump node"),
            "rps": ("nmos", "reference sink on BIASN"),
            "rp1": ("pmos", "PMOS reference diode, unit of the PMOS sources and of mp"),
            "rp2": ("pmos", "PMOS reference diode, replica of mcp"),
            "rns": ("pmos", "feed of the NMOS reference"),
            "rn1": ("nmos", "NMOS reference diode, unit of mfn and of mn"),
            "rn2": ("nmos", "NMOS reference diode, replica of mcn"),
            "mt": ("pmos", "amplifier tail"),
            "mpi": ("pmos", "amplifier input on IN"),
            "mpd": ("pmos", "amplifier input on the dump node"),
            "mnd": ("nmos", "amplifier mirror diode"),
            "mnm": ("nmos", "amplifier mirror output"),
            "mfp": ("pmos", "class-AB control source"),
            "mfn": ("nmos", "class-AB control sink"),
            "mcp": ("pmos", "class-AB control, PMOS"),
            "mcn": ("nmos", "class-AB control, NMOS"),
            "mp": ("pmos", "holder output source"),
            "mn": ("nmos", "holder output sink"),
        },
        "capacitors": {"ccn": "Miller capacitor from the dump node to gn", "ccp": "Miller capacitor from the dump node to gp",
                       "cd": "dump node to VSS"},
        "bias": ("iamp_ua",),
        # the sources, the sink and the outputs are units of the two reference diodes, and the class-AB control
        # matches the second diode of each stack, so that the standing current is a ratio of counts
        "equal": (("sxi", "sxd"), ("sxi", "syi"), ("sxi", "syd"), ("mpi", "mpd"), ("mnd", "mnm"), ("rp1", "rns"),
                  ("rp1", "mt"), ("rp1", "mfp"), ("rp1", "mp"), ("rn1", "mfn"), ("rn1", "mn"), ("rp2", "mcp"), ("rn2", "mcn")),
    },
}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    role: str = ""
    count: int = 1


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    role: str = ""


class Sizing:
    def __init__(self, kit, cell, devices, capacitors, bias, header="", path=None):
        self.kit, self.cell, self.header, self.path = kit, cell, header, path
        self.devices, self.capacitors, self.bias = devices, capacitors, bias

    def __getitem__(self, name):
        return self.devices.get(name) or self.capacitors[name]

    def to_toml(self):
        lines = [f"# {line}" if line else "#" for line in self.header.split("\n")] if self.header else []
        lines += [f'kit = "{self.kit}"', f'cell = "{self.cell}"', ""]
        for device in self.devices.values():
            lines += [f"[devices.{device.name}]", f'kind = "{device.kind}"', f'role = "{device.role}"',
                      f"w = {device.w:g}", f"l = {device.l:g}"]
            lines += [f"count = {device.count}", ""] if device.count != 1 else [""]
        for capacitor in self.capacitors.values():
            lines += [f"[capacitors.{capacitor.name}]", f'role = "{capacitor.role}"', f"w = {capacitor.w:g}", f"l = {capacitor.l:g}", ""]
        lines += ["[bias]", *(f"{key} = {value:g}" for key, value in self.bias.items())]
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.to_toml())


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ClassquareError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def parse(text, kit, path="<text>"):
    """A Sizing from TOML text, checked against the cell's device list and the kit's least sizes."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ClassquareError(f"sizing file {path} is not valid TOML: {error}") from None
    cell = data.get("cell")
    if cell not in CELLS:
        raise ClassquareError(f"sizing file {path}: cell {cell!r} is not one of {', '.join(CELLS)}")
    if data.get("kit") != kit.name:
        raise ClassquareError(f"sizing file {path} is for kit {data.get('kit')!r}, not {kit.name}")
    wanted = CELLS[cell]
    devices, capacitors = {}, {}
    given = data.get("devices", {})
    if not isinstance(given, dict) or set(given) != set(wanted["devices"]):
        missing = sorted(set(wanted["devices"]) - set(given if isinstance(given, dict) else ()))
        extra = sorted(set(given if isinstance(given, dict) else ()) - set(wanted["devices"]))
        raise ClassquareError(f"sizing file {path}: devices missing {missing or 'none'}, unknown {extra or 'none'}")
    for name, (kind, role) in wanted["devices"].items():
        entry = given[name]
        if not isinstance(entry, dict) or entry.get("kind") != kind:
            raise ClassquareError(f"sizing file {path}: device {name} must have kind = \"{kind}\"")
        w, l = (_number(entry.get(key), f"sizing file {path}: devices.{name}.{key}") for key in ("w", "l"))
        rule = kit.devices[kind]
        if w < rule["min_w"] - 1e-9 or l < rule["min_l"] - 1e-9:
            raise ClassquareError(f"sizing file {path}: device {name} is {w:g}/{l:g} um, under the kit's least {rule['min_w']:g}/{rule['min_l']:g} um")
        # the layout draws to 0.01 um, and a size off that grid would be drawn more than LVS's 1 % away
        for key, value in (("w", w), ("l", l)):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ClassquareError(f"sizing file {path}: devices.{name}.{key} = {value:g} um is not on the {GRID:g} um grid")
        count = entry.get("count", 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ClassquareError(f"sizing file {path}: devices.{name}.count must be a whole number of at least 1, not {count!r}")
        devices[name] = Device(name, kind, w, l, role, count)
    given = data.get("capacitors", {})
    for name, role in wanted["capacitors"].items():
        entry = given.get(name) if isinstance(given, dict) else None
        if not isinstance(entry, dict):
            raise ClassquareError(f"sizing file {path}: capacitor {name} is missing")
        w, l = (_number(entry.get(key), f"sizing file {path}: capacitors.{name}.{key}") for key in ("w", "l"))
        mim = kit.devices["mim"]
        if not mim["min_side"] <= min(w, l) <= max(w, l) <= mim["max_side"]:
            raise ClassquareError(f"sizing file {path}: capacitor {name} sides must lie within {mim['min_side']:g} to {mim['max_side']:g} um")
        capacitors[name] = Capacitor(name, w, l, role)
    bias = data.get("bias", {})
    if not isinstance(bias, dict) or set(bias) != set(wanted["bias"]):
        raise ClassquareError(f"sizing file {path}: [bias] must hold exactly {', '.join(wanted['bias'])}")
    bias = {key: _number(bias[key], f"sizing file {path}: bias.{key}") for key in wanted["bias"]}
    for one, other in wanted.get("equal", ()):
        if (devices[one].w, devices[one].l) != (devices[other].w, devices[other].l):
            raise ClassquareError(f"sizing file {path}: {other} must equal {one} in W and L")
    header = "\n".join(line[1:].strip() for line in text.split("\n") if line.startswith("#"))
    return Sizing(kit.name, cell, devices, capacitors, bias, header, path)


def load(path, kit):
    path = Path(path)
    if not path.is_file():
        raise ClassquareError(f"sizing file {path} does not exist; run `classquare size --kit {kit.name}` to make it")
    return parse(path.read_text(), kit, path)
