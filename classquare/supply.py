"""The multiplier's supply table: every branch's VDD current, phase by phase, from each device's own current by the
fitted device model, with the phase generator's branch and what extraction adds taken from measured runs of the
supply bench (benches/supply.sp)."""
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

from . import refit, sizing
from .kit import Case
from .errors import ClassquareError

# branches in the bench's names and the table's words, in the order of both
BRANCHES = {
    "squarer_input": "squarer's mirror input mi: its squared current and its holder's",
    "k_output": "k output mo into the memory branch",
    "replica": "V2 replica's feed mb",
    "squarer_amplifier": "squarer's output cascode amplifier ma",
    "cell1": "memory cell 1: source reference mrp, amplifiers mal and mra",
    "cell2": "memory cell 2: source reference mrp, amplifiers mal and mra",
    "holder": "steering holder: references, amplifier tail, class-AB control",
    "dump": "steering holder's source mp on the dump node",
    "bias": "bias cell, IBIAS included",
    "generator": "phase generator (measured on the schematic)",
}
EXTRACTION = "extraction"
EXTRACTION_WORDS = "what extraction adds (measured: extracted cells' assembly less the schematic)"
# the bench's five points, in its names
POINTS = {(-2, -2): "m2m2", (-2, 2): "m2p2", (2, -2): "p2m2", (2, 2): "p2p2", (0, 0): "0_0"}
# order 4, Ix, 0, Iy, Ix+Iy: in each phase the squarer's input and the input current sent to the dump node
ORDER = 4
PHASES = ("x", "0", "y", "x+y")
# memory cell 2 is joined to SUM in phases 2 and 3 only
OFF_SUM_PHASES = 2
# the table's agreement with the bench (design review, finding 30)
BRANCH_TOLERANCE_UA = 0.1
TOTAL_TOLERANCE_UA = 0.3
BUDGET_UA = 14.0
MEASURED_FILE = "supply_measured.toml"
# what sets the measured figures: the cells' sizing files, templates and layout code, the benches, the tool
SOURCES = ("classquare", "templates", "benches", "designs")


def routed(x, y, phase):
    """(squarer input, dump current) in uA in one phase of order 4; both positive into the block's node."""
    return {"x": (x, y), "0": (0, x + y), "y": (y, x), "x+y": (x + y, 0)}[phase]


def measured_path(kit):
    return Path("designs") / kit.name / MEASURED_FILE


