import re
import shutil
from pathlib import Path

import pytest

from classquare import kit as kits

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def kit(sky130):
    return sky130


@pytest.fixture(scope="session")
def models(sky130):
    from classquare import device

    return device.load(sky130, ROOT / "designs" / "sky130" / "devices.toml")


def render_with_bias(kit, out, *chosen):
    """The given sizings' netlists and the committed bias cell's, rendered into one folder under out."""
    from classquare import render, sizing

    for one in (*chosen, sizing.load(ROOT / "designs/sky130/bias.toml", kit)):
        render.render(kit, one, ROOT / "templates", out)
    return out / "sky130" / "netlist"


@pytest.fixture(scope="session")
def squarer_netlists(tmp_path_factory, sky130):
    """The squarer's and the bias cell's netlists rendered from the committed sizings into a folder of the test's own."""
    from classquare import sizing

    return render_with_bias(sky130, tmp_path_factory.mktemp("build"), sizing.load(ROOT / "designs/sky130/squarer.toml", sky130))


@pytest.fixture(scope="session")
def netlists(tmp_path_factory, sky130):
    """The memory cell's netlists rendered from the committed sizing into a folder of the test's own."""
    from classquare import render, sizing

    out = tmp_path_factory.mktemp("build")
    render.render(sky130, sizing.load(ROOT / "designs/sky130/memory_cell.toml", sky130), ROOT / "templates", out)
    return out / "sky130" / "netlist"


def bench_deck(kit, corner, netlist_folder, stand_in=None, bench="memory", cell="memory_cell", vdd=None):
    """A bench under benches/ with the models added and its includes pointed at the given netlists, as signoff runs it."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT/build/sky130/netlist", str(netlist_folder))
    # the phases bench writes every node for the rail check, some 40 MB a run even around a stand-in, and no test
    # reads that file from here
    body = re.sub(r"(?m)^write rails\.raw .*\n", "", body)
    if stand_in:
        body = body.replace(f".include {netlist_folder}/{cell}.spice", stand_in)
    if vdd is not None:
        body = body.replace(".param vdd=3.3", f".param vdd={vdd:g}")
    return f"{lines[0]}\n{kit.library(corner)}\n.temp {corner.temp}\n{body}"


def assert_ports_labelled(mag, ports):
    """Every port of a layout is labelled on metal1 or metal2 in the top cell, in the given order."""
    text = Path(mag).read_text()
    found = {name: (layer, int(index)) for layer, name, index in re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) ", text, re.M)}
    assert set(found) == set(ports)
    for index, name in enumerate(ports, start=1):
        layer, number = found[name]
        assert number == index and layer in ("metal1", "metal2"), name


def require(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} is not on PATH")


def assert_same_but_last_digit(made, kept):
    """The committed report equals a fresh one, allowing one unit in the last printed digit of a number."""
    number = re.compile(r"-?\d+(?:\.\d+)?")
    assert number.sub("#", made) == number.sub("#", kept)
    for new, old in zip(number.findall(made), number.findall(kept)):
        step = 10 ** -len(old.partition(".")[2])
        assert abs(float(new) - float(old)) <= step * 1.01, f"{new} against {old}"
