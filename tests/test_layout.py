import copy
import dataclasses
import re
import statistics

import pytest

from classquare import kit as kits
from classquare import render, sizing
from classquare.errors import ClassquareError
from classquare.layout import draw, memory_cell, squarer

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
@pytest.mark.parametrize("cell, fixture", [("memory_cell", "drawn"), ("squarer", "squarer_drawn")])
def test_every_port_is_labelled_on_metal(request, cell, fixture):
    out, _ = request.getfixturevalue(fixture)
    ports = {"memory_cell": memory_cell.PORTS, "squarer": squarer.PORTS}[cell]
    text = (out / f"sky130/layout/{cell}.mag").read_text()
    found = {name: (layer, int(index)) for layer, name, index in re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) ", text, re.M)}
    assert set(found) == set(ports)
    for index, name in enumerate(ports, start=1):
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


SQUARER = ROOT / "designs/sky130/squarer.toml"


@pytest.fixture(scope="module")
def squarer_sizing(sky130):
    return sizing.load(SQUARER, sky130)


@pytest.fixture(scope="module")
def squarer_drawn(tmp_path_factory, sky130, squarer_sizing):
    require("magic")
    out = tmp_path_factory.mktemp("build")
    return out, draw.draw(sky130, squarer_sizing, out_root=out)


def resized(chosen, capacitor=None, **devices):
    """The sizing with some devices given other (w, l, count), and the capacitor other sides."""
    replaced = {name: dataclasses.replace(chosen.devices[name], w=w, l=l, count=count) for name, (w, l, count) in devices.items()}
    capacitors = chosen.capacitors
    if capacitor:
        capacitors = {"cg": dataclasses.replace(chosen.capacitors["cg"], w=capacitor[0], l=capacitor[1])}
    return sizing.Sizing(chosen.kit, chosen.cell, chosen.devices | replaced, capacitors, chosen.bias)


def extremes(chosen):
    """The squarer at the least and the largest sizes that the sizing may choose."""
    largest = {name: (4.2, 16, 6 if device.count > 1 else 1) for name, device in chosen.devices.items()}
    largest["mc"] = (24, 16, 1)
    return resized(chosen, (2, 2), **{name: (0.42, 0.5, 1) for name in chosen.devices}), resized(chosen, (30, 30), **largest)


@pytest.mark.magic
def test_squarer_gds_and_mag_are_written(squarer_drawn):
    out, paths = squarer_drawn
    gds = out / "sky130/gds/squarer.gds"
    mag = out / "sky130/layout/squarer.mag"
    assert gds in paths and mag in paths and all(path.is_file() for path in paths)
    assert {f"squarer_{name}.mag" for name in squarer.TERMINALS} <= {path.name for path in paths}
    data = gds.read_bytes()
    assert data[:4] == b"\x00\x06\x00\x02" and b"squarer" in data


@pytest.mark.magic
@pytest.mark.parametrize("spoilt", ["generator", "ring"])
def test_failed_squarer_run_keeps_the_last_layout(tmp_path, monkeypatch, sky130, squarer_sizing, spoilt):
    require("magic")
    draw.draw(sky130, squarer_sizing, out_root=tmp_path)
    gds = tmp_path / "sky130/gds/squarer.gds"
    mags = {path: path.read_bytes() for path in (tmp_path / "sky130/layout").glob("squarer*.mag")}
    before = gds.read_bytes()
    broken = kits.Kit(copy.deepcopy(sky130.data))
    if spoilt == "generator":
        broken.data["magic"]["pmos"] = "sky130::no_such_device_draw"
    else:
        monkeypatch.setattr(squarer, "ISOLATE", squarer.ISOLATE.replace("mvdeep_nwell_draw", "no_such_ring_draw"))
    with pytest.raises(ClassquareError, match="magic failed.*no_such_"):
        draw.draw(broken, squarer_sizing, out_root=tmp_path)
    assert gds.read_bytes() == before
    assert {path: path.read_bytes() for path in (tmp_path / "sky130/layout").glob("squarer*.mag")} == mags


@pytest.mark.magic
def test_drawing_one_cell_keeps_the_other(tmp_path, sky130, committed, squarer_sizing):
    require("magic")
    memory = draw.draw(sky130, committed, out_root=tmp_path)
    draw.draw(sky130, squarer_sizing, out_root=tmp_path)
    assert all(path.is_file() for path in memory)


