import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .errors import ClassquareError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
PARAMETERS = ("vt0", "gamma", "phi", "n0", "kp", "theta", "sigma", "lam", "ve", "sat_offset", "sat_slope", "sat_curve")
STEP = 1e-4


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def evaluate(params, w, l, temp, vgs, vsb, vds):
    """Drain current and saturation voltage in the device's own sense (positive for either type)."""
    vt0, gamma, phi, n0, kp, theta, sigma, lam, ve, sat_offset, sat_slope, sat_curve = params
    ut = thermal_voltage(temp)
    vgs, vsb, vds = (np.asarray(value, dtype=float) for value in (vgs, vsb, vds))
    # forward body bias is clamped short of the pole of the square root
    vsb = np.maximum(vsb, -0.9 * phi)
    vt = vt0 + gamma * (np.sqrt(phi + vsb) - math.sqrt(phi)) - sigma * vds

    # the slope factor falls as the channel inverts, so it is refined twice from the overdrive
    n = 1 + (n0 - 1) * np.sqrt(phi / (phi + vsb))
    for _ in range(2):
        overdrive = 2 * ut * np.logaddexp(0.0, (vgs - vt) / (2 * n * ut))
        n = 1 + (n0 - 1) * np.sqrt(phi / (phi + vsb + overdrive))

    pinch = (vgs - vt) / n
    forward = np.logaddexp(0.0, pinch / (2 * ut)) ** 2
    reverse = np.logaddexp(0.0, (pinch - vds) / (2 * ut)) ** 2
    overdrive = 2 * ut * np.sqrt(forward)
    beyond = 2 * ut * np.logaddexp(0.0, (vds - overdrive) / (2 * ut))
    modulation = 1 + lam * ve * np.log1p(beyond / ve)
    specific = 2 * n * kp * (w / l) * ut**2
    current = specific * (forward - reverse) * modulation / (1 + theta * overdrive)
    vdsat = sat_offset * ut + sat_slope * overdrive + sat_curve * overdrive**2
    return current, vdsat


def small_signal(params, w, l, temp, vgs, vsb, vds):
    """(ID, gm, gds, VDSAT) over arrays of bias points, the conductances by central differences."""
    current, vdsat = evaluate(params, w, l, temp, vgs, vsb, vds)
    gm = (evaluate(params, w, l, temp, vgs + STEP, vsb, vds)[0] - evaluate(params, w, l, temp, vgs - STEP, vsb, vds)[0]) / (2 * STEP)
    gds = (evaluate(params, w, l, temp, vgs, vsb, vds + STEP)[0] - evaluate(params, w, l, temp, vgs, vsb, vds - STEP)[0]) / (2 * STEP)
    return current, gm, gds, vdsat


@dataclass(frozen=True)
class Transistor:
    """One fitted device at one corner, scaled to width w. Voltages are VGS, VSB and VDS for NMOS and VSG, VBS and VSD for PMOS."""

    kind: str
    w: float
    l: float
    corner: str
    temp: float
    params: tuple
    fitted_w: float
    id_rms_pct: float
    gm_rms_pct: float
    gm_max_pct: float

    def current(self, vgs, vsb, vds):
        return float(evaluate(self.params, self.w, self.l, self.temp, vgs, vsb, vds)[0])

    def vdsat(self, vgs, vsb, vds=1.0):
        return float(evaluate(self.params, self.w, self.l, self.temp, vgs, vsb, vds)[1])

    def gm(self, vgs, vsb, vds):
        return (self.current(vgs + STEP, vsb, vds) - self.current(vgs - STEP, vsb, vds)) / (2 * STEP)

    def gds(self, vgs, vsb, vds):
        return (self.current(vgs, vsb, vds + STEP) - self.current(vgs, vsb, vds - STEP)) / (2 * STEP)

    def gmb(self, vgs, vsb, vds):
        # the bulk moving up by dv lowers VSB by dv at fixed VGS and VDS
        return (self.current(vgs, vsb - STEP, vds) - self.current(vgs, vsb + STEP, vds)) / (2 * STEP)

    def vt(self, vsb, vds=0.0):
        vt0, gamma, phi = self.params[:3]
        return vt0 + gamma * (math.sqrt(phi + vsb) - math.sqrt(phi)) - self.params[PARAMETERS.index("sigma")] * vds

    def vgs(self, current, vsb, vds):
        """The VGS at which the device carries current (A) at the given VSB and VDS."""
        if current <= 0:
            raise ClassquareError(f"{self.kind} {self.w:g}/{self.l:g}: no VGS gives a current of {current:g} A")
        if vds <= 0:
            raise ClassquareError(f"{self.kind} {self.w:g}/{self.l:g} at {self.corner}: a VDS of {vds:.3g} V carries no current")

        def excess(vgs):
            value = self.current(vgs, vsb, vds)
            return math.log(value) - math.log(current) if value > 0 else -math.inf

        low, high = -1.0, 5.0
        if excess(low) > 0 or excess(high) < 0:
            raise ClassquareError(f"{self.kind} {self.w:g}/{self.l:g} at {self.corner}: {current:g} A lies outside VGS {low:g} to {high:g} V")
        return brentq(excess, low, high, xtol=1e-7)

    def gm_over_id(self, vgs, vsb, vds):
        return self.gm(vgs, vsb, vds) / self.current(vgs, vsb, vds)

    def at_terminals(self, vd, vg, vs, vb):
        """(VGS, VSB, VDS) in the device's own sense from node voltages."""
        sign = 1 if self.kind == "nmos" else -1
        return sign * (vg - vs), sign * (vs - vb), sign * (vd - vs)

    def current_at(self, vd, vg, vs, vb):
        return self.current(*self.at_terminals(vd, vg, vs, vb))


