import math

from .. import device, equations
from ..errors import ClassquareError
from ..markdown import table
from ..points import diode, place
from ..sizing import CELLS, Capacitor, Device, Sizing

CELL = "memory_cell"
VIEWS = ("memory_cell", "memory_bias")
WRITE_CURRENTS = (2e-6, -2e-6)
BIAS = {"iref_p_ua": 4.0, "iref_n_ua": 0.25, "iamp_ua": 0.15, "vout": 1.3}
# sub-phases of a write at the phase generator's timing: C1 and C2 settle together in the first, from S1
# closing to S2 opening, and C1 alone in S2's lead over S1
FIRST = 1.4e-6
FIRST_COUNT = 7
LEAD = 0.6e-6
SETTLING_COUNT = 5
MARGIN = 0.1
# the error left when the dummy cancels only half of the charge of S1, against the plan's figure
CANCELLED = 0.5
ERROR_PLAN = 4e-9

# amplifiers and loads are long so that they run near weak inversion at 0.15 uA, cascodes wide and short
FIXED = {"mc": (8, 1), "ma": (1, 8), "mal": (1, 8), "mrn": (1, 8), "mrc": (4, 1), "mra": (2, 4), "mrl": (1, 8)}
MEMORY_LENGTH = 8
REFERENCE_LENGTH = 4
WIDTH_STEP = 0.5
WIDTHS = [WIDTH_STEP * step for step in range(2, 33)]
SETTLE_LIMIT = 200
SETTLE_TOLERANCE = 1e-7


class Corner:
    """The cell's devices at one kit corner, with the bias of the memory testbench."""

    def __init__(self, kit, models, sizing, corner):
        self.kit, self.sizing, self.corner = kit, sizing, corner
        self.devices = {name: models.transistor(entry.kind, entry.w, entry.l, corner) for name, entry in sizing.devices.items()}
        bias = sizing.bias
        self.vdd = corner.vdd
        self.reference_p, self.reference_n, self.amplifier = (bias[key] * 1e-6 for key in ("iref_p_ua", "iref_n_ua", "iamp_ua"))
        self.vout = bias["vout"]
        self.bias_p = diode(self.devices["mal"], self.amplifier)
        self.bias_n = diode(self.devices["mrl"], self.amplifier)
        self.ref_p = diode(self.devices["mrp"], self.reference_p)
        self.ref_n = diode(self.devices["mrn"], self.reference_n)

    def solve(self, write, held=None):
        """Node voltages, device points and the current drawn at IO, written (held None) or read with the gate held."""
        d = self.devices
        vdd = self.vdd
        nodes = {"io": 1.3, "d": 0.9, "fb": 1.8, "fbp": 1.5}
        for _ in range(SETTLE_LIMIT):
            io, vd, fb, fbp = (nodes[key] for key in ("io", "d", "fb", "fbp"))

            # source reference and its regulated cascode
            amplifier_p = d["mrl"].current(self.bias_n, 0.0, fbp)
            vsg_amplifier = d["mra"].vgs(amplifier_p, 0.0, vdd - fbp)
            dp = vdd - vsg_amplifier
            source = d["mrp"].current(self.ref_p, 0.0, vsg_amplifier)
            fbp_next = dp - d["mrc"].vgs(source, vsg_amplifier, dp - io)

            # memory transistor and its regulated cascode
            amplifier_n = d["mal"].current(self.bias_p, 0.0, vdd - fb)
            d_next = d["ma"].vgs(amplifier_n, 0.0, fb)
            sink = d["mrn"].current(self.ref_n, 0.0, vd)
            if held is None:
                cascode = source + write
                memory = cascode - sink
                gate = d["mm"].vgs(memory, 0.0, vd)
                io_next = gate
            else:
                gate = held
                memory = d["mm"].current(gate, 0.0, vd)
                cascode = memory + sink
                io_next = self.vout
            fb_next = vd + d["mc"].vgs(cascode, vd, io - vd)

            update = {"io": io_next, "d": d_next, "fb": fb_next, "fbp": fbp_next}
            change = max(abs(update[key] - nodes[key]) for key in nodes)
            nodes = update
            if change < SETTLE_TOLERANCE:
                break
        else:
            raise ClassquareError(f"{CELL} at {self.corner.name}: the operating point did not settle")

        io, vd, fb, fbp = (nodes[key] for key in ("io", "d", "fb", "fbp"))
        nodes.update({"g": gate, "dp": dp, "biasp": vdd - self.bias_p, "biasn": self.bias_n,
                      "refp": vdd - self.ref_p, "refn": self.ref_n})
        points = {
            "mm": place(d["mm"], gate, 0.0, vd),
            "mc": place(d["mc"], fb - vd, vd, io - vd),
            "ma": place(d["ma"], vd, 0.0, fb),
            "mal": place(d["mal"], self.bias_p, 0.0, vdd - fb),
            "mrn": place(d["mrn"], self.ref_n, 0.0, vd),
            "mrp": place(d["mrp"], self.ref_p, 0.0, vsg_amplifier),
            "mrc": place(d["mrc"], dp - fbp, vsg_amplifier, dp - io),
            "mra": place(d["mra"], vsg_amplifier, 0.0, vdd - fbp),
            "mrl": place(d["mrl"], self.bias_n, 0.0, fbp),
            "s2": place(d["s2"], vdd - gate, gate, 0.0, switch=True),
        }
        if held is None:
            points["s1"] = place(d["s1"], vdd - gate, gate, 0.0, switch=True)
        return {"nodes": nodes, "points": points, "io_current": cascode - source}

    def phases(self, write):
        written = self.solve(write)
        read = self.solve(write, held=written["nodes"]["g"])
        return written, read

    def gate_capacitance(self):
        mm = self.sizing.devices["mm"]
        rule = self.kit.devices["nmos"]
        return equations.gate_capacitance(mm.w, mm.l, rule["tox_nm"], rule["overlap_ff_per_um"] * 1e-15)

    def capacitance(self, name):
        entry = self.sizing.capacitors[name]
        return self.kit.mim_capacitance(entry.w, entry.l, self.corner)

    def injected_charge(self, gate):
        switch = self.sizing.devices["s1"]
        rule = self.kit.devices["nmos"]
        vt = self.devices["s1"].vt(gate)
        return equations.injected_charge(switch.w, switch.l, equations.oxide_capacitance(rule["tox_nm"]),
                                         rule["overlap_ff_per_um"] * 1e-15, self.vdd, 0.0, gate, vt)


