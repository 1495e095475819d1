import cmath
import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from classquare import cli, ngspice, render, sizing
from classquare.cells import steering
from classquare.errors import ClassquareError

from .conftest import ROOT, assert_ports_labelled, assert_same_but_last_digit, bench_deck, render_with_bias, require

SIZING = ROOT / "designs/sky130/steering.toml"
REPORT = ROOT / "doc/sky130/steering_report.md"
CASES = ROOT / "tests/cases"
GAP = re.compile(r"^(gap_\d)\s*=\s*(\S+)\s+at=", re.M)
HEADER = ".subckt steering IX IY IN VDD VSS XS XSB YS YSB BIASN"


def row_limit(name):
    data = tomllib.loads((ROOT / "signoff/multiplier_sky130.toml").read_text())
    return next(spec["max"] for spec in data["spec"] if spec["name"] == name)


@pytest.fixture(scope="module")
def committed(kit):
    return sizing.load(SIZING, kit)


@pytest.fixture(scope="module")
def squarer_load(kit):
    return sizing.load(ROOT / "designs/sky130/squarer.toml", kit)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, kit, committed, squarer_load):
    """The steering, squarer and bias netlists rendered from the committed sizings into one folder of the test's own."""
    return render_with_bias(kit, tmp_path_factory.mktemp("build"), committed, squarer_load)


@pytest.fixture(scope="module")
def analysis(kit, models, committed, squarer_load):
    return steering.analyse(kit, models, committed, squarer_load)


def run_bench(kit, folder, netlists, stand_in=None, corner="tt"):
    deck = bench_deck(kit, kit.corner(corner), netlists, stand_in, bench="steering", cell="steering")
    text = ngspice.run(kit, deck, folder, "steering")
    return ngspice.values(text), {name: float(value) for name, value in GAP.findall(text)}


def op_deck(kit, netlists, x_to_dump, y_to_dump, ix, iy, probes, cell=None):
    """The steering bench with the switches held and DC inputs, for an operating point."""
    deck = bench_deck(kit, kit.corner("tt"), netlists, cell, bench="steering", cell="steering")
    held = {"vxs": 0 if x_to_dump else 3.3, "vxsb": 3.3 if x_to_dump else 0, "vys": 0 if y_to_dump else 3.3,
            "vysb": 3.3 if y_to_dump else 0}
    lines = []
    for line in deck.split("\n"):
        name = line.split(" ", 1)[0]
        if name in held:
            line = f"{name} {line.split()[1]} 0 {held[name]}"
        elif name in ("ix", "iy"):
            line = f"{name} 0 {name} dc {ix if name == 'ix' else iy:g}"
        elif line.startswith("+"):
            continue
        lines.append(line)
    deck = "\n".join(lines)
    return re.sub(r"\.control.*\.endc", ".control\nop\n" + "\n".join(probes) + "\n.endc", deck, flags=re.S)


# bench arithmetic on stand-ins

