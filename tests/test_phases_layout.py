import dataclasses
import re
from collections import Counter

import pytest

from classquare import render, sizing
from classquare.errors import ClassquareError
from classquare.layout import draw, netlist, rows
from classquare.layout import sky130 as rules
from classquare.layout import phases as layout

from .conftest import ROOT, require

SIZING = ROOT / "designs/sky130/phases.toml"
CASES = ROOT / "tests/cases/phases"
DEVICE = re.compile(r"^X(\w+) (.*) (sky130_fd_pr__\w+) w=(\S+) l=(\S+)$", re.M)


@pytest.fixture(scope="module")
def committed(kit):
    return sizing.load(SIZING, kit)


@pytest.fixture(scope="module")
def rendered(kit, committed):
    return render.texts(kit, committed, ROOT / "templates")["phases"]


@pytest.fixture(scope="module")
def plan(kit, committed):
    return layout.plan(kit, committed)


@pytest.fixture(scope="module")
def script(kit, plan):
    return layout.tcl(kit, plan, "phases.gds")


def ports_of(text):
    return tuple(re.search(r"^\.subckt phases (.*)$", text, re.M).group(1).split())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, kit, committed):
    require("magic")
    out = tmp_path_factory.mktemp("build")
    return out, draw.draw(kit, committed, out_root=out)


@pytest.mark.magic
def test_every_port_is_labelled_on_metal(drawn, rendered):
    out, paths = drawn
    assert out / "sky130/gds/phases.gds" in paths
    text = (out / "sky130/layout/phases.mag").read_text()
    found = {name: (layer, int(index)) for layer, name, index in re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) ", text, re.M)}
    ports = ports_of(rendered)
    assert set(found) == set(ports)
    for index, name in enumerate(ports, start=1):
        layer, number = found[name]
        assert number == index and layer in ("metal1", "metal2"), name


def test_every_instance_is_drawn_once_at_its_size(rendered, script):
    wanted = {name: (model, float(w), float(l)) for name, _, model, w, l in DEVICE.findall(rendered)}
    assert len(wanted) == len(re.findall(r"^X", rendered, re.M))
    placed = Counter(re.findall(r"^ *place phases_(\w+) ", script, re.M))
    assert placed == Counter(list(wanted))
    for name, (model, w, l) in wanted.items():
        if model.endswith("cap_mim_m3_1"):
            found = re.search(rf"^ *device phases_{name} \S+ {{w (\S+) l (\S+)}}", script, re.M).groups()
            assert (float(found[0]), float(found[1])) == pytest.approx((w, l)), name
            continue
        width, length, fingers = re.search(rf"^ *device phases_{name} \S+ {{w (\S+) l (\S+) nf (\d+) ", script, re.M).groups()
        assert float(width) * int(fingers) == pytest.approx(w, abs=0.005 * int(fingers)), name
        assert float(length) == pytest.approx(l), name
        assert ("pfet" in model) == (f"phases_{name} sky130::sky130_fd_pr__pfet" in script), name


def test_terminals_follow_the_netlist(rendered, plan):
    found = {unit.name: (unit.drain, unit.gate, unit.source) for unit in plan.units}
    for name, terminals, model, *_ in DEVICE.findall(rendered):
        nets = terminals.split()
        if model.endswith("cap_mim_m3_1"):
            capacitor = next(capacitor for capacitor in plan.capacitors if capacitor.name == name)
            assert (capacitor.net, capacitor.bottom_net) == tuple(nets), name
        else:
            assert found[name] == tuple(nets[:3]), name


def test_layout_follows_a_changed_netlist(monkeypatch, kit, committed, rendered):
    wider = dict(committed.devices, lp=dataclasses.replace(committed.devices["lp"], w=5.0))
    changed = sizing.Sizing(committed.kit, committed.cell, wider, committed.capacitors, committed.bias)
    folded = [unit for unit in layout.plan(kit, changed).units if unit.name == "xrst_p"]
    assert [(unit.w, unit.fingers) for unit in folded] == [(2.5, 2)]

    extra = ("Xxtra_n OEB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\n"
             "Xxtra_p OEB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5\n.ends phases")
    text = rendered.replace(".ends phases", extra)
    monkeypatch.setattr(render, "texts", lambda *args, **options: {"phases": text})
    names = {unit.name for unit in layout.plan(kit, committed).units}
    assert {"xtra_n", "xtra_p", "xrst_p"} <= names
    assert len(names) == len(re.findall(r"^X.* sky130_fd_pr__[np]fet_g5v0d10v5 ", text, re.M))


def test_each_gate_stays_in_one_pair(plan):
    assert len(plan.channels) in layout.COUNTS
    pair_of = {}
    for number, channel in enumerate(plan.channels):
        for unit in channel.lower + channel.upper:
            pair_of.setdefault(rows.group_of(unit.name), set()).add(number)
    assert all(len(pairs) == 1 for pairs in pair_of.values())
    assert plan.rails[-1].net == "VSS"


