import math
from pathlib import Path

from scipy.optimize import brentq

from .. import device, equations, sizing
from . import squarer
from ..errors import ClassquareError
from ..markdown import table
from ..points import place
from ..sizing import CELLS, Capacitor, Device, Sizing

CELL = "steering"
VIEWS = ("steering",)

# BIASN as the bias cell sets it, the gate of a 1/8 um NMOS at 0.15 uA, as in the squarer and the memory cell
BIASN_DEVICE = (1, 8)
BIAS = {"iamp_ua": 0.15}

DUMP_CURRENT = 4e-6
DUMP_LIMIT = 0.3
STANDING_LIMIT = 0.5e-6
# the count of output units is the largest that keeps the standing current this far under its limit
STANDING_PLAN = 0.45e-6
SWITCH_DROP = 0.05
SWITCH_STEP = 0.1
MARGIN = 0.1

# reference diodes, their replicas and the amplifier are fixed; the sources and outputs are counted units
UNITS = {"rps": (0.42, 16), "rp1": (1.6, 1), "rp2": (1, 1), "rn1": (1.6, 1), "rn2": (1, 1), "mpi": (2, 4), "mnd": (1, 4)}
COUNTS = {"rns": 1, "mt": 2, "mfp": 2, "mfn": 2}
OUTPUT_COUNTS = range(1, 9)
# Miller capacitors and the dump node's capacitor, sides in um, chosen in transient runs of the bench
SIDES = {"ccn": 8, "ccp": 8, "cd": 30}

SAME = {"rns": "rp1", "mt": "rp1", "mfp": "rp1", "mp": "rp1", "mfn": "rn1", "mn": "rn1", "mcp": "rp2", "mcn": "rn2",
        "mpd": "mpi", "mnm": "mnd"}
SOLVE_LIMIT = 50
SOLVE_TOLERANCE = 1e-7


def squarer_sizing(kit):
    return sizing.load(Path("designs") / kit.name / "squarer.toml", kit)


def input_nodes(kit, models, load, corner, currents=(-4e-6, 0.0, 4e-6)):
    """V(IN) of the sized squarer at the given input currents, at one kit corner."""
    cell = squarer.Corner(kit, models, load, squarer.Case(corner.name, corner.vdd))
    return [cell.solve(current)["nodes"]["in"] for current in currents]


def diode(transistor, current, vsb=0.0):
    vgs = transistor.vgs(current, vsb, 1.0)
    for _ in range(10):
        vgs = transistor.vgs(current, vsb, vgs)
    return vgs


