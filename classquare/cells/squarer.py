import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import equations, ngspice, refit, render, supply
from ..errors import ClassquareError
from ..kit import Case
from ..markdown import table
from ..points import diode, place
from ..sizing import CELLS, Capacitor, Device, Sizing

CELL = "squarer"
VIEWS = ("squarer", "squarer_parameters", "squarer_sizing")
# the sizing and study decks take the cell with its ideal bias, which no bench includes
SIZING_VIEWS = ("squarer", "squarer_sizing")



# the three locked corners, and ss at -40 C at 3.0 and 3.3 V
CASES = (Case("tt", 3.3), Case("ss_hot", 3.3), Case("ff_cold", 3.3), Case("ss_cold", 3.0), Case("ss_cold", 3.3))
GATE_PCT = 0.5
COLD_GATE_PCT = 0.6
FULL_SCALE_NA = 200.0
SUMS = refit.SUMS


def derived(chosen):
    """Mirror ratio k, M3's ratio r3 and the replica's current (uA) of a squarer sizing."""
    d = chosen.devices
    return {"k": d["mo"].count / d["mi"].count, "r3": d["m3"].count / d["m1"].count,
            "replica_ua": chosen.bias["io_ua"] / d["m1"].count}


def batch_deck(kit, sizings, case):
    """One deck that sweeps the input of every sizing over the nine sums at one case."""
    corner = kit.corner(case.corner)
    loads = {chosen.bias["vload"] for chosen in sizings}
    if len(loads) != 1:
        raise ClassquareError("a batch of squarer sizings must share one load voltage")
    lines = [f"squarer batch of {len(sizings)} at {case.name}", kit.library(corner), f".temp {corner.temp:g}",
             f"vdd vdd 0 {case.vdd:g}", "vin control 0 0", f"vload load 0 {loads.pop():g}"]
    for index, chosen in enumerate(sizings):
        texts = render.texts(kit, chosen, name=f"sq{index}")
        for view in SIZING_VIEWS:
            lines += [line for line in texts[view].split("\n") if not line.startswith(".param")]
        lines += [f"xb{index} vdd 0 bq{index} bn{index} vr{index} sq{index}_sizing",
                  f"xs{index} in{index} out{index} vdd 0 bq{index} bn{index} vr{index} sq{index}",
                  f"g{index} 0 in{index} control 0 1e-6", f"vm{index} out{index} load 0"]
    probes = []
    for index in range(len(sizings)):
        probes += [f"i(vm{index})", f"v(xs{index}.v2)", f"v(xs{index}.o)", f"v(in{index})"]
    lines += [".option reltol=1e-5 abstol=1e-14", ".control", "set wr_singlescale", "option numdgt=9",
              f"dc vin {SUMS[0]} {SUMS[-1]} 1", "wrdata sweep.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ClassquareError(f"squarer sweep {path} is unreadable: {error}") from None
    if table.shape != (len(SUMS), 1 + 4 * count):
        raise ClassquareError(f"squarer sweep {path} has shape {table.shape}, not {(len(SUMS), 1 + 4 * count)}")
    return table[:, 1:].reshape(len(SUMS), count, 4).transpose(1, 2, 0)


def simulate(kit, sizings, case, folder):
    """{quantity: array over sizings} at one case; a failed batch is split until the failing sizings are alone."""
    try:
        ngspice.run(kit, batch_deck(kit, sizings, case), folder, "batch")
        data = read_sweep(Path(folder) / "sweep.dat", len(sizings))
    except ClassquareError:
        if len(sizings) == 1:
            return {"outputs": np.full((1, len(SUMS)), np.nan), "v2": np.full(1, np.nan),
                    "node": np.full(1, np.nan), "input": np.full(1, np.nan)}
        half = len(sizings) // 2
        parts = [simulate(kit, sizings[:half], case, Path(folder) / "a"), simulate(kit, sizings[half:], case, Path(folder) / "b")]
        return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    zero = SUMS.index(0)
    return {"outputs": data[:, 0, :], "v2": data[:, 1, zero], "node": data[:, 2, zero], "input": data[:, 3, zero]}


def figures(found):
    outputs = found["outputs"]
    valid = np.all(np.isfinite(outputs), axis=1)
    percent = np.full(len(outputs), np.inf)
    scale = np.full(len(outputs), np.nan)
    if valid.any():
        percent[valid] = refit.nonlinearity(outputs[valid])[0]
        scale[valid] = refit.full_scale(outputs[valid]) * 1e9
    return {"nl_pct": percent, "full_scale_na": scale, "v2": found["v2"], "node": found["node"], "input": found["input"]}


def evaluate(kit, sizings, folder, cases=CASES, workers=len(CASES)):
    """{case name: figures over the sizings}, one ngspice process a case, each in a folder of its own."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {case.name: pool.submit(simulate, kit, sizings, case, folder / case.name) for case in cases}
        return {name: figures(run.result()) for name, run in runs.items()}


MARGIN = 0.1
# M2 and the replica's rb stand in p-wells tied to their sources, so their VSB is zero, while the device model
# keeps the body-effect term for any other bulk
ISOLATED = {"m2", "rb"}


class Corner:
    """The squarer's devices at one case, biased as in its sizing deck, solved by the fitted device model."""

    def __init__(self, kit, models, chosen, case):
        self.kit, self.chosen, self.case = kit, chosen, case
        corner = kit.corner(case.corner)
        d = chosen.devices
        self.units = {name: models.transistor(entry.kind, entry.w, entry.l, corner) for name, entry in d.items()}
        self.counts = {name: entry.count for name, entry in d.items()}
        self.vdd = case.vdd
        bias = chosen.bias
        self.io, self.amplifier = bias["io_ua"] * 1e-6, bias["iamp_ua"] * 1e-6
        self.vhold, self.vload = bias["vhold"], bias["vload"]
        self.k = derived(chosen)["k"]
        self.replica = self.io / self.counts["m1"]
        self.va = diode(self.units["ra"], self.replica)
        self.v2 = self.va + self.diode_over("rb", self.replica, self.va)
        self.biasq = diode(self.units["mb"], self.replica)
        self.biasn = diode(self.units["ml"], self.amplifier)

    def vsb(self, name, source):
        """VSB of an NMOS device whose source sits at source, its bulk on VSS unless it is isolated."""
        return 0.0 if name in ISOLATED else source

    def diode_over(self, name, current, source):
        """VGS of a diode-connected NMOS device whose source sits at source."""
        unit, vsb = self.units[name], self.vsb(name, source)
        vgs = unit.vgs(current, vsb, 1.0)
        for _ in range(10):
            vgs = unit.vgs(current, vsb, vgs)
        return vgs

    def input_node(self, current):
        n1 = self.counts["m1"]
        return diode(self.units["m1"], current / n1)

    def solve(self, current):
        """Currents, nodes and device points of the squarer for an input current into IN."""
        units, counts = self.units, self.counts
        n1 = counts["m1"]

        def excess(i2):
            vin = self.input_node(i2 + current)
            return vin + units["m2"].vgs(i2 / n1, self.vsb("m2", vin), self.vhold - vin) - self.v2

        low = max(0.0, -current) + 1e-9
        high = 3 * self.io + abs(current)
        try:
            i2 = brentq(excess, low, high, xtol=1e-13)
        except ValueError:
            raise ClassquareError(f"{CELL} at {self.case.name}: no operating point for {current * 1e6:+g} uA at the input") from None
        vin = self.input_node(i2 + current)
        i3 = counts["m3"] * units["m3"].current(vin, 0.0, self.vhold)
        squared = i2 + i3
        mirrored = squared + self.amplifier

        # mirror input, holder and k output
        vdd = self.vdd
        vsg = units["mi"].vgs(mirrored / counts["mi"], 0.0, vdd - self.vhold)
        vsg_amplifier = diode(units["ma"], self.amplifier)
        dp = vdd - vsg_amplifier
        output = counts["mo"] * units["mo"].current(vsg, 0.0, vsg_amplifier)
        gate = vdd - vsg
        if self.vhold <= gate:
            raise ClassquareError(f"{CELL} at {self.case.name}: the held node ({self.vhold:g} V) is under the mirror gate "
                                  f"({gate:.3f} V), so mhs can't hold it")
        vsg_sense = units["mhs"].vgs(self.amplifier, vdd - self.vhold, self.vhold - gate)
        if dp <= self.vload:
            raise ClassquareError(f"{CELL} at {self.case.name}: the k output's cascode source ({dp:.3f} V) is under the "
                                  f"load ({self.vload:g} V)")
        fb = dp - units["mc"].vgs(output, vdd - dp, dp - self.vload)

        nodes = {"in": vin, "o": self.vhold, "v2": self.v2, "a": self.va, "g": gate, "dp": dp, "fb": fb,
                 "vref": self.vhold - vsg_sense, "biasq": vdd - self.biasq, "biasn": self.biasn}
        points = {
            "m1": place(units["m1"], vin, 0.0, vin),
            "m2": place(units["m2"], self.v2 - vin, self.vsb("m2", vin), self.vhold - vin),
            "m3": place(units["m3"], vin, 0.0, self.vhold),
            "ra": place(units["ra"], self.va, 0.0, self.va),
            "rb": place(units["rb"], self.v2 - self.va, self.vsb("rb", self.va), self.v2 - self.va),
            "mb": place(units["mb"], self.biasq, 0.0, vdd - self.v2),
            "mi": place(units["mi"], vsg, 0.0, vdd - self.vhold),
            "mhs": place(units["mhs"], vsg_sense, vdd - self.vhold, self.vhold - gate),
            "mhl": place(units["mhl"], self.biasn, 0.0, gate),
            "mo": place(units["mo"], vsg, 0.0, vsg_amplifier),
            "mc": place(units["mc"], dp - fb, vdd - dp, dp - self.vload),
            "ma": place(units["ma"], vsg_amplifier, 0.0, vdd - fb),
            "ml": place(units["ml"], self.biasn, 0.0, fb),
        }
        return {"squared": squared, "i1": i2 + current, "i2": i2, "i3": i3, "mirrored": mirrored, "output": output,
                "nodes": nodes, "points": points}

    def law(self, currents=SUMS):
        """The k output (A) at the given input currents (uA)."""
        return np.array([self.solve(current * 1e-6)["output"] for current in currents])

    def supply(self, current):
        """VDD current of the squarer cell (A) for one input current, by branch."""
        solution = self.solve(current)
        return {"mirror_input": solution["mirrored"], "k_output": solution["output"], "replica": self.replica,
                "amplifier": self.amplifier}


# the supply cap: the multiplier's table (classquare/supply.py) with what extraction adds, at every locked corner,
# held to the supply budget, so that a sizing sees the extracted block (design review, findings 30 and 32)
SUPPLY_CAP_UA = supply.BUDGET_UA
# squarer branches of the table, which a sizing changes; the rest stand as the committed design gives them
SQUARER_BRANCHES = ("squarer_input", "k_output", "replica", "squarer_amplifier")


@dataclass(frozen=True)
class SupplyContext:
    """What the squarer's supply cap takes from the rest of the block: the other cells' sizings, the bias cell's
    lines from ngspice, the measured branches, and the table's rows other than the squarer's at every grid point."""

    loaded: dict
    lines: dict
    measured: dict
    others: dict
    references: dict


def reference_rule(kit, models, chosen, loaded):
    """{instance: net reference (uA)} that the reference budget's rule gives the memory instances for the squarer
    sized as chosen: its law sets the currents that each instance writes."""
    from .. import references

    cells = references.Cells(loaded["memory_cell"], chosen, loaded["output"])
    refn = loaded["bias"].bias["iref_n2_ua"]
    return {instance: verdict.net for instance, verdict in references.rules(kit, models, cells, refn).items()}


def reference_legs(kit, models, loaded):
    """{instance: the bias cell's REFP leg current over its line's current} at tt, by the fitted device model."""
    from . import bias as bias_cell

    tt = kit.corner("tt")
    goal = bias_cell.targets(kit, loaded["squarer"], loaded["memory_cell"])
    v2 = Corner(kit, models, loaded["squarer"], Case("tt", tt.vdd)).v2
    solution = bias_cell.Corner(kit, models, loaded["bias"], goal.loads, tt, tt.vdd).solve(v2)
    return {instance: solution["legs"][f"REFP{instance}"] / solution["lines"][f"REFP{instance}"][1] for instance in (1, 2)}


def reference_cost(kit, models, chosen, context):
    """(added block supply, added bias cell supply) in uA when the squarer sized as chosen moves the memory instances'
    net references from the committed design's: each instance's source reference and the bias cell's leg for it."""
    now, legs = context.references["nets"], context.references["legs"]
    wanted = reference_rule(kit, models, chosen, context.loaded)
    block = sum((wanted[instance] - now[instance]) * (1 + legs[instance]) for instance in now)
    cell = sum((wanted[instance] - now[instance]) * legs[instance] for instance in now)
    return block, cell


def supply_context(kit, models, folder, netlists=None):
    from . import bias as bias_cell
    from . import multiplier

    loaded = multiplier.parts(kit)
    netlists = netlists or Path("build") / kit.name / "netlist"
    lines = supply.bias_lines(kit, supply.LOCKED, Path(folder) / "lines", netlists)
    measured = supply.load_measured(kit)
    others = {}
    for case in supply.LOCKED:
        grid = supply.grid_table(kit, models, loaded, case, measured, lines)
        extra = supply.measured_value(measured, supply.EXTRACTION, case)
        others[case.name] = {point: sum(value for key, value in rows.items() if key not in SQUARER_BRANCHES) + extra
                             for point, rows in grid.items()}
    # the reference budget's rule for the committed squarer, the bias cell's legs for the REFP lines, and the bias
    # cell's largest supply over the locked corners, against which a sizing's change of the references is counted
    references = {"nets": reference_rule(kit, models, loaded["squarer"], loaded), "legs": reference_legs(kit, models, loaded),
                  "bias_ua": max(lines[case.name]["idd_ua"] for case in supply.LOCKED), "bias_limit_ua": bias_cell.SUPPLY_UA}
    return SupplyContext(loaded, lines, measured, others, references)


def supply_table(kit, models, chosen, context):
    """(case, worst grid point, {branch: uA}) of the multiplier's table with the sizing chosen for the squarer and the
    rest of the block as context gives it, the measured extraction branch included, at the locked corner where its
    total is largest."""
    loaded = {**context.loaded, "squarer": chosen}
    found = None
    for case in supply.LOCKED:
        cell = supply.Corner(kit, models, loaded, case, context.lines)
        for point, rest in context.others[case.name].items():
            rows = cell.squarer_branches(*point)
            value = supply.total(rows) + rest
            if found is None or value > found[3]:
                found = (case, point, rows, value)
    case, point, rows, _ = found
    grid = supply.grid_table(kit, models, loaded, case, context.measured, context.lines, [point])
    return case, point, supply.with_extraction({**grid[point], **rows}, context.measured, case)


def cap_of(header):
    """The supply cap (uA) that a sizing file's header names in its generator's command, the budget if none."""
    import re

    found = re.search(r"--cap (\S+?)`", header.split("\n")[0])
    if not found:
        return SUPPLY_CAP_UA
    try:
        return float(found.group(1))
    except ValueError:
        raise ClassquareError(f"{CELL}: the sizing's command names a cap of {found.group(1)!r} uA") from None


def supply_total(rows):
    return supply.total(rows)


def within_cap(rows, cap=SUPPLY_CAP_UA):
    return supply.within_budget(supply_total(rows), cap)


def margins(kit, models, chosen, cases=CASES):
    """{(device, case, input uA): VDS - VDSAT} over the cases and the nine input sums."""
    return margins_at(kit, models, chosen, SUMS, cases)


# optuna sizing
SEED = 7
TRIALS = 240
BATCH = 40
UNITS = 4
LENGTHS = (4, 8, 12, 16)
MIRROR_LENGTHS = (2, 4, 8)
# mb runs at the current density at which the bias cell's BIASQ diode feeds it (the committed 2.2/4 um mb at
# 0.5724 uA, commit 67ac75d), so that the bias cell's least-width feeds on BIASQ keep the currents that its legs
# are sized for: a sizing with mb at 0.19 uA/um made the bias sizing add feed units, and the cell drew 1.62 uA
# against its 1.25 uA row. Its width follows io, and its length is the diode's.
MB_LENGTH = 4
MB_DENSITY_UA_PER_UM = 0.26
# values that follow from others rather than being drawn
DERIVED = ("wb", "lb")
# (mirror input units, k output units)
RATIOS = {"1/3": (3, 1), "1/2": (2, 1), "2/3": (3, 2)}
FIXED = {"mhs": (2, 4), "mhl": (1, 8), "ma": (2, 4), "ml": (1, 8)}
CAPACITOR_SIDE = 3
BIAS = {"iamp_ua": 0.15, "vload": 1.3}
HOLD_RANGE = (1.9, 2.7)
WEAKER_SHARE = 0.15
# from the weaker device's least io (weakest_io, 1.63 uA) to 3 uA
IO_RANGE = (1.6, 3.0)
# the square law reads the multiplier's table about 0.5 uA under the fitted model (the committed sizing at ss and
# 125 C), so its bound on io keeps this much back
LAW_SUPPLY_GUARD_UA = 0.6
# a trial that breaks a constraint scores above every trial that keeps them
PENALTY = 10.0


def mb_width(io):
    """mb's width (um) for io (uA) at the bias cell's BIASQ density, on the 0.05 um step of the study."""
    return round(round(io / UNITS / MB_DENSITY_UA_PER_UM / 0.05) * 0.05, 2)


def weakest_io(largest_input=4.0, share=WEAKER_SHARE):
    """Least io (uA) at which the square law leaves the weaker device share of io at the largest input."""
    # io - Ii/2 + Ii^2/16 io >= share io, a quadratic in io
    a, b, c = 1 - share, -largest_input / 2, largest_input**2 / 16
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def build(kit, values):
    """A squarer sizing from one set of sizing values."""
    rules = CELLS[CELL]["devices"]
    inputs, outputs = RATIOS[values["ratio"]]
    w1, l1 = values["w1"], values["l1"]
    w2 = round(w1 * values["r2"], 2)
    sizes = {"m1": (w1, l1, UNITS), "m2": (w2, l1, UNITS), "m3": (w1, l1, values["n3"]), "ra": (w1, l1, 1),
             "rb": (w2, l1, 1), "mb": (values["wb"], values["lb"], 1), "mi": (values["wi"], values["li"], inputs),
             "mo": (values["wi"], values["li"], outputs), "mc": (values["wc"], 1, 1),
             **{name: (*size, 1) for name, size in FIXED.items()}}
    devices = {name: Device(name, kind, *sizes[name][:2], role, sizes[name][2]) for name, (kind, role) in rules.items()}
    capacitors = {"cg": Capacitor("cg", CAPACITOR_SIDE, CAPACITOR_SIDE, CELLS[CELL]["capacitors"]["cg"])}
    bias = {"io_ua": values["io_ua"], "iamp_ua": BIAS["iamp_ua"], "vhold": values["vhold"], "vload": BIAS["vload"]}
    return Sizing(kit.name, CELL, devices, capacitors, bias)


def io_bounds(r3, k, others, low=IO_RANGE[0], high=IO_RANGE[1], step=0.05, cap=SUPPLY_CAP_UA):
    """(least, largest) io on the grid (uA) for which the square law keeps the supply cap and the full scale."""
    low = max(low, math.ceil(weakest_io() / step - 1e-9) * step)
    fits = [round(low + step * index, 2) for index in range(round((high - low) / step) + 1)]
    fits = [io for io in fits if law_supply_ua(io, r3, k, others) <= cap - LAW_SUPPLY_GUARD_UA
            and law_full_scale_na(io, r3, k) >= FULL_SCALE_NA]
    return (fits[0], fits[-1]) if fits else (low, low)


def suggest(trial, fixed, others, cap=SUPPLY_CAP_UA):
    values = {}

    def pick(name, make):
        values[name] = fixed[name] if name in fixed else make()

    pick("l1", lambda: trial.suggest_categorical("l1", LENGTHS))
    pick("w1", lambda: trial.suggest_float("w1", 0.5, 4.0, step=0.05))
    pick("r2", lambda: trial.suggest_float("r2", 1.0, 1.3, step=0.05))
    pick("n3", lambda: trial.suggest_int("n3", 2, 6))
    pick("ratio", lambda: trial.suggest_categorical("ratio", tuple(RATIOS)))

    # io is drawn inside the square law's bounds for the chosen r3 and k, so that few trials break the cap
    inputs, outputs = RATIOS[values["ratio"]]
    low, high = io_bounds(values["n3"] / UNITS, outputs / inputs, others, cap=cap)
    pick("io_ua", lambda: round((low + (high - low) * trial.suggest_float("io_share", 0.0, 1.0, step=0.05)) / 0.05) * 0.05)
    values["io_ua"] = round(values["io_ua"], 2)
    pick("vhold", lambda: trial.suggest_float("vhold", *HOLD_RANGE, step=0.02))
    pick("wi", lambda: trial.suggest_float("wi", 1.0, 8.0, step=0.25))
    pick("li", lambda: trial.suggest_categorical("li", MIRROR_LENGTHS))
    pick("wb", lambda: mb_width(values["io_ua"]))
    pick("lb", lambda: MB_LENGTH)
    pick("wc", lambda: trial.suggest_float("wc", 4.0, 24.0, step=0.5))
    values["vhold"] = round(values["vhold"], 2)
    return values


def screen(kit, models, chosen, context, cap=SUPPLY_CAP_UA):
    """(passes, penalty, figures) of the hand equations: the supply cap and the VDS margins at the extreme inputs."""
    try:
        _, _, rows = supply_table(kit, models, chosen, context)
        worst = min(margins_at(kit, models, chosen, (-4, 0, 4)).values())
        block, cell = reference_cost(kit, models, chosen, context)
    except (ClassquareError, ValueError):
        return False, 10 * PENALTY, {}
    total = supply_total(rows) + block
    bias_ua = context.references["bias_ua"] + cell
    figures = {"supply_ua": total, "margin_v": worst, "bias_ua": bias_ua}
    excess = (max(total - cap, 0.0) + max(MARGIN - worst, 0.0)
              + max(bias_ua - context.references["bias_limit_ua"], 0.0))
    return excess == 0, PENALTY + excess, figures


def margins_at(kit, models, chosen, sums, cases=CASES):
    """{(device, case, input uA): VDS - VDSAT} over the cases and the given input sums (uA)."""
    found = {}
    for case in cases:
        cell = Corner(kit, models, chosen, case)
        for total in sums:
            for name, point in cell.solve(total * 1e-6)["points"].items():
                found[(name, case.name, total)] = point.margin
    return found


def score(per_case):
    """Worst non-linearity over the cases, with the full-scale floor as a penalty."""
    worst = max(figures["nl_pct"] for figures in per_case.values())
    least = min(figures["full_scale_na"] for figures in per_case.values())
    if not (math.isfinite(worst) and math.isfinite(least)):
        return 10 * PENALTY
    if least < FULL_SCALE_NA:
        return PENALTY + worst + (FULL_SCALE_NA - least) / FULL_SCALE_NA
    return worst


def law_supply_ua(io, r3, k, others, amplifier=BIAS["iamp_ua"]):
    """The supply table's total (uA) with the squarer's branches by the square law, for io in uA; others gives each
    case's rows other than the squarer's at every grid point (SupplyContext.others)."""
    worst = -math.inf
    for rows in others.values():
        for (x, y), rest in rows.items():
            squared = sum(equations.squarer_law(io, r3, supply.routed(x, y, phase)[0]) for phase in supply.PHASES) / len(supply.PHASES)
            worst = max(worst, (1 + k) * (squared + amplifier) + io / UNITS + amplifier + rest)
    return worst


def law_full_scale_na(io, r3, k):
    c2 = equations.squarer_coefficients(io, r3)[2]
    return 1e3 * k * 2 * c2 * 4


def start_values(others, cap=SUPPLY_CAP_UA):
    """The hand-equation starting point: k = 1/2, the largest r3 (M3's units, from M1's count down) at which the
    square law keeps the supply cap with a tenth of margin on the full scale at some io, and the largest such io
    on the grid at or above the weaker device's least."""
    # the shape of the sizing made before the supply was closed on the assembled block (io 2.3 uA, seed 7, best
    # trial 166), whose held node keeps mhs's margin at ss and 125 C
    values = {"l1": 8, "w1": 2.05, "r2": 1.0, "n3": UNITS, "vhold": 2.36, "ratio": "1/2", "wi": 3.5, "li": 4,
              "lb": MB_LENGTH, "wc": 19.0}
    inputs, outputs = RATIOS[values["ratio"]]
    k = outputs / inputs
    least = math.ceil(weakest_io() / 0.05 - 1e-9) * 0.05
    steps = round((IO_RANGE[1] - least) / 0.05)
    for n3 in range(UNITS, 1, -1):
        r3 = n3 / UNITS
        for step in range(steps, -1, -1):
            io = round(least + 0.05 * step, 2)
            if law_supply_ua(io, r3, k, others) <= cap - LAW_SUPPLY_GUARD_UA and law_full_scale_na(io, r3, k) >= 1.1 * FULL_SCALE_NA:
                return {**values, "n3": n3, "io_ua": io, "wb": mb_width(io)}
    return {**values, "io_ua": round(least, 2), "wb": mb_width(least)}


def optimise(kit, models, folder, trials=TRIALS, seed=SEED, batch=BATCH, sampler="tpe", fixed=None, log=None,
             workers=len(CASES), start=True, context=None, cap=SUPPLY_CAP_UA):
    """Run the optuna study; returns the study, whose trials carry their figures as user attributes."""
    import optuna

    context = context or supply_context(kit, models, Path(folder) / "supply")

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    fixed = dict(fixed or {})
    if sampler == "tpe":
        chosen_sampler = optuna.samplers.TPESampler(seed=seed, constant_liar=True, n_startup_trials=min(batch, trials))
    elif sampler == "random":
        chosen_sampler = optuna.samplers.RandomSampler(seed=seed)
    else:
        raise ClassquareError(f"unknown sampler {sampler!r}; use tpe or random")
    study = optuna.create_study(direction="minimize", sampler=chosen_sampler)
    if sampler == "tpe" and start:
        start = start_values(context.others, cap)
        inputs, outputs = RATIOS[start["ratio"]]
        low, high = io_bounds(start["n3"] / UNITS, outputs / inputs, context.others, cap=cap)
        start["io_share"] = round((start.pop("io_ua") - low) / (high - low) / 0.05) * 0.05 if high > low else 0.0
        study.enqueue_trial({key: value for key, value in start.items() if key not in fixed and key not in DERIVED})

    done = 0
    while done < trials:
        size = min(batch, trials - done)
        asked = [study.ask() for _ in range(size)]
        sizings = []
        for trial in asked:
            values = suggest(trial, fixed, context.others, cap)
            trial.set_user_attr("values", values)
            sizings.append(build(kit, values))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            screened = list(pool.map(screen, [kit] * size, [models] * size, sizings, [context] * size, [cap] * size))
        candidates = []
        for trial, chosen, (passes, penalty, figures) in zip(asked, sizings, screened):
            for key, value in figures.items():
                trial.set_user_attr(key, value)
            candidates.append((trial, chosen, passes, penalty))
        simulated = [(trial, chosen) for trial, chosen, passes, _ in candidates if passes]
        results = evaluate(kit, [chosen for _, chosen in simulated], Path(folder) / f"batch{done // batch}",
                           workers=workers) if simulated else {}
        for index, (trial, _) in enumerate(simulated):
            per_case = {name: {key: float(figures[key][index]) for key in ("nl_pct", "full_scale_na", "v2", "node")}
                        for name, figures in results.items()}
            trial.set_user_attr("cases", per_case)
        for trial, chosen, passes, penalty in candidates:
            value = score(trial.user_attrs["cases"]) if passes else penalty
            study.tell(trial, value)
        done += size
        if log:
            log(f"{done} of {trials} trials, best {study.best_value:.4f}")
    return study


def size(kit, models=None, trials=TRIALS, seed=SEED, batch=BATCH, folder="build/size/squarer", log=None, cap=SUPPLY_CAP_UA):
    """The best sizing of an optuna study, with a header that names its generator, seed and trial count."""
    from .. import device

    models = models or device.load(kit)
    study = optimise(kit, models, folder, trials=trials, seed=seed, batch=batch, log=log, cap=cap)
    best = study.best_trial
    if best.value >= PENALTY:
        raise ClassquareError(f"{CELL}: none of {trials} trials kept the {cap:g} uA supply cap, the VDS margins, the bias "
                              "cell's supply and the full scale")
    chosen = build(kit, best.user_attrs["values"])
    cases = best.user_attrs["cases"]
    command = f"classquare size --kit {kit.name} --cell {CELL}"
    if (trials, seed, batch) != (TRIALS, SEED, BATCH):
        command += f" --trials {trials} --seed {seed} --batch {batch}"
    if cap != SUPPLY_CAP_UA:
        command += f" --cap {cap:g}"
    chosen.header = "\n".join([
        f"generated by `{command}`; do not edit",
        f"optuna TPE sampler, seed {seed}, {trials} trials in batches of {batch}; best trial {best.number}",
        f"worst non-linearity {best.value:.3f} % over {', '.join(cases)} with an ideal memory, least full scale "
        f"{min(case['full_scale_na'] for case in cases.values()):.1f} nA, supply table {best.user_attrs['supply_ua']:.2f} uA "
        f"with what extraction adds and the memory references that its law needs, against the {cap:g} uA cap",
    ])
    return chosen


def report(kit, chosen, models=None, folder="build/report/squarer"):
    """The design report of a sized squarer: law, simulated gate figures, supply table and node margins."""
    from .. import device

    models = models or device.load(kit)
    values = derived(chosen)
    k, r3 = values["k"], values["r3"]
    io = chosen.bias["io_ua"]
    simulated = evaluate(kit, [chosen], folder)
    c0, c1, c2 = equations.squarer_coefficients(io, r3)
    d = chosen.devices
    lines = [f"<!-- generated by `classquare size --kit {kit.name} --cell {CELL}` from designs/{kit.name}/{CELL}.toml "
             f"and designs/{kit.name}/devices.toml -->",
             f"# {CELL} on {kit.name}: design report", "",
             f"M1 and M2 are {d['m1'].count} units each of {d['m1'].w:g}/{d['m1'].l:g} um and {d['m2'].w:g}/{d['m2'].l:g} um, "
             f"M3 is {d['m3'].count} units of M1 (r3 = {r3:g}), and the V2 replica is one unit of each, fed with "
             f"{values['replica_ua']:.4g} uA by mb. Each of M1 and M2 carries io = {io:g} uA at zero input. The mirror "
             f"input holds the squarer's output node at {chosen.bias['vhold']:g} V, and the output gives k = {k:.4g} of its "
             f"current into a load held at {chosen.bias['vload']:g} V.", "",
             "## Law", "",
             f"By the square law the squarer gives Im = {c0:.4g} uA + {c1:.4g} Ii + {c2 * 1e3:.4g} nA/uA^2 Ii^2 before the mirror. "
             "The table gives the k output's zero-input current and its coefficient of Ii^2 from the fitted device model "
             "(a parabola through the nine sums) and from ngspice with an ideal memory, with the simulated figures of the "
             "design gate.", ""]
    rows = []
    for case in CASES:
        cell = Corner(kit, models, chosen, case)
        predicted = equations.quadratic_fit(np.array(SUMS, dtype=float), cell.law() * 1e6)
        found = simulated[case.name]
        rows.append([case.name, f"{predicted[0]:.4f}", f"{predicted[2] * 1e3:.3f}", f"{found['nl_pct'][0]:.3f}",
                     f"{found['full_scale_na'][0]:.1f}", f"{found['v2'][0]:.3f}", f"{found['node'][0]:.3f}"])
    lines += table(["Case", "Zero-input output, model (uA)", "Ii^2 coefficient, model (nA/uA^2)", "Non-linearity, ngspice (%)",
                    "Full scale, ngspice (nA)", "V2, ngspice (V)", "Output node, ngspice (V)"], rows)

    context = supply_context(kit, models, Path(folder) / "supply")
    case, point, rows = supply_table(kit, models, chosen, context)
    lines += ["", "## Supply", "",
              f"The multiplier's supply table (classquare/supply.py) is largest at {case.corner} and {case.vdd:g} V, at the "
              f"grid point (Ix, Iy) = ({point[0]:+d}, {point[1]:+d}) uA, averaged over the four phases of the order Ix, 0, "
              "Iy, Ix+Iy. Every branch comes from its devices' currents by the fitted device model on the bias cell's lines "
              "from an ngspice operating point, with the squarer's io moved from tt as BIASQ moves it; the generator's "
              f"branch and what extraction adds are measured (designs/{kit.name}/{supply.MEASURED_FILE}). "
              "doc/sky130/supply_report.md holds the table against the supply bench.", ""]
    block, _ = reference_cost(kit, models, chosen, context)
    rows = {**rows, "references": block}
    words = {**supply.BRANCHES, supply.EXTRACTION: supply.EXTRACTION_WORDS,
             "references": "memory references that this law needs beyond those the bias cell is sized for, with their legs"}
    lines += table(["Branch", "uA"], [[words[name], f"{value:.3f}"] for name, value in rows.items()])
    cap = cap_of(chosen.header)
    lines += ["", f"The total is {supply_total(rows):.2f} uA against the cap of {cap:g} uA that the sizing was run with; "
              f"the supply budget is {SUPPLY_CAP_UA:g} uA.", "",
              "## Margins", "", f"VDS - VDSAT of every device at the nine input sums, least over the sums (mV); the limit is "
              f"{MARGIN * 1e3:.0f} mV.", ""]
    found = margins(kit, models, chosen)
    rows = []
    for name in d:
        rows.append([name, f"{d[name].w:g}/{d[name].l:g} x {d[name].count}"]
                    + [f"{min(found[(name, case.name, total)] for total in SUMS) * 1e3:.0f}" for case in CASES])
    lines += table(["Device", "W/L (um)", *(case.name for case in CASES)], rows)
    return "\n".join(lines) + "\n"
