import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .. import device, equations, ngspice, sizing
from . import memory_cell
from ..errors import ClassquareError
from ..markdown import table
from ..points import diode
from ..sizing import CELLS, Capacitor, Device, Sizing

CELL = "phases"
VIEWS = ("phases", "phases_parameters")

# the counter literal that routes X and Y into the squarer, for each input order of the thesis (Table 4):
# 1 Ix+Iy, Ix, 0, Iy; 2 Ix, Ix+Iy, Iy, 0; 3 0, Ix, Ix+Iy, Iy; 4 Ix, 0, Iy, Ix+Iy
ORDERS = {1: ("bb", "ab"), 2: ("bb", "a"), 3: ("a", "b"), 4: ("ab", "b")}
ORDER = 4

PERIOD = 2.5e-6
DUTY = (0.45, 0.55)
GAP = 20e-9

# BIASN is the gate of a 1/8 um NMOS at the amplifiers' 0.15 uA, as in the memory cell and the squarer
BIAS_DEVICE = (1.0, 8.0)
IRAMP = 0.15e-6

# every output line is loaded by what it drives plus about 100 um of metal1 at 0.05 fF/um, an estimate
WIRE = 5e-15
LINES = {
    "S1A": ("memory_cell", "s1"), "S2A": ("memory_cell", "s2"), "S1B": ("memory_cell", "s1"), "S2B": ("memory_cell", "s2"),
    "G2": ("output", "m2n"), "G2B": ("output", "m2p"), "OE": ("output", "mon"), "OEB": ("output", "mop"),
    "XS": ("steering", "sxi"), "XSB": ("steering", "sxd"), "YS": ("steering", "syi"), "YSB": ("steering", "syd"),
    "VALID": None,
}

# logic at the least size, since every fF switched costs supply; the CLK input is longer to limit the current
# through it while CLK moves slowly
FIXED = {"ln": (0.42, 0.5), "lp": (0.42, 0.5), "cn": (0.42, 2.0), "cp": (0.42, 2.0), "wn": (0.42, 16.0), "wp": (0.42, 0.5)}
SINK_WIDTH = 0.42
SINK_VDS = 1.5
RAMP_SIDE = 2.0
# (length, count in series) of the late clock's sink, from the shortest delay
LATE_SINKS = ((0.5, 1), (1.0, 1), (1.0, 2), (4.0, 1), (4.0, 2), (8.0, 1))
# the late clock must leave the gap twice over at the fastest corner
LATE_LEAST = 2 * GAP
DELAY_LENGTHS = (4.0, 8.0, 12.0, 16.0)
DELAY_COUNTS = (1, 2, 3)
CAPACITOR_SIDES = (2.0, 2.5, 3.0)
# the S2 delay is set for a long first sub-phase: 0.35 to 0.45 us at every corner leaves the memory cells' needs
# room at both duties
DELAY_TARGET = (0.35e-6, 0.45e-6)


def order_literals(option):
    if option not in ORDERS:
        raise ClassquareError(f"phases: input order {option!r} is not one of the options 1 to 4")
    return ORDERS[option]


def line_loads(kit, folder=None):
    """{output port: capacitance (F)} of what each line drives, plus the wiring estimate."""
    folder = Path(folder or Path("designs") / kit.name)
    loads, cells = {}, {}
    for port, target in LINES.items():
        load = WIRE
        if target:
            cell, name = target
            if cell not in cells:
                cells[cell] = sizing.load(folder / f"{cell}.toml", kit)
            entry = cells[cell].devices[name]
            rule = kit.devices[entry.kind]
            load += entry.count * equations.switched_gate_capacitance(entry.w, entry.l, rule["tox_nm"], rule["overlap_ff_per_um"] * 1e-15)
        loads[port] = load
    return loads


def derived(chosen):
    from .. import kit as kits

    x, y = order_literals(int(chosen.bias["order"]))
    loads = line_loads(kits.load(chosen.kit))
    complement = {"a": "ab", "ab": "a", "b": "bb", "bb": "b"}
    return {"order": {"x": x, "y": y, "xb": complement[x], "yb": complement[y]}, "loads": {port.lower(): f"{value * 1e15:.2f}f" for port, value in loads.items()}}