def test_each_ramp_sits_in_the_top_pair_under_its_capacitor(plan):
    top = {unit.name for unit in plan.channels[-1].lower + plan.channels[-1].upper}
    for ramp in layout.RAMPS:
        assert {f"{ramp}_{part}" for part in ("pre", "go", "sense", "hold", "clear")} <= top, ramp
        capacitor = next(capacitor for capacitor in plan.capacitors if capacitor.name == f"{ramp}_c")
        column = plan.columns[capacitor.net]
        assert [net for net, x in plan.columns.items() if abs(x - column) < 1e-6 and net != capacitor.net] == []
        assert sum(capacitor.net in channel.tracks for channel in plan.channels) == 1


def test_quiet_nets_keep_a_track_from_the_others(plan):
    quiet = set(layout.QUIET)
    for channel in plan.channels:
        for net in quiet & set(channel.tracks):
            low, high = channel.spans[net]
            for other, y in channel.tracks.items():
                if other not in quiet and channel.spans[other][0] < high and low < channel.spans[other][1]:
                    assert abs(y - channel.tracks[net]) > rows.TRACK_PITCH + 1e-6, (net, other)


def test_quiet_columns_keep_a_slot_from_the_others(plan):
    reach = {}
    for net in plan.columns:
        ys = [channel.tracks[net] for channel in plan.channels if net in channel.tracks]
        ys += [rail.y for rail in plan.rails if rail.net == net]
        ys += [plan.strips[capacitor.name] for capacitor in plan.capacitors if capacitor.net == net]
        reach[net] = (min(ys), max(ys))
    quiet = set(layout.QUIET) & set(plan.columns)
    assert {"tl_r", "dl_r"} <= quiet
    for net in quiet:
        low, high = reach[net]
        for other, x in plan.columns.items():
            if other != net and reach[other][0] <= high and low <= reach[other][1]:
                assert abs(x - plan.columns[net]) >= 2 * rows.COLUMN_PITCH - 1e-6, (net, other)


def test_capacitors_sit_beside_their_columns_and_clear_of_the_others(plan):
    assert sorted(capacitor.name for capacitor in plan.capacitors) == ["dl_c", "tl_c"]
    for capacitor in plan.capacitors:
        assert capacitor.bottom > plan.rails[-1].y
        column = plan.columns[capacitor.net]
        assert capacitor.right + rules.CAPM_TO_METAL3 <= column - rows.COLUMN_WIDTH / 2 < capacitor.right + 4
        for net, x in plan.columns.items():
            if net != capacitor.net and capacitor.left - rules.CAPM_TO_METAL3 < x < capacitor.right + rules.CAPM_TO_METAL3:
                tops = [channel.tracks[net] for channel in plan.channels if net in channel.tracks]
                tops += [rail.y for rail in plan.rails if rail.net == net]
                assert max(tops) + rules.CAPM_TO_METAL3 < capacitor.bottom, net


@pytest.mark.parametrize("case, named", [
    ("garbled_parameter", r"netlist line 3 has a garbled parameter: Xinv_n .* l=half"),
    ("missing_terminal", r"netlist line 3 gives sky130_fd_pr__nfet_g5v0d10v5 3 terminals, not 4"),
    ("unknown_model", r"netlist line 3 uses model sky130_fd_pr__nfet_01v8, which kit sky130 has no layout for"),
    ("stray_line", r"netlist line 5 is not a device of subcircuit phases: R1 Y VSS 1k"),
    ("twice", r"subcircuit phases names devices more than once: inv_n"),
    ("wrong_bulk", r"device inv_n has its bulk on Y, but a row's nmos devices sit on VSS"),
])
def test_bad_netlist_is_refused(monkeypatch, kit, committed, case, named):
    text = (CASES / f"{case}.spice").read_text()
    monkeypatch.setattr(render, "texts", lambda *args, **options: {"phases": text})
    with pytest.raises(ClassquareError, match=named):
        layout.plan(kit, committed)


def test_netlist_without_the_cell_is_refused(kit):
    with pytest.raises(ClassquareError, match="the netlist holds no subcircuit phases"):
        netlist.read(kit, (CASES / "twice.spice").read_text().replace("phases", "other"), "phases")


@pytest.mark.magic
def test_bad_netlist_keeps_the_last_layout(monkeypatch, kit, committed, drawn):
    out, paths = drawn
    gds = out / "sky130/gds/phases.gds"
    before = gds.read_bytes()
    text = (CASES / "unknown_model.spice").read_text()
    monkeypatch.setattr(render, "texts", lambda *args, **options: {"phases": text})
    with pytest.raises(ClassquareError, match="sky130_fd_pr__nfet_01v8"):
        draw.draw(kit, committed, out_root=out)
    assert gds.read_bytes() == before
