import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import device, ngspice, sizing
from ..errors import ClassquareError
from ..markdown import table
from ..points import diode
from ..sizing import CELLS, Capacitor, Device, Sizing
from . import squarer

CELL = "bias"
VIEWS = ("bias", "bias_loads")
IBIAS_UA = 0.25
# feeds are of the kit's least width, so that a feed unit carries the least current
FEED_WIDTH = 0.42
# every REFN line carries one feed unit, the least the cell makes without a tie-off
REFN_FEEDS = 1
CAPACITOR_SIDE = 5
# drain voltages of the loads in the multiplier, where the cells fix them only loosely
LOAD_VDS = 1.0
# lowest squarer output node at 3.0 V: with an ideal memory the five gate cases gave at most 0.25 % at 1.9 V
# (doc/bias.md, the law against the node)
NODE_FLOOR = 1.9
MARGIN = squarer.MARGIN
VDDS = (3.0, 3.3, 3.6)
# supply per uA of the squarer's whole zero-input current Io = 2 io (the architecture's supply section)
SUPPLY_PER_IO = 1.55
SPREAD_LIMIT_UA = 0.3
MOST_FEEDS = 24
VREF_LENGTHS = (4, 8, 12, 16)
LINES = ("BIASN", "BIASP", "BIASQ", "VREF", "REFN1", "REFP1", "REFN2", "REFP2")
LOAD_OF = {"BIASN": "BIASN", "BIASP": "BIASP", "BIASQ": "BIASQ", "REFN1": "REFN", "REFN2": "REFN", "REFP1": "REFP", "REFP2": "REFP"}
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 7
# block supply that scales with BIASN: the squarer's amplifier and holder (0.15 uA each, the holder's mirrored
# by k too), two memory amplifiers, the steering holder's standing current (its 0.5 uA row) and the generator's
# two ramps; with BIASP, the two memory amplifier loads
BIASN_SUPPLY_UA = 0.15 * 1.5 + 0.15 + 0.3 + 0.5 + 0.3
BIASP_SUPPLY_UA = 0.3
VREF_WIDEST = 20.0


@dataclass(frozen=True)
class Targets:
    """What the bias cell must give, read from the sizing files of the cells that it feeds."""

    replica_ua: float
    iamp_ua: float
    vhold: float
    io_ua: float
    loads: dict


def targets(kit, squarer_sizing=None, memory_sizing=None):
    """The lines' currents and the held node from designs/KIT/squarer.toml, and each line's load device."""
    folder = Path("designs") / kit.name
    chosen = squarer_sizing or sizing.load(folder / "squarer.toml", kit)
    memory = memory_sizing or sizing.load(folder / "memory_cell.toml", kit)
    d, m = chosen.devices, memory.devices
    loads = {"BIASN": m["mrl"], "BIASP": m["mal"], "BIASQ": d["mb"], "REFN": m["mrn"], "REFP": m["mrp"], "mhs": d["mhs"],
             "mhl": d["mhl"]}
    return Targets(chosen.bias["io_ua"] / d["m1"].count, chosen.bias["iamp_ua"], chosen.bias["vhold"], chosen.bias["io_ua"], loads)


