import re
import shutil
from pathlib import Path

from .errors import ClassquareError

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Undefined parameter|could not find a valid modelname", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]@:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if not shutil.which("ngspice"):
        raise ClassquareError("ngspice is not on PATH; install ngspice 45 or newer")
    NGspiceSimulator.spice_exe = [shutil.which("ngspice")]
    NGspiceSimulator.set_compatibility_mode("hsa")
    return NGspiceSimulator


def run(kit, deck, folder, name="run", init=()):
    """Run one deck in batch ngspice in its own folder, through spicelib, with init added to the kit's .spiceinit.
    Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit() + "".join(f"{line}\n" for line in init))
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    code = simulator().run(path.name, cwd=folder, exe_log=True)
    log_path = path.with_suffix(".log")
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    found = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if code or found or not text:
        reason = found[0] if found else f"exit code {code}" if code else "no log"
        raise ClassquareError(f"ngspice failed on {path}: {reason}")
    return text


def values(text):
    """{name: last value} of the lines 'name = number' in a log."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}