def analyse(kit, models, sizing):
    """Every corner's cell, with its write and read solutions for both written currents."""
    result = {}
    for corner in kit.corners:
        cell = Corner(kit, models, sizing, corner)
        result[corner.name] = (cell, {write: cell.phases(write) for write in WRITE_CURRENTS})
    return result


def margins(analysis):
    """{(device, corner, written uA, phase): VDS - VDSAT} of every device that is not a switch."""
    found = {}
    for corner, (_, solutions) in analysis.items():
        for write, phases in solutions.items():
            for phase, solution in zip(("write", "read"), phases):
                for name, point in solution["points"].items():
                    if not point.switch:
                        found[(name, corner, round(write * 1e6, 3), phase)] = point.margin
    return found


def smallest_memory(solutions):
    """The memory transistor's point in the write phase with the least current."""
    return min((phases[0]["points"]["mm"] for phases in solutions.values()), key=lambda point: point.current)


def settling(analysis, capacitors=("c1",)):
    """{corner: tau} of the gate with the given capacitors on it, at the smallest current in the memory transistor."""
    return {corner: equations.settling_tau(sum(cell.capacitance(name) for name in capacitors) + cell.gate_capacitance(),
                                           smallest_memory(solutions).gm)
            for corner, (cell, solutions) in analysis.items()}


def needs(analysis):
    """The shortest first sub-phase and S2 lead that the cell settles in, at its worst corner."""
    first = FIRST_COUNT * max(settling(analysis, ("c1", "c2")).values())
    lead = SETTLING_COUNT * max(settling(analysis).values())
    return first, lead


def build(kit, widths, capacitors, bias=None):
    rules = CELLS[CELL]["devices"]
    devices = {name: Device(name, kind, *widths[name], role) for name, (kind, role) in rules.items()}
    parts = {name: Capacitor(name, side, side, CELLS[CELL]["capacitors"][name]) for name, side in capacitors.items()}
    return Sizing(kit.name, CELL, devices, parts, dict(bias or BIAS))


def feasible(kit, models, sizing):
    try:
        analysis = analyse(kit, models, sizing)
    except ClassquareError:
        return None
    return analysis if equations.check_margin(margins(analysis), MARGIN)[0] else None


def reference_saturated(point):
    """A reference keeps its VDSAT within half of its VDS."""
    return point.vdsat <= point.vds / 2