class Holder:
    """The holder's devices at one kit corner with IN at vin, solved by the fitted device model."""

    def __init__(self, kit, models, chosen, corner, vin):
        self.kit, self.chosen, self.corner, self.vin = kit, chosen, corner, vin
        self.vdd = corner.vdd
        d = chosen.devices
        self.units = {name: models.transistor(entry.kind, entry.w, entry.l, corner) for name, entry in d.items()}
        self.counts = {name: entry.count for name, entry in d.items()}
        self.biasn = diode(models.transistor("nmos", *BIASN_DEVICE, corner), chosen.bias["iamp_ua"] * 1e-6)
        self.references()

    def current(self, name, vd, vg, vs, vb):
        return self.counts[name] * self.units[name].current_at(vd, vg, vs, vb)

    def references(self):
        units, vdd = self.units, self.vdd
        vcp = vdd / 2
        for _ in range(SOLVE_LIMIT):
            reference = self.current("rps", vcp, self.biasn, 0.0, 0.0)
            rpm = vdd - diode(units["rp1"], reference)
            updated = rpm - diode(units["rp2"], reference, vdd - rpm)
            if abs(updated - vcp) < SOLVE_TOLERANCE:
                break
            vcp = updated
        else:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the PMOS reference did not settle")
        self.reference_p, self.rpm, self.vcp = reference, rpm, updated

        vcn = vdd / 2
        for _ in range(SOLVE_LIMIT):
            fed = self.current("rns", vcn, rpm, vdd, vdd)
            rnm = diode(units["rn1"], fed)
            updated = rnm + diode(units["rn2"], fed, rnm)
            if abs(updated - vcn) < SOLVE_TOLERANCE:
                break
            vcn = updated
        else:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the NMOS reference did not settle")
        self.reference_n, self.rnm, self.vcn = fed, rnm, updated

    def control(self, gn, dump):
        """gp and the currents of the class-AB control and the outputs for the output gate gn."""
        vdd = self.vdd

        def excess(gp):
            flowing = self.current("mcn", gp, self.vcn, gn, 0.0) + self.current("mcp", gn, self.vcp, gp, vdd)
            return flowing - self.current("mfp", gp, self.rpm, vdd, vdd)

        gp = brentq(excess, gn + 1e-6, vdd, xtol=1e-9)
        return {"gp": gp, "source": self.current("mfp", gp, self.rpm, vdd, vdd), "sink": self.current("mfn", gn, self.rnm, 0.0, 0.0),
                "mn": self.current("mn", dump, gn, 0.0, 0.0), "mp": self.current("mp", dump, gp, vdd, vdd)}

    def output_gate(self, load, dump):
        """gn at which the outputs take load (A, positive into the dump node)."""
        def excess(gn):
            found = self.control(gn, dump)
            return found["mn"] - found["mp"] - load

        try:
            return brentq(excess, 0.05, self.vdd - 0.05, xtol=1e-9)
        except ValueError:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the outputs can't take {load * 1e6:+g} uA") from None

    def amplifier(self, gn, imbalance):
        """Tail node, mirror node and the input pair's currents when the pair must give imbalance (A) to gn."""
        units, vdd, vin = self.units, self.vdd, self.vin
        tail = vin + 1.0
        for _ in range(SOLVE_LIMIT):
            total = self.current("mt", tail, self.rpm, vdd, vdd)

            def excess(share):
                into_diode = total - share
                mirror = diode(units["mnd"], into_diode)
                return share - self.current("mnm", gn, mirror, 0.0, 0.0) - imbalance

            try:
                share = brentq(excess, 1e-12, total - 1e-12, xtol=1e-15)
            except ValueError:
                raise ClassquareError(f"{CELL} at {self.corner.name}: the amplifier can't give {imbalance * 1e9:+.1f} nA") from None
            updated = vin + units["mpi"].vgs(share, vdd - tail, tail - gn)
            if abs(updated - tail) < SOLVE_TOLERANCE:
                break
            tail = updated
        else:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the amplifier did not settle")
        mirror = diode(units["mnd"], total - share)
        return {"t": updated, "m": mirror, "mpi": share, "mpd": total - share, "mt": total}

    def solve(self, load):
        """Nodes, currents and device points for a dump current load (A, positive into the dump node)."""
        units, vdd, vin = self.units, self.vdd, self.vin
        dump = vin
        for _ in range(SOLVE_LIMIT):
            gn = self.output_gate(load, dump)
            found = self.control(gn, dump)
            stage = self.amplifier(gn, found["sink"] - found["source"])
            updated = stage["t"] - units["mpd"].vgs(stage["mpd"], vdd - stage["t"], stage["t"] - stage["m"])
            if abs(updated - dump) < SOLVE_TOLERANCE:
                break
            dump = updated
        else:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the holder did not settle at {load * 1e6:+g} uA")
        gp, tail, mirror = found["gp"], stage["t"], stage["m"]
        nodes = {"in": vin, "dump": updated, "gn": gn, "gp": gp, "t": tail, "m": mirror, "vcp": self.vcp, "rpm": self.rpm,
                 "vcn": self.vcn, "rnm": self.rnm, "biasn": self.biasn}
        at = {name: units[name].at_terminals for name in units}
        points = {
            "rps": place(units["rps"], *at["rps"](self.vcp, self.biasn, 0.0, 0.0)),
            "rp1": place(units["rp1"], *at["rp1"](self.rpm, self.rpm, vdd, vdd)),
            "rp2": place(units["rp2"], *at["rp2"](self.vcp, self.vcp, self.rpm, vdd)),
            "rns": place(units["rns"], *at["rns"](self.vcn, self.rpm, vdd, vdd)),
            "rn1": place(units["rn1"], *at["rn1"](self.rnm, self.rnm, 0.0, 0.0)),
            "rn2": place(units["rn2"], *at["rn2"](self.vcn, self.vcn, self.rnm, 0.0)),
            "mt": place(units["mt"], *at["mt"](tail, self.rpm, vdd, vdd)),
            "mpi": place(units["mpi"], *at["mpi"](gn, vin, tail, vdd)),
            "mpd": place(units["mpd"], *at["mpd"](mirror, updated, tail, vdd)),
            "mnd": place(units["mnd"], *at["mnd"](mirror, mirror, 0.0, 0.0)),
            "mnm": place(units["mnm"], *at["mnm"](gn, mirror, 0.0, 0.0)),
            "mfp": place(units["mfp"], *at["mfp"](gp, self.rpm, vdd, vdd)),
            "mfn": place(units["mfn"], *at["mfn"](gn, self.rnm, 0.0, 0.0)),
            "mcp": place(units["mcp"], *at["mcp"](gn, self.vcp, gp, vdd)),
            "mcn": place(units["mcn"], *at["mcn"](gp, self.vcn, gn, 0.0)),
            "mp": place(units["mp"], *at["mp"](updated, gp, vdd, vdd)),
            "mn": place(units["mn"], *at["mn"](updated, gn, 0.0, 0.0)),
        }
        supply = self.reference_p + self.reference_n + stage["mt"] + found["source"] + found["mp"]
        return {"nodes": nodes, "points": points, "supply": supply, "output": (found["mn"], found["mp"]),
                "control": found, "amplifier": stage}

    def loop(self, solution):
        """Loop gain, open and closed output resistance of the holder, from the device points of a solution."""
        points, counts = solution["points"], self.counts
        conductance = (points["mpi"].gds + counts["mnm"] * points["mnm"].gds + counts["mfn"] * points["mfn"].gds
                       + counts["mfp"] * points["mfp"].gds)
        first = points["mpi"].gm / conductance
        output_gm = counts["mn"] * points["mn"].gm + counts["mp"] * points["mp"].gm
        output_gds = counts["mn"] * points["mn"].gds + counts["mp"] * points["mp"].gds
        gain = first * equations.loop_gain(output_gm, output_gds, 0.0)
        return {"first": first, "gain": gain, "open": 1 / output_gds, "closed": equations.held_output_resistance(output_gds, output_gm, first)}

    def reach(self, solution):
        """Currents the outputs sink and source (A) with the dump node DUMP_LIMIT from IN, where one side of the
        amplifier takes the whole tail and drives the output gates to the edge of its swing."""
        units, vdd, vin = self.units, self.vdd, self.vin
        total = solution["amplifier"]["mt"]
        tail = vin + units["mpi"].vgs(total, vdd - solution["nodes"]["t"], 1.0)
        for _ in range(SOLVE_LIMIT):
            updated = vin + units["mpi"].vgs(total, vdd - tail, 1.0)
            if abs(updated - tail) < SOLVE_TOLERANCE:
                break
            tail = updated
        highest = tail - units["mpi"].vdsat(updated - vin, vdd - tail)
        lowest = units["mnm"].vdsat(diode(units["mnd"], total), 0.0)
        high = self.control(highest, vin + DUMP_LIMIT)
        low = self.control(lowest, vin - DUMP_LIMIT)
        return {"sink": high["mn"] - high["mp"], "source": low["mp"] - low["mn"], "gn_high": highest, "gn_low": lowest}

    def stability(self, solution):
        """(unity-gain frequency, second pole, phase margin in degrees, coupling of the gates to the dump node)."""
        kit, chosen, points, counts = self.kit, self.chosen, solution["points"], self.counts
        miller = kit.mim_capacitance(chosen["ccn"].w, chosen["ccn"].l) + kit.mim_capacitance(chosen["ccp"].w, chosen["ccp"].l)
        rule_n, rule_p = kit.devices["nmos"], kit.devices["pmos"]
        mn, mp = chosen.devices["mn"], chosen.devices["mp"]
        gates = (counts["mn"] * equations.gate_capacitance(mn.w, mn.l, rule_n["tox_nm"], rule_n["overlap_ff_per_um"] * 1e-15)
                 + counts["mp"] * equations.gate_capacitance(mp.w, mp.l, rule_p["tox_nm"], rule_p["overlap_ff_per_um"] * 1e-15))
        load = kit.mim_capacitance(chosen["cd"].w, chosen["cd"].l)
        unity = points["mpi"].gm / miller
        output_gm = counts["mn"] * points["mn"].gm + counts["mp"] * points["mp"].gm
        second = equations.miller_second_pole(output_gm, miller, gates, load)
        return unity, second, equations.phase_margin(unity, second), miller / (miller + gates)

    def margins(self, solution):
        return {name: point.margin for name, point in solution["points"].items()}


