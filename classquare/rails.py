import argparse
import os
import sys
from pathlib import Path

import numpy

from .errors import ClassquareError
from .raw import read_raw

RAW = "rails.raw"
INSTANCE = "xdut"
SUPPLY = "vddg"
# the generator's port nets in benches/phases.sp, less VSS, which is node 0 and not in the raw file
PORTS = ("clk", "rn", "vddg", "biasn", "s1a", "s2a", "s1b", "s2b", "g2", "g2b", "oe", "oeb", "xs", "xsb", "ys", "ysb",
         "valid")


def node(trace):
    """The node of a voltage trace, v(xdut.kill) -> xdut.kill, or None for any other trace."""
    name = trace.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return None


def in_generator(name):
    """True for a port net of the generator or a net of its own subcircuit.

    A kit device is a subcircuit, so the nodes inside it are one level deeper (xdut.xc.a), and ngspice names a
    model's internal nodes from the device (m.xdut.xn1.msky130_fd_pr__nfet_g5v0d10v5#body). Both are left out.
    """
    prefix = INSTANCE + "."
    return name in PORTS or name.startswith(prefix) and len(name) > len(prefix) and "." not in name[len(prefix):]


def read(path):
    """(times, {node: volts}) of the generator's nets in a raw file, the supply among them."""
    path = Path(path)
    if path.is_file() and path.stat().st_size == 0:
        raise ClassquareError(f"{path} is empty")
    times, nodes = read_raw(path)
    volts = {name: wave for name, wave in nodes.items() if in_generator(name)}
    if not any(name.startswith(INSTANCE + ".") for name in volts):
        raise ClassquareError(f"{path} holds no net of the generator ({INSTANCE}.*)")
    missing = [port for port in PORTS if port not in volts]
    if missing:
        raise ClassquareError(f"{path} lacks the generator's port nets {', '.join(missing)}")
    if not all(numpy.isfinite(wave).all() for wave in (times, *volts.values())):
        raise ClassquareError(f"{path} holds values that are not finite numbers")
    return times, volts


def excursion(times, volts, supply=SUPPLY):
    """(mV, node, time, rail) of the largest distance of any node past the supply or below 0 V, at any time point.

    The supply net is among the nodes and lies on its own rail, so the figure is 0 when no node passes a rail.
    """
    rail = volts[supply]
    worst = None
    for name, wave in sorted(volts.items()):
        for side, past in (("VDD", wave - rail), ("VSS", -wave)):
            index = int(numpy.argmax(past))
            if worst is None or past[index] > worst[0]:
                worst = (float(past[index]), name, float(times[index]), side)
    volts_past, name, time, side = worst
    return volts_past * 1e3, name, time, side


def report(path):
    millivolts, name, time, side = excursion(*read(path))
    where = "above VDD" if side == "VDD" else "below VSS"
    return f"rail_mv = {millivolts:.4f}\n* worst: {name} {millivolts:.4f} mV {where} at {time * 1e6:.4f} us"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m classquare.rails",
                                     description="Print the phase generator's largest excursion past VDD or VSS, in mV.")
    parser.add_argument("raw", nargs="?", help=f"waveforms of the phases bench (default: $SIGNOFF_DIR/{RAW})")
    args = parser.parse_args(argv)
    try:
        if args.raw:
            path = Path(args.raw)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / RAW
        else:
            raise ClassquareError("give the raw file, or run from signoff's post with $SIGNOFF_DIR set")
        print(report(path))
    except ClassquareError as error:
        print(f"classquare: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
