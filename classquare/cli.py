import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import render, sizing
from .errors import ClassquareError


def sizing_path(kit, cell):
    return Path("designs") / kit.name / f"{cell}.toml"


def command_characterise(args, kit):
    from . import characterise

    path = characterise.characterise(kit, Path(args.build) / kit.name / "characterise", Path("designs") / kit.name / "devices.toml")
    print(f"wrote {path}")


def command_size(args, kit):
    from . import memory

    chosen = memory.size(kit)
    chosen.write(sizing_path(kit, args.cell))
    print(f"wrote {sizing_path(kit, args.cell)}")
    report = Path("doc") / kit.name / f"{args.cell}_report.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(memory.report(kit, sizing.load(sizing_path(kit, args.cell), kit)))
    print(f"wrote {report}")


def command_report(args, kit):
    from . import memory

    print(memory.report(kit, sizing.load(sizing_path(kit, args.cell), kit)), end="")


def command_render(args, kit):
    for path in render.render(kit, sizing.load(sizing_path(kit, args.cell), kit), out_root=args.build):
        print(f"wrote {path}")


def command_draw(args, kit):
    from .layout import draw

    for path in draw.draw(kit, sizing.load(sizing_path(kit, args.cell), kit), out_root=args.build):
        print(f"wrote {path}")


COMMANDS = {
    "characterise": (command_characterise, "fit the device model to ngspice DC sweeps of the kit's devices"),
    "size": (command_size, "size a cell from the hand equations and write its sizing file and design report"),
    "report": (command_report, "print the design report of a sized cell"),
    "render": (command_render, "write the cell's netlists from its sizing file and templates"),
    "draw": (command_draw, "write the cell's Magic script and run Magic to make its layout"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="classquare", description="Switched-current circuits from hand equations to layout.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        one = commands.add_parser(name, help=text)
        one.add_argument("--kit", required=True, help="process kit: " + ", ".join(kits.names()))
        one.add_argument("--cell", default="memory_cell", choices=sorted(sizing.CELLS))
        one.add_argument("--build", default="build", help="build folder")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        COMMANDS[args.command][0](args, kit)
    except ClassquareError as error:
        print(f"classquare: error: {error}", file=sys.stderr)
        return 2
    return 0