def switch_resistance(kit, models, width, corner, node):
    """On-resistance of one switch (ohm) with its gate at VDD and both ends at node."""
    rule = kit.devices["nmos"]
    unit = models.transistor("nmos", width, rule["min_l"], corner)
    return 1 / unit.gds(corner.vdd - node, node, 0.0)


def switch_node(kit, models, load):
    """Highest voltage a switch sees: the highest V(IN) over the corners plus the dump node's allowance."""
    return max(max(input_nodes(kit, models, load, corner)) for corner in kit.corners) + DUMP_LIMIT


def build(kit, switch_width, outputs, sides=None):
    rule = kit.devices["nmos"]
    sizes = {name: (switch_width, rule["min_l"], 1) for name in ("sxi", "sxd", "syi", "syd")}
    sizes.update({name: (*size, 1) for name, size in UNITS.items()})
    for name, source in SAME.items():
        sizes[name] = (*UNITS[source], COUNTS.get(name, outputs if name in ("mp", "mn") else 1))
    devices = {name: Device(name, kind, *sizes[name][:2], role, sizes[name][2])
               for name, (kind, role) in CELLS[CELL]["devices"].items()}
    capacitors = {name: Capacitor(name, side, side, CELLS[CELL]["capacitors"][name]) for name, side in (sides or SIDES).items()}
    return Sizing(kit.name, CELL, devices, capacitors, dict(BIAS))


