from pathlib import Path

import jinja2

from . import cells
from .errors import ClassquareError


def derived(sizing):
    """Figures that a cell's templates use beside its sizes."""
    made = getattr(cells.module(sizing.cell), "derived", None)
    return made(sizing) if made else {}


def texts(kit, sizing, template_root="templates", name=None):
    """{view: netlist text} of the cell's views; name renames the cell's subcircuits."""
    loader = jinja2.FileSystemLoader(Path(template_root) / kit.name)
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {"d": sizing.devices, "c": sizing.capacitors, "bias": sizing.bias, "sizing_file": str(sizing.path),
              "nmos": kit.model("nmos"), "pmos": kit.model("pmos"), "mim": kit.model("mim"), "name": name or sizing.cell,
              **derived(sizing)}
    found = {}
    for view in cells.views(sizing.cell):
        try:
            found[view] = environment.get_template(f"{view}.spice.j2").render(values)
        except jinja2.TemplateNotFound:
            raise ClassquareError(f"no template {Path(template_root) / kit.name / (view + '.spice.j2')}") from None
        except jinja2.UndefinedError as error:
            raise ClassquareError(f"template {view}.spice.j2 for {kit.name}: {error}") from None
    return found


def render(kit, sizing, template_root="templates", out_root="build"):
    """Write build/KIT/netlist/VIEW.spice for the cell and its bench views. Returns the paths."""
    folder = Path(out_root) / kit.name / "netlist"
    made = {folder / f"{view}.spice": text for view, text in texts(kit, sizing, template_root).items()}
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in made.items():
        path.write_text(text)
    return list(made)
