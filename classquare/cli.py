import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import cells, render, sizing
from .errors import ClassquareError


def sizing_path(kit, cell):
    return Path("designs") / kit.name / f"{cell}.toml"


def cell_module(cell):
    return cells.module(cell)


def command_characterise(args, kit):
    from . import characterise

    path = characterise.characterise(kit, Path(args.build) / kit.name / "characterise", Path("designs") / kit.name / "devices.toml")
    print(f"wrote {path}")


def command_size(args, kit):
    module = cell_module(args.cell)
    if args.cell == "squarer":
        options = {key: value for key, value in (("trials", args.trials), ("seed", args.seed), ("batch", args.batch))
                   if value is not None}
        chosen = module.size(kit, folder=Path(args.build) / "size" / kit.name / args.cell, log=print, **options)
    else:
        chosen = module.size(kit)
    report = module.report(kit, chosen)
    chosen.write(sizing_path(kit, args.cell))
    print(f"wrote {sizing_path(kit, args.cell)}")
    path = Path("doc") / kit.name / f"{args.cell}_report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report)
    print(f"wrote {path}")


def command_study(args, kit):
    from . import device, study

    if args.cell != "squarer":
        raise ClassquareError(f"there is no study of {args.cell}; the study is of the squarer")
    made_at = study.commit()
    attempts, comparisons = study.run(kit, device.load(kit), Path(args.build) / "study" / kit.name, log=print)
    path = Path("doc") / kit.name / "squarer_study.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(study.document(kit, attempts, comparisons, made_at))
    print(f"wrote {path}")


def command_report(args, kit):
    print(cell_module(args.cell).report(kit, sizing.load(sizing_path(kit, args.cell), kit)), end="")


def command_render(args, kit):
    for path in render.render(kit, sizing.load(sizing_path(kit, args.cell), kit), out_root=args.build):
        print(f"wrote {path}")


def command_draw(args, kit):
    from .layout import draw

    for path in draw.draw(kit, sizing.load(sizing_path(kit, args.cell), kit), out_root=args.build):
        print(f"wrote {path}")


def command_schedule(args, kit):
    from .cells import phases

    if args.cell != "phases":
        raise ClassquareError(f"there is no schedule of {args.cell}; the schedule is the phase generator's")
    netlists = Path(args.build) / kit.name / "netlist"
    for view in phases.VIEWS:
        if not (netlists / f"{view}.spice").is_file():
            raise ClassquareError(f"{netlists / view}.spice is missing; run `classquare render --kit {kit.name} --cell phases --build {args.build}` first")
    steps = args.steps.split(",")
    found = phases.schedules(kit, kit.corner(args.corner), netlists.resolve(), args.multiplications, steps,
                             Path(args.build) / "schedule" / kit.name, args.options or phases.SCHEDULE_OPTIONS)
    reference, unmatched = found[steps[0]][0], []
    for step in steps:
        lines, iterations = found[step]
        try:
            shift = f"largest shift from {steps[0]} {phases.largest_shift(reference, lines) * 1e9:.2f} ns"
        except ClassquareError as error:
            shift, unmatched = f"does not match {steps[0]}: {error}", unmatched + [step]
        print(f"{step}: {sum(len(crossings) for crossings in lines.values())} crossings, {iterations} Newton iterations, {shift}")
    if unmatched:
        raise ClassquareError(f"the schedule at {', '.join(unmatched)} differs from the one at {steps[0]}")


COMMANDS = {
    "characterise": (command_characterise, "fit the device model to ngspice DC sweeps of the kit's devices"),
    "size": (command_size, "size a cell and write its sizing file and design report"),
    "study": (command_study, "run the squarer's recorded attempts and TPE against random search"),
    "report": (command_report, "print the design report of a sized cell"),
    "render": (command_render, "write the cell's netlists from its sizing file and templates"),
    "draw": (command_draw, "write the cell's Magic script and run Magic to make its layout"),
    "schedule": (command_schedule, "run the phase generator at several output steps and compare its edges"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="classquare", description="Switched-current circuits from hand equations to layout.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        one = commands.add_parser(name, help=text)
        one.add_argument("--kit", required=True, help="process kit: " + ", ".join(kits.names()))
        one.add_argument("--cell", default="memory_cell", choices=sorted(sizing.CELLS))
        one.add_argument("--build", default="build", help="build folder")
        if name == "size":
            one.add_argument("--trials", type=int, help="optuna trials (squarer; default the committed count)")
            one.add_argument("--seed", type=int, help="optuna seed (squarer; default the committed seed)")
            one.add_argument("--batch", type=int, help="trials simulated in one ngspice run (squarer)")
        if name == "schedule":
            one.add_argument("--multiplications", type=int, default=26, help="multiplications after reset")
            one.add_argument("--steps", default="1n,5n,20n", help="output steps, the first the reference")
            one.add_argument("--corner", default="tt", help="corner of the kit data")
            one.add_argument("--options", default=None, help="ngspice options in place of the bench's")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        COMMANDS[args.command][0](args, kit)
    except ClassquareError as error:
        print(f"classquare: error: {error}", file=sys.stderr)
        return 2
    return 0