def mim_side(kit, capacitance, rounding):
    mim = kit.devices["mim"]
    side = rounding(math.sqrt(capacitance / (mim["area_ff_per_um2"] * 1e-15)) - mim["grow_um"])
    if not mim["min_side"] <= side <= mim["max_side"]:
        raise ClassquareError(f"{CELL}: a {capacitance * 1e15:.0f} fF capacitor needs a {side:g} um side, outside the kit's MIM range")
    return side


def size(kit, models=None):
    models = models or device.load(kit)
    rule = kit.devices["nmos"]
    switch = (rule["min_w"], rule["min_l"])
    # the widest source reference cannot limit the window of the memory transistor
    widths = {**FIXED, "s1": switch, "s2": switch, "mrp": (WIDTHS[-1], REFERENCE_LENGTH)}
    side = kit.devices["mim"]["min_side"]
    trial_capacitors = {"c1": side, "c2": side}

    # memory transistor: the narrowest width whose stack keeps every margin, because a narrower device has the
    # lower gm/ID, so the least error for a given settling time and the least charge under its switch
    for width in WIDTHS:
        widths["mm"] = (width, MEMORY_LENGTH)
        if feasible(kit, models, build(kit, widths, trial_capacitors)):
            break
    else:
        raise ClassquareError(f"{CELL}: no memory transistor width from {WIDTHS[0]:g} to {WIDTHS[-1]:g} um keeps {MARGIN * 1e3:.0f} mV of VDS margin")

    # source reference: the narrowest width whose VDSAT is at most half the VSD that its amplifier leaves it
    for width in WIDTHS:
        widths["mrp"] = (width, REFERENCE_LENGTH)
        analysis = feasible(kit, models, build(kit, widths, trial_capacitors))
        if analysis and all(reference_saturated(phases[0]["points"]["mrp"])
                            for _, solutions in analysis.values() for phases in solutions.values()):
            break
    else:
        raise ClassquareError(f"{CELL}: no source reference width keeps its VDSAT under half its VSD")

    # C1 settles in five time constants within S2's lead, and C1 and C2 together in seven within the first
    # sub-phase, at the smallest current, with gm derated by the fit's worst gm error and the corner's MIM density
    sizing = build(kit, widths, trial_capacitors)
    analysis = analyse(kit, models, sizing)
    lead_allowed, first_allowed = [], []
    for cell, solutions in analysis.values():
        gm = smallest_memory(solutions).gm * (1 - cell.devices["mm"].gm_max_pct / 100)
        scale = cell.corner.mim_scale
        lead_allowed.append((LEAD / SETTLING_COUNT * gm - cell.gate_capacitance()) / scale)
        first_allowed.append((FIRST / FIRST_COUNT * gm - cell.gate_capacitance()) / scale)
    c1 = mim_side(kit, min(lead_allowed), math.floor)
    c2 = mim_side(kit, min(first_allowed) - kit.mim_capacitance(c1, c1), math.floor)

    sizing = build(kit, widths, {"c1": c1, "c2": c2})
    analysis = analyse(kit, models, sizing)
    first_ok = equations.check_settling(settling(analysis, ("c1", "c2")), FIRST, FIRST_COUNT)[0]
    if not equations.check_margin(margins(analysis), MARGIN)[0] or not equations.check_settling(settling(analysis), LEAD, SETTLING_COUNT)[0] or not first_ok:
        raise ClassquareError(f"{CELL}: the sizing from the hand equations fails its own margin or settling check")
    sizing.header = "\n".join([
        f"generated by `classquare size --kit {kit.name}`; do not edit",
        f"hand equations on the fitted device model in designs/{kit.name}/devices.toml, with no seed and no trials",
    ])
    return sizing


def accuracy_summary(analysis):
    """Worst rms ID and gm errors of the fit over the devices of the cell at every corner."""
    transistors = [transistor for cell, _ in analysis.values() for transistor in cell.devices.values()]
    return max(item.id_rms_pct for item in transistors), max(item.gm_rms_pct for item in transistors)