class Models:
    def __init__(self, kit_name, entries, path):
        self.kit_name, self.entries, self.path = kit_name, entries, path

    def lengths(self, kind):
        return sorted({entry["l"] for entry in self.entries if entry["kind"] == kind})

    def transistor(self, kind, w, l, corner):
        """The device of this kind, width and length at a kit corner (a Corner or its name)."""
        name = corner if isinstance(corner, str) else corner.name
        candidates = [entry for entry in self.entries
                      if entry["kind"] == kind and entry["corner"] == name and math.isclose(entry["l"], l, rel_tol=1e-6)]
        if not candidates:
            lengths = ", ".join(f"{value:g}" for value in self.lengths(kind)) or "none"
            raise ClassquareError(f"{self.path} has no {kind} of length {l:g} um at corner {name}; the lengths are {lengths}")
        entry = min(candidates, key=lambda entry: (abs(math.log(entry["w"] / w)), entry["w"]))
        return Transistor(kind, w, l, name, entry["temp"], tuple(entry[key] for key in PARAMETERS), entry["w"],
                          entry["id_rms_pct"], entry["gm_rms_pct"], entry["gm_max_pct"])


def parse(text, path):
    try:
        data = tomllib.loads(text)
        entries = data["device"]
        if not isinstance(entries, list) or not entries:
            raise KeyError("device")
        checked = []
        for entry in entries:
            if entry["kind"] not in ("nmos", "pmos") or not isinstance(entry["corner"], str):
                raise ValueError(f"device entry {entry.get('kind')!r} at {entry.get('corner')!r}")
            numbers = {key: float(entry[key]) for key in ("w", "l", "temp", *PARAMETERS)}
            numbers.update({key: float(entry["accuracy"][key]) for key in ("id_rms_pct", "gm_rms_pct", "gm_max_pct")})
            if not all(math.isfinite(value) for value in numbers.values()) or min(numbers["w"], numbers["l"], numbers["kp"], numbers["phi"]) <= 0:
                raise ValueError(f"{entry['kind']} {entry.get('w')}/{entry.get('l')} at {entry['corner']} has a value out of range")
            checked.append({"kind": entry["kind"], "corner": entry["corner"], **numbers})
        kit_name = data["kit"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ClassquareError(f"device file {path} is garbled ({type(error).__name__}: {error}); run `classquare characterise` to remake it") from None
    return Models(kit_name, checked, path)


def load(kit, path=None):
    path = Path(path) if path else Path("designs") / kit.name / "devices.toml"
    if not path.is_file():
        raise ClassquareError(f"device file {path} does not exist; run `classquare characterise --kit {kit.name}` to make it")
    models = parse(path.read_text(), path)
    if models.kit_name != kit.name:
        raise ClassquareError(f"device file {path} is for kit {models.kit_name!r}, not {kit.name}")
    missing = [corner.name for corner in kit.corners if not any(entry["corner"] == corner.name for entry in models.entries)]
    if missing:
        raise ClassquareError(f"device file {path} has no devices at corner {', '.join(missing)}")
    return models