@pytest.mark.ngspice
@pytest.mark.parametrize("case, worst", [("steering_worst_first.spice", "gap_1"), ("steering_worst_last.spice", "gap_9")])
def test_bench_takes_the_worst_of_nine(tmp_path, kit, netlists, case, worst):
    require("ngspice")
    found, gaps = run_bench(kit, tmp_path, netlists, (CASES / case).read_text())
    assert found["dump_mv"] == pytest.approx(250, abs=0.5)
    assert max(gaps, key=gaps.get) == worst
    assert found["standing_ua"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("gap, standing, passes", [
    (0.299, 0.499e-6, (True, True)),
    (0.301, 0.3e-6, (False, True)),
    (-0.301, 0.3e-6, (False, True)),
    (0.1, 0.501e-6, (True, False)),
])
def test_rows_fail_just_past_their_limits(tmp_path, kit, netlists, gap, standing, passes):
    require("ngspice")
    stand_in = (CASES / "steering_limits.spice").read_text().format(gap=gap, standing=f"{standing:g}")
    found, _ = run_bench(kit, tmp_path, netlists, stand_in)
    assert found["dump_mv"] == pytest.approx(abs(gap) * 1e3, abs=0.5)
    assert found["standing_ua"] == pytest.approx(standing * 1e6, abs=1e-4)
    assert (found["dump_mv"] <= row_limit("steering_dump_node"), found["standing_ua"] <= row_limit("steering_standing_current")) == passes


@pytest.mark.ngspice
def test_bench_on_the_committed_sizing(tmp_path, kit, netlists, analysis):
    require("ngspice")
    found, gaps = run_bench(kit, tmp_path, netlists)
    assert len(gaps) == 9
    assert found["dump_mv"] == pytest.approx(1e3 * max(gaps.values()), abs=1e-3)
    assert 0 < found["dump_mv"] < row_limit("steering_dump_node")
    holder, solutions = analysis["tt"]
    assert found["standing_ua"] == pytest.approx(solutions[0.0]["supply"] * 1e6, rel=0.15)


# hand equations against ngspice

@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, kit, netlists):
    """Node voltages and the cell's supply at dump currents of 0, +/-0.2 and +/-4 uA, both inputs into the dump node."""
    require("ngspice")
    probes = []
    for name in ("in", "xdut.dump", "xdut.gn", "xdut.gp"):
        probes += [f"let node_{name.split('.')[-1]} = v({name})", f"print node_{name.split('.')[-1]}"]
    probes += ["let supply = i(vcell)", "print supply"]
    found = {}
    for current in (0.0, 0.2e-6, -0.2e-6, 4e-6, -4e-6):
        deck = op_deck(kit, netlists, True, True, current / 2, current / 2, probes)
        found[current] = ngspice.values(ngspice.run(kit, deck, tmp_path_factory.mktemp("op"), "op"))
    return found


@pytest.mark.ngspice
def test_holder_against_ngspice_op(analysis, operating_points):
    holder, _ = analysis["tt"]
    for current, found in operating_points.items():
        solution = holder.solve(current)
        for name in ("gn", "gp"):
            assert solution["nodes"][name] == pytest.approx(found[f"node_{name}"], abs=0.05), (name, current)
        assert solution["nodes"]["dump"] - solution["nodes"]["in"] == pytest.approx(found["node_dump"] - found["node_in"], abs=0.003)
    assert holder.solve(0.0)["supply"] == pytest.approx(operating_points[0.0]["supply"], rel=0.15)


@pytest.mark.ngspice
def test_holder_loop_against_ngspice_op(analysis, operating_points):
    holder, solutions = analysis["tt"]
    loop = holder.loop(solutions[0.0])
    up, down = operating_points[0.2e-6], operating_points[-0.2e-6]
    gap = (up["node_dump"] - up["node_in"]) - (down["node_dump"] - down["node_in"])
    closed = gap / 0.4e-6
    assert loop["closed"] == pytest.approx(closed, rel=0.4)
    # the amplifier's gain is the move of the output gate over the move of its own input error
    assert loop["first"] == pytest.approx((up["node_gn"] - down["node_gn"]) / gap, rel=0.4)


@pytest.mark.ngspice
@pytest.mark.parametrize("side", ["sink", "source"])
def test_reach_against_ngspice(tmp_path, kit, netlists, analysis, side):
    """The dump node is held DUMP_LIMIT from IN through a port added for the test, and the holder's current read."""
    require("ngspice")
    text = (netlists / "steering.spice").read_text().replace(HEADER, HEADER + " dump")
    sign = 1 if side == "sink" else -1
    deck = op_deck(kit, netlists, False, False, 0, 0, ["let taken = i(bhold)", "print taken"], cell=text)
    deck = deck.replace("xdut ix iy in vcell 0 xs xsb ys ysb biasn steering",
                        f"xdut ix iy in vcell 0 xs xsb ys ysb biasn held steering\n"
                        f"bhold held 0 v=v(in)+{sign * steering.DUMP_LIMIT:g}")
    found = ngspice.values(ngspice.run(kit, deck, tmp_path, "reach"))
    holder, solutions = analysis["tt"]
    # the B source's current flows into its positive node, so the holder sinks -taken
    assert holder.reach(solutions[0.0])[side] == pytest.approx(-sign * found["taken"], rel=0.4)