class Corner:
    """The bias cell and the devices that its lines drive at one corner and supply, by the fitted device model."""

    def __init__(self, kit, models, chosen, loads, corner, vdd):
        self.kit, self.chosen, self.corner, self.vdd = kit, chosen, corner, vdd
        self.units = {name: models.transistor(entry.kind, entry.w, entry.l, corner) for name, entry in chosen.devices.items()}
        self.counts = {name: entry.count for name, entry in chosen.devices.items()}
        self.loads = {name: models.transistor(entry.kind, entry.w, entry.l, corner) for name, entry in loads.items()}

    def feed_p(self, name, line):
        """Current of the PMOS feed name into an NMOS line at line volts."""
        return self.counts[name] * self.units[name].current(self.biasq, 0.0, self.vdd - line)

    def feed_n(self, name, line):
        return self.counts[name] * self.units[name].current(self.master, 0.0, line)

    def nmos_line(self, feed, name):
        line = 1.0
        for _ in range(6):
            current = self.feed_p(feed, line)
            line = diode(self.units[name], current)
        return line, current

    def pmos_line(self, feed, name):
        vsg = 1.2
        for _ in range(6):
            current = self.feed_n(feed, self.vdd - vsg)
            vsg = diode(self.units[name], current)
        return vsg, current

    def solve(self, v2=None):
        """{line: (gate voltage, current in its load A)}, the squarer's node, and the cell's supply by leg (A)."""
        ibias = self.chosen.bias["ibias_ua"] * 1e-6
        self.biasq = diode(self.units["dq"], ibias)
        mb_vsd = self.vdd - v2 if v2 is not None else LOAD_VDS
        lines = {"BIASQ": (self.vdd - self.biasq, self.loads["BIASQ"].current(self.biasq, 0.0, mb_vsd))}
        self.master = 1.0
        for _ in range(6):
            fed = self.feed_p("pfm", self.master)
            self.master = diode(self.units["nm"], fed / self.counts["nm"])
        legs = {"IBIAS": ibias, "BIASN": fed}
        lines["BIASN"] = (self.master, self.loads["BIASN"].current(self.master, 0.0, LOAD_VDS))
        for line, feed, name, load in (("REFN1", "pfr1", "dn1", "REFN"), ("REFN2", "pfr2", "dn2", "REFN")):
            vgs, current = self.nmos_line(feed, name)
            legs[line] = current
            lines[line] = (vgs, self.loads[load].current(vgs, 0.0, LOAD_VDS))
        for line, feed, name, load in (("BIASP", "nsp", "dp", "BIASP"), ("REFP1", "nsr1", "dp1", "REFP"), ("REFP2", "nsr2", "dp2", "REFP")):
            vsg, current = self.pmos_line(feed, name)
            legs[line] = current
            lines[line] = (self.vdd - vsg, self.loads[load].current(vsg, 0.0, LOAD_VDS))

        # VREF and the squarer's node that mhs holds over it
        vref = self.vdd - 2.0
        for _ in range(8):
            current = self.feed_n("nsv", vref)
            top = self.vdd - diode(self.units["vn"], current)
            vref = top - diode(self.units["vp"], current, self.vdd - top)
        legs["VREF"] = current
        hold = self.loads["mhl"].current(lines["BIASN"][0], 0.0, LOAD_VDS)
        node = top
        for _ in range(8):
            node = vref + self.loads["mhs"].vgs(hold, self.vdd - node, 1.0)
        lines["VREF"] = (vref, 0.0)
        return {"lines": lines, "node": node, "top": top, "legs": legs, "supply": sum(legs.values())}


def derived(chosen):
    """The loads view's devices and the needs of the squarer's node, from the sizing files of the fed cells."""
    from .. import kit as kits

    kit = kits.load(chosen.kit)
    models = device.load(kit)
    squarer_sizing = sizing.load(Path("designs") / kit.name / "squarer.toml", kit)
    goal = targets(kit, squarer_sizing)
    mi_need, mhs_need = needs(kit, models, chosen, goal, squarer_sizing)
    values = squarer.derived(squarer_sizing)
    return {"loads": goal.loads, "load_vds": LOAD_VDS, "vload": squarer_sizing.bias["vload"], "k": f"{values['k']:g}",
            "r3": f"{values['r3']:g}", "iamp": f"{squarer_sizing.bias['iamp_ua']:g}", "node_floor": NODE_FLOOR,
            "mi_need": f"{mi_need:.3f}", "mhs_need": f"{mhs_need:.3f}"}


def needs(kit, models, chosen, goal, squarer_sizing):
    """The least VSD (V) that mi and mhs need over the kit's corners and supplies: VDSAT and the margin."""
    mi, mhs = 0.0, 0.0
    for solution in predict(kit, models, chosen, goal, squarer_sizing).values():
        mi, mhs = max(mi, solution["vdsat"]["mi"]), max(mhs, solution["vdsat"]["mhs"])
    return mi + MARGIN, mhs + MARGIN


def cases(kit):
    return [(corner, vdd) for corner in kit.corners for vdd in VDDS]


def node_window(kit, models, squarer_sizing, node, corner, vdd):
    """((least mi margin, least mhs margin, node less the floor) in V, {device: largest VDSAT}) with the squarer's
    node at node, over the input sums -4, 0 and +4 uA."""
    held = Sizing(squarer_sizing.kit, squarer_sizing.cell, squarer_sizing.devices, squarer_sizing.capacitors,
                  {**squarer_sizing.bias, "vhold": node})
    cell = squarer.Corner(kit, models, held, squarer.Case(corner.name, vdd))
    points = [cell.solve(total * 1e-6)["points"] for total in (-4, 0, 4)]
    least = {name: min(point[name].margin for point in points) for name in ("mi", "mhs")}
    vdsat = {name: max(point[name].vdsat for point in points) for name in ("mi", "mhs")}
    return (least["mi"], least["mhs"], node - NODE_FLOOR), vdsat


