import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import equations, ngspice, sizing
from .cells import memory_cell as memory
from .cells import squarer
from .errors import ClassquareError
from .markdown import table

GRID = (-2, -1, 0, 1, 2)
INSTANCES = (1, 2)

# net reference (REFP - REFN) grid, uA
STEP_UA = 0.05
LARGEST_UA = 4.0

# the memory transistor's least current over its writes keeps this share of its largest, as the squarer's weaker
# device keeps of its zero-input current
CUT_OFF_SHARE = 0.15
MARGIN = memory.MARGIN
FIRST_COUNT = memory.FIRST_COUNT
LEAD_COUNT = memory.SETTLING_COUNT

# the extracted generator's shortest sub-phases over the locked corners and both duties, from `make signoff` at
# c11fc6d (doc/phases.md): the first sub-phase 101 ns over its 1.2 us need (ff_cold, 45 %) and the S2 lead
# 355 ns over its 0.468 us need (tt, 55 %)
FIRST = 1.301e-6
LEAD = 0.823e-6

# transient of the assembled cells
CORNER = "ss_hot"
PERIOD = 2.5e-6
DUTY = 0.45
EDGE = 10e-9
CLOCK_START = 0.5e-6
RESET_END = 2.5e-6
BEGIN = 3e-6
MULTIPLICATION = 4 * PERIOD
POINTS = ((-2, -2), (2, 2), (0, -2), (2, -2), (-1, 1), (-2, -2))
NETLISTS = ("phases", "steering", "squarer", "memory_cell", "output")
# chgtol as in the phase bench, because coarser steps at ngspice's default moved the counter's schedule
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
# a 2 ns step moved no product by more than 2 pA at the rule's figure
OUTPUT_STEP = "5n"
HISTORY_LIMIT = 0.5e-9
# half of the memory's planned 0.8 nA, so that injection and output conductance keep the other half
WRITE_BUDGET = 0.4e-9
WORKERS = 3
MEASURED = re.compile(r"^(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\b", re.M)


@dataclass(frozen=True)
class Cells:
    memory: sizing.Sizing
    squarer: sizing.Sizing
    output: sizing.Sizing


def load_cells(kit, root="."):
    folder = Path(root) / "designs" / kit.name
    return Cells(*(sizing.load(folder / f"{cell}.toml", kit) for cell in ("memory_cell", "squarer", "output")))


def nets(low=0.0, high=LARGEST_UA):
    """The net references on the grid from low to high (uA)."""
    first, last = math.ceil(low / STEP_UA - 1e-9), math.floor(high / STEP_UA + 1e-9)
    return [round(STEP_UA * index, 4) for index in range(first, last + 1)]


# instance currents

def laws(kit, models, chosen):
    """{corner: {input (uA): the squarer's k output (A)}} over the grid at every kit corner."""
    found = {}
    for corner in kit.corners:
        cell = squarer.Corner(kit, models, chosen, squarer.Case(corner.name, corner.vdd))
        found[corner.name] = {x: float(value) for x, value in zip(GRID, cell.law(GRID))}
    return found


def writes(law):
    """{instance: every current written into it (A)} over the grid in order 4 (Ix, 0, Iy, Ix+Iy)."""
    zero = law[0]
    first = [law[x] for x in GRID] + [law[x] + law[y] - zero for x, y in itertools.product(GRID, GRID)]
    return {1: first, 2: [zero - law[x] for x in GRID]}


def ranges(found):
    """{instance: {corner: (least, largest) written current (A)}}."""
    result = {instance: {} for instance in INSTANCES}
    for corner, law in found.items():
        for instance, currents in writes(law).items():
            result[instance][corner] = (min(currents), max(currents))
    return result


# the rule

def referenced(chosen, net, refn, vout):
    """The memory cell's sizing with one instance's reference currents (uA) and its read load (V)."""
    if not refn > 0:
        raise ClassquareError(f"REFN must carry a positive current, not {refn!r} uA")
    if not refn + net > 0:
        raise ClassquareError(f"a net reference of {net:g} uA leaves REFP no current with REFN at {refn:g} uA")
    bias = {**chosen.bias, "iref_p_ua": refn + net, "iref_n_ua": refn, "vout": vout}
    return sizing.Sizing(chosen.kit, chosen.cell, chosen.devices, chosen.capacitors, bias)