def report(kit, sizing, models=None):
    models = models or device.load(kit)
    analysis = analyse(kit, models, sizing)
    bias = sizing.bias
    c1, c2 = (sizing.capacitors[name] for name in ("c1", "c2"))
    mm = sizing.devices["mm"]
    margin_ok, margin_key, margin_worst = equations.check_margin(margins(analysis), MARGIN)
    taus = settling(analysis)
    both = settling(analysis, ("c1", "c2"))
    settle_ok, settle_key, settle_worst = equations.check_settling(taus, LEAD, SETTLING_COUNT)
    first_ok, first_key, first_worst = equations.check_settling(both, FIRST, FIRST_COUNT)
    worst_id, worst_gm = accuracy_summary(analysis)
    written = " and ".join(f"{write * 1e6:+g} uA" for write in WRITE_CURRENTS)

    lines = [f"<!-- generated by `classquare size --kit {kit.name}` from designs/{kit.name}/{CELL}.toml and designs/{kit.name}/devices.toml -->",
             f"# {CELL} on {kit.name}: design report", "",
             f"The memory transistor mm ({mm.w:g}/{mm.l:g} um) holds the written current on C1 ({c1.w:g} x {c1.l:g} um, "
             f"{kit.mim_capacitance(c1.w, c1.l) * 1e15:.0f} fF). Its drain is held by the regulated cascode mc and ma, and the "
             f"source reference mrp ({sizing.devices['mrp'].w:g}/{sizing.devices['mrp'].l:g} um) feeds IO through the regulated cascode mrc and mra. "
             f"The dummy switch S2 returns the charge of S1 from C2 ({c2.w:g} x {c2.l:g} um, {kit.mim_capacitance(c2.w, c2.l) * 1e15:.0f} fF).",
             "",
             f"Every figure below is predicted by the hand equations on the fitted device model, at the bias of the memory testbench: "
             f"source reference {bias['iref_p_ua']:g} uA, sink reference {bias['iref_n_ua']:g} uA, amplifiers {bias['iamp_ua']:g} uA, "
             f"read load at {bias['vout']:g} V, and written currents of {written}. "
             f"For the devices of the cell, the fitted model is within {worst_id:.1f} % rms on ID and {worst_gm:.1f} % rms on gm "
             "of the ngspice sweeps it was fitted to, at the worst corner.",
             "", "## Checks", ""]
    name, corner, write, phase = margin_key
    lines += table(["Check", "Limit", "Worst", "Where", "Result"], [
        ["VDS - VDSAT", f"at least {MARGIN * 1e3:.0f} mV", f"{margin_worst * 1e3:.0f} mV", f"{name}, {corner}, {write:+g} uA, {phase}", "pass" if margin_ok else "FAIL"],
        [f"{SETTLING_COUNT} tau of C1 (S2's lead)", f"at most {LEAD * 1e9:.0f} ns", f"{settle_worst * 1e9:.0f} ns", settle_key, "pass" if settle_ok else "FAIL"],
        [f"{FIRST_COUNT} tau of C1 and C2 (first sub-phase)", f"at most {FIRST * 1e9:.0f} ns", f"{first_worst * 1e9:.0f} ns", first_key, "pass" if first_ok else "FAIL"],
    ])

    lines += ["", "## Operating points", "",
              "Margins are VDS - VDSAT, the smaller of the write and read phases. The switches carry no DC current, "
              "and their gm column gives the on-conductance of a closed switch in the write phase.", ""]
    for corner, (cell, solutions) in analysis.items():
        lines += [f"### {corner}, {cell.corner.temp:g} C", ""]
        header = ["Device", "W/L (um)"]
        for quantity in ("ID (uA)", "gm (uS)", "margin (mV)"):
            header += [f"{quantity} at {write * 1e6:+g} uA" for write in WRITE_CURRENTS]
        rows = []
        for name, entry in sizing.devices.items():
            points = {write: [phase["points"].get(name) for phase in phases] for write, phases in solutions.items()}
            row = [name, f"{entry.w:g}/{entry.l:g}"]
            row += [f"{points[write][0].current * 1e6:.3f}" for write in WRITE_CURRENTS]
            row += [f"{points[write][0].gm * 1e6:.2f}" for write in WRITE_CURRENTS]
            if points[WRITE_CURRENTS[0]][0].switch:
                row += ["switch" for _ in WRITE_CURRENTS]
            else:
                row += [f"{min(point.margin for point in points[write] if point) * 1e3:.0f}" for write in WRITE_CURRENTS]
            rows.append(row)
        lines += table(header, rows) + [""]

    lines += ["## Settling", "",
              f"In a write phase C1 and C2 settle together from S1 closing to S2 opening, in {FIRST_COUNT} time constants, and C1 "
              f"alone in S2's lead over S1, in {SETTLING_COUNT}. Each time constant is the capacitance over the gm of mm at its "
              "smallest current, with the MIM density of the corner's passive models. The phase generator's timing is held to "
              f"the worst corner's figures. The budgets that size C1 and C2 are {FIRST * 1e9:.0f} ns and {LEAD * 1e9:.0f} ns.", ""]
    rows = []
    for corner, (cell, solutions) in analysis.items():
        smallest = smallest_memory(solutions)
        ratio = cell.devices["mm"].gm_over_id(smallest.vgs, smallest.vsb, smallest.vds)
        rows.append([corner, f"{smallest.current * 1e6:.2f}", f"{smallest.gm * 1e6:.2f}", f"{ratio:.1f}",
                     f"{(cell.capacitance('c1') + cell.gate_capacitance()) * 1e15:.0f}", f"{taus[corner] * 1e9:.1f}",
                     f"{SETTLING_COUNT * taus[corner] * 1e9:.0f}",
                     f"{(cell.capacitance('c1') + cell.capacitance('c2') + cell.gate_capacitance()) * 1e15:.0f}",
                     f"{both[corner] * 1e9:.1f}", f"{FIRST_COUNT * both[corner] * 1e9:.0f}"])
    lines += table(["Corner", "mm current (uA)", "gm (uS)", "gm/ID (1/V)", "C1 side (fF)", "tau (ns)", f"{SETTLING_COUNT} tau (ns)",
                     "C1 and C2 (fF)", "tau (ns)", f"{FIRST_COUNT} tau (ns)"], rows)

    lines += ["", "## Charge injection", "",
              "The charge S1 leaves on the gate as it opens is half its channel charge plus its overlap capacitance over the whole "
              f"gate swing. The error current is gm of mm times the step on C1 and the gate of mm, before the dummy cancels any of it. "
              f"The last column is the error left when the dummy cancels only {CANCELLED * 100:.0f} % and the rest spreads over C1 "
              f"and C2, against the plan's {ERROR_PLAN * 1e9:g} nA. C2 is set by the first sub-phase, not by this figure.", ""]
    rows = []
    for corner, (cell, solutions) in analysis.items():
        for write, phases in solutions.items():
            gate = phases[0]["nodes"]["g"]
            point = phases[0]["points"]["mm"]
            charge = cell.injected_charge(gate)
            held = cell.capacitance("c1") + cell.gate_capacitance()
            step = equations.held_step(charge, held)
            error = equations.error_current(point.gm, step)
            residual = equations.error_current(point.gm, equations.held_step((1 - CANCELLED) * charge, held + cell.capacitance("c2")))
            rows.append([corner, f"{write * 1e6:+g}", f"{gate:.3f}", f"{cell.devices['s1'].vt(gate):.3f}", f"{charge * 1e15:.3f}",
                         f"{step * 1e3:.2f}", f"{error * 1e9:.1f}", f"{100 * error / abs(write):.2f}", f"{residual * 1e9:.2f}"])
    lines += table(["Corner", "Written (uA)", "Gate (V)", "VT of S1 (V)", "Charge (fC)", "Step (mV)", "Error (nA)",
                     "Error (%)", "Half cancelled (nA)"], rows)

    lines += ["", "## Regulated cascodes", "",
              "Loop gain is gm over the summed gds of the amplifier and its load. The read error is the current read "
              f"into the load at {bias['vout']:g} V minus the current written, from the output conductance alone.", ""]
    rows = []
    for corner, (cell, solutions) in analysis.items():
        for write, (written_solution, read_solution) in solutions.items():
            points = written_solution["points"]
            gain_n = equations.loop_gain(points["ma"].gm, points["ma"].gds, points["mal"].gds)
            gain_p = equations.loop_gain(points["mra"].gm, points["mra"].gds, points["mrl"].gds)
            out_n = equations.regulated_output_resistance(points["mc"].gm, points["mc"].gmb, points["mc"].gds,
                                                          points["mm"].gds + points["mrn"].gds, gain_n)
            out_p = equations.regulated_output_resistance(points["mrc"].gm, points["mrc"].gmb, points["mrc"].gds,
                                                          points["mrp"].gds, gain_p)
            read_error = read_solution["io_current"] - write
            rows.append([corner, f"{write * 1e6:+g}", f"{gain_n:.0f}", f"{out_n / 1e9:.0f}", f"{gain_p:.0f}", f"{out_p / 1e9:.0f}",
                         f"{read_error * 1e12:+.1f}"])
    lines += table(["Corner", "Written (uA)", "NMOS loop gain", "NMOS Rout (GOhm)", "PMOS loop gain", "PMOS Rout (GOhm)",
                     "Read error (pA)"], rows)
    return "\n".join(lines) + "\n"
