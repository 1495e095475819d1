"""Benches under benches/ made runnable by the tool itself: the kit's models and the corner added, the project's
netlists included from a chosen folder, the supply set."""
from pathlib import Path

from .errors import ClassquareError

NETLISTS = "$ROOT/build/{kit}/netlist"


def bench(kit, name, corner, netlists, vdd=None, replace=None, root=Path(".")):
    """The text of benches/NAME.sp at a kit corner, its includes taken from the folder netlists and its supply set to
    vdd; replace maps an include line's path (after the folder is substituted) to the text that stands in for it."""
    path = Path(root) / "benches" / f"{name}.sp"
    if not path.is_file():
        raise ClassquareError(f"bench {path} does not exist")
    return runnable(kit, path.read_text(), corner, netlists, vdd, replace, root, path)


def runnable(kit, text, corner, netlists, vdd=None, replace=None, root=Path("."), path="the deck"):
    """A bench's text made runnable as bench() does, for a deck that is not under benches/ (path names it in errors)."""
    lines = text.split("\n")
    body = "\n".join(lines[1:]).replace(NETLISTS.format(kit=kit.name), str(Path(netlists).resolve()))
    body = body.replace("$ROOT", str(Path(root).resolve()))
    for include, stand_in in (replace or {}).items():
        line = f".include {include}"
        if line not in body:
            raise ClassquareError(f"bench {path} has no line '{line}'")
        body = body.replace(line, stand_in)
    if vdd is not None:
        if ".param vdd=3.3" not in body:
            raise ClassquareError(f"bench {path} sets no '.param vdd=3.3' for the supply to replace")
        body = body.replace(".param vdd=3.3", f".param vdd={vdd:g}")
    return f"{lines[0]}\n{kit.library(corner)}\n.temp {corner.temp:g}\n{body}"