@pytest.mark.ngspice
def test_stability_against_an_ac_loop(tmp_path, kit, netlists, analysis):
    """The loop is broken at the amplifier's dump input by a large inductor, and driven there through a large capacitor."""
    require("ngspice")
    text = (netlists / "steering.spice").read_text()
    text = text.replace(" m dump t VDD ", " m fed t VDD ").replace(".ends steering",
                        "Lbreak dump fed 1e12\nCbreak fed drive 1\nVdrive drive VSS dc 0 ac 1\n.ends steering")
    deck = op_deck(kit, netlists, False, False, 0, 0, [], cell=text)
    deck = deck.replace(".control\nop\n", ".control\nac dec 20 0.1 100meg\nwrdata loop.dat v(xdut.dump) v(xdut.fed)\n")
    ngspice.run(kit, deck, tmp_path, "loop")
    data = np.loadtxt(tmp_path / "loop.dat")
    frequency = data[:, 0]
    loop = np.array([-complex(a, b) / complex(c, d) for a, b, c, d in data[:, [1, 2, 4, 5]]])
    crossing = int(np.argmax(np.abs(loop) < 1))
    assert crossing > 0
    unity = frequency[crossing]
    margin = 180 + math.degrees(cmath.phase(loop[crossing]))
    holder, solutions = analysis["tt"]
    predicted_unity, _, predicted_margin, _ = holder.stability(solutions[0.0])
    assert predicted_unity / (2 * math.pi) == pytest.approx(unity, rel=0.4)
    assert predicted_margin == pytest.approx(margin, abs=15)
    # the fitted gds of the 1 um outputs is low, so the model's loop gain reads about 1.75 times the AC figure
    assert 1 / 1.9 < holder.loop(solutions[0.0])["gain"] / abs(loop[0]) < 1.9


@pytest.mark.ngspice
def test_switch_resistance_against_ngspice(tmp_path, kit, models, committed):
    require("ngspice")
    corner = kit.corner("tt")
    switch = committed.devices["sxi"]
    node = 1.4
    deck = "\n".join(["one closed switch carrying the dump node's full current", kit.library(corner), f".temp {corner.temp:g}",
                      f"vnode a 0 {node:g}", "vgate g 0 3.3", f"xs a g b 0 {kit.model('nmos')} w={switch.w:g} l={switch.l:g}",
                      f"iload b 0 {steering.DUMP_CURRENT:g}", ".control", "op", "let drop = v(a) - v(b)", "print drop", ".endc", ".end"])
    found = ngspice.values(ngspice.run(kit, deck, tmp_path, "switch"))
    predicted = steering.DUMP_CURRENT * steering.switch_resistance(kit, models, switch.w, corner, node)
    assert predicted == pytest.approx(found["drop"], rel=0.25)


# sizing and report

def test_committed_sizing_names_its_generator(committed):
    assert committed.header.split("\n")[0].startswith("generated by `classquare size --kit sky130 --cell steering`")


def test_committed_sizing_keeps_its_rules(kit, models, committed, squarer_load):
    assert steering.check(kit, models, committed, squarer_load) == []


def test_sizing_is_reproducible(kit, models):
    assert steering.size(kit, models).to_toml() == SIZING.read_text()


def test_report_of_the_committed_sizing(kit, models, committed):
    assert_same_but_last_digit(steering.report(kit, committed, models), REPORT.read_text())


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_check_names_the_worst_margin(kit, models, committed, squarer_load, monkeypatch, first, second):
    monkeypatch.setattr(steering.Holder, "margins", lambda self, solution: {"mpi": first, "mnm": second})
    monkeypatch.setattr(steering, "MARGIN", 0.5)
    problems = steering.check(kit, models, committed, squarer_load)
    assert problems and all(("mpi" if first < second else "mnm") in problem for problem in problems)


def test_standing_plan_holds_at_every_corner(analysis):
    assert max(solutions[0.0]["supply"] for _, solutions in analysis.values()) <= steering.STANDING_PLAN


def test_render_repeats_units(tmp_path, kit, committed):
    text = render.render(kit, committed, ROOT / "templates", tmp_path)[0].read_text()
    for name in ("mt", "mfp", "mfn", "mp", "mn"):
        assert sum(1 for line in text.split("\n") if line.startswith(f"X{name}_")) == committed.devices[name].count, name
    assert " m=" not in text