def predict(kit, models, chosen, goal, squarer_sizing):
    """{(corner, vdd): solution with the node's margins} over the kit's corners at 3.0, 3.3 and 3.6 V."""
    found = {}
    for corner, vdd in cases(kit):
        v2 = squarer.Corner(kit, models, squarer_sizing, squarer.Case(corner.name, vdd)).v2
        solution = Corner(kit, models, chosen, goal.loads, corner, vdd).solve(v2)
        try:
            solution["window"], solution["vdsat"] = node_window(kit, models, squarer_sizing, solution["node"], corner, vdd)
        except ClassquareError:
            solution["window"], solution["vdsat"] = (-math.inf, -math.inf, solution["node"] - NODE_FLOOR), {"mi": math.inf, "mhs": math.inf}
        found[(corner.name, vdd)] = solution
    return found


def window_holds(window):
    mi, mhs, floor = window
    return mi >= MARGIN and mhs >= MARGIN and floor >= 0


def build(kit, values):
    """A bias sizing from {device: (w, l, count)}, its capacitor and the lines' currents (uA)."""
    rules = CELLS[CELL]["devices"]
    devices = {name: Device(name, kind, *values["devices"][name][:2], role, values["devices"][name][2])
               for name, (kind, role) in rules.items()}
    capacitors = {"cv": Capacitor("cv", CAPACITOR_SIDE, CAPACITOR_SIDE, CELLS[CELL]["capacitors"]["cv"])}
    return Sizing(kit.name, CELL, devices, capacitors, dict(values["bias"]))


def diode_width(models, kind, length, current, vgs, corner, low=FEED_WIDTH, high=60.0):
    """The width on the grid whose diode carries current at vgs; below the kit's least width, that width."""
    def excess(width):
        return diode(models.transistor(kind, width, length, corner), current) - vgs

    if excess(low) <= 0:
        return low
    if excess(high) > 0:
        raise ClassquareError(f"{CELL}: no {kind} diode of length {length:g} um up to {high:g} um wide carries "
                              f"{current * 1e6:.3g} uA at {vgs:.3f} V")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return round(round(high / sizing.GRID) * sizing.GRID, 2)


def least_width(kit, models, kind, length):
    fitted = [entry["w"] for entry in models.entries if entry["kind"] == kind and math.isclose(entry["l"], length)]
    return kit.devices[kind]["min_w"] if fitted else math.inf


def line_diode(kit, models, kind, length, feed_current, load, target, corner, feeds=1):
    """(width, feeds) of a line's diode: the fewest feed units whose diode is no narrower than least_width."""
    vgs = load.vgs(target, 0.0, LOAD_VDS)
    for count in range(feeds, MOST_FEEDS + 1):
        width = diode_width(models, kind, length, count * feed_current, vgs, corner)
        if width >= least_width(kit, models, kind, length):
            return width, count
    raise ClassquareError(f"{CELL}: no feed of up to {MOST_FEEDS} units sets a {kind} line at {target * 1e6:.3g} uA")