def smallest(solutions):
    """The memory transistor's point at the least current over written solutions."""
    if not solutions:
        raise ClassquareError("no written currents to pick the least from")
    return min((solution["points"]["mm"] for solution in solutions), key=lambda point: point.current)


@dataclass(frozen=True)
class Verdict:
    instance: int
    net: float
    least: float
    share: float
    share_corner: str
    margin: float
    margin_corner: str
    stack: float
    stack_where: str
    first: float
    first_corner: str
    lead: float
    lead_corner: str
    note: str = ""

    @property
    def cut_off_ok(self):
        return self.share >= CUT_OFF_SHARE

    @property
    def saturated_ok(self):
        return self.margin >= MARGIN

    @property
    def headroom_ok(self):
        """Every other device of the cell keeps its margin too (the architecture's headroom rule)."""
        return self.stack >= MARGIN

    @property
    def settled_ok(self):
        return self.first <= FIRST and self.lead <= LEAD

    @property
    def passes(self):
        return self.cut_off_ok and self.saturated_ok and self.headroom_ok and self.settled_ok


def unsolved(instance, net, corner, error):
    return Verdict(instance, net, math.nan, math.nan, corner, math.nan, corner, math.nan, corner, math.inf, corner, math.inf,
                   corner, f"no operating point at {corner}: {error}")


def check(kit, models, cells, instance, net, refn, found):
    """The rule's figures for one instance at one net reference (uA), worst over the kit corners."""
    chosen = referenced(cells.memory, net, refn, cells.output.bias["vout"])
    currents, shares, margins, stacks, firsts, leads = {}, {}, {}, {}, {}, {}
    for corner in kit.corners:
        cell = memory.Corner(kit, models, chosen, corner)
        try:
            solved = [cell.phases(current) for current in writes(found[corner.name])[instance]]
        except ClassquareError as error:
            # a write that takes the memory transistor's whole current, or leaves its cascode no VDS, has no
            # operating point and fails the rule
            return unsolved(instance, net, corner.name, error)

        written = [pair[0] for pair in solved]
        low = smallest(written)
        currents[corner.name] = low.current
        shares[corner.name] = low.current / max(solution["points"]["mm"].current for solution in written)
        margins[corner.name] = min(solution["points"]["mm"].margin for pair in solved for solution in pair)
        for solution in itertools.chain.from_iterable(solved):
            for name, point in solution["points"].items():
                if not point.switch:
                    stacks[(name, corner.name)] = min(stacks.get((name, corner.name), math.inf), point.margin)

        held = cell.capacitance("c1") + cell.gate_capacitance()
        leads[corner.name] = LEAD_COUNT * equations.settling_tau(held, low.gm)
        firsts[corner.name] = FIRST_COUNT * equations.settling_tau(held + cell.capacitance("c2"), low.gm)

    share_corner = min(shares, key=shares.get)
    margin_corner = min(margins, key=margins.get)
    stack_where = min(stacks, key=stacks.get)
    first_corner = max(firsts, key=firsts.get)
    lead_corner = max(leads, key=leads.get)
    return Verdict(instance, net, min(currents.values()), shares[share_corner], share_corner, margins[margin_corner], margin_corner,
                   stacks[stack_where], ", ".join(stack_where), firsts[first_corner], first_corner, leads[lead_corner], lead_corner)


def least(kit, models, cells, instance, refn, found, settled=True, headroom=True):
    """The verdict at the least net reference on the grid that keeps the rule; without settled or headroom, the rule
    without that part."""
    for net in nets():
        verdict = check(kit, models, cells, instance, net, refn, found)
        if verdict.cut_off_ok and verdict.saturated_ok and (verdict.headroom_ok or not headroom) and (verdict.settled_ok or not settled):
            return verdict
    raise ClassquareError(f"no net reference from 0 to {LARGEST_UA:g} uA keeps memory cell {instance} within the rule")


def rules(kit, models, cells, refn, found=None):
    """{instance: the verdict at the rule's figure}."""
    found = found or laws(kit, models, cells.squarer)
    return {instance: least(kit, models, cells, instance, refn, found) for instance in INSTANCES}


# transient of cell 2's write