def test_every_squarer_size_and_count_comes_from_the_sizing(sky130, squarer_sizing):
    other = resized(squarer_sizing, (7.5, 21), m1=(1.3, 2.5, 3), ra=(1.3, 2.5, 1), m3=(1.3, 2.5, 5), m2=(0.9, 12, 2),
                    rb=(0.9, 12, 1), mi=(5.1, 3, 3), mo=(5.1, 3, 6), mc=(9.35, 0.6, 1), mhl=(0.42, 16, 1), ml=(0.42, 16, 1))
    for chosen in (squarer_sizing, other):
        script = squarer.tcl(sky130, squarer.plan(sky130, chosen), "squarer.gds")
        for name, device in chosen.devices.items():
            w, l, fingers = re.search(rf"^ *device squarer_{name} \S+ {{w (\S+) l (\S+) nf (\d+) ", script, re.M).groups()
            assert float(w) * int(fingers) == pytest.approx(device.w, abs=0.005 * int(fingers)), name
            assert float(l) == pytest.approx(device.l), name
            assert len(re.findall(rf"^ *place squarer_{name} ", script, re.M)) == device.count, name
        cg = chosen.capacitors["cg"]
        assert f"device squarer_cg sky130::sky130_fd_pr__cap_mim_m3_1 {{w {cg.w:g} l {cg.l:g}}}" in script
        assert len(re.findall(r"^ *place squarer_cg ", script, re.M)) == 1


@pytest.mark.parametrize("device, w, l, named", [("m2", 0.3, 8, "m2 is 0.3/8 um"), ("mo", 2, 0.35, "mo is 2/0.35 um")])
def test_squarer_device_under_least_size_is_refused(tmp_path, sky130, squarer_sizing, device, w, l, named):
    chosen = resized(squarer_sizing, **{device: (w, l, squarer_sizing.devices[device].count)})
    with pytest.raises(ClassquareError, match=f"device {named}, under the kit's least 0.42/0.5 um"):
        draw.draw(sky130, chosen, out_root=tmp_path)
    assert not (tmp_path / "sky130").exists()


def test_squarer_terminals_follow_the_template(sky130, squarer_sizing):
    text = render.texts(sky130, squarer_sizing, ROOT / "templates")["squarer"]
    assert tuple(re.search(r"^\.subckt squarer (.*)$", text, re.M).group(1).split()) == squarer.PORTS
    found = set()
    for instance, drain, gate, source, bulk in re.findall(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet", text, re.M):
        name = re.sub(r"_\d+$", "", instance)
        kind = squarer_sizing.devices[name].kind
        assert squarer.TERMINALS[name] == (drain, gate, source), name
        assert bulk == (source if name in squarer.WELLS else "VDD" if kind == "pmos" else "VSS"), name
        found.add(name)
    assert found == set(squarer.TERMINALS)
    top, bottom = re.search(r"^Xcg (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1", text, re.M).groups()
    assert (top, bottom) == (squarer.TOP_PLATES["cg"], "VDD")


def test_squarer_units_are_matched(sky130, squarer_sizing):
    layout = squarer.plan(sky130, resized(squarer_sizing, m1=(2, 8, 4), m2=(2, 8, 4), m3=(2, 8, 4), ra=(2, 8, 1), rb=(2, 8, 1)))
    units = {name: [unit for unit in layout.nmos + layout.wells[0].units if unit.name == name] for name in ("m1", "m2", "m3")}
    assert statistics.mean(unit.x for unit in units["m1"]) == pytest.approx(statistics.mean(unit.x for unit in units["m3"]))
    assert len({(unit.w, unit.l, unit.fingers, unit.contact_on_top) for group in units.values() for unit in group}) == 1
    order = [unit.name for unit in layout.nmos]
    assert order[:8] != sorted(order[:8]) and order[8] == "ra"


def test_squarer_plans_the_ends_of_the_sizing_range(sky130, squarer_sizing):
    for chosen in extremes(squarer_sizing):
        layout = squarer.plan(sky130, chosen)
        first, second = layout.wells
        assert second.left - first.right > 6.3 - 1e-6 and all(well.right - well.left > 3 - 1e-6 for well in layout.wells)
        assert first.bottom - layout.rows["nwell_top"] > 4.5 - 1e-6
        for channel in layout.channels:
            for one in channel.stubs:
                assert all(abs(one.x - other.x) > 0.39 for other in channel.stubs if other.net != one.net), channel.name
        units = layout.pmos + layout.nmos + layout.loads + [unit for well in layout.wells for unit in well.units]
        assert max(unit.w for unit in units) <= squarer.FINGER_WIDTH
