import dataclasses
import re

import pytest

from classquare import cli, render, sizing
from classquare.errors import ClassquareError
from classquare.kit import Kit
from classquare.layout import draw, netlist, rows
from classquare.layout import bias as layout
from classquare.layout import sky130 as rules

from .conftest import ROOT, assert_ports_labelled, require

SIZING = ROOT / "designs/sky130/bias.toml"
PORTS = ("IBIAS", "VDD", "VSS", "BIASN", "BIASP", "BIASQ", "VREF", "REFN1", "REFP1", "REFN2", "REFP2")


@pytest.fixture(scope="module")
def committed(kit):
    return sizing.load(SIZING, kit)


@pytest.fixture(scope="module")
def template(kit, committed):
    return netlist.read(kit, render.texts(kit, committed, ROOT / "templates")["bias"], "bias")


@pytest.fixture(scope="module")
def plan(kit, committed):
    return layout.plan(kit, committed)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, kit, committed):
    require("magic")
    out = tmp_path_factory.mktemp("build")
    return out, draw.draw(kit, committed, out_root=out)


def described(plan):
    """The drawing's own netlist: {instance: (kind, terminals, w, l, fingers)}, a transistor's bulk its well or
    its row's rail."""
    found = {}
    for unit in plan.units:
        assert unit.instance not in found
        terminals = (unit.drain, unit.gate, unit.source, unit.well or rows.RAILS[unit.kind])
        found[unit.instance] = (unit.kind, terminals, unit.w * unit.fingers, unit.l, unit.fingers)
    for capacitor in plan.capacitors:
        found[capacitor.name] = ("mim", (capacitor.net, capacitor.bottom_net), capacitor.w, capacitor.l, 1)
    return found


def test_drawing_matches_the_template(template, plan):
    found = described(plan)
    assert sorted(found) == sorted(instance.name for instance in template.instances)
    for instance in template.instances:
        kind, terminals, w, l, fingers = found[instance.name]
        assert (kind, terminals) == (instance.kind, instance.terminals), instance.name
        # a folded device's fingers go to 0.01 um each
        assert w == pytest.approx(instance.w, abs=0.005 * fingers) and l == pytest.approx(instance.l), instance.name
    assert template.ports == PORTS and plan.ports == PORTS


def test_counted_feeds_are_drawn_as_their_own_instances(committed, plan):
    instances = [unit.instance for unit in plan.units]
    assert len(instances) == len(set(instances)) == sum(device.count for device in committed.devices.values())
    for name, device in committed.devices.items():
        if device.count > 1:
            assert {f"{name}_{index}" for index in range(1, device.count + 1)} <= set(instances), name


def test_vn_stands_in_an_isolated_well_over_the_top_rail(plan):
    assert [[unit.name for unit in well.units] for well in plan.isolated] == [["vn"]]
    well = plan.isolated[0]
    assert well.bulk == "top"
    assert plan.rails[-1].net == "VDD" and well.bottom > plan.rails[-1].y
    assert well.bottom >= max(nwell.top for nwell in plan.wells) + rules.DNWELL_TO_NWELL
    assert well.right - well.left >= rules.DNWELL_WIDTH and well.top - well.bottom >= rules.DNWELL_WIDTH
    inside = (well.left + rules.RING_INSIDE, well.right - rules.RING_INSIDE)
    for unit in well.units:
        assert inside[0] < unit.x - unit.half_width < unit.x + unit.half_width < inside[1]
    assert "top" in plan.columns and "VDD" in plan.channels[-1].tracks


def test_capacitor_sits_clear_of_the_well_and_the_columns(plan):
    (capacitor,) = plan.capacitors
    assert capacitor.bottom_net == plan.rails[-1].net == "VDD"
    assert capacitor.reach[1] < plan.isolated[0].left - rules.RING_OUTSIDE
    assert capacitor.reach[1] + rules.CAPM_TO_METAL3 <= min(plan.columns.values()) - rows.COLUMN_WIDTH / 2


