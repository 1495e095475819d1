import copy
import dataclasses
import re

import pytest

from classquare import kit as kits
from classquare import sizing
from classquare.errors import ClassquareError
from classquare.layout import draw, memory_cell

from .conftest import ROOT, require

COMMITTED = ROOT / "designs/sky130/memory_cell.toml"


@pytest.fixture(scope="module")
def committed(sky130):
    return sizing.load(COMMITTED, sky130)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, sky130, committed):
    require("magic")
    out = tmp_path_factory.mktemp("build")
    return out, draw.draw(sky130, committed, out_root=out)


def changed(chosen, **devices):
    """The sizing with some devices given other (w, l)."""
    replaced = {name: dataclasses.replace(chosen.devices[name], w=w, l=l) for name, (w, l) in devices.items()}
    return sizing.Sizing(chosen.kit, chosen.cell, chosen.devices | replaced, chosen.capacitors, chosen.bias)


@pytest.mark.magic
def test_draw_writes_the_gds_and_mag(drawn):
    out, paths = drawn
    gds = out / "sky130/gds/memory_cell.gds"
    mag = out / "sky130/layout/memory_cell.mag"
    assert gds in paths and mag in paths and all(path.is_file() for path in paths)
    data = gds.read_bytes()
    assert data[:4] == b"\x00\x06\x00\x02" and b"memory_cell" in data


@pytest.mark.magic
def test_every_port_is_labelled_on_metal(drawn):
    out, _ = drawn
    text = (out / "sky130/layout/memory_cell.mag").read_text()
    found = {name: (layer, int(index)) for layer, name, index in re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) ", text, re.M)}
    assert set(found) == set(memory_cell.PORTS)
    for index, name in enumerate(memory_cell.PORTS, start=1):
        layer, number = found[name]
        assert number == index and layer in ("metal1", "metal2"), name


@pytest.mark.magic
@pytest.mark.parametrize("spoilt, named", [("generator", "no_such_device"), ("layer", "Unrecognized layer: no_such_well")])
def test_failing_magic_run_is_named(tmp_path, monkeypatch, sky130, committed, spoilt, named):
    require("magic")
    broken = kits.Kit(copy.deepcopy(sky130.data))
    if spoilt == "generator":
        broken.data["magic"]["nmos"] = "sky130::no_such_device_draw"
    else:
        monkeypatch.setattr(memory_cell.rules, "NWELL", "no_such_well")
    with pytest.raises(ClassquareError, match=f"magic failed.*{named}"):
        draw.draw(broken, committed, out_root=tmp_path)


@pytest.mark.magic
def test_failed_run_keeps_the_last_layout(tmp_path, sky130, committed):
    require("magic")
    draw.draw(sky130, committed, out_root=tmp_path)
    gds = tmp_path / "sky130/gds/memory_cell.gds"
    before = gds.read_bytes()
    broken = kits.Kit(copy.deepcopy(sky130.data))
    broken.data["magic"]["nmos"] = "sky130::no_such_device_draw"
    with pytest.raises(ClassquareError):
        draw.draw(broken, committed, out_root=tmp_path)
    assert gds.read_bytes() == before
    assert (tmp_path / "sky130/layout/memory_cell.mag").is_file()


def test_missing_magic_is_named(tmp_path, monkeypatch, sky130, committed):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ClassquareError, match="magic is not on PATH"):
        draw.draw(sky130, committed, out_root=tmp_path)


def test_garbled_sizing_is_refused(tmp_path, sky130, committed):
    text = re.sub(r"(\[devices\.mm\][^\[]*?w = )\S+", r"\g<1>0.2", COMMITTED.read_text())
    with pytest.raises(ClassquareError, match="under the kit's least"):
        sizing.parse(text, sky130)
    with pytest.raises(ClassquareError, match="device mm is 0.2/8 um, under the kit's least"):
        draw.draw(sky130, changed(committed, mm=(0.2, 8)), out_root=tmp_path)


def test_every_size_comes_from_the_sizing(sky130, committed):
    for chosen in (committed, changed(committed, mm=(3, 6), mc=(5, 1.5), s1=(0.6, 0.6), s2=(0.6, 0.6))):
        script = memory_cell.tcl(sky130, memory_cell.plan(sky130, chosen), "memory_cell.gds")
        for name, device in chosen.devices.items():
            w, l, fingers = re.search(rf"^ *device memory_cell_{name} \S+ {{w (\S+) l (\S+) nf (\d+) ", script, re.M).groups()
            assert float(w) * int(fingers) == pytest.approx(device.w, rel=0.01) and float(l) == pytest.approx(device.l), name
        for name, capacitor in chosen.capacitors.items():
            assert f"device memory_cell_{name} sky130::sky130_fd_pr__cap_mim_m3_1 {{w {capacitor.w:g} l {capacitor.l:g}}}" in script


def test_held_gate_stays_out_of_the_channel(sky130, committed):
    layout = memory_cell.plan(sky130, committed)
    assert not memory_cell.QUIET & set(layout.tracks)
    assert {"fb", "IO", "PH1", "PH2"} <= set(layout.tracks)
