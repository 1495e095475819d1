import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, grid, ngspice
from .raw import read_raw
from .cells import phases
from .errors import ClassquareError
from .markdown import table

CELLS = ("phases", "cells")

# window starts within a clock period, as the CLK edge and the time after it; each window ends where the next one
# starts and the last at the next rising edge
WINDOWS = (
    ("rise", "rise", 0.0),
    ("high", "rise", 200e-9),
    ("fall", "fall", 0.0),
    ("low", "fall", 200e-9),
)

STOP = re.compile(r"^profile_stop (\d+)\s*\nTotal iterations = (\d+)", re.M)
TOTAL = re.compile(r"^Total iterations = (\d+)", re.M)
ANALYSIS = re.compile(r"^Transient analysis time = ([-+.\deE]+)", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([-+.\deE]+)", re.M)

# ngspice's `stop when time > T` sets a breakpoint at T and so changes the run's steps; `stop after N` counts
# accepted time points and leaves them unchanged. The loop therefore stops at every time point and prints the
# running iteration count. A stop after the first point restarts the analysis, so the loop starts at the second.
STOPS = """let profile_point = 2
stop after 2
{tran}
while length(time) = profile_point
  echo profile_stop $&profile_point
  rusage totiter
  delete all
  let profile_point = profile_point + 1
  stop after $&profile_point
  resume
end
write nodes.raw
rusage totiter trantime"""


@dataclass(frozen=True)
class Clock:
    """CLK's timing: first is the rising edge that starts the first period after reset."""

    first: float
    period: float
    duty: float

    def windows(self, edges=WINDOWS):
        """[(name, start, end)] within a period, in seconds after the rising edge."""
        starts = [(name, offset + (self.duty * self.period if edge == "fall" else 0.0)) for name, edge, offset in edges]
        ends = [start for _, start in starts[1:]] + [self.period]
        found = [(name, start, end) for (name, start), end in zip(starts, ends)]
        if any(not 0 <= start < end <= self.period for _, start, end in found):
            raise ClassquareError(f"the windows {', '.join(name for name, _, _ in found)} do not follow each other "
                                  f"within the {self.period * 1e6:g} us period")
        return found


def phases_clock():
    return Clock(phases.SCHEDULE_START, phases.PERIOD, phases.DUTY[0])


def grid_clock(bench=grid.BENCHES["grid"]):
    return Clock(bench.start_us(0) * 1e-6, bench.period_us * 1e-6, phases.DUTY[0])


def clock(cell):
    if cell not in CELLS:
        raise ClassquareError(f"there is no profile of {cell!r}; the profiles are of {' and '.join(CELLS)}")
    return phases_clock() if cell == "phases" else grid_clock()


@dataclass
class Window:
    name: str
    points: int = 0
    iterations: int = 0
    crossings: dict = field(default_factory=dict)


@dataclass
class Profile:
    periods: int
    windows: list
    points: int
    iterations: int
    seconds: float = None
    analysis: float = None


def tally(times, iterations, nodes, clock, threshold, edges=WINDOWS):
    """Time points, Newton iterations and each node's crossings of the threshold in every window, summed over the
    complete periods from clock.first. A time point on a window boundary belongs to the window that ends there,
    because the step that reached it lies in that window; so does a crossing."""
    times = numpy.asarray(times, float)
    iterations = numpy.asarray(iterations, float)
    if times.size < 2 or iterations.shape != times.shape:
        raise ClassquareError(f"a profile needs an iteration count for each of its {times.size} time points, and two points at least")
    periods = int(numpy.floor((times[-1] - clock.first) / clock.period + 1e-9))
    if periods < 1:
        raise ClassquareError(f"the run ends at {times[-1] * 1e6:g} us, before one whole period after "
                              f"{clock.first * 1e6:g} us")
    spans = clock.windows(edges)
    bounds = numpy.array([clock.first + k * clock.period + start for k in range(periods) for _, start, _ in spans]
                         + [clock.first + periods * clock.period])

    def where(at):
        # the window of each time, or -1 outside the counted periods
        index = numpy.searchsorted(bounds, at, side="left") - 1
        return numpy.where((index >= 0) & (index < len(bounds) - 1), index % len(spans), -1)

    found = [Window(name) for name, _, _ in spans]
    slots = where(times)
    for number, window in enumerate(found):
        window.points = int(numpy.sum(slots == number))
        window.iterations = int(numpy.sum(iterations[slots == number]))
    for node, values in nodes.items():
        crossed = [at for at, _ in phases.crossings(times, values, threshold)]
        for number in where(numpy.array(crossed, float)) if crossed else []:
            if number >= 0:
                found[number].crossings[node] = found[number].crossings.get(node, 0) + 1
    return Profile(periods, found, int(times.size), int(numpy.sum(iterations)))


def per_point(stops, points, log="the log"):
    """Iterations of each time point from the running counts at the stops ({point count: iterations}). The
    operating point's iterations go to the second point, where the first count is read."""
    expected = list(range(2, points + 1))
    if sorted(stops) != expected:
        missing = sorted(set(expected) - set(stops))[:3]
        raise ClassquareError(f"{log} has iteration counts at {len(stops)} stops for {points} time points"
                              + (f"; none at point {', '.join(map(str, missing))}" if missing else ""))
    running = numpy.array([0] + [stops[point] for point in expected], float)
    steps = numpy.diff(running, prepend=0.0)
    if numpy.any(steps < 0):
        raise ClassquareError(f"{log} has an iteration count that falls between stops")
    return steps


def read_log(path):
    """({point count: running iterations}, final total, elapsed seconds, transient analysis seconds) of a profiled
    run's log, a time being None where the log gives none."""
    path = Path(path)
    if not path.is_file():
        raise ClassquareError(f"{path} is missing; the profiled run wrote no log")
    text = path.read_text(errors="replace")
    stops = {int(point): int(count) for point, count in STOP.findall(text)}
    totals = TOTAL.findall(text)
    if not stops or not totals:
        raise ClassquareError(f"{path} holds no iteration counts at the profile's stops")
    elapsed, analysis = ELAPSED.findall(text), ANALYSIS.findall(text)
    return stops, int(totals[-1]), float(elapsed[-1]) if elapsed else None, float(analysis[-1]) if analysis else None


def read(raw, log, clock, threshold):
    """The profile of a run from its raw file and its log."""
    times, nodes = read_raw(raw)
    stops, total, elapsed, analysis = read_log(log)
    iterations = per_point(stops, times.size, log)
    if stops[times.size] != total:
        raise ClassquareError(f"{log} ends at {total} iterations, but its last stop counted {stops[times.size]}")
    found = tally(times, iterations, nodes, clock, threshold)
    found.seconds, found.analysis = elapsed, analysis
    return found


def profiled(deck, step=None, options=None):
    """A deck with a stop at every time point of its transient, every node saved and written to nodes.raw; step
    and options replace its output step and its .option line."""
    lines = deck.split("\n")
    trans = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, re.I)]
    if len(trans) != 1:
        raise ClassquareError(f"a profiled deck needs one tran line in its .control block, and this one has {len(trans)}")
    if options:
        found = [index for index, line in enumerate(lines) if re.match(r"\s*\.options?\s", line, re.I)]
        if not found:
            raise ClassquareError("the deck has no .option line for --options to replace")
        for index in found:
            lines[index] = f".option {options}" if index == found[0] else "*"
    tran = lines[trans[0]].split()
    if step:
        tran[1] = step
    lines[trans[0]] = STOPS.format(tran=" ".join(tran))
    lines = ["*" if re.match(r"\s*save\s", line, re.I) else line for line in lines]
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not control:
        raise ClassquareError("a profiled deck needs a .control block")
    lines.insert(control[0] + 1, "save all")
    return "\n".join(lines)