@pytest.mark.magic
def test_every_port_is_labelled_on_metal(drawn):
    out, paths = drawn
    assert out / "sky130/gds/bias.gds" in paths
    assert_ports_labelled(out / "sky130/layout/bias.mag", PORTS)
    assert "isolate " in (out / "sky130/layout/bias.tcl").read_text()


def test_an_nmos_off_its_source_and_the_substrate_is_refused(monkeypatch, kit, committed):
    text = render.texts(kit, committed, ROOT / "templates")["bias"]
    wrong = re.sub(r"^Xvn VDD VDD top top ", "Xvn VDD VDD top VDD ", text, flags=re.M)
    assert wrong != text
    monkeypatch.setattr(render, "texts", lambda *args, **options: {"bias": wrong})
    with pytest.raises(ClassquareError, match="device vn has its bulk on VDD, but a row's nmos devices sit on VSS"):
        layout.plan(kit, committed)


def test_missing_sizing_is_refused(tmp_path, monkeypatch, kit, capsys):
    with pytest.raises(ClassquareError, match="bias.toml does not exist"):
        sizing.load(tmp_path / "bias.toml", kit)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["draw", "--kit", "sky130", "--cell", "bias"]) == 2
    assert "designs/sky130/bias.toml does not exist" in capsys.readouterr().err


def test_garbled_sizing_is_refused(kit):
    text = SIZING.read_text()
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.parse(text.replace("[devices.vn]", "[devices.vn"), kit)
    with pytest.raises(ClassquareError, match=r"devices missing \['vn'\]"):
        sizing.parse(text.replace("[devices.vn]", "[devices.vnx]"), kit)
    with pytest.raises(ClassquareError, match="devices.nsv.w must be a positive number"):
        sizing.parse(re.sub(r"(\[devices\.nsv\]\n(?:.*\n)*?)w = \S+", r"\1w = -1", text), kit)


def test_unknown_kit_is_refused(committed, capsys):
    assert cli.main(["draw", "--kit", "nokit", "--cell", "bias"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    other = Kit({"name": "nokit", "devices": {}, "corners": []})
    with pytest.raises(ClassquareError, match="there is no layout generator for kit nokit"):
        draw.draw(other, committed)


def test_layout_follows_a_changed_sizing(kit, committed):
    changed = dict(committed.devices, nsv=dataclasses.replace(committed.devices["nsv"], count=3),
                   dp1=dataclasses.replace(committed.devices["dp1"], w=9.0))
    chosen = sizing.Sizing(committed.kit, committed.cell, changed, committed.capacitors, committed.bias, path=SIZING)
    units = layout.plan(kit, chosen).units
    assert sorted(unit.instance for unit in units if unit.name.startswith("nsv")) == ["nsv_1", "nsv_2", "nsv_3"]
    assert [(unit.w, unit.fingers) for unit in units if unit.name == "dp1"] == [(3.0, 3)]


@pytest.mark.parametrize("lower, widened", [(0.64, True), (1.2, False), (0.0, False)])
def test_short_pmos_row_fills_its_notch_beside_the_tap(lower, widened):
    tap = 15.0
    below = rows.Well(0.6, 12.0, 17.9, tap + 0.5 + rules.NWELL_ENCLOSES_HV)
    above = rows.Well(0.6, tap - rules.NWELL_ENCLOSES_HV, 19.72, 18.0)
    top = tap - rows.PMOS_TO_TAP - lower
    end = rows.Unit("ps", "pmos", 0.42, 0.5, 1, "IBIAS", "VSS", "BIASQ", x=17.0, y=top - 0.21)
    rest = rows.Unit("pfn", "pmos", 0.42, 8.0, 1, "BIASN", "BIASQ", "VDD", x=10.0, y=tap + 1.0)
    found = rows.fill_notches([below, above], [[end], [rest]])
    assert found[1] == above
    assert found[0].right == (above.right if widened else below.right)