def analyse(kit, models, chosen, load=None, loads=(0.0, DUMP_CURRENT, -DUMP_CURRENT)):
    """{corner: (holder, {dump current: solution})}, IN at the squarer's zero-input voltage."""
    load = load or squarer_sizing(kit)
    found = {}
    for corner in kit.corners:
        holder = Holder(kit, models, chosen, corner, input_nodes(kit, models, load, corner, (0.0,))[0])
        found[corner.name] = (holder, {current: holder.solve(current) for current in loads})
    return found


def size(kit, models=None):
    models = models or device.load(kit)
    load = squarer_sizing(kit)
    rule = kit.devices["nmos"]

    # switches: the narrowest whose drop at the dump node's full current stays within SWITCH_DROP at every corner
    node = switch_node(kit, models, load)
    width = rule["min_w"]
    while max(DUMP_CURRENT * switch_resistance(kit, models, width, corner, node) for corner in kit.corners) > SWITCH_DROP:
        width = round(width + SWITCH_STEP, 2)
        if width > 20:
            raise ClassquareError(f"{CELL}: no switch up to 20 um wide drops under {SWITCH_DROP * 1e3:g} mV at {DUMP_CURRENT * 1e6:g} uA")

    # outputs: the most units whose standing current stays within the plan at every corner
    chosen = None
    for outputs in OUTPUT_COUNTS:
        trial = build(kit, width, outputs)
        analysis = analyse(kit, models, trial, load, (0.0,))
        if max(solutions[0.0]["supply"] for _, solutions in analysis.values()) > STANDING_PLAN:
            break
        chosen = trial
    if chosen is None:
        raise ClassquareError(f"{CELL}: even one output unit takes more than {STANDING_PLAN * 1e6:g} uA standing")

    problems = check(kit, models, chosen, load)
    if problems:
        raise ClassquareError(f"{CELL}: the sizing from the hand equations fails its own checks: {'; '.join(problems)}")
    chosen.header = "\n".join([
        f"generated by `classquare size --kit {kit.name} --cell {CELL}`; do not edit",
        f"hand equations on the fitted device model in designs/{kit.name}/devices.toml and the squarer in "
        f"designs/{kit.name}/squarer.toml, with no seed and no trials",
    ])
    return chosen