def stand_in(kit, cells, references):
    """Bias lines from diodes of each fed device's size, fed by ideal currents. references is {instance: (REFN, REFP)}
    in uA."""
    memory_devices, squarer_devices = cells.memory.devices, cells.squarer.devices
    nmos, pmos = kit.model("nmos"), kit.model("pmos")
    amplifier = cells.memory.bias["iamp_ua"]
    replica = squarer.derived(cells.squarer)["replica_ua"]

    def size(device):
        return f"w={device.w:g} l={device.l:g}"

    lines = [f"xbn biasn biasn 0 0 {nmos} {size(memory_devices['mrl'])}", f"ibn vdd biasn {amplifier:g}u",
             f"xbp biasp biasp vdd vdd {pmos} {size(memory_devices['mal'])}", f"ibp biasp 0 {amplifier:g}u",
             f"xbq biasq biasq vdd vdd {pmos} {size(squarer_devices['mb'])}", f"ibq biasq 0 {replica:g}u",
             f"xvr vref vref hold vdd {pmos} {size(squarer_devices['mhs'])}", f"ivr vref 0 {amplifier:g}u",
             f"vhold hold 0 {cells.squarer.bias['vhold']:g}"]
    for instance, (refn, refp) in references.items():
        lines += [f"xrn{instance} refn{instance} refn{instance} 0 0 {nmos} {size(memory_devices['mrn'])}",
                  f"irn{instance} vdd refn{instance} {refn:g}u",
                  f"xrp{instance} refp{instance} refp{instance} vdd vdd {pmos} {size(memory_devices['mrp'])}",
                  f"irp{instance} refp{instance} 0 {refp:g}u"]
    return lines


def inputs(values):
    """PWL pairs that hold each value (uA) for one multiplication, the first from the start."""
    pairs = [f"0 {values[0]:g}u"]
    for index in range(1, len(values)):
        moment = BEGIN + index * MULTIPLICATION + 2 * EDGE
        pairs += [f"{moment:.6e} {values[index - 1]:g}u", f"{moment + EDGE:.6e} {values[index]:g}u"]
    return " ".join(pairs)