def run(kit, deck, folder, clock, threshold):
    """Run a profiled deck in its folder and return its profile."""
    ngspice.run(kit, deck, folder, "profile")
    return read(Path(folder) / "nodes.raw", Path(folder) / "profile.log", clock, threshold)


def default_step():
    return f"{grid.Settings().step_ns:g}n"


def default_options():
    return grid.Settings().option().removeprefix(".option ")


def phases_deck(kit, corner, netlists, multiplications=grid.MULTIPLICATIONS):
    """The generator alone as the schedule runs it, at the grid bench's settings."""
    return phases.schedule_deck(kit, corner, netlists, multiplications, default_step(), options=default_options())


def edges(times, values, vdd):
    """PWL pairs of one recorded line: its starting rail, then for every crossing of VDD/2 the old rail at the 10 %
    (rising) or 90 % (falling) point before it, VDD/2 at the crossing and the new rail at the other point after it.
    Nothing else of the waveform is kept, so the source adds no time points but its edges' own."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    low, high = phases.crossings(times, values, 0.1 * vdd), phases.crossings(times, values, 0.9 * vdd)
    level = vdd if values[0] > vdd / 2 else 0.0
    pairs, last = [(0.0, level)], 0.0
    middle = phases.crossings(times, values, vdd / 2)
    for number, (at, sense) in enumerate(middle):
        # a pulse that never reaches the far rail ends its edge at the next crossing
        following = middle[number + 1][0] if number + 1 < len(middle) else times[-1]
        before, after = (low, high) if sense > 0 else (high, low)
        start = max([moment for moment, way in before if way == sense and moment <= at] + [last])
        end = min([moment for moment, way in after if way == sense and moment >= at] + [following])
        level = vdd if sense > 0 else 0.0
        pairs += [(start, vdd - level), (at, vdd / 2), (end, level)]
        last = end
    # equal times would make ngspice refuse the source
    kept = [pairs[0]]
    for moment, value in pairs[1:]:
        if moment > kept[-1][0]:
            kept.append((moment, value))
    return kept


def stand_in(netlist, recorded, vdd):
    """The multiplier's netlist with the generator's subcircuit replaced by PWL sources on its output ports."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+phases\s+(.*?)$.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise ClassquareError(f"{netlist} holds no subcircuit phases to stand in for")
    ports = found.group(1).split()
    named = {port.upper(): port for port in ports}
    if "VSS" not in named or any(line not in named for line in phases.LINES):
        raise ClassquareError(f"{netlist}: the subcircuit phases has the ports {' '.join(ports)}, not VSS and the "
                              f"output lines {' '.join(phases.LINES)}")
    body = [f".subckt phases {' '.join(ports)}", "* the generator's lines as recorded from a run of it alone"]
    for line, pairs in recorded.items():
        points = [f"{moment:.10e} {value:.4g}" for moment, value in pairs]
        rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
        body.append(f"v{line.lower()} {named[line]} {named['VSS']} pwl(" + "\n+ ".join(rows) + ")")
    body.append(".ends phases")
    return text[:found.start()] + "\n".join(body) + text[found.end():]


