import argparse
import sys
from pathlib import Path

from .errors import ClassquareError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value_of(word):
    text = word.lower().removesuffix("f" if word.lower().endswith("ff") else "")
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return float(text[:-1]) * SCALES[text[-1]]
    except (KeyError, ValueError, IndexError):
        raise ClassquareError(f"capacitance {word} is not a number") from None


def read(path):
    """[(net, net, farads)] of every capacitor in an extracted netlist, the device models' own left out."""
    path = Path(path)
    if not path.is_file():
        raise ClassquareError(f"there is no extracted netlist at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ClassquareError(f"{path} line {number} is no capacitor: {line}")
        found.append((words[1], words[2], value_of(words[3])))
    return found


def total(capacitors):
    return sum(farads for _, _, farads in capacitors)


def on_net(capacitors, net):
    """{other net: farads} of every capacitor on net."""
    found = {}
    for one, other, farads in capacitors:
        if net in (one, other) and one != other:
            far = other if one == net else one
            found[far] = found.get(far, 0.0) + farads
    return found


def report(capacitors, nets, shown=6):
    lines = [f"wiring {total(capacitors) * 1e15:.2f} fF in {len(capacitors)} capacitors"]
    for net in nets:
        found = on_net(capacitors, net)
        if not found:
            raise ClassquareError(f"net {net} carries no extracted capacitance")
        largest = sorted(found.items(), key=lambda item: -item[1])[:shown]
        parts = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in largest)
        lines.append(f"{net} {sum(found.values()) * 1e15:.2f} fF: {parts}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m classquare.wiring",
                                     description="Sum the extracted wiring capacitance of a netlist and of chosen nets.")
    parser.add_argument("netlist", help="netlist with parasitics, as signoff's pex writes it")
    parser.add_argument("nets", nargs="*", help="nets whose capacitance is listed by the net at its far side")
    args = parser.parse_args(argv)
    try:
        print(report(read(args.netlist), args.nets))
    except ClassquareError as error:
        print(f"classquare: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