def load_measured(kit, path=None):
    """{"generator": {case: uA}, "extraction": {case: uA}} from the committed measured branches."""
    path = Path(path) if path else measured_path(kit)
    if not path.is_file():
        raise ClassquareError(f"{path} does not exist; run `classquare supply --kit {kit.name} --extracted DIR` to measure it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ClassquareError(f"{path} is not valid TOML: {error}") from None
    found = {}
    for key in ("generator", EXTRACTION):
        table = data.get(key)
        if not isinstance(table, dict) or not table:
            raise ClassquareError(f"{path}: [{key}] is missing or empty")
        for case, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ClassquareError(f"{path}: {key}.{case} must be a number of uA, not {value!r}")
        found[key] = {case: float(value) for case, value in table.items()}
    return found


def measured_value(measured, key, case):
    try:
        return measured[key][case.name]
    except KeyError:
        raise ClassquareError(f"the measured {key} branch has no figure at {case.name}; measure it with `classquare supply`") from None


LINE_FIGURES = ("io_ua", "biasn_ua", "biasp_ua", "refp1_ua", "refp2_ua", "idd_ua")


def bias_lines(kit, cases, folder, netlists="build/{kit}/netlist", workers=4):
    """{case name: {figure: uA}} of the bias cell's lines from its bench (benches/bias.sp), an ngspice operating
    point with each line loaded by the device that it drives: io on the real lines, BIASN, BIASP, REFP1 and REFP2 in
    their loads, and the cell's own VDD current. The fitted device model reads mirrors between unlike geometries up
    to about 12 % apart (BIASQ's diode against mb), so the lines are taken from ngspice, as the bias sizing trims them."""
    from concurrent.futures import ThreadPoolExecutor

    from . import decks, ngspice

    folder = Path(folder)
    netlists = Path(str(netlists).format(kit=kit.name))

    def one(case):
        corner = replace(kit.corner(case.corner), vdd=case.vdd)
        text = decks.bench(kit, "bias", corner, netlists, vdd=case.vdd)
        found = ngspice.values(ngspice.run(kit, text, folder / case.name, "bias"))
        missing = [key for key in LINE_FIGURES if key not in found]
        if missing:
            raise ClassquareError(f"{folder / case.name}/bias.log printed no {', '.join(missing)}")
        return case.name, {key: found[key] for key in LINE_FIGURES}

    everything = list(dict.fromkeys([*cases, Case("tt", kit.corner("tt").vdd)]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, everything))


class Corner:
    """Every cell of the top cell at one corner and supply: the squarer, the steering holder and the memory cells by the
    fitted device model, on the bias cell's lines from ngspice (bias_lines)."""

    def __init__(self, kit, models, loaded, case, lines):
        from .cells import squarer, steering

        if loaded["phases"].bias["order"] != ORDER:
            raise ClassquareError(f"the supply table is written for input order {ORDER}, not {loaded['phases'].bias['order']:g}")
        for name in (case.name, Case("tt", kit.corner("tt").vdd).name):
            if name not in lines:
                raise ClassquareError(f"the bias cell's lines were not run at {name}")
        self.case = case
        corner = replace(kit.corner(case.corner), vdd=case.vdd)
        sq = loaded["squarer"]
        here, tt = lines[case.name], lines[Case("tt", kit.corner("tt").vdd).name]
        # the squarer's io follows its sizing, moved from tt to this case as the bias cell's BIASQ line moves it, so
        # that a squarer sized again is judged on the io that the bias cell is then sized to give it
        io = sq.bias["io_ua"] * here["io_ua"] / tt["io_ua"]
        self.replica = io / sq.devices["m1"].count * 1e-6
        self.amplifier = here["biasn_ua"] * 1e-6
        real = sizing.Sizing(sq.kit, sq.cell, sq.devices, sq.capacitors, {**sq.bias, "io_ua": io, "iamp_ua": here["biasn_ua"]})
        self.squarer = squarer.Corner(kit, models, real, squarer.Case(case.corner, case.vdd))
        self.memory = {instance: (here[f"refp{instance}_ua"] + here["biasp_ua"] + here["biasn_ua"]) * 1e-6 for instance in (1, 2)}
        self.bias = here["idd_ua"] * 1e-6
        self._holder = (kit, models, loaded["steering"], corner)
        self.holder = None
        self._squared, self._dumped = {}, {}

    def squared(self, total):
        if total not in self._squared:
            solution = self.squarer.solve(total * 1e-6)
            self._squared[total] = (solution["mirrored"], solution["output"])
        return self._squared[total]

    def dumped(self, load):
        """(holder without its output source, the output source mp) in A for a dump current load in uA."""
        if self.holder is None:
            from .cells import steering

            kit, models, chosen, corner = self._holder
            self.holder = steering.Holder(kit, models, chosen, corner, self.squarer.solve(0.0)["nodes"]["in"])
        if load not in self._dumped:
            solution = self.holder.solve(load * 1e-6)
            source = solution["output"][1]
            self._dumped[load] = (solution["supply"] - source, source)
        return self._dumped[load]

    def squarer_branches(self, x, y):
        """{branch: uA} of the squarer's own branches averaged over the four phases at the grid point (x, y) in uA."""
        mirrored = sum(self.squared(routed(x, y, phase)[0])[0] for phase in PHASES) / len(PHASES)
        output = sum(self.squared(routed(x, y, phase)[0])[1] for phase in PHASES) / len(PHASES)
        return {"squarer_input": mirrored * 1e6, "k_output": output * 1e6, "replica": self.replica * 1e6,
                "squarer_amplifier": self.amplifier * 1e6}

    def branches(self, x, y, measured):
        """{branch: uA} averaged over the four phases at the grid point (x, y) in uA."""
        sums = {"holder": 0.0, "dump": 0.0}
        for phase in PHASES:
            standing, source = self.dumped(routed(x, y, phase)[1])
            sums["holder"] += standing
            sums["dump"] += source
        rows = {key: value / len(PHASES) * 1e6 for key, value in sums.items()}
        rows.update(self.squarer_branches(x, y))
        # cell 2 is off SUM in phases 1 and 4, where nothing but its own memory transistor and sink reference take
        # its source reference's current, so mrp then carries the reference plus what the cell stored in phase 2,
        # f(0) - f(x): negative or zero at r3 = 1, and of either sign where the law has a linear term (r3 other than 1)
        stored = self.squared(0)[1] - self.squared(x)[1]
        cell2 = self.memory[2] + stored * OFF_SUM_PHASES / len(PHASES)
        rows.update({"cell1": self.memory[1] * 1e6, "cell2": cell2 * 1e6, "bias": self.bias * 1e6,
                     "generator": measured_value(measured, "generator", self.case)})
        return {key: rows[key] for key in BRANCHES}


def grid_table(kit, models, loaded, case, measured, lines, points=None):
    """{(x, y): {branch: uA}} over the 5x5 grid (or the points given), at one case."""
    cell = Corner(kit, models, loaded, case, lines)
    points = points or [(x, y) for x in refit.GRID for y in refit.GRID]
    return {point: cell.branches(*point, measured) for point in points}


def total(rows):
    return sum(rows.values())


def worst(table):
    """(point, total) of the largest total; of equal totals the first in the table's order."""
    best = None
    for point, rows in table.items():
        value = total(rows)
        if best is None or value > best[1]:
            best = (point, value)
    if best is None:
        raise ClassquareError("the supply table has no points")
    return best


def with_extraction(rows, measured, case):
    return {**rows, EXTRACTION: measured_value(measured, EXTRACTION, case)}


def within_budget(value, budget=BUDGET_UA):
    return value <= budget


def compare(table, bench):
    """Misses of the table against the bench: [(point, branch or "total", table uA, bench uA)], with each branch held
    to 0.1 uA and each point's total to 0.3 uA, and the worst point named by both."""
    misses = []
    for point, found in bench.items():
        if point not in table:
            raise ClassquareError(f"the bench's point {point} is not in the table")
        rows = table[point]
        for key in BRANCHES:
            if key not in found:
                raise ClassquareError(f"the bench gave no {key} branch at {point}")
            if abs(rows[key] - found[key]) > BRANCH_TOLERANCE_UA:
                misses.append((point, key, rows[key], found[key]))
        if abs(total(rows) - found["idd"]) > TOTAL_TOLERANCE_UA:
            misses.append((point, "total", total(rows), found["idd"]))
    own = worst({point: table[point] for point in bench})[0]
    theirs = max(bench, key=lambda point: bench[point]["idd"])
    if own != theirs:
        misses.append((theirs, "worst point", own, theirs))
    return misses


def read_bench(values, where):
    """{(x, y): {branch: uA, "idd": uA}} from a supply bench's printed figures; every figure must be there."""
    found = {}
    for point, name in POINTS.items():
        keys = {"idd": f"idd_{name}_ua", **{key: f"{key}_{name}_ua" for key in BRANCHES}}
        missing = [value for value in keys.values() if value not in values]
        if missing:
            raise ClassquareError(f"{where} printed no {', '.join(missing)}")
        found[point] = {key: values[value] for key, value in keys.items()}
    return found


def read_points(values, where):
    """{(x, y): idd uA}, VALID's edge count and the largest idd from a bench's figures, for runs without branches."""
    keys = {point: f"idd_{name}_ua" for point, name in POINTS.items()}
    missing = [key for key in [*keys.values(), "idd_ua", "valid_edges"] if key not in values]
    if missing:
        raise ClassquareError(f"{where} printed no {', '.join(missing)}")
    if round(values["valid_edges"]) != len(POINTS):
        raise ClassquareError(f"{where}: VALID rose {values['valid_edges']:g} times, not once for each of the {len(POINTS)} multiplications")
    return {point: values[key] for point, key in keys.items()}


# the locked corners at 3.3 V, where the budget is judged and the sizing's cap applies, and the cases where the
# table is held to the bench
LOCKED = (Case("tt", 3.3), Case("ss_hot", 3.3), Case("ff_cold", 3.3))
COMPARED = (Case("tt", 3.3), Case("ff_cold", 3.3))
BRANCHES_BEGIN = "* branches: "
BRANCHES_END = "* end of branches"


def drop_branches(text):
    """The supply bench without its branches, whose device names are the schematic's."""
    kept, inside = [], False
    for line in text.split("\n"):
        if line.startswith(BRANCHES_BEGIN):
            if inside:
                raise ClassquareError("the supply bench opens its branches twice without closing them")
            inside = True
        elif line.startswith(BRANCHES_END):
            if not inside:
                raise ClassquareError("the supply bench closes its branches without opening them")
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise ClassquareError("the supply bench leaves its branches open")
    return "\n".join(kept)


def top_cell_text(text, where="the netlist"):
    """The multiplier subcircuit alone from the rendered top cell's netlist text."""
    start, end = text.find(".subckt multiplier "), text.find(".ends multiplier")
    if start < 0 or end < start:
        raise ClassquareError(f"{where} holds no multiplier subcircuit")
    return text[start:end + len(".ends multiplier")]


def top_cell(netlist):
    return top_cell_text(Path(netlist).read_text(), netlist)


def deck(kit, case, netlists, extracted=None):
    """benches/supply.sp at one case, on the rendered netlists or on the cells' extracted netlists in the folder
    extracted, wired by the top cell's own subcircuit."""
    from . import decks
    from .cells import multiplier

    netlists = Path(netlists)
    corner = replace(kit.corner(case.corner), vdd=case.vdd)
    if extracted is None:
        return decks.bench(kit, "supply", corner, netlists, vdd=case.vdd)
    extracted = Path(extracted)
    missing = [cell for cell in multiplier.PARTS if not (extracted / f"{cell}.spice").is_file()]
    if missing:
        raise ClassquareError(f"{extracted} has no extracted {', '.join(missing)}; run `make signoff` first")
    cells = "\n".join(f".include {(extracted / f'{cell}.spice').resolve()}" for cell in multiplier.PARTS)
    stand = {f"{netlists.resolve()}/multiplier.spice": cells + "\n" + top_cell(netlists / "multiplier.spice")}
    return drop_branches(decks.bench(kit, "supply", corner, netlists, vdd=case.vdd, replace=stand))


def run(kit, case, folder, netlists, extracted=None):
    """The supply bench's figures at one case; VALID must have flagged every multiplication."""
    from . import ngspice

    name = "extracted" if extracted else "schematic"
    log = ngspice.run(kit, deck(kit, case, netlists, extracted), Path(folder) / name / case.name, "supply")
    values = ngspice.values(log)
    where = Path(folder) / name / case.name / "supply.log"
    read_points(values, where)
    if not extracted:
        read_bench(values, where)
    iterations = [int(number) for number in re.findall(r"Total iterations = (\d+)", log)]
    values["iterations"] = float(iterations[-1]) if iterations else math.nan
    return values


def measure(kit, folder, netlists, extracted, cases=LOCKED, workers=8):
    """{(view, case name): figures} of the supply bench on the schematic and on the extracted cells' assembly."""
    from concurrent.futures import ThreadPoolExecutor

    jobs = [(view, case) for view in ("schematic", "extracted") for case in cases]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {(view, case.name): pool.submit(run, kit, case, folder, netlists, extracted if view == "extracted" else None)
                for view, case in jobs}
        return {key: job.result() for key, job in runs.items()}


def measured_branches(found, cases=LOCKED):
    """{"generator": {case: uA}, "extraction": {case: uA}}: the generator's branch at the schematic's worst point,
    and the extracted assembly's largest VDD current less the schematic's."""
    generator, extraction = {}, {}
    for case in cases:
        schematic, extracted = found[("schematic", case.name)], found[("extracted", case.name)]
        point = max(POINTS, key=lambda point: schematic[f"idd_{POINTS[point]}_ua"])
        generator[case.name] = schematic[f"generator_{POINTS[point]}_ua"]
        extraction[case.name] = extracted["idd_ua"] - schematic["idd_ua"]
    return {"generator": generator, EXTRACTION: extraction}


def measured_text(kit, branches, commit):
    lines = [f"# generated by `classquare supply --kit {kit.name} --extracted DIR` at commit {commit}; do not edit",
             "# the supply bench (benches/supply.sp) on the schematic and on the cells' extracted netlists of a signoff run,",
             "# wired as the top cell: the generator's branch on the schematic at its worst point, and what extraction adds",
             "# to the largest of the five points (uA)"]
    for key in ("generator", EXTRACTION):
        lines += ["", f"[{key}]", *(f"\"{case}\" = {value:.4f}" for case, value in branches[key].items())]
    return "\n".join(lines) + "\n"


def point_name(point):
    return f"({point[0]:+d}, {point[1]:+d})"


def report(kit, models, loaded, found, lines, measured, commit):
    """doc/KIT/supply_report.md: the table against the bench branch by branch, and the budget on the schematic and on
    the extracted cells' assembly."""
    from .markdown import table as markdown_table

    out = [f"<!-- generated by `classquare supply --kit {kit.name} --extracted DIR` at commit {commit} -->",
           f"# Supply of the multiplier on {kit.name}: the tool's table against the supply bench", "",
           "The supply bench (benches/supply.sp) runs the top cell after RESET_N through one multiplication at each of "
           "five points, at the 400 kHz clock and 45 % duty, with IBIAS from an ideal 0.25 uA, and reads each branch from "
           "the currents of the devices on VDD. The tool's table (classquare/supply.py) gives each branch phase by phase "
           "in order 4 from the fitted device model on the bias cell's lines, which it takes from an ngspice operating "
           "point of the bias bench; the generator's branch and what extraction adds are the measured ones in "
           f"designs/{kit.name}/{MEASURED_FILE}. Every run below was made by the command in the first line.", ""]
    for case in COMPARED:
        bench = read_bench(found[("schematic", case.name)], case.name)
        grid = grid_table(kit, models, loaded, case, measured, lines)
        misses = compare(grid, bench)
        own, own_total = worst(grid)
        theirs = max(bench, key=lambda point: bench[point]["idd"])
        out += [f"## {case.corner} at {case.vdd:g} V", "",
                f"The table's worst point over the 5x5 grid is {point_name(own)} uA at {own_total:.3f} uA; the bench's "
                f"largest of its five points is {point_name(theirs)} uA.", ""]
        rows = [[BRANCHES[key], f"{grid[theirs][key]:.3f}", f"{bench[theirs][key]:.3f}", f"{grid[theirs][key] - bench[theirs][key]:+.3f}"]
                for key in BRANCHES]
        rows.append(["total", f"{total(grid[theirs]):.3f}", f"{bench[theirs]['idd']:.3f}", f"{total(grid[theirs]) - bench[theirs]['idd']:+.3f}"])
        out += markdown_table([f"Branch at {point_name(theirs)} uA", "Table (uA)", "Bench (uA)", "Difference (uA)"], rows) + [""]
        rows = [[point_name(point), f"{total(grid[point]):.3f}", f"{bench[point]['idd']:.3f}", f"{total(grid[point]) - bench[point]['idd']:+.3f}"]
                for point in POINTS]
        out += markdown_table(["Point (uA)", "Table total (uA)", "Bench (uA)", "Difference (uA)"], rows) + [""]
        if misses:
            out += [f"Misses against {BRANCH_TOLERANCE_UA:g} uA a branch and {TOTAL_TOLERANCE_UA:g} uA a total:", ""]
            out += [f"- {point_name(point)}: {key}, table {mine}, bench {bench_value}" for point, key, mine, bench_value in misses] + [""]
        else:
            out += [f"Every branch at every point is within {BRANCH_TOLERANCE_UA:g} uA of the bench and every total within "
                    f"{TOTAL_TOLERANCE_UA:g} uA, and both name the same worst point.", ""]
    out += ["## Budget", "",
            f"The own row supply_budget holds supply.idd_ua at {BUDGET_UA:g} uA at every locked corner, on the schematic and "
            "on the cells' extracted netlists from a signoff run wired as the top cell. The table's column adds the "
            "measured extraction branch to its worst point, as the squarer's sizing cap does.", ""]
    rows = []
    for case in LOCKED:
        schematic, extracted = found[("schematic", case.name)], found[("extracted", case.name)]
        grid = grid_table(kit, models, loaded, case, measured, lines)
        point, value = worst(grid)
        value += measured_value(measured, EXTRACTION, case)
        largest = max(schematic["idd_ua"], extracted["idd_ua"], value)
        rows.append([case.corner, f"{case.vdd:g}", f"{schematic['idd_ua']:.3f}", f"{extracted['idd_ua']:.3f}",
                     f"{value:.3f} at {point_name(point)}", "pass" if within_budget(largest) else "miss",
                     f"{schematic['iterations']:.0f}", f"{extracted['iterations']:.0f}"])
    out += markdown_table(["Corner", "VDD (V)", "Schematic (uA)", "Extracted cells (uA)", "Table with extraction (uA)",
                           f"At most {BUDGET_UA:g} uA", "Newton iterations, schematic", "Newton iterations, extracted"], rows) + [""]
    rows = [[case, f"{measured['generator'][case]:.3f}", f"{measured[EXTRACTION][case]:.3f}"] for case in measured["generator"]]
    out += ["Measured branches:", ""] + markdown_table(["Case", "Generator (uA)", "What extraction adds (uA)"], rows)
    return "\n".join(out) + "\n"


# The supply and headroom check (classquare:supply_headroom_check): the table and the nodes on which the summing node's
# window rests against the supply bench at ff, -40 C and 3.6 V, at the table's worst grid point and at both corners of
# the grid where the inputs share a sign, where the dump node draws from VDD only where they are drawn out of the block
HEADROOM = Case("ff_cold", 3.6)
HEADROOM_BRANCH_PCT = 10.0
HEADROOM_NODE_MV = 50.0
SHARED_SIGN = ((-2, -2), (2, 2))


def read_nodes(values, where):
    """{(x, y): {node: volts}} of the output phase from a supply bench's figures; every figure must be there."""
    from .cells import multiplier

    found = {}
    for point, name in POINTS.items():
        keys = {node: f"node_{node}_{name}_v" for node in multiplier.NODES}
        missing = [key for key in keys.values() if key not in values]
        if missing:
            raise ClassquareError(f"{where} printed no {', '.join(missing)}")
        found[point] = {node: values[key] for node, key in keys.items()}
    return found


def headroom_points(table):
    """The table's worst point and the two corners of the grid where the inputs share a sign, each once."""
    return list(dict.fromkeys([worst(table)[0], *SHARED_SIGN]))


def headroom(table, bench, tool_nodes, bench_nodes, points):
    """Misses [(point, branch or node, tool's figure, bench's figure)]: a branch more than 10 % from the bench's, a node
    more than 50 mV from the bench's; generator and extraction, which the table takes as measured, are not compared."""
    misses = []
    for point in points:
        for source, name in ((bench, "bench's branches"), (bench_nodes, "bench's nodes"), (tool_nodes, "tool's nodes")):
            if point not in source:
                raise ClassquareError(f"the {name} have no point {point}")
        rows = table[point]
        for key in BRANCHES:
            if key == "generator":
                continue
            if key not in bench[point]:
                raise ClassquareError(f"the bench gave no {key} branch at {point}")
            mine, theirs = rows[key], bench[point][key]
            if abs(mine - theirs) > HEADROOM_BRANCH_PCT / 100 * abs(theirs):
                misses.append((point, key, mine, theirs))
        for node, theirs in bench_nodes[point].items():
            if node not in tool_nodes[point]:
                raise ClassquareError(f"the tool gave no {node} node at {point}")
            mine = tool_nodes[point][node]
            if abs(mine - theirs) * 1e3 > HEADROOM_NODE_MV:
                misses.append((point, node, mine, theirs))
    return misses


def headroom_check(kit, models, loaded, values, lines, where):
    """(points, table, bench branches, tool's nodes, bench's nodes, misses) from the supply bench's figures at
    HEADROOM on the schematic; the table's generator branch is the bench's own at its worst point."""
    from .cells import multiplier

    bench = read_bench(values, where)
    bench_nodes = read_nodes(values, where)
    heaviest = max(bench, key=lambda point: bench[point]["idd"])
    measured = {"generator": {HEADROOM.name: bench[heaviest]["generator"]}, EXTRACTION: {HEADROOM.name: 0.0}}
    table = grid_table(kit, models, loaded, HEADROOM, measured, lines)
    points = headroom_points(table)
    outside = [point for point in points if point not in bench]
    if outside:
        raise ClassquareError(f"the table's worst point {outside[0]} is not one of the supply bench's points")
    corner = kit.corner(HEADROOM.corner)
    tool_nodes = multiplier.nodes(kit, models, loaded, corner, HEADROOM.vdd, points)
    return points, table, bench, tool_nodes, bench_nodes, headroom(table, bench, tool_nodes, bench_nodes, points)


def headroom_report(kit, found, commit):
    """doc/KIT/headroom_report.md from headroom_check's result."""
    from .cells import multiplier
    from .markdown import table as markdown_table

    points, table, bench, tool_nodes, bench_nodes, misses = found
    out = [f"<!-- generated by `classquare headroom --kit {kit.name}` at commit {commit} -->",
           f"# Supply and headroom of the multiplier on {kit.name} at ff, -40 C and {HEADROOM.vdd:g} V", "",
           "The supply bench (benches/supply.sp) on the schematic at ff, -40 C and 3.6 V against the tool's table "
           "(classquare/supply.py) and the nodes on which the summing node's window rests (classquare/cells/multiplier.py), "
           f"at the table's worst point {point_name(points[0])} uA and at the corners of the grid where the inputs share a "
           f"sign. Each branch is held to {HEADROOM_BRANCH_PCT:g} % of the bench and each node to {HEADROOM_NODE_MV:g} mV. The "
           "nodes are the bench's means over the last tenth of each output phase. The generator's branch is taken from "
           "the bench itself, so it is not compared.", ""]
    for point in points:
        rows = [[BRANCHES[key], f"{table[point][key]:.3f}", f"{bench[point][key]:.3f}",
                 f"{100 * (table[point][key] - bench[point][key]) / bench[point][key]:+.1f}" if bench[point][key] else "n/a"]
                for key in BRANCHES if key != "generator"]
        out += [f"## {point_name(point)} uA", ""]
        out += markdown_table(["Branch", "Table (uA)", "Bench (uA)", "Difference (%)"], rows) + [""]
        rows = [[multiplier.NODES[node], f"{tool_nodes[point][node]:.3f}", f"{bench_nodes[point][node]:.3f}",
                 f"{1e3 * (tool_nodes[point][node] - bench_nodes[point][node]):+.0f}"] for node in multiplier.NODES]
        out += markdown_table(["Node in the output phase", "Tool (V)", "Bench (V)", "Difference (mV)"], rows) + [""]
    if misses:
        out += ["Misses:", ""] + [f"- {point_name(point)}: {key}, tool {mine:.4g}, bench {theirs:.4g}" for point, key, mine, theirs in misses]
    else:
        out += [f"Every branch is within {HEADROOM_BRANCH_PCT:g} % and every node within {HEADROOM_NODE_MV:g} mV."]
    return "\n".join(out) + "\n"