def netlist_paths(netlists):
    paths = [Path(netlists).resolve() / f"{name}.spice" for name in NETLISTS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ClassquareError(f"{', '.join(missing)} missing; run `make netlists` first")
    return paths


def deck(kit, cells, netlists, references, points=POINTS, step=OUTPUT_STEP):
    corner = kit.corner(CORNER)
    vdd = corner.vdd
    stop = BEGIN + len(points) * MULTIPLICATION + 0.1e-6
    lines = ["reference budget of the memory instances from reset, assembled cells with stand-in bias lines",
             kit.library(corner), f".temp {corner.temp:g}", *(f".include {path}" for path in netlist_paths(netlists)),
             f".option {OPTIONS}", f"vdd vdd 0 {vdd:g}", *stand_in(kit, cells, references),
             f"vrst rn 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + EDGE:.6e} {vdd:g})",
             f"vclk clk 0 pulse(0 {vdd:g} {CLOCK_START - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {DUTY * PERIOD - EDGE:.6e} {PERIOD:g})",
             "xgen clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases",
             "xst ix iy in vdd 0 xs xsb ys ysb biasn steering",
             "xsq in sum vdd 0 biasq biasn vref squarer",
             "xm1 sum vdd 0 s1a s2a biasn biasp refn1 refp1 memory_cell",
             "vm2 mem2 io2 0", "xm2 io2 vdd 0 s1b s2b biasn biasp refn2 refp2 memory_cell",
             "xout sum iout mem2 vdd 0 oe oeb g2 g2b output",
             f"vout iout 0 {cells.output.bias['vout']:g}",
             f"iix 0 ix pwl({inputs([x for x, _ in points])})", f"iiy 0 iy pwl({inputs([y for _, y in points])})",
             ".control", f"tran {step} {stop:.6e}"]

    # products in the last tenth of each output phase, and VALID over it
    for index in range(len(points)):
        end = BEGIN + (index + 1) * MULTIPLICATION
        window = f"from={end - PERIOD / 10:.6e} to={end - EDGE / 2:.6e}"
        lines += [f"meas tran product_{index} avg i(vout) {window}", f"meas tran valid_{index} min v(valid) {window}"]
    lines += [f"meas tran valid_early max v(valid) from=0 to={BEGIN + 3 * PERIOD:.6e}"]

    # cell 2 at the end of reset and at the end of its first write
    for name, end in (("reset_2", BEGIN), ("first_2", BEGIN + 2 * PERIOD)):
        lines += [f"meas tran {name} avg i(vm2) from={end - PERIOD / 10:.6e} to={end - EDGE / 2:.6e}"]
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Run:
    net: float
    products: tuple
    iterations: int
    seconds: float
    reset_move: float


def read(log, count, vdd, where):
    found = {name.lower(): float(number) for name, number in MEASURED.findall(log)}
    names = [f"product_{index}" for index in range(count)] + [f"valid_{index}" for index in range(count)]
    missing = [name for name in names + ["valid_early", "reset_2", "first_2"] if name not in found]
    iterations = re.search(r"Total iterations = (\d+)", log)
    if missing or not iterations:
        raise ClassquareError(f"{where} printed no {', '.join(missing) or 'iteration count'}")
    if found["valid_early"] > vdd / 2:
        raise ClassquareError(f"{where}: VALID rose before the first product")
    low = [index for index in range(count) if found[f"valid_{index}"] < vdd / 2]
    if low:
        raise ClassquareError(f"{where}: VALID does not flag product {low[0]}")
    products = tuple(found[f"product_{index}"] for index in range(count))
    return products, int(iterations.group(1)), found["first_2"] - found["reset_2"]


def transient(kit, cells, netlists, references, folder, name="references", points=POINTS, step=OUTPUT_STEP):
    """The products of one run (A), with ngspice's iteration count, the seconds it took and cell 2's move from reset
    to its first write."""
    text = deck(kit, cells, netlists, references, points, step)
    started = time.perf_counter()
    log = ngspice.run(kit, text, folder, name)
    seconds = time.perf_counter() - started
    products, iterations, move = read(log, len(points), kit.corner(CORNER).vdd, Path(folder) / f"{name}.log")
    net = references[2][1] - references[2][0]
    return Run(round(net, 4), products, iterations, seconds, move)


def history(products):
    """The first product after reset less the same point at the end of the run (A)."""
    if len(products) < 2:
        raise ClassquareError("the history test needs the first point and its repeat")
    return products[0] - products[-1]


def write_error(products, reference):
    """The largest difference of the products from the run at the rule's figure (A)."""
    if len(products) != len(reference) or not products:
        raise ClassquareError(f"{len(products)} products can't be compared with {len(reference)}")
    return max(abs(one - other) for one, other in zip(products, reference))


def holds(found_history, error):
    return abs(found_history) <= HISTORY_LIMIT and error <= WRITE_BUDGET


@dataclass(frozen=True)
class Step:
    net: float
    history: float
    error: float
    iterations: int
    seconds: float
    reset_move: float

    @property
    def passes(self):
        return holds(self.history, self.error)


def reference_currents(first_net, second_net, refn):
    """{instance: (REFN, REFP)} in uA."""
    return {1: (refn, refn + first_net), 2: (refn, refn + second_net)}


def search(kit, cells, netlists, top, floor, first_net, refn, folder, workers=WORKERS):
    """Every step of cell 2's net reference from top down to floor (uA) until the first miss. Runs go in batches of
    workers, and the runs of a batch past the first miss stay in the record."""
    values = [net for net in reversed(nets(floor, top))]
    if not values or values[0] != round(top, 4):
        raise ClassquareError(f"the rule's figure {top:g} uA is not on the {STEP_UA:g} uA grid above the floor {floor:g} uA")
    folders = [Path(folder) / f"worker{index + 1}" for index in range(workers)]

    def one(pair):
        net, place = pair
        return transient(kit, cells, netlists, reference_currents(first_net, net, refn), place, f"net_{net:.2f}".replace(".", "p"))

    steps, reference = [], None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for start in range(0, len(values), workers):
            for run in pool.map(one, zip(values[start:start + workers], folders)):
                reference = reference or run
                steps.append(Step(run.net, history(run.products), write_error(run.products, reference.products),
                                  run.iterations, run.seconds, run.reset_move))
            if not all(step.passes for step in steps):
                break
    return steps


def chosen(steps):
    """The least net reference (uA) before the first miss, None if the rule's own run misses."""
    found = None
    for step in steps:
        if not step.passes:
            break
        found = step.net
    return found


@dataclass(frozen=True)
class Budget:
    refn: float
    ranges: dict
    rules: dict
    floor: Verdict
    headroom: Verdict
    steps: list
    chosen: dict


def budget(kit, models, refn, folder=Path("build") / "references", netlists=None, cells=None, workers=WORKERS):
    """Both instances' net references (uA) with REFN at refn: cell 1 at the rule's figure, cell 2 from its write in
    the transient, under the rule's figure."""
    cells = cells or load_cells(kit)
    netlists = netlists or Path("build") / kit.name / "netlist"
    netlist_paths(netlists)
    found = laws(kit, models, cells.squarer)
    figures = rules(kit, models, cells, refn, found)
    # the write is searched down to where the memory transistor alone stays in the rule, and the cell's headroom
    # is then a floor of its own
    floor = least(kit, models, cells, 2, refn, found, settled=False, headroom=False)
    headroom = least(kit, models, cells, 2, refn, found, settled=False)
    steps = search(kit, cells, netlists, figures[2].net, floor.net, figures[1].net, refn, folder, workers)
    written = chosen(steps)
    second = None if written is None else max(written, headroom.net)
    return Budget(refn, ranges(found), figures, floor, headroom, steps, {1: figures[1].net, 2: second})


# report rows

def range_rows(found):
    rows = [[f"cell {instance}", corner, f"{low * 1e6:+.3f}", f"{high * 1e6:+.3f}"]
            for instance, corners in found.items() for corner, (low, high) in corners.items()]
    return table(["Instance", "Corner", "Least written (uA)", "Largest written (uA)"], rows)


def rule_rows(verdicts):
    rows = []
    for verdict in verdicts:
        rows.append([f"cell {verdict.instance}", f"{verdict.net:.2f}", f"{verdict.least * 1e6:.3f}",
                     f"{100 * verdict.share:.1f} % ({verdict.share_corner})", f"{verdict.margin * 1e3:.0f} mV ({verdict.margin_corner})",
                     f"{verdict.first * 1e9:.0f} ns ({verdict.first_corner})", f"{verdict.lead * 1e9:.0f} ns ({verdict.lead_corner})",
                     f"{verdict.stack * 1e3:.0f} mV ({verdict.stack_where})", verdict.note or ("pass" if verdict.passes else "FAIL")])
    return table(["Instance", "Net reference (uA)", "Least mm current (uA)",
                  f"Least over largest (at least {100 * CUT_OFF_SHARE:.0f} %)", f"mm margin (at least {MARGIN * 1e3:.0f} mV)",
                  f"{FIRST_COUNT} tau of C1 and C2 (at most {FIRST * 1e9:.0f} ns)", f"{LEAD_COUNT} tau of C1 (at most {LEAD * 1e9:.0f} ns)",
                  f"Least margin in the cell (at least {MARGIN * 1e3:.0f} mV)", "Rule"], rows)


def step_rows(steps):
    rows = [[f"{step.net:.2f}", f"{step.history * 1e9:+.3f}", f"{step.error * 1e9:.3f}", f"{step.reset_move * 1e6:+.3f}",
             f"{step.iterations}", f"{step.seconds:.0f}", "pass" if step.passes else "miss"] for step in steps]
    return table(["Cell 2 net reference (uA)", f"First less repeat (nA, at most {HISTORY_LIMIT * 1e9:g})",
                  f"Write error (nA, at most {WRITE_BUDGET * 1e9:g})", "Cell 2's first write less reset (uA)",
                  "Newton iterations", "Seconds", "Result"], rows)


def chosen_rows(found):
    rows = []
    for instance, net in found.chosen.items():
        verdict = found.rules[instance]
        if instance == 1 or net == verdict.net:
            source = "the rule"
        elif net == found.headroom.net:
            source = f"the cell's headroom ({found.headroom.stack_where})"
        else:
            source = "its write in the transient"
        rows.append([f"cell {instance}", f"{found.refn:g}", f"{net:.2f}" if net is not None else "none",
                     f"{found.refn + net:g}" if net is not None else "none", f"{verdict.net:.2f}", source])
    return table(["Instance", "REFN (uA)", "Net reference (uA)", "REFP (uA)", "Rule's figure (uA)", "Set by"], rows)
