from pathlib import Path

import jinja2

from .errors import ClassquareError

VIEWS = {"memory_cell": ("memory_cell", "memory_bias")}


def render(kit, sizing, template_root="templates", out_root="build"):
    """Write build/KIT/netlist/NAME.spice for the cell and its bench views. Returns the paths."""
    loader = jinja2.FileSystemLoader(Path(template_root) / kit.name)
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {"d": sizing.devices, "c": sizing.capacitors, "bias": sizing.bias, "sizing_file": str(sizing.path),
              "nmos": kit.model("nmos"), "pmos": kit.model("pmos"), "mim": kit.model("mim")}
    folder = Path(out_root) / kit.name / "netlist"
    texts = {}
    for name in VIEWS[sizing.cell]:
        try:
            text = environment.get_template(f"{name}.spice.j2").render(values)
        except jinja2.TemplateNotFound:
            raise ClassquareError(f"no template {Path(template_root) / kit.name / (name + '.spice.j2')}") from None
        except jinja2.UndefinedError as error:
            raise ClassquareError(f"template {name}.spice.j2 for {kit.name}: {error}") from None
        texts[folder / f"{name}.spice"] = text
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