def check(kit, models, chosen, load=None):
    """The rules that the hand equations hold the holder to, as a list of the ones it breaks."""
    problems = []
    for corner, (holder, solutions) in analyse(kit, models, chosen, load).items():
        standing = solutions[0.0]["supply"]
        if standing > STANDING_LIMIT:
            problems.append(f"standing current {standing * 1e6:.3f} uA at {corner}")
        reach = holder.reach(solutions[0.0])
        if min(reach["sink"], reach["source"]) < DUMP_CURRENT:
            problems.append(f"reach {reach['sink'] * 1e6:.2f} / {reach['source'] * 1e6:.2f} uA at {corner}")
        for current, solution in solutions.items():
            worst = min(holder.margins(solution).items(), key=lambda item: item[1])
            if worst[1] < MARGIN:
                problems.append(f"{worst[0]} has {worst[1] * 1e3:.0f} mV of VDS margin at {corner}, {current * 1e6:+g} uA")
            error = abs(solution["nodes"]["dump"] - solution["nodes"]["in"])
            if error > DUMP_LIMIT:
                problems.append(f"the dump node is {error * 1e3:.0f} mV from IN at {corner}, {current * 1e6:+g} uA")
    return problems


def report(kit, chosen, models=None):
    models = models or device.load(kit)
    load = squarer_sizing(kit)
    analysis = analyse(kit, models, chosen, load)
    d, c = chosen.devices, chosen.capacitors
    width = d["sxi"].w
    node = switch_node(kit, models, load)
    lines = [f"<!-- generated by `classquare size --kit {kit.name} --cell {CELL}` from designs/{kit.name}/{CELL}.toml, "
             f"designs/{kit.name}/squarer.toml and designs/{kit.name}/devices.toml -->",
             f"# {CELL} on {kit.name}: design report", "",
             f"Four NMOS switches of {width:g}/{d['sxi'].l:g} um route IX and IY into IN or the dump node. The holder keeps the "
             f"dump node at V(IN): a PMOS pair ({d['mpi'].w:g}/{d['mpi'].l:g} um) into an NMOS mirror drives the output gates gn "
             f"and gp, which a floating class-AB control (mcp, mcn) holds apart, and {d['mn'].count} units each of mn and mp "
             f"({d['mn'].w:g}/{d['mn'].l:g} um) sink and source the dump current. Every current comes from BIASN through rps "
             f"({d['rps'].w:g}/{d['rps'].l:g} um).", "",
             "Every figure below is predicted by the hand equations on the fitted device model, with BIASN from a "
             f"{BIASN_DEVICE[0]:g}/{BIASN_DEVICE[1]:g} um diode at {chosen.bias['iamp_ua']:g} uA and IN at the sized squarer's "
             "zero-input voltage.", "",
             "## Switches", "",
             f"A switch must drop at most {SWITCH_DROP * 1e3:g} mV at {DUMP_CURRENT * 1e6:g} uA with both ends at {node:.3f} V, "
             f"the highest V(IN) of the squarer at +/-4 uA over the corners plus the dump node's {DUMP_LIMIT * 1e3:g} mV allowance.", ""]
    rows = []
    for corner in kit.corners:
        resistance = switch_resistance(kit, models, width, corner, node)
        rows.append([corner.name, f"{resistance / 1e3:.1f}", f"{DUMP_CURRENT * resistance * 1e3:.1f}"])
    lines += table(["Corner", "On-resistance (kOhm)", f"Drop at {DUMP_CURRENT * 1e6:g} uA (mV)"], rows)

    lines += ["", "## Holder", "",
              f"The loop gain is the amplifier's gain at gn times the outputs' gm over their gds. The closed-loop output "
              f"resistance is the open one over one plus the loop gain. The reach is what the outputs give with the dump node "
              f"{DUMP_LIMIT * 1e3:g} mV from IN, where the amplifier drives the output gates to the edge of its swing. The standing current is the cell's VDD current with no dump current, and its "
              f"limit is {STANDING_LIMIT * 1e6:g} uA.", ""]
    rows = []
    for corner, (holder, solutions) in analysis.items():
        rest = solutions[0.0]
        loop = holder.loop(rest)
        reach = holder.reach(rest)
        rows.append([corner, f"{rest['supply'] * 1e6:.3f}", f"{(rest['nodes']['dump'] - rest['nodes']['in']) * 1e3:+.1f}",
                     f"{loop['gain']:.0f}", f"{loop['open'] / 1e6:.0f}", f"{loop['closed'] / 1e3:.2f}",
                     f"{reach['sink'] * 1e6:.1f}", f"{reach['source'] * 1e6:.1f}"])
    lines += table(["Corner", "Standing (uA)", "Offset (mV)", "Loop gain", "Open Rout (MOhm)", "Closed Rout (kOhm)",
                    "Sink reach (uA)", "Source reach (uA)"], rows)

    lines += ["", "## Currents and nodes", "",
              "Standing currents by leg, and the output gates at no dump current and at 4 uA either way.", ""]
    rows = []
    for corner, (holder, solutions) in analysis.items():
        rest = solutions[0.0]
        mn, mp = rest["output"]
        row = [corner, f"{holder.reference_p * 1e9:.1f}", f"{holder.reference_n * 1e9:.1f}", f"{rest['amplifier']['mt'] * 1e9:.1f}",
               f"{rest['control']['source'] * 1e9:.1f}", f"{mp * 1e9:.1f}", f"{mn * 1e9:.1f}"]
        for current in (0.0, DUMP_CURRENT, -DUMP_CURRENT):
            row.append(f"{solutions[current]['nodes']['gn']:.3f} / {solutions[current]['nodes']['gp']:.3f}")
        rows.append(row)
    lines += table(["Corner", "PMOS reference (nA)", "NMOS reference (nA)", "Tail (nA)", "Control (nA)", "mp (nA)", "mn (nA)",
                    "gn / gp at 0 (V)", "at +4 uA (V)", "at -4 uA (V)"], rows)

    lines += ["", "## Stability", "",
              f"The Miller capacitors ccn and ccp ({c['ccn'].w:g} x {c['ccn'].l:g} um each) set the unity-gain frequency with the "
              f"pair's gm, and the outputs' gm against cd ({c['cd'].w:g} x {c['cd'].l:g} um) and their gates sets the second "
              "pole, both with no dump current, where the outputs' gm is least. The coupling is the share of a step on the dump "
              "node that the Miller capacitors carry to the output gates before the amplifier acts.", ""]
    rows = []
    for corner, (holder, solutions) in analysis.items():
        unity, second, phase, coupling = holder.stability(solutions[0.0])
        rows.append([corner, f"{unity / (2 * math.pi) / 1e6:.2f}", f"{second / (2 * math.pi) / 1e6:.2f}", f"{phase:.0f}",
                     f"{coupling:.2f}"])
    lines += table(["Corner", "Unity gain (MHz)", "Second pole (MHz)", "Phase margin (deg)", "Coupling"], rows)

    lines += ["", "## Margins", "", f"VDS - VDSAT of every device, least over the dump currents 0 and +/-4 uA (mV); "
              f"the limit is {MARGIN * 1e3:.0f} mV.", ""]
    names = [name for name in d if not name.startswith("s")]
    rows = []
    for name in names:
        row = [name, f"{d[name].w:g}/{d[name].l:g} x {d[name].count}"]
        for corner, (holder, solutions) in analysis.items():
            row.append(f"{min(holder.margins(solution)[name] for solution in solutions.values()) * 1e3:.0f}")
        rows.append(row)
    lines += table(["Device", "W/L (um)", *analysis], rows)
    return "\n".join(lines) + "\n"