def sense_capacitance(kit):
    rule = kit.devices["pmos"]
    return equations.switched_gate_capacitance(*FIXED["wp"], rule["tox_nm"], rule["overlap_ff_per_um"] * 1e-15)


def ramp(kit, models, corner, length, count, capacitor_side):
    """Predicted delay of a ramp: its capacitance taken down by the sense device's VSG at its load's current, at the
    sink's current."""
    bias = diode(models.transistor("nmos", *BIAS_DEVICE, corner), IRAMP)
    current = models.transistor("nmos", SINK_WIDTH, length, corner).current(bias, 0.0, SINK_VDS) / count
    load = models.transistor("nmos", *FIXED["wn"], corner).current(bias, 0.0, corner.vdd / 2)
    swing = models.transistor("pmos", *FIXED["wp"], corner).vgs(load, 0.0, corner.vdd / 2)
    capacitance = kit.mim_capacitance(capacitor_side, capacitor_side, corner) + sense_capacitance(kit)
    return equations.ramp_delay(capacitance, swing, current), current, swing


def window(first_need, lead_need, late):
    """Least and greatest S2 delay after CLK falls: the first sub-phase at the shortest high time, less the late
    clock, and S2's lead at the shortest low time."""
    return first_need - DUTY[0] * PERIOD + late, (1 - DUTY[1]) * PERIOD - lead_need


def needs(kit, models):
    chosen = sizing.load(Path("designs") / kit.name / "memory_cell.toml", kit)
    return memory_cell.needs(memory_cell.analyse(kit, models, chosen))


def build(kit, late, delay, capacitor_side, bias):
    """A sizing from the late clock's and the S2 delay's sinks, each (length, count in series)."""
    rules = CELLS[CELL]["devices"]
    shapes = {**FIXED, "st": (SINK_WIDTH, late[0]), "sd": (SINK_WIDTH, delay[0])}
    counts = {"st": late[1], "sd": delay[1]}
    devices = {name: Device(name, kind, *shapes[name], role, counts.get(name, 1)) for name, (kind, role) in rules.items()}
    capacitors = {name: Capacitor(name, side, side, CELLS[CELL]["capacitors"][name])
                  for name, side in (("ct", RAMP_SIDE), ("cd", capacitor_side))}
    return Sizing(kit.name, CELL, devices, capacitors, bias)


def size(kit, models=None):
    models = models or device.load(kit)
    first_need, lead_need = needs(kit, models)

    # late clock: the shortest delay that keeps twice the gap at the fastest corner
    for length, late_count in LATE_SINKS:
        lates = [ramp(kit, models, corner, length, late_count, RAMP_SIDE)[0] for corner in kit.corners]
        if min(lates) >= LATE_LEAST:
            break
    else:
        raise ClassquareError(f"{CELL}: no late-clock sink keeps {LATE_LEAST * 1e9:.0f} ns at every corner")
    least, greatest = window(first_need, lead_need, max(lates))

    # S2 delay: the sink and ramp capacitor whose delays over the corners sit furthest inside the target, then the
    # least capacitance, because the ramp is recharged every period
    best = None
    for capacitor_side in CAPACITOR_SIDES:
        for delay_length in DELAY_LENGTHS:
            for count in DELAY_COUNTS:
                delays = [ramp(kit, models, corner, delay_length, count, capacitor_side)[0] for corner in kit.corners]
                inside = min(min(delays) - DELAY_TARGET[0], DELAY_TARGET[1] - max(delays))
                if best is None or inside > best[0] + 1e-12:
                    best = (inside, delay_length, count, capacitor_side, delays)
    inside, delay_length, count, capacitor_side, delays = best
    if min(delays) < least or max(delays) > greatest:
        raise ClassquareError(f"{CELL}: no S2 delay lies within {least * 1e9:.0f} to {greatest * 1e9:.0f} ns at every corner")

    bias = {"order": float(ORDER), "iramp_ua": IRAMP * 1e6, "first_need_us": math.ceil(first_need * 1e9) / 1e3,
            "lead_need_us": math.ceil(lead_need * 1e9) / 1e3}
    chosen = build(kit, (length, late_count), (delay_length, count), capacitor_side, bias)
    chosen.header = "\n".join([
        f"generated by `classquare size --kit {kit.name} --cell phases`; do not edit",
        f"delays from hand equations on the fitted device model in designs/{kit.name}/devices.toml, needs from designs/{kit.name}/memory_cell.toml",
    ])
    return chosen