def size(kit, models=None, nets=None, squarer_sizing=None, memory_sizing=None, folder=Path("build") / "references"):
    """The bias sizing for the squarer's io and held node and the memory instances' net references (uA), which the
    reference budget gives unless nets names them."""
    models = models or device.load(kit)
    squarer_sizing = squarer_sizing or sizing.load(Path("designs") / kit.name / "squarer.toml", kit)
    goal = targets(kit, squarer_sizing, memory_sizing)
    tt, vdd = kit.corner("tt"), 3.3
    ibias = IBIAS_UA * 1e-6
    load = {name: models.transistor(entry.kind, entry.w, entry.l, tt) for name, entry in goal.loads.items()}
    mb = goal.loads["BIASQ"]

    # BIASQ diode at mb's length on IBIAS
    v2 = squarer.Corner(kit, models, squarer_sizing, squarer.Case("tt", vdd)).v2
    vsg_q = load["BIASQ"].vgs(goal.replica_ua * 1e-6, 0.0, vdd - v2)
    values = {"dq": (diode_width(models, "pmos", mb.l, ibias, vsg_q, tt), mb.l, 1),
              "ps": (FEED_WIDTH, kit.devices["pmos"]["min_l"], 1)}

    # BIASN, the NMOS master, on one PMOS feed of BIASQ's length, so that their ratio holds over the corners; the
    # feeds on BIASN have its length
    feed_p = ("pmos", FEED_WIDTH, mb.l)
    feed_n = ("nmos", FEED_WIDTH, goal.loads["BIASN"].l)
    feed_r = ("pmos", FEED_WIDTH, goal.loads["BIASP"].l)
    values["pfm"] = (*feed_p[1:], 1)
    p_unit = models.transistor("pmos", *feed_p[1:], tt).current(vsg_q, 0.0, vdd - 1.0)
    vgs_n = load["BIASN"].vgs(goal.iamp_ua * 1e-6, 0.0, LOAD_VDS)
    # BIASN's diode is MASTER_UNITS of the NMOS feed, so that every feed's ratio to it is a ratio of counts
    unit = diode_width(models, "nmos", feed_n[2], p_unit / MASTER_UNITS, vgs_n, tt)
    feed_n = ("nmos", unit, feed_n[2])
    values["nm"] = (*feed_n[1:], MASTER_UNITS)
    n_unit = p_unit / MASTER_UNITS
    for name in NMOS_FEEDS:
        values[name] = (*feed_n[1:], 1)

    # REFN lines on the feeds of BIASP's length, where their share of the supply is least; a diode of mrn's size
    refn = goal.loads["REFN"]
    r_unit = models.transistor("pmos", *feed_r[1:], tt).current(vsg_q, 0.0, vdd - 1.0)
    for index in (1, 2):
        values[f"dn{index}"] = (refn.w, refn.l, 1)
        values[f"pfr{index}"] = (*feed_r[1:], REFN_FEEDS)
    iref_n = load["REFN"].current(diode(models.transistor("nmos", refn.w, refn.l, tt), REFN_FEEDS * r_unit), 0.0, LOAD_VDS)
    found = None
    if nets is None:
        from .. import references

        found = references.budget(kit, models, round(iref_n * 1e6, 4), folder)
        if found.chosen[2] is None:
            raise ClassquareError(f"{CELL}: cell 2's write misses its budget at the rule's own reference")
        nets = found.chosen

    # PMOS lines on the feeds on BIASN
    width, count = line_diode(kit, models, "pmos", goal.loads["BIASP"].l, n_unit, load["BIASP"], goal.iamp_ua * 1e-6, tt)
    values["dp"], values["nsp"] = (width, goal.loads["BIASP"].l, 1), (*feed_n[1:], count)
    refp = goal.loads["REFP"]
    for index in (1, 2):
        target = iref_n + nets[index] * 1e-6
        width, count = line_diode(kit, models, "pmos", refp.l, n_unit, load["REFP"], target, tt)
        values[f"dp{index}"], values[f"nsr{index}"] = (width, refp.l, 1), (*feed_n[1:], count)

    # VREF: vp at mhs's current density, vn putting the node at the squarer's held node at tt and 3.3 V
    mhs = goal.loads["mhs"]
    feeds = next(count for count in range(1, MOST_FEEDS + 1)
                 if mhs.w * count * n_unit / (goal.iamp_ua * 1e-6) >= least_width(kit, models, "pmos", mhs.l))
    values["vp"] = (round(mhs.w * feeds * n_unit / (goal.iamp_ua * 1e-6), 2), mhs.l, 1)
    values["nsv"] = (*feed_n[1:], feeds)
    bias = {"ibias_ua": IBIAS_UA, "iamp_ua": goal.iamp_ua, "replica_ua": goal.replica_ua, "iref_n1_ua": 1.0,
            "iref_p1_ua": 1.0, "iref_n2_ua": 1.0, "iref_p2_ua": 1.0, "idd_ua": 1.0}
    candidates = []
    for length in VREF_LENGTHS:
        def node(width):
            trial = build(kit, {"devices": {**values, "vn": (width, length, 1)}, "bias": bias})
            return Corner(kit, models, trial, goal.loads, tt, vdd).solve(v2)["node"]

        # a wider vn has the smaller VGS, so the node rises with its width
        low, high = FEED_WIDTH, VREF_WIDEST
        if node(low) > goal.vhold or node(high) < goal.vhold:
            continue
        for _ in range(30):
            middle = (low + high) / 2
            low, high = (middle, high) if node(middle) < goal.vhold else (low, middle)
        for width in {round(math.floor(low / sizing.GRID) * sizing.GRID, 2), round(math.ceil(high / sizing.GRID) * sizing.GRID, 2)}:
            candidates.append((abs(node(width) - goal.vhold), width, length))
    chosen = None
    for _, width, length in sorted(candidates)[:20]:
        trial = build(kit, {"devices": {**values, "vn": (width, length, 1)}, "bias": bias})
        if all(window_holds(solution["window"]) for solution in predict(kit, models, trial, goal, squarer_sizing).values()):
            chosen = trial
            break
    if chosen is None:
        raise ClassquareError(f"{CELL}: no VREF diode near the held node {goal.vhold:g} V keeps the squarer's node window at every case")

    # the diodes trimmed in ngspice, and the lines' currents that it found as the sizing's record
    chosen, found_ua = trim(kit, chosen, goal, v2, nets, Path(folder).parent / "trim")
    chosen.bias.update({"iamp_ua": round(found_ua["BIASN"], 4), "replica_ua": round(found_ua["BIASQ"], 4),
                        "iref_n1_ua": round(found_ua["REFN1"], 4), "iref_p1_ua": round(found_ua["REFP1"], 4),
                        "iref_n2_ua": round(found_ua["REFN2"], 4), "iref_p2_ua": round(found_ua["REFP2"], 4),
                        "idd_ua": round(found_ua["IDD"], 4)})
    if found_ua["IDD"] > SUPPLY_UA:
        raise ClassquareError(f"{CELL}: the cell draws {found_ua['IDD']:.3f} uA, over its {SUPPLY_UA:g} uA in the supply table")
    chosen.header = "\n".join([
        f"generated by `classquare size --kit {kit.name} --cell {CELL}`; do not edit",
        f"hand equations on the fitted device model in designs/{kit.name}/devices.toml, for io = {goal.io_ua:g} uA and the "
        f"held node {goal.vhold:g} V of designs/{kit.name}/squarer.toml, and net references of {nets[1]:g} and {nets[2]:g} uA "
        "from the reference budget",
    ])
    chosen.budget = found
    return chosen