def test_missing_steering_sizing(tmp_path, kit):
    with pytest.raises(ClassquareError, match="steering.toml does not exist"):
        sizing.load(tmp_path / "steering.toml", kit)


def test_garbled_steering_sizing(kit):
    text = SIZING.read_text()
    with pytest.raises(ClassquareError, match="not valid TOML"):
        sizing.parse(text.replace("[devices.mcn]", "[devices.mcn"), kit)
    with pytest.raises(ClassquareError, match="mn must equal rn1"):
        sizing.parse(text.replace("[devices.mn]\nkind = \"nmos\"\nrole = \"holder output sink\"\nw = 1.6",
                                  "[devices.mn]\nkind = \"nmos\"\nrole = \"holder output sink\"\nw = 2"), kit)
    with pytest.raises(ClassquareError, match="device mcp must have kind"):
        sizing.parse(text.replace("[devices.mcp]\nkind = \"pmos\"", "[devices.mcp]\nkind = \"nmos\""), kit)
    with pytest.raises(ClassquareError, match=r"\[bias\] must hold exactly iamp_ua"):
        sizing.parse(text.replace("iamp_ua =", "iref_ua ="), kit)


def test_cli_names_a_wrong_kit(capsys):
    assert cli.main(["size", "--kit", "nokit", "--cell", "steering"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_cli_render_names_the_missing_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["render", "--kit", "sky130", "--cell", "steering"]) == 2
    assert "designs/sky130/steering.toml does not exist" in capsys.readouterr().err


def test_cli_size_names_the_missing_squarer_and_keeps_the_last_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "designs/sky130").mkdir(parents=True)
    shutil.copy(ROOT / "designs/sky130/devices.toml", tmp_path / "designs/sky130/devices.toml")
    kept = tmp_path / "designs/sky130/steering.toml"
    kept.write_text(SIZING.read_text())
    assert cli.main(["size", "--kit", "sky130", "--cell", "steering"]) == 2
    assert "designs/sky130/squarer.toml does not exist" in capsys.readouterr().err
    assert kept.read_text() == SIZING.read_text()


# layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory, kit, committed):
    require("magic")
    from classquare.layout import draw

    out = tmp_path_factory.mktemp("build")
    return out, draw.draw(kit, committed, out_root=out)


@pytest.mark.magic
def test_every_port_is_labelled_on_metal(drawn):
    from classquare.layout import steering as layout

    out, paths = drawn
    assert out / "sky130/gds/steering.gds" in paths
    assert_ports_labelled(out / "sky130/layout/steering.mag", layout.PORTS)


def test_layout_ports_follow_the_template():
    from classquare.layout import steering as layout

    header = (ROOT / "templates/sky130/steering.spice.j2").read_text().split("\n")[1]
    assert header.split()[4:] == list(layout.PORTS)


def test_layout_holds_every_unit_and_keeps_the_capacitors_clear(kit, committed):
    from classquare.layout import rows
    from classquare.layout import sky130 as rules
    from classquare.layout import steering as layout

    planned = layout.plan(kit, committed)
    counts = {}
    for unit in planned.rows.units:
        counts[unit.name] = counts.get(unit.name, 0) + 1
    assert counts == {name: device.count for name, device in committed.devices.items()}
    left = min(planned.rows.columns.values()) - rows.COLUMN_WIDTH / 2
    for capacitor in planned.capacitors:
        entry = committed.capacitors[capacitor.name]
        assert (capacitor.w, capacitor.l) == (entry.w, entry.l)
        assert capacitor.reach[1] + rules.CAPM_TO_METAL3 <= left + 1e-9
        assert capacitor.bottom > planned.rows.height
    assert len({level for levels in planned.levels.values() for level in levels}) == 2 * len(planned.capacitors)
    for net in {net for plates in layout.PLATES.values() for net in plates}:
        assert net in planned.rows.columns, net


def test_layout_refuses_a_sizing_without_a_device(kit, committed):
    from classquare.layout import steering as layout

    devices = {name: device for name, device in committed.devices.items() if name != "mcn"}
    chosen = sizing.Sizing(committed.kit, committed.cell, devices, committed.capacitors, committed.bias)
    with pytest.raises(ClassquareError, match="needs exactly the devices"):
        layout.plan(kit, chosen)