def predictions(kit, models, chosen):
    """{corner: (late clock, S2 delay)} predicted for a sizing."""
    st, sd, cd = chosen.devices["st"], chosen.devices["sd"], chosen.capacitors["cd"]
    return {corner.name: (ramp(kit, models, corner, st.l, st.count, chosen.capacitors["ct"].w)[0],
                          ramp(kit, models, corner, sd.l, sd.count, cd.w)[0]) for corner in kit.corners}


def report(kit, chosen, models=None):
    models = models or device.load(kit)
    first_need, lead_need = chosen.bias["first_need_us"] * 1e-6, chosen.bias["lead_need_us"] * 1e-6
    predicted = predictions(kit, models, chosen)
    least, greatest = window(first_need, lead_need, max(late for late, _ in predicted.values()))
    lines = [f"<!-- generated by `classquare size --kit {kit.name} --cell phases` from designs/{kit.name}/phases.toml, "
             f"memory_cell.toml and devices.toml -->",
             f"# phases on {kit.name}: design report", "",
             "The late clock and the S2 delay are ramps: a MIM capacitor precharged to VDD is taken down by a sink on BIASN, "
             "and the ramp trips when its sense PMOS carries more than its load on BIASN. Each delay is the ramp's capacitance "
             "times the sense device's VSG at the load's current, over the sink's current, on the fitted device model with "
             "the corner's MIM density.", "",
             f"The memory cell needs {first_need * 1e9:.0f} ns from S1 closing to S2 opening and {lead_need * 1e9:.0f} ns of "
             f"S2's lead over S1 (doc/{kit.name}/memory_cell_report.md). At {DUTY[0] * 100:.0f} to {DUTY[1] * 100:.0f} % duty "
             f"the S2 delay after CLK falls must therefore lie between {least * 1e9:.0f} and {greatest * 1e9:.0f} ns, "
             f"and the sizing places it as far inside {DELAY_TARGET[0] * 1e9:.0f} to {DELAY_TARGET[1] * 1e9:.0f} ns as it can, "
             f"for a long first sub-phase.", "", "## Delays", ""]
    rows = [[corner, f"{late * 1e9:.1f}", f"{delay * 1e9:.0f}"] for corner, (late, delay) in predicted.items()]
    lines += table(["Corner", "Late clock (ns)", "S2 delay (ns)"], rows)
    lines += ["", "## Loads", "", f"Each line drives the gates below plus {WIRE * 1e15:g} fF of wiring, an estimate.", ""]
    lines += table(["Line", "Drives", "Load (fF)"],
                   [[port, f"{LINES[port][0]} {LINES[port][1]}" if LINES[port] else "outside the multiplier", f"{load * 1e15:.2f}"]
                    for port, load in line_loads(kit).items()])
    return "\n".join(lines) + "\n"


# the schedule over many multiplications, for comparing output steps: the bench's options, reset released at 2 us
# with CLK low, phase 1 of the first multiplication from 3 us
SCHEDULE_START = 3e-6
SCHEDULE_OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"