def mismatch_deck(kit, text, samples):
    """Copies of the bias cell, each on its own ideal IBIAS, for the spread of its lines' voltages."""
    corner = kit.corner("tt")
    lines = [f"bias cell, {samples} mismatch samples", kit.library(corner, mismatch=True), f".temp {corner.temp:g}", text,
             "vdd vdd 0 3.3"]
    for index in range(samples):
        lines += [f"i{index} ib{index} 0 {IBIAS_UA:g}u",
                  f"x{index} ib{index} vdd 0 " + " ".join(f"{line.lower()}{index}" for line in LINES) + " bias"]
    probes = [f"v({line.lower()}{index})" for index in range(samples) for line in LINES]
    lines += [".control", "op", "wrdata mismatch.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_spreads(kit, models, chosen, goal, folder, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """{line: (sigma of its voltage V, sigma of its load's current, 3-sigma supply spread uA)} at tt and 3.3 V."""
    from .. import render

    text = render.texts(kit, chosen)["bias"]
    ngspice.run(kit, mismatch_deck(kit, text, samples), folder, "mismatch", init=(f"set rndseed={seed}",))
    try:
        data = np.loadtxt(Path(folder) / "mismatch.dat", ndmin=2).ravel()[1::2]
    except (OSError, ValueError) as error:
        raise ClassquareError(f"{CELL}: the mismatch run in {folder} is unreadable: {error}") from None
    if len(data) != samples * len(LINES):
        raise ClassquareError(f"{CELL}: the mismatch run in {folder} gave {len(data)} values for {samples * len(LINES)}")
    voltages = data.reshape(samples, len(LINES))
    tt = kit.corner("tt")
    solution = Corner(kit, models, chosen, goal.loads, tt, 3.3).solve()
    found = {}
    for index, line in enumerate(LINES):
        sigma = float(np.std(voltages[:, index], ddof=1))
        if line == "VREF":
            found[line] = (sigma, math.nan, 0.0)
            continue
        load = models.transistor(goal.loads[LOAD_OF[line]].kind, goal.loads[LOAD_OF[line]].w, goal.loads[LOAD_OF[line]].l, tt)
        gate, current = solution["lines"][line]
        vgs = gate if load.kind == "nmos" else 3.3 - gate
        relative = load.gm_over_id(vgs, 0.0, LOAD_VDS) * sigma
        found[line] = (sigma, relative, 3 * relative * supply_following(line, goal, current))
    return found


def supply_following(line, goal, current):
    """uA of block supply that moves with each unit of relative error in a line's current."""
    if line == "BIASQ":
        return 2 * goal.io_ua * SUPPLY_PER_IO
    if line == "BIASN":
        return BIASN_SUPPLY_UA
    if line == "BIASP":
        return BIASP_SUPPLY_UA
    if line.startswith("REFP"):
        return current * 1e6
    return 0.0


def report(kit, chosen, models=None, folder="build/report/bias"):
    """The design report of a sized bias cell: lines, the squarer's node, supply by leg, mismatch and references."""
    from .. import references

    models = models or device.load(kit)
    squarer_sizing = sizing.load(Path("designs") / kit.name / "squarer.toml", kit)
    goal = targets(kit, squarer_sizing)
    found = predict(kit, models, chosen, goal, squarer_sizing)
    d = chosen.devices
    lines = [f"<!-- generated by `classquare size --kit {kit.name} --cell {CELL}` from designs/{kit.name}/{CELL}.toml, "
             f"squarer.toml, memory_cell.toml and devices.toml -->", f"# {CELL} on {kit.name}: design report", "",
             f"IBIAS ({IBIAS_UA:g} uA) runs through the BIASQ diode ({d['dq'].w:g}/{d['dq'].l:g} um), which sets mb's "
             f"{goal.replica_ua:.4g} uA for io = {goal.io_ua:g} uA. PMOS feeds of {d['pfm'].w:g}/{d['pfm'].l:g} um on BIASQ and "
             f"NMOS feeds of {d['nm'].w:g}/{d['nm'].l:g} um on the master give every other line. VREF is VDD less one VGS of "
             f"vn ({d['vn'].w:g}/{d['vn'].l:g} um) and one VSG of vp, so the squarer's node sits at VDD less VGS(vn), "
             f"{goal.vhold:g} V at tt and 3.3 V.", "", "## Lines", "",
             "Current in each line's load (uA) at 3.3 V by the fitted device model and by ngspice (the sizing's trim deck, "
             "each line's load at a typical drain voltage and mb at the squarer's V2). The diodes were trimmed in ngspice "
             "at tt, because the model reads mirrors between unlike geometries up to about 25 % apart.", ""]
    corners = [corner.name for corner in kit.corners]
    measured = {}
    for corner in kit.corners:
        v2 = squarer.Corner(kit, models, squarer_sizing, squarer.Case(corner.name, 3.3)).v2
        measured[corner.name] = measure(kit, chosen, goal, v2, corner, Path(folder) / "lines" / corner.name)
    rows = []
    for line in ("BIASN", "BIASP", "BIASQ", "REFN1", "REFP1", "REFN2", "REFP2"):
        load = goal.loads[LOAD_OF[line]]
        rows.append([line, f"{load.w:g}/{load.l:g}"] + [f"{found[(name, 3.3)]['lines'][line][1] * 1e6:.4f} / "
                                                       f"{measured[name][line]:.4f}" for name in corners])
    rows.append(["VDD current", ""] + [f"{found[(name, 3.3)]['supply'] * 1e6:.3f} / {measured[name]['IDD']:.3f}" for name in corners])
    lines += table(["Line", "Load W/L (um)", *(f"{name}, model / ngspice" for name in corners)], rows)
    lines += ["", "## The squarer's node", "",
              f"The node, and the VDS margins of mi and mhs over the input sums -4, 0 and +4 uA (mV), against "
              f"{MARGIN * 1e3:.0f} mV; the law's floor is {NODE_FLOOR:g} V.", ""]
    rows = []
    for (name, vdd), solution in found.items():
        mi, mhs, floor = solution["window"]
        rows.append([name, f"{vdd:g}", f"{solution['lines']['VREF'][0]:.3f}", f"{solution['node']:.3f}", f"{mi * 1e3:.0f}",
                     f"{mhs * 1e3:.0f}", f"{floor * 1e3:.0f}"])
    lines += table(["Corner", "VDD (V)", "VREF (V)", "Node (V)", "mi (mV)", "mhs (mV)", "Over the floor (mV)"], rows)

    tt = found[("tt", 3.3)]
    lines += ["", "## Supply", "", f"VDD current of the cell by leg at tt and 3.3 V (uA) by the fitted device model. The supply "
              f"table takes {chosen.bias['idd_ua']:.3f} uA, the largest that ngspice found over the kit's corners at 3.3 V, and "
              f"the cell's row holds it to {SUPPLY_UA:g} uA.", ""]
    lines += table(["Leg", "uA"], [[leg, f"{current * 1e6:.4f}"] for leg, current in tt["legs"].items()]
                   + [["total", f"{tt['supply'] * 1e6:.3f}"]])

    spreads = line_spreads(kit, models, chosen, goal, Path(folder) / "mismatch")
    lines += ["", "## Mismatch", "",
              f"Sigma of each line's voltage over {MISMATCH_SAMPLES} samples of the kit's mismatch models (seed {MISMATCH_SEED}, "
              "tt, ideal IBIAS), the sigma that it gives its load's current (gm/ID of the load times the voltage's sigma, "
              "the load's own mismatch left out), and the block supply that moves by three sigma.", ""]
    lines += table(["Line", "Voltage sigma (mV)", "Current sigma (%)", "Three-sigma supply (uA)"],
                   [[line, f"{sigma * 1e3:.2f}", "" if math.isnan(relative) else f"{relative * 100:.2f}", f"{spread:.3f}"]
                    for line, (sigma, relative, spread) in spreads.items()])
    biasq = spreads["BIASQ"][2]
    lines += ["", f"BIASQ's leg gives {biasq:.2f} uA at three sigma against the {SPREAD_LIMIT_UA:g} uA that the supply allows it "
              f"({'met' if biasq <= SPREAD_LIMIT_UA else 'not met'})."]
    found = getattr(chosen, "budget", None) or references.budget(kit, models, chosen.bias["iref_n2_ua"], Path(folder) / "references")
    lines += ["", "## Reference budget", "",
              "Each instance's net reference (REFP less REFN) is the least on the grid that keeps its memory transistor "
              f"{100 * references.CUT_OFF_SHARE:.0f} % above cut-off, every device of the cell {MARGIN * 1e3:.0f} mV from "
              f"saturation, and the gate settled: {references.FIRST_COUNT} time constants of C1 and C2 within the generator's "
              f"shortest first sub-phase ({references.FIRST * 1e9:.0f} ns) and {references.LEAD_COUNT} of C1 within its "
              f"shortest S2 lead ({references.LEAD * 1e9:.0f} ns). Cell 2's is then cut in steps while its write in a "
              f"transient from RESET_N at {references.CORNER} and {100 * references.DUTY:.0f} % duty keeps the first product "
              f"within {references.HISTORY_LIMIT * 1e9:g} nA of the same point repeated and every product within "
              f"{references.WRITE_BUDGET * 1e9:g} nA of the run at the rule's figure.", "", "Currents that each instance "
              "writes over the 5x5 grid, from the squarer's law.", ""]
    lines += references.range_rows(found.ranges)
    lines += ["", "The rule at its figure for each instance.", ""] + references.rule_rows(list(found.rules.values()))
    lines += ["", "Cell 2's steps in the transient.", ""] + references.step_rows(found.steps)
    lines += ["", "Chosen references.", ""] + references.chosen_rows(found)
    return "\n".join(lines) + "\n"


# ngspice trim of the lines' diodes
TRIM_ROUNDS = 12
TRIM_TOLERANCE = 0.01
# line: (diode, load, ammeter)
TRIMMED = {"BIASQ": ("dq", "BIASQ"), "BIASN": ("nm", "BIASN"), "BIASP": ("dp", "BIASP"), "REFP1": ("dp1", "REFP"),
           "REFP2": ("dp2", "REFP")}
MASTER_UNITS = 2
# the cell's own VDD current in the supply table, IBIAS included, which its row holds at every corner
SUPPLY_UA = 1.25
SUPPLY_ROW_CORNER = "ff_cold"
NMOS_FEEDS = ("nsp", "nsr1", "nsr2", "nsv")
FEED_OF = {"BIASN": "pfm", "BIASP": "nsp", "REFP1": "nsr1", "REFP2": "nsr2"}
MEASURED = {**TRIMMED, "REFN1": (None, "REFN"), "REFN2": (None, "REFN")}


def trim_deck(kit, chosen, goal, v2, corner, vdd=3.3):
    """The bias cell on an ideal IBIAS with one load on each trimmed line, its drain on an ammeter."""
    from .. import render

    lines = [f"bias cell trim at {corner.name}", kit.library(corner), f".temp {corner.temp:g}", render.texts(kit, chosen)["bias"],
             f"vdd vdd 0 {vdd:g}", "vcell vdd cell 0", f"ibias ibias 0 {IBIAS_UA:g}u",
             "xdut ibias cell 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias"]
    for line, (_, load) in MEASURED.items():
        device_ = goal.loads[load]
        drain = v2 if line == "BIASQ" else (LOAD_VDS if device_.kind == "nmos" else vdd - LOAD_VDS)
        rail = "0" if device_.kind == "nmos" else "vdd"
        lines += [f"xl{line.lower()} d{line.lower()} {line.lower()} {rail} {rail} {kit.model(device_.kind)} w={device_.w:g} l={device_.l:g}",
                  f"va{line.lower()} d{line.lower()} 0 {drain:.4f}"]
    lines += [".control", "op", "wrdata trim.dat " + " ".join(f"i(va{line.lower()})" for line in MEASURED) + " i(vcell)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit, chosen, goal, v2, corner, folder):
    """{line: uA in its load} of the trim deck at one corner and 3.3 V."""
    ngspice.run(kit, trim_deck(kit, chosen, goal, v2, corner), folder, "trim")
    try:
        data = np.loadtxt(Path(folder) / "trim.dat", ndmin=2).ravel()[1::2]
    except (OSError, ValueError) as error:
        raise ClassquareError(f"{CELL}: the trim in {folder} is unreadable: {error}") from None
    if len(data) != len(MEASURED) + 1:
        raise ClassquareError(f"{CELL}: the trim in {folder} gave {len(data)} currents for {len(MEASURED) + 1}")
    return {line: abs(value) * 1e6 for line, value in zip((*MEASURED, "IDD"), data)}


def trim(kit, chosen, goal, v2, nets, folder):
    """The sizing with each trimmed line's diode widened or narrowed until its load carries its target in ngspice
    at tt and 3.3 V, within TRIM_TOLERANCE, and {line: uA} as found. REFP's target is the REFN found plus the net
    reference, raised until the least net over the kit's corners keeps the net reference. The fitted model reads
    mirrors between unlike geometries up to about 25 % apart, which the trim takes out."""
    raised = dict(nets)
    for _ in range(3):
        for round_ in range(TRIM_ROUNDS):
            found = measure(kit, chosen, goal, v2, kit.corner("tt"), Path(folder) / f"round{round_}")
            goals = {"BIASQ": goal.replica_ua, "BIASN": goal.iamp_ua, "BIASP": goal.iamp_ua,
                     "REFP1": found["REFN1"] + raised[1], "REFP2": found["REFN2"] + raised[2]}
            # a narrow diode moves by more than the tolerance in one grid step, so it is held to its step
            if all(abs(found[line] / goals[line] - 1) <= max(TRIM_TOLERANCE, sizing.GRID / chosen.devices[name].w)
                   for line, (name, _) in TRIMMED.items()):
                break
            devices = dict(chosen.devices)
            for line, (name, _) in TRIMMED.items():
                entry = devices[name]
                width = round(entry.w * found[line] / goals[line], 2)
                feed = FEED_OF.get(line)
                if width < kit.devices[entry.kind]["min_w"] and feed:
                    # the diode can't narrow further, so the line gets one more feed unit
                    more = devices[feed]
                    devices[feed] = Device(feed, more.kind, more.w, more.l, more.role, more.count + 1)
                    width = round(entry.w * (more.count + 1) / more.count, 2)
                devices[name] = Device(name, entry.kind, max(kit.devices[entry.kind]["min_w"], width), entry.l, entry.role, entry.count)
            for name in NMOS_FEEDS:
                entry = devices[name]
                devices[name] = Device(name, entry.kind, devices["nm"].w, entry.l, entry.role, entry.count)
            chosen = Sizing(chosen.kit, chosen.cell, devices, chosen.capacitors, chosen.bias, chosen.header, chosen.path)
        else:
            raise ClassquareError(f"{CELL}: the lines' diodes did not trim to {100 * TRIM_TOLERANCE:g} % in {TRIM_ROUNDS} rounds")

        # the net references at the other corners, and the cell's largest supply
        short, found["IDD"] = 1.0, 0.0
        for corner in kit.corners:
            there = measure(kit, chosen, goal, v2, corner, Path(folder) / corner.name)
            found["IDD"] = max(found["IDD"], there["IDD"])
            for index in (1, 2):
                if raised[index] > 0:
                    short = min(short, (there[f"REFP{index}"] - there[f"REFN{index}"]) / nets[index])
        if short >= 1 - TRIM_TOLERANCE:
            return chosen, found
        raised = {index: value / short * (1 + TRIM_TOLERANCE) for index, value in raised.items()}
    raise ClassquareError(f"{CELL}: the net references stay short at a corner after three raises")