def record(kit, corner, netlists, folder):
    """{line: PWL pairs} of the generator's output lines from a run of it alone over the grid bench's span."""
    ngspice.run(kit, phases_deck(kit, corner, netlists), folder, "record")
    times, nodes = read_raw(Path(folder) / "lines.raw")
    missing = [line for line in phases.LINES if line.lower() not in nodes]
    if missing:
        raise ClassquareError(f"{Path(folder) / 'lines.raw'} holds no {', '.join(missing)}")
    return {line: edges(times, nodes[line.lower()], corner.vdd) for line in phases.LINES}


def cells_deck(kit, corner, netlists, folder):
    """benches/grid.sp's deck with the generator replaced by its recorded lines."""
    recorded = record(kit, corner, netlists, Path(folder) / "record")
    path = Path(folder) / "multiplier_cells.spice"
    path.write_text(stand_in(Path(netlists) / "multiplier.spice", recorded, corner.vdd))
    text = grid.deck(kit.name, grid.BENCHES["grid"])
    include = f"{Path(netlists).resolve()}/multiplier.spice"
    return decks.runnable(kit, text, corner, netlists, replace={include: f".include {path.resolve()}"}, path="grid")


NETLISTS = {"phases": ("phases", "phases_parameters", "bias"),
            "cells": ("multiplier", "multiplier_parameters", "phases", "phases_parameters", "bias")}


def profile(kit, cell, corner, netlists, folder, multiplications=None, step=None, options=None):
    """Run one of the two decks with a stop at every time point and return its profile."""
    timing = clock(cell)
    if multiplications is not None and cell != "phases":
        raise ClassquareError(f"the {cell} deck runs the grid bench's {grid.MULTIPLICATIONS} multiplications; "
                              f"--multiplications is for phases only")
    netlists, folder = Path(netlists).resolve(), Path(folder)
    if cell == "phases":
        deck = phases_deck(kit, corner, netlists, multiplications or grid.MULTIPLICATIONS)
    else:
        deck = cells_deck(kit, corner, netlists, folder)
    return run(kit, profiled(deck, step, options), folder / "profile", timing, corner.vdd / 2)


def ranked(crossings):
    """Nodes by crossings, most first, then by name."""
    return sorted(crossings.items(), key=lambda item: (-item[1], item[0]))


def rows(found):
    total = sum(window.iterations for window in found.windows) or 1
    made = []
    for window in found.windows:
        nodes = ", ".join(f"{node} {count / found.periods:.3g}" for node, count in ranked(window.crossings))
        made.append([window.name, f"{window.points / found.periods:.1f}", f"{window.iterations / found.periods:.1f}",
                     f"{100 * window.iterations / total:.1f}", nodes or "none"])
    made.append(["period", f"{sum(w.points for w in found.windows) / found.periods:.1f}",
                 f"{sum(w.iterations for w in found.windows) / found.periods:.1f}", "100.0",
                 f"{sum(sum(w.crossings.values()) for w in found.windows) / found.periods:.3g} crossings"])
    return made


HEADER = ["Window", "Time points a period", "Iterations a period", "Share of iterations (%)", "Nodes crossing VDD/2 (crossings a period)"]


def summary(found, markdown=False):
    """The table of a profile and its totals, as text or as Markdown."""
    spent = [f"{found.seconds:.1f} s elapsed"] if found.seconds is not None else []
    spent += [f"{found.analysis:.1f} s of ngspice's transient analysis"] if found.analysis is not None else []
    totals = (f"{found.periods} periods counted; the whole run took {found.points} time points and {found.iterations} "
              f"Newton iterations" + (f", {' and '.join(spent)}, the stops included" if spent else "") + ".")
    if markdown:
        return "\n".join(table(HEADER, rows(found)) + ["", totals]) + "\n"
    made = [HEADER[:4]] + [row[:4] for row in rows(found)]
    widths = [max(len(row[column]) for row in made) for column in range(4)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in made]
    for row in rows(found):
        lines.append(f"{row[0]}: {row[4]}")
    return "\n".join(lines + [totals]) + "\n"