def schedule_deck(kit, corner, netlists, multiplications, step, duty=DUTY[0], options=SCHEDULE_OPTIONS):
    """A deck that releases reset, runs the generator through a number of multiplications at one output step and
    writes every output line to lines.raw."""
    stop = SCHEDULE_START + multiplications * 4 * PERIOD + 0.2e-6
    lines = " ".join(f"v({port.lower()})" for port in LINES)
    loads = [f"c{port.lower()} {port.lower()} 0 {{load_{port.lower()}}}" for port in LINES]
    return "\n".join([
        "phase generator schedule at one output step",
        kit.library(corner), f".temp {corner.temp}",
        f".include {netlists}/phases.spice", f".include {netlists}/phases_parameters.spice", f".include {netlists}/bias.spice",
        f".option {options}", f".param vdd={corner.vdd} duty={duty} period={PERIOD} edge=10n start=0.5u",
        "vdd vdd 0 {vdd}", "ibias ibias 0 0.25u", "xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias",
        "vrst rn 0 pwl(0 0 2u 0 2.01u {vdd})",
        "vclk clk 0 pulse(0 {vdd} {start - edge/2} {edge} {edge} {duty*period - edge} {period})",
        "xdut clk rn vdd 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases", *loads,
        ".control", f"tran {step} {stop:.4e}", "rusage totiter", f"write lines.raw {lines}", ".endc", ".end"])


def crossings(times, values, threshold):
    """[(time, +1 rising or -1 falling)] of every crossing of the threshold, interpolated between time points."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.shape != values.shape or times.size < 2:
        raise ClassquareError("a waveform needs as many values as time points, and two at least")
    above = values > threshold
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def read_schedule(path, threshold):
    """{line: crossings} of the lines that a schedule deck wrote."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    path = Path(path)
    if not path.is_file():
        raise ClassquareError(f"{path} is missing; the schedule deck wrote no waveforms")
    try:
        raw = RawRead(str(path), verbose=False)
        times = numpy.abs(raw.get_trace("time").get_wave())
        return {port: crossings(times, raw.get_trace(f"v({port.lower()})").get_wave(), threshold) for port in LINES}
    except (IndexError, KeyError, ValueError, RuntimeError, SpiceReadException) as error:
        raise ClassquareError(f"{path} can't be read as the schedule's waveforms: {error}") from None


def schedule(kit, corner, netlists, multiplications, step, folder, options=SCHEDULE_OPTIONS):
    """The crossings of every line and ngspice's Newton iteration count for one output step."""
    deck = schedule_deck(kit, corner, netlists, multiplications, step, options=options)
    log = ngspice.run(kit, deck, folder, "schedule")
    found = re.search(r"Total iterations = (\d+)", log)
    if not found:
        raise ClassquareError(f"ngspice printed no iteration count in {Path(folder) / 'schedule.log'}")
    return read_schedule(Path(folder) / "lines.raw", corner.vdd / 2), int(found.group(1))


def schedules(kit, corner, netlists, multiplications, steps, folder, options=SCHEDULE_OPTIONS):
    """{step: (crossings, iterations)}, one ngspice run a step in a folder of its own."""
    if not (Path(netlists) / "bias.spice").is_file():
        raise ClassquareError(f"{Path(netlists) / 'bias.spice'} is missing; render the bias cell as well "
                              f"(`classquare render --kit {kit.name} --cell bias`)")

    def one(step):
        return step, schedule(kit, corner, netlists, multiplications, step, Path(folder) / step, options)

    with ThreadPoolExecutor(max_workers=len(steps)) as pool:
        return dict(pool.map(one, steps))


def largest_shift(reference, other):
    """The largest time between matching crossings of two schedules. Schedules whose lines cross a different number
    of times or in another order of senses do not match."""
    largest = 0.0
    for port in LINES:
        first, second = reference.get(port), other.get(port)
        if first is None or second is None:
            raise ClassquareError(f"line {port} is missing from a schedule")
        if len(first) != len(second) or any(a[1] != b[1] for a, b in zip(first, second)):
            raise ClassquareError(f"line {port} crosses VDD/2 {len(first)} times in one schedule and {len(second)} "
                                  f"in the other, or in another order")
        largest = max([largest] + [abs(a[0] - b[0]) for a, b in zip(first, second)])
    return largest
